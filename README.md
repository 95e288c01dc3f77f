# oveiq

oveiq is the transmit output stage of an IEEE 802.11ah sensor-node radio: a 900 MHz
switched-capacitor RF-DAC in IHP SG13G2 (sg13_lv MOS and cap_cmim) whose 63 unit cells are
shared by I and Q. I fills the cells from one end and Q from the other, so every cell can serve
either axis and the peak output is that of a polar DAC. A quadrature divider makes four phases
from a 1.8 GHz clock, a sign selector for each axis picks the phase, per-cell clock-gating
latches take the enables once per symbol, and a lumped T-match couples the capacitor array to
50 ohm. A SystemVerilog allocator turns two 7-bit codes into the 126 thermometer enables and
two signs, clocked at 112.5 MS/s by the divider's own symbol clock. PH90 lags PH0 and clocks
the Q cells, so full-scale Q lags full-scale I by 90 deg and the output follows
I cos wt + Q sin wt; a baseband written for I cos wt - Q sin wt negates Q.

## 1. Block diagram

```
 CKP,CKN 1.8 GHz ─► quaddiv ─► PH0,PH180 ─► signsel I ─► CKXI ─► spine ─► CKI ───────┐
 (50 ohm each)       │  └────► PH90,PH270 ─► signsel Q ─► CKXQ ─► spine ─► CKQ ───────┤
                     │                          ▲ SGNI    ▲ SGNQ                      │
                     └─► symgen ── LD (both clocks high, once a symbol) ─► spine ─► LD┤
                          │ SYMCLK         │                                          ▼
 CODEI, CODEQ ─► alloc ◄──┘   SGNI, SGNQ, ENI[62:0], ENQ[62:0] ─► dacarray: 63 x (2 celllatch + pacell)
                                                                              │ RFOUT
                                                                  tmatch ◄────┘ ─► 50 ohm
```

## 2. Results

The table gives every row of the specification and of the project, as the minimum and maximum
over the corners of the lock (tt 1.2 V 27 C, ss_hot 1.08 V 105 C, ss_cold 1.08 V -40 C,
ff_cold 1.32 V -40 C) or over the mismatch samples at tt. The figures are from the .ci/run of
commit 01e6876 on a clean clone (32.1 minutes on 8 cores, 225.5 CPU-minutes); CI runs the
same benches on every commit. *Extracted* means that the bench simulates the drawn
array (cellarray) from its extraction, capacitance only, with the rest of the core from its
schematics; *schematic* means that the bench has no drawn part; *model* means the behavioural
model fed by block runs of the extracted array at the same corner. doc/datasheet.rst gives the
typical values, margins and sources of the same run.

| Row | Figure | Limit | Min | Max | Over | Source |
|---|---|---|---|---|---|---|
| function_typ | vector error, seven codes | at most 3 % at tt | 1.46 % | 1.46 % | tt | extracted |
| function | vector error, seven codes | at most 6 % | 1.46 % | 3.84 % | 4 corners | extracted |
| pout_peak | output at (63,0) into 50 ohm | at least 5 dBm | 8.58 dBm | 10.25 dBm | 4 corners | extracted |
| eff_peak | efficiency at (63,0) | at least 30 % | 36.91 % | 43.38 % | 4 corners | extracted |
| eff_peak_typ (stretch) | efficiency at (63,0) | at least 40 % at tt | 41.08 % | 41.08 % | tt | extracted |
| eff_backoff | efficiency at (32,0) | at least 18 % | 19.38 % | 21.87 % | 4 corners | extracted |
| iq_amplitude | I over Q amplitude | within 0.15 dB | 0.001 dB | 0.016 dB | 8 samples | extracted |
| iq_phase | I over Q phase | 87 to 93 deg | 87.74 deg | 89.89 deg | 4 corners | extracted |
| iq_phase_mismatch | I over Q phase | 87 to 93 deg | 88.64 deg | 90.99 deg | 8 samples | extracted |
| inl | the model's endpoint INL, four half-axes: the cells' mismatch and the model's bend with code; the whole circuit's own bend at (32,0), 63 abs(V(32,0)) / abs(V(63,0)) - 32 from codes, is 0.43 LSB at tt, 0.65 at ss_hot and ss_cold, 0.27 at ff_cold | at most 0.8 LSB | 0.212 LSB | 0.233 LSB | 16 samples | model |
| supply_power | supply power at (63,0) | at most 26 mW at tt | 23.21 mW | 23.21 mW | tt | extracted |
| model_agreement | model minus transistors at (63,0) | within 0.5 dB | -0.019 dB | 0.055 dB | 4 corners | model, extracted |
| model_linearity | model minus bare array at (16,0), (32,0), (48,0), scaled to (63,0) | at most 0.2 LSB | 0.025 LSB | 0.076 LSB | 4 corners | model, extracted |
| evm (stretch) | EVM, 8 MHz 64-QAM OFDM, one mismatch draw | at most -28 dB | -37.91 dB | -25.17 dB | 4 corners | model |
| divider_startup | periods to start after VDD | at most 4 | 0.03 | 1.28 | 4 corners | schematic |
| alloc_bench | allocator outputs unlike the reference | 0 | 0 | 0 | Icarus | RTL |
| alloc_cases | code pairs checked | at least 16,384 | 16,384 | 16,384 | Icarus | RTL |
| alloc_reset | output bits unknown after reset | 0 | 0 | 0 | Icarus | RTL |
| alloc_setup_slack | worst setup slack, slow and fast, 5 % derate | at least 0 ns | 0.583 ns | 0.583 ns | flow | routed |
| alloc_hold_slack | worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.073 ns | 0.073 ns | flow | routed |
| alloc_route_drc | violations left by the router | 0 | 0 | 0 | flow | routed |
| ld_width | narrowest load strobe at the rows | at least 150 ps | 351 ps | 395 ps | 4 corners | extracted |
| setup_margin | gated enables settled before their clock | at least 60 ps | 73 ps | 390 ps | 4 corners | extracted |
| double_claims | cells claimed by both axes | 0 | 0 | 0 | 4 corners | extracted |
| short_clock_pulses | cut axis clock pulses | 0 | 0 | 0 | 4 corners | extracted |
| merged_pulse | widest bottom-plate pulse, (63,0) to (0,63) | at most 575.6 ps | 515 ps | 549 ps | 4 corners | extracted |
| load_deviations | enable moves and clock rests out of place | 0 | 0 | 0 | 4 corners | extracted |
| ampm_spread | vector error, 14 codes, nominal array | at most 4.5 % | 2.44 % | 4.01 % | 4 corners | schematic |
| driver_resistance | Rs of 63 drivers | at most 5 ohm | 1.01 ohm | 2.11 ohm | 4 corners | schematic |
| gating_settle | celllatch enable settled before CK | at least 60 ps | 132 ps | 414 ps | 4 corners | schematic |
| latch_failures | celllatch failures | 0 | 0 | 0 | 4 corners | schematic |
| clock_phase_mismatch | I-to-Q phase error at the rows, 3 sigma | within 3 deg | -2.67 deg | 2.81 deg | 32 samples | schematic |
| divider_latch_delay | quaddiv latch clock to output | at most 111 ps | 44.1 ps | 100.0 ps | 4 corners | schematic |
| sign_change_margin | select gate closed before its phase edge | at least 50 ps | 73 ps | 428 ps | 4 corners | schematic |
| reset_silence | output from the ramp to the first load | at most 8 mV | 1.4 mV | 4.5 mV | 4 corners | extracted |
| reset_enables | gated enables high before the first load | 0 | 0 | 0 | 4 corners | extracted |
| reset_gate_overlap | time with both select gates open | 0 ps | 0 ps | 0 ps | 4 corners | extracted |
| reset_release | output after the first load | at least 200 mV | 512 mV | 748 mV | 4 corners | extracted |
| array_pout_peak | drawn array alone at (63,0) | at least 5 dBm | 8.63 dBm | 10.30 dBm | tt, ss_hot, ff_cold | extracted |

Every row that gates is met. The margins to the efficiency limits are 1.38 % at (32,0) and
6.91 % at (63,0), both at ff_cold. The stretch EVM is met at tt and ff_cold and missed at the
slow corners, where the mismatch draw of its clock-path run skews I against Q by up to 7 deg;
no row judges that skew away from tt, and `signoff/pending` lists it with the crossed-corner
miss of ampm_spread. CI prints `signoff/pending`. The design notes (doc/design.rst) give each
figure per corner, the block figures, the model, the budgets and the CPU time of each bench.

## 3. Use

Two commands do the work on a fresh machine with the tools below installed:

```
make typ     # netlists the schematics, runs the codes testbench at tt, prints power and phase
make test    # builds everything, runs the unit tests and signoff on each configuration
```

`make typ` prints the output power and phase of (63,0), (0,63), (31,31) and (-20,17) from its
own 46 ns run at tt; on commit 6aba343 it took 9.9 minutes of one core and printed a worst
vector error of 1.46 % at (31,31). `make test` is what `.ci/run` calls; on commit 01e6876
.ci/run took 32.1 minutes on 8 cores and 225.5 CPU-minutes, over the aims of 30 minutes and
200 CPU-minutes (doc/design.rst, section 10, gives the time of each bench and the cuts
tried). `make corners` runs codes at every corner and fullscale with its mismatch samples and prints both tables, `make pex`
prints codes at tt on the schematic and the extracted array side by side, `make layout`
draws and extracts cellarray, and `make crossed` runs the block benches at the crossed
corners of `tb/crossed` outside CI. `make rtl` runs the allocator's exhaustive testbench and
its reset test in Icarus, `make flow` places and routes the allocator with the kit's stock
OpenROAD flow (`FLOW_HOME` must name the flow's folder, /opt/orfs/flow here; signoff sets it
for its own runs), `make model` builds the behavioural model and runs model_check, model_evm and
model_inl (16 samples) at tt, and `make datasheet` writes the tables and plots of
doc/datasheet.rst from the last signoff run (it runs `make test` first when there is none).
`make schematic-check REVISION=rev` compares the leaf netlists with those of another revision.
`make help` lists the other targets. A missing or wrong
`PDK_ROOT`, a missing tool or a failed simulation stops either command with an error that
names it.

The project needs xschem, ngspice (45, with d_cosim and the Icarus interface), Icarus Verilog,
Magic and netgen, Python 3 with numpy, pytest and matplotlib, the stock OpenROAD flow (ORFS,
with yosys and openroad) at `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`,
and the sign-off tool `signoff`. The last line of a `signoff run` is its verdict, and only
`SIGNOFF PASS` means signed off. While rows stay open the verdict is `SIGNOFF OPEN`.

## 4. Files

The sources are kept in the folders below.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: quaddiv, symgen, signsel, spine, celllatch, pacell |
| `spice/` | levels above the leaves: cellarray (schematic of the drawn array), dacarray, oveiq_core, decap, tmatch |
| `layout/` | Magic Tcl of cellarray, its extraction for simulation, and the layout plot script |
| `rtl/` | the allocator |
| `model/` | the behavioural model, its code-list testbench and the OFDM testbench |
| `flow/` | the allocator's configuration, constraints and run script for the stock OpenROAD flow |
| `tb/` | testbenches (ngspice decks), the allocator's testbenches, the d_cosim wrapper of the allocator, and the crossed corners (`tb/crossed`) |
| `scripts/` | measurements of the whole-circuit testbenches, the model benches, the OFDM signal, the datasheet generator and the netlist comparison |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests, code sequences (`tests/cases`) and planted faults (`tests/faults`) |
| `doc/` | datasheet, design notes, design failures and the review table |

Netlists, simulation output and reports go to `build/`, which is never committed.

## 5. Supplies and pins

The whole-circuit benches feed each supply through bond wires of 1 nH and 0.2 ohm a pin: VDDPA (final driver
stage) on 2 pins, VDDD (AO22 and pre-driver) on 2 pins, VDDCK (clock path) on 1 pin. VSS is
down-bonded to the exposed pad, which also returns the 50 ohm load. The core carries 2.84 nF
of on-chip MOS decoupling (0.23 mm2 of gate). RST_N, shared with the allocator, is low at
power-up and until the supplies and the 1.8 GHz clock have settled.

## 6. Naming

Supplies are VDDPA, VDDD and VDDCK as above.
Axis clocks leave the sign selectors as CKXI and CKXQ and reach the cells as CKI and CKQ after
their spines. Row nodes of the array carry the suffix `_r0` to `_r6`, row 3 being the centre.

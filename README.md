# oveiq

oveiq is the transmit output stage of an IEEE 802.11ah sensor-node radio: a 900 MHz
switched-capacitor RF-DAC in IHP SG13G2 (sg13_lv MOS and cap_cmim) whose 63 unit cells are
shared by I and Q. I fills the cells from one end and Q from the other, so every cell can serve
either axis and the peak output is that of a polar DAC. A quadrature divider makes four phases
from a 1.8 GHz clock, a sign selector for each axis picks the phase, per-cell clock-gating
latches take the enables once per symbol, and a lumped T-match couples the capacitor array to
50 ohm. A SystemVerilog allocator turns two 7-bit codes into the 126 thermometer enables and
two signs, clocked at 112.5 MS/s by the divider's own symbol clock.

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

The table gives the figures of the first transistor cut at the typical corner (tt, 1.2 V,
27 C), from the CI run of `signoff run signoff/oveiq.toml` on this commit. Every figure is
simulated on the schematic with estimated wire loads; nothing is extracted yet. Each row names
its testbench.

| Figure | Limit | Value | Source |
|---|---|---|---|
| Peak output at (63,0), 50 ohm | at least 5 dBm | 9.95 dBm | fullscale, schematic |
| Efficiency at (63,0), drivers and divider included | at least 30 % (stretch 40 %) | 40.2 % | fullscale, schematic |
| Efficiency at (32,0) | at least 18 % | 21.1 % | codes, schematic |
| Full-scale I over Q amplitude | within 0.15 dB | 0.003 dB | fullscale, schematic |
| Phase of full-scale I over Q | 87 to 93 deg | 89.98 deg | fullscale, schematic |
| Supply power at (63,0) | at most 26 mW | 24.6 mW | fullscale, schematic |
| Vector error, seven codes, tt | at most 3 % | 2.96 % at (31,31) | codes, schematic |
| Divider start-up after VDD reaches 90 % | at most 4 periods | 0.95 | startup, schematic |
| Output power and phase, (63,0) | | 9.95 dBm, 0 deg (reference) | codes, schematic |
| Output power and phase, (0,63) | | 9.93 dBm, -89.86 deg | codes, schematic |
| Output power and phase, (31,31) | | 6.64 dBm, -47.21 deg | codes, schematic |
| Output power and phase, (-20,17) | | 2.25 dBm, -142.82 deg | codes, schematic |

The same run also takes every bench at ss_hot, ss_cold and ff_cold and eight mismatch samples
of fullscale. The vector error there reaches 6.6 % at ss_hot and 6.9 % at ss_cold against 6 %,
which is open; every other row that has a bench is met at every corner. The model, the
allocator's own bench and flow, and the drawn array are not built yet. `signoff/pending` lists
every row and part that is open, and CI prints it.

## 3. Use

Two commands do the work on a fresh machine with the tools below installed:

```
make typ     # netlists the schematics, runs the codes testbench at tt, prints power and phase
make test    # builds everything, runs the unit tests and signoff on each configuration
```

`make typ` prints the output power and phase of (63,0), (0,63), (31,31) and (-20,17), and
takes 23 minutes of one core. `make test` is what `.ci/run` calls; it took 37 minutes on
8 cores. `make help` lists the other targets. A missing or wrong
`PDK_ROOT`, a missing tool or a failed simulation stops either command with an error that
names it.

The project needs xschem, ngspice (45, with d_cosim and the Icarus interface), Icarus Verilog,
Python 3 with numpy and pytest, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and the
sign-off tool `signoff`. The last line of a `signoff run` is its verdict, and only
`SIGNOFF PASS` means signed off. While rows stay open the verdict is `SIGNOFF OPEN`.

## 4. Files

The sources are kept in the folders below.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: quaddiv, symgen, signsel, spine, celllatch, pacell |
| `spice/` | levels above the leaves: dacarray, oveiq_core, tmatch |
| `rtl/` | the allocator |
| `tb/` | testbenches (ngspice decks) and the d_cosim wrapper of the allocator |
| `scripts/` | measurements of the whole-circuit testbenches |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests, code sequences (`tests/cases`) and planted faults (`tests/faults`) |
| `doc/` | design notes, design failures and the review table |

Netlists, simulation output and reports go to `build/`, which is never committed.

## 5. Naming

Supplies are VDDPA (final driver stage), VDDD (AO22 and pre-driver) and VDDCK (clock path).
Axis clocks leave the sign selectors as CKXI and CKXQ and reach the cells as CKI and CKQ after
their spines. Row nodes of the array carry the suffix `_r0` to `_r6`, row 3 being the centre.

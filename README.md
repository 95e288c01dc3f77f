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
27 C). Every figure is simulated on the schematic, with estimated wire loads; nothing is
extracted yet. Each names the testbench and run that made it.

| Figure | Limit | Value | Source |
|---|---|---|---|
RESULTS_TABLE

The other corners, mismatch and the drawn array are not run yet; `signoff/pending` lists every
row and part that is open.

## 3. Use

Two commands do the work on a fresh machine with the tools below installed:

```
make typ     # netlists the schematics, runs the codes testbench at tt, prints power and phase
make test    # builds everything, runs the unit tests and signoff on each configuration
```

`make typ` prints the output power and phase of (63,0), (0,63), (31,31) and (-20,17). `make
test` is what `.ci/run` calls. `make help` lists the other targets. A missing or wrong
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

.. ------------------------------------------------------------------------------
.. design.rst : design notes of the circuit that holds its corners
.. ------------------------------------------------------------------------------

==========================
oveiq design notes
==========================

1. Design
=========

oveiq divides a 1.8 GHz clock into four 900 MHz phases (quaddiv), retimed in output latches
clocked by the 1.8 GHz clock itself. A sign selector for each axis (signsel, a NAND-NAND gate
with two select latches) passes PH0 or PH180 as the I clock and PH90 or PH270 as the Q clock,
and a two-stage spine carries each axis clock to the drawn array (cellarray), where a trunk and
seven row branches reach the cells. Each of the 63 slices holds two celllatch pairs (a
retiming latch on the load strobe LD and a gating latch on the axis clock) and a unit cell
(pacell): an AO22 built as NAND2-NAND2, a two-stage driver and a 63.4 fF cap_cmim whose bottom
plate the driver switches. The top plates join at RFOUT, which a lumped T-match couples to
50 ohm. The SCPA loss model of L. Chen, "High Efficiency IQ-sharing Transmitter", MSc thesis,
Delft University of Technology, 2016, section 3.3, sets R_opt, C1 and the switch resistance,
and section 2.2.5 of the same work describes the sharing of cells between I and Q.

Every figure below names the run that made it. *The test run of c2bdfd0* is ``make test``
(``signoff run`` on signoff/cellarray.toml and signoff/oveiq.toml) on commit c2bdfd0, on
8 cores of this machine, the circuit of these notes; *block run* means ``signoff sim`` of one
bench at the corners named, on the commit named.

1.1 Changes from the plan and the first cut
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Item
     - Before
     - Now, and the run that showed why
   * - Load strobe
     - LD in the quarter in which both axis clocks are low, signs loaded with it
     - LD in the quarter in which both axis clocks are high, for signs and enables alike;
       every gating latch is opaque then and passes its enable when its own clock falls.
   * - quaddiv
     - four latches in a ring, outputs straight to the selectors
     - the ring's outputs are retimed in latches clocked by CKP and CKN, so each phase edge is
       timed by the 1.8 GHz clock (section 3).
   * - signsel
     - two transmission gates
     - a NAND-NAND gate whose two select latches are loaded by LD and parked by RST_N.
   * - Spines
     - one tapered chain
     - two stages of separate devices; the same cell drives LD.
   * - Reset
     - none
     - RST_N, shared with the allocator, parks both select gates, clears the 126 latches and
       holds the symbol count at 2 (section 6).
   * - Unit cell
     - final inverter 13/21 um, plain clock taps
     - final inverter 10.8/17.55 um (Rs 1.44 ohm at tt), AO22 0.7/1.1 um, and on each clock
       tap a 0.5/0.5 um MOS whose channel forms only while the cell is enabled (section 4).
   * - Supplies
     - ideal sources
     - 1 nH and 0.2 ohm a bond wire, on-chip MOS decoupling of 2.84 nF (section 5).
   * - Array
     - schematic with estimated wire loads
     - drawn in Magic (cellarray), extracted for capacitance, and simulated from that
       extraction in every whole-circuit bench (section 7).

2. Block runs
=============

Each block figure below comes from a bench that CI runs at every corner of the lock (tt
1.2 V 27 C; ss_hot 1.08 V 105 C; ss_cold 1.08 V -40 C; ff_cold 1.32 V -40 C). The figures are
those of the run of ``make test`` on commit c2bdfd0 (section 10), in which the clock-path and
reset benches still ran in 10 ps steps. Every block bench simulates schematics only, except the
array bench, which simulates the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure (bench)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Rn / Rp of one final inverter, ohm (pacell)
     - 67.4 / 113.5
     - 100.7 / 165.5
     - 84.7 / 145.3
     - 52.3 / 75.1
     -
   * - Rs, 63 drivers in parallel, ohm (pacell)
     - 1.44
     - 2.11
     - 1.83
     - 1.01
     - at most 5
   * - Cu from the kit model, fF (pacell)
     - 63.4
     - 69.7
     - 69.7
     - 57.2
     -
   * - Energy a period, less the charge into Cu, fJ (pacell)
     - 155.5
     - 121.0
     - 121.8
     - 198.4
     -
   * - Crowbar energy of the final inverter a period, fJ (pacell)
     - 3.0
     - 1.8
     - 0.4
     - 5.2
     -
   * - Clock tap load, cell idle / enabled, fF (pacell)
     - 1.72 / 4.43
     - 1.70 / 4.05
     - 1.68 / 3.95
     - 1.75 / 4.81
     -
   * - Vector error over 14 codes, nominal array, % (ampm)
     - 2.84
     - 3.78
     - 4.01
     - 2.44
     - at most 4.5
   * - Gated enable delay after CK falls / settled before CK rises, ps (celllatch, strobe
       210 ps into the quarter)
     - 168 / 323
     - 292 / 170
     - 371 / 132
     - 96 / 414
     - margin at least 60
   * - quaddiv latch clock to output, ps (clockpath)
     - 62.9
     - 99.8
     - 98.1
     - 43.9
     - at most 111
   * - signsel phase to axis clock, ps (clockpath)
     - 102
     - 164
     - 164
     - 69
     -
   * - Sign-change margin of the select gates, ps (clockpath)
     - 365
     - 96
     - 77
     - 430
     - at least 50
   * - LD width at symgen / LD delay after the quarter starts, ps (clockpath)
     - 397 / 120
     - 390 / 219
     - 379 / 232
     - 352 / 83
     -
   * - Clock path power, all enables high, mW: divider, strobe, selectors, spines, latches
       (clockpath)
     - 2.82: 0.55, 0.09, 0.26, 1.79, 0.13
     - 2.19
     - 2.17
     - 3.57
     -
   * - I-to-Q phase error at the rows, nominal, deg (clockpath)
     - 0.05
     - -0.40
     - -0.36
     - 0.07
     -
   * - Divider start-up after VDD reaches 90 %, periods (startup)
     - 1.28
     - 0.44
     - 0.98
     - 0.03
     - at most 4
   * - Peak output of the drawn array at (63,0), bench clocks, dBm (array, extracted, .ci/run
       of commit 80074f9 with KLU and 20 ps steps)
     - 9.88
     - 8.63
     -
     - 10.30
     - at least 5

The clock-path power in the clockpath bench has every enable high, so every cell's clock
load is switched in; at (32,0) in the codes bench the whole VDDCK supply draws 2.87 mW at tt.

3. Clock path under mismatch
============================

The first cut spread the phase of full-scale I over full-scale Q from 87.8 to 95.1 deg over
eight mismatch samples. The clockpath bench (quaddiv, symgen, both signsel, the three spines,
and a row of real latches and cells on each row node, about 14 ns) prints the phase of CKQ
against CKI less a quarter period at the divider, after the selectors, after the spines and at
the far row, for each of the four sign combinations. The table gives the sigma of each, over
32 samples at tt, and in brackets what each stage adds in quadrature.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Stage
     - Before (clockpath bench, 32 samples, commit 6fead6c)
     - After, with the first cut's cell (32 samples, commit 098db21)
     - Now (test run of c2bdfd0)
   * - quaddiv outputs
     - 0.96 to 1.29 deg
     - 0.26 to 0.29 deg
     - 0.24 to 0.29 deg
   * - after signsel
     - 1.25 to 1.34 (+0.38 to 0.80) deg
     - 0.42 to 0.50 (+0.33 to 0.41) deg
     - 0.47 to 0.52 (+0.39 to 0.43) deg
   * - after the spines, at the rows
     - 1.46 to 1.83 (+0.58 to 1.34) deg
     - 0.49 to 0.61 (+0.25 to 0.36) deg
     - 0.65 to 0.67 (+0.42 to 0.44) deg
   * - worst combination, 3 sigma about the mean
     - -7.55 to 6.98 deg
     - -1.92 to 2.77 deg
     - -2.64 to 2.84 deg (limit +/-3)

The divider now retimes its four outputs in latches clocked by CKP and CKN, so each phase
edge is timed by the 1.8 GHz clock rather than by the ring's small latches. The selectors
became NAND-NAND gates and each spine two stages of separate devices, both with more device
area where the edges are made (every channel stays at 0.13 um). The
spine's share grew from the second column to the third, between which the cell gained its
switched clock load; the cause has not been traced. With the bench in 20 ps
steps, the .ci/run of commit 47b6de4 gave -2.76 to 2.82 deg for the last line. The eight
fullscale samples of the same runs give I over Q from 88.19 to 91.27 deg (row
iq_phase_mismatch, 87 to 93) and amplitudes within 0.018 dB.

4. Unit cell and AM-PM
======================

A switching driver charges its capacitor against the idle cells' capacitors, so its edge slows
as the code falls; at tt the first cut's (32,0) lagged (63,0) by 2.4 deg, and the function row
failed at both slow corners. Each clock tap now carries a 0.5/0.5 um NMOS whose source and
drain are the NAND's middle node: its channel forms only while the enable holds that node low,
so the axis clock slows by the same amount per enabled cell and delays high codes as the
drivers do. The size came from the codes runs: 1.0/0.5 um, sized against the first spine,
over-compensated by 3.4 deg at (32,0) once the spine had two stages (design failure 34), and
0.5/0.5 um leaves (32,0) 0.45 deg ahead of (63,0) at tt, 1.5 and 1.7 deg behind at ss_hot and
ss_cold, and 0.86 deg ahead at ff_cold (test run of c2bdfd0). Nothing is trimmed.

A split pre-driver that keeps the final devices from conducting together was built and
measured: the final inverter's crowbar energy is only 3 fJ a period at tt and 5 fJ at ff_cold
(pacell), and the dead time raised the ss_cold vector error from 3.96 to 6.05 % (design failure
16), so the shared gate stays. The final inverter was taken to nine tenths (10.8/17.55 um)
for the back-off efficiency at ff_cold, which the halved clock load pays back in AM-PM.

5. Supplies and decoupling
==========================

The codes, fullscale and typ benches (tb/oveiq_bench.sp) and the ampm bench feed the supplies
through bond wires of 1 nH and 0.2 ohm a pin from ideal board sources: VDDPA on 2 pins, VDDD
on 2, VDDCK on 1. The reset bench ramps ideal sources straight onto the core's rails, and the
array bench feeds the array alone from ideal sources. VSS is
down-bonded to the exposed pad, which also returns the 50 ohm load, so its inductance is left
out. oveiq_core carries PMOS decoupling (spice/decap.sp, 12.3 fF/um2 at 1.2 V): VDDPA 100 pF
direct and 700 pF behind 0.8 ohm, VDDD 400 pF and 1.2 nF behind 0.55 ohm, VDDCK 40 pF and
400 pF behind 2 ohm, 2.84 nF and 0.23 mm2 of gate in all. The bulk banks put the resonance with
the bond wires well below the carrier and their silicided poly resistors damp it; the supply
bench (tb/decap_tb_ac_supply.sp, no row) shows the impedance of each rail.

6. Power-up and reset
=====================

RST_N, shared with the allocator's reset, parks both gates of each sign selector, clears the
retiming and gating latches of all 126 celllatch, and holds the symbol count at 2 with the
strobe flops cleared, so SYMCLK first rises two PH0 falls after release and the first load
takes the allocator's first code. The reset bench ramps all three supplies in 2 ns with the
clock running and the enables held high, releases RST_N at 3 ns and runs to 15.2 ns. In the test
run of c2bdfd0 (at 10 ps steps and 13.8 ns), at every corner: no selector had both gates open
at any time after the supply passed 0.3 V, no gated enable rose before the first load, and the
output stayed within 1.4 to 4.6 mV after the ramp's own ringing had settled (limit 8 mV, half
an LSB); the first load came 8.2 to 8.6 ns after release. The row that shows the cells start
after that load (reset_release) had no value at ss_hot and ss_cold in that run, whose end came
too soon after the load; the bench now runs to 15.2 ns in 20 ps steps, and in the .ci/run of
commit 47b6de4 gave 512 to 748 mV over the four corners, with 1.4 to 4.5 mV of silence before
the load.

7. The drawn array
==================

cellarray is one Magic Tcl script (layout/cellarray.tcl) that places the devices of pacell from
Magic's sg13g2 generators: 63 cells of 12 x 13 um in seven rows of nine, logical cell k at the
row and column of the dacarray order that cancels a linear gradient, a dummy capacitor at each
row end, the RFOUT top-plate bus on TopMetal1, and the CKI and CKQ trunks with their seven row
branches from the array centre, a grounded Metal3 shield between the two. The array measures
132 x 91 um (12,078 um2 in the test run of c2bdfd0) and passes the kit's KLayout DRC and LVS;
``make layout`` takes about a second and writes the .mag and GDS under build/. The extraction
for simulation is the project's own (layout/cellarray_extract.tcl): capacitance only, a
0.01 fF threshold, the array flattened and each device's fingers merged into one device with
m, which gives the array bench the same output within 0.003 dB as the per-finger extraction in
under a third of the time. Each bottom plate carries 8.3 fF of wiring and each clock tree
213 fF. The celllatch pairs and the spines stay in SPICE in dacarray with the LD branch and
latch-tap loads copied from the drawn CKI row branch (15.1 fF a row, 5.9 ohm a tap).

8. Whole circuit over the corners
=================================

The whole circuit runs as transistors in ngspice with the drawn array taken from its
extraction and the allocator acting through d_cosim (Icarus) on the core's own SYMCLK, all
supplies through the package model. The figures are from the run of ``make test`` on commit
c2bdfd0.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 16

   * - Figure (bench)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Vector error, worst of seven codes, % (codes)
     - 1.46 (31,31)
     - 3.63 (0,63)
     - 3.84 (0,63)
     - 1.64 (31,31)
     - 3 at tt, 6
   * - Efficiency at (32,0), % (codes)
     - 21.38
     - 21.24
     - 21.87
     - 19.38
     - at least 18
   * - Supply power at (32,0), mW: output stage, drivers, clock path (codes)
     - 11.78: 5.43, 3.47, 2.87
     - 9.17: 4.19, 2.69, 2.29
     - 9.12: 4.12, 2.72, 2.28
     - 14.26: 6.24, 4.42, 3.60
     -
   * - Peak output at (63,0), dBm (fullscale)
     - 9.81
     - 8.58
     - 8.69
     - 10.25
     - at least 5
   * - Efficiency at (63,0), % (fullscale)
     - 41.08
     - 40.28
     - 43.38
     - 36.91
     - at least 30 (40 at tt, stretch)
   * - Supply power at (63,0), mW: output stage, drivers, clock path (fullscale)
     - 23.21: 13.68, 6.58, 2.96
     - 17.84: 10.35, 5.14, 2.35
     - 16.97: 10.10, 4.52, 2.35
     - 28.66: 15.91, 9.01, 3.74
     - 26 at tt
   * - Phase of full-scale I over Q, deg (fullscale)
     - 89.79
     - 87.83
     - 87.74
     - 89.89
     - 87 to 93
   * - Narrowest load strobe at any row, ps (codes)
     - 395
     - 386
     - 371
     - 351
     - at least 150
   * - Gated enables settled before their clock rises, ps (codes)
     - 303
     - 114
     - 73
     - 390
     - at least 60
   * - Widest bottom-plate pulse across (63,0) to (0,63), ps (codes)
     - 541
     - 529
     - 515
     - 549
     - at most 575.6
   * - Load deviations, cells claimed twice, cut clock pulses (codes)
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0

Under the kit's mismatch (eight fullscale samples at tt) I over Q lies between 88.19 and
91.27 deg and within 0.018 dB in amplitude, the peak output between 9.80 and 9.81 dBm.
``make corners`` prints these tables from its own runs, and ``make pex`` prints codes at tt on
the schematic array beside the extracted one.

9. Budgets
==========

The plan's budgets against the same run at tt. The clock path is the VDDCK supply (quaddiv,
symgen, both signsel, the three spines and 126 celllatch), the drivers the VDDD supply (AO22
and pre-driver of 63 pacells), the output stage VDDPA.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Budget
     - Now
     - Status
   * - Clock path power at (63,0)
     - 2.5 mW
     - 2.96 mW
     - over by 0.46 mW; the switched clock loads of the 63 enabled cells cost about 0.2 mW
   * - Driver power at (63,0)
     - 6 mW
     - 6.58 mW
     - over by 0.58 mW; the drivers were kept strong against AM-PM
   * - Rs, 63 drivers in parallel
     - about 3 ohm, at most 5 at ss_hot
     - 1.44 ohm, 2.11 at ss_hot
     - met
   * - I to Q skew at tt, nominal
     - at most 4 ps
     - 0.6 ps (89.79 deg)
     - met
   * - quaddiv latch delay at ss_hot
     - under 111 ps
     - 99.8 ps
     - met
   * - Efficiency margin on every corner
     - 1 % above each limit
     - 1.38 % at (32,0) ff_cold, 6.9 % at (63,0) ff_cold
     - met

10. Simulation settings and CPU time
====================================

The whole-circuit benches use gear integration with KLU and xtrtol 7 (XSPICE lowers trtol to 1
when A devices are present). codes keeps a 10 ps step for its vector error; fullscale takes
20 ps, which moved the output by 0.011 dB, the I-over-Q phase by 0.09 deg and the efficiency
by 0.05 % against a reltol of 3e-4 (40 ps saved only 5.5 % more and moved the phase by
0.12 deg). The clock-path and ampm benches take trapezoidal steps of 20 and 10 ps, each
compared with the gear reference in the deck's own comment. Every whole-circuit run starts
from zero with the supplies ramping; the first load comes 9.1 ns in at tt, and each bench
ends one window after its last measurement.

Each run is single-threaded. The table gives the time of each run at tt and the sum over all
its corners and samples. The whole-circuit and clock-path times are those of the ``make test``
of commit c2bdfd0 on 8 cores (from the start of its deck to the end of its measurement); the
array, model and allocator times are block runs alone on the machine (commit 80074f9 for the
model benches, the array on KLU and the allocator).

.. list-table::
   :header-rows: 1
   :widths: 22 26 12 10 14

   * - Bench
     - Simulated
     - At tt
     - Runs
     - All runs
   * - codes
     - 77 ns, eight symbols
     - 16.0 min
     - 4
     - 63.6 min
   * - fullscale
     - 41.5 ns, four symbols
     - 6.7 min
     - 12
     - 78.5 min
   * - clockpath
     - 14 ns
     - 29 s
     - 36
     - about 18 min
   * - reset
     - 15.2 ns
     - 153 s
     - 4
     - about 11 min
   * - ampm
     - 14 lanes of cells
     - 160 s
     - 4
     - 10.7 min
   * - model_check
     - operating points, driver transient, array and T-match over 27 periods
     - 109 s
     - 4
     - about 8 min
   * - model_evm
     - operating points, driver transient, clock-path bench, model over 40,500 codes
     - 78 s
     - 4
     - about 5.5 min
   * - model_inl
     - operating points, model over 256 codes
     - 11.5 s
     - 16
     - 3.1 min
   * - alloc_flow, alloc_bench
     - the stock OpenROAD flow, Icarus
     - 198 s, 11 s
     - 1 each
     - 3.5 min
   * - array (cellarray)
     - (63,0), settled
     - 39 s
     - 3
     - about 2 min
   * - startup
     - 12 ns
     - 31 s
     - 4
     - 2.1 min
   * - pacell, celllatch
     - 6.7 and 17.4 ns
     - 3 s, 1 s
     - 8
     - 0.3 min

The planted faults add about 6 CPU-minutes (the capacitor fault reruns model_inl's 16 samples,
the divider fault reruns startup at four corners), and the build, DRC, LVS and extraction
about 2.

The .ci/run of commit 80074f9 on a clean clone, alone on the machine, passed in 1,852 s
(30.9 minutes) on 8 cores and 218.6 CPU-minutes, with both configurations at SIGNOFF PASS.
The aims of 30 minutes and 200 CPU-minutes are missed by 0.9 minutes and 18.6 CPU-minutes;
the run of the commit before, d15c026, took 1,911 s and 224.9 CPU-minutes, and that of
commit a6d7362, which changed only documents and plot scripts, gave the same figures in
1,846 s and 215.5 CPU-minutes. The run of commit 3279f3e (shared netlist reader, one
reference word for the allocator testbenches, model_check on cellarray alone) gave the same
figures in 1,982 s and 235.6 CPU-minutes, so the time of one and the same work spreads by
about 9 % from run to run on this machine. The run of commit 01e6876, with the model's ramp
and switch-loss terms (an edge transient in every model bench run), took 1,926 s and
225.5 CPU-minutes, still over both aims. On a machine with
2 cores the run would take about 112 minutes, under the 120-minute cut-off by a small margin.
The whole-circuit transients take about 145 of the CPU-minutes: about 3,700 PSP devices
evaluated at every Newton iteration, in 12 fullscale runs (four corners and the eight locked
mismatch samples) and four codes runs.

The cuts tried for the CI time are listed below, each from a block run at tt against the
figures of the CI run.

- The array bench on KLU with the default tolerance and a 20 ps step took 39 s instead of
  110 s and moved its output by 0.004 dB. Adopted.
- model_check runs no clock-path bench, because output power takes no clock-path figure,
  which saves about 40 s a corner. Adopted.
- KLU on the reset and ampm benches took 151 and 165 s against 153 and 160 s. Not adopted.
- Coarser steps made the benches slower: the clock-path bench at 40 ps took 50 s and moved its
  phase error by 0.5 deg, and the reset bench at 40 ps and ampm at 20 ps ran over 6 minutes
  before they were stopped. Not adopted.
- fullscale in three symbols, (0,63) first and measured at the end of its own symbol, then
  (63,0) twice, took 308 s instead of about 400 s (32.6 ns). The supply was still settling
  from the first load, so iq_amp_db read 0.018 dB higher, and efficiency 0.3 % lower, than
  with every code held two symbols. Not adopted.

11. Open points
===============

At the slow corners the phase of full-scale I over Q is 87.7 to 87.8 deg, within the 87 to 93
of iq_phase by 0.7 deg, and (0,63) carries the worst vector error there (3.6 and 3.8 %). The
clock-path bench puts only -0.4 deg of it in the clock path, and the extracted CKI and CKQ
trees carry 213 and 211 fF, so the rest lies between the row nodes and the outputs of the
cells; it has not been traced yet.

The setup margin of the gated enables at ss_cold is 73 ps against 60 ps. LD reaches the
rows late in its quarter at the slow corners (232 ps after the quarter starts at the centre
row at ss_cold), so
the I enables ride on the retiming latch; an earlier strobe would widen it.

The model_evm bench draws one mismatch sample (seed 1) at every corner, for the clock path as
well as the array. At the slow corners that draw gives an I-to-Q skew of -3.2 to -5.5 deg
(ss_hot) and -3.5 to -7.2 deg (ss_cold) over three of the four sign combinations, against 0.3
to 0.7 deg at tt, and the stretch EVM misses there (model_evm block runs of commit d15c026
with the 15 ns clock-path copy). The rows on the I-to-Q phase under mismatch run at tt alone
(clock_phase_mismatch, iq_phase_mismatch), so nothing gates it. It is listed in
signoff/pending as slow_corner_iq_skew; the clock path has not been resized for it.

The clock path (2.96 mW) and drivers (6.58 mW) stay over the plan's budgets at tt, and the
crossed corners of the specification's ranges are run by ``make crossed`` outside CI
(section 12).

12. Crossed corners
===================

``make crossed`` runs each block's shortest bench once, outside CI, at the crossings that the
specification's ranges allow (tb/crossed): ff_hot_low (ff, 1.08 V, 105 C, best-case passives),
ss_cold_high (ss, 1.32 V, -40 C, worst-case), ss_hot_bcs (ss, 1.08 V, 105 C, best-case
passives), ff_cold_wcs (ff, 1.32 V, -40 C, worst-case passives), sf_hot_low (sf, 1.08 V,
105 C) and fs_cold_high (fs, 1.32 V, -40 C), and the array bench at these and ss_cold. The
locked corners stay as they are. The figures below are from that run on commit c2bdfd0.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 11 11

   * - Row (bench)
     - ff_hot_low
     - ss_cold_high
     - ss_hot_bcs
     - ff_cold_wcs
     - sf_hot_low
     - fs_cold_high
   * - divider_startup, periods (startup)
     - 0.78
     - 0.78
     - 0.44
     - 0.03
     - 1.30
     - 0.77
   * - ampm_spread, % (ampm), at most 4.5
     - 3.51
     - 2.21
     - **4.74**
     - 1.79
     - 3.51
     - 2.43
   * - driver_resistance, ohm (pacell)
     - 1.56
     - 1.28
     - 2.11
     - 1.01
     - 1.74
     - 1.21
   * - gating_settle, ps (celllatch)
     - 327
     - 333
     - 170
     - 414
     - 268
     - 367
   * - divider_latch_delay, ps (clockpath)
     - 70
     - 59
     - 100
     - 44
     - 91
     - 48
   * - sign_change_margin, ps (clockpath)
     - 359
     - 375
     - 93
     - 428
     - 252
     - 400
   * - I-to-Q phase error at the rows, deg (clockpath)
     - -0.03
     - 0.23
     - -0.38
     - 0.27
     - -0.14
     - 0.25
   * - reset_silence, mV (reset)
     - 1.13
     - 2.85
     - 1.86
     - 2.30
     - 1.78
     - 1.99
   * - reset_release, mV (reset)
     - 605
     - 821
     - 503
     - 805
     - 511
     - 814
   * - array_pout_peak, dBm (array, extracted)
     - 8.33
     - 10.87
     - 8.07
     - 11.00
     - 8.76
     - 10.81

latch_failures, reset_enables and reset_gate_overlap are 0 at every crossed corner. The array
bench gave 8.78 dBm at ss_cold. At -40 C the array bench takes 17 to 19 CPU-minutes against
under 2 at tt; the ss_cold_high case was run alone, again, on commit 6aba343 (the same
circuit), after a first run was stopped to keep a CI run's timing clean.

One row misses: ampm_spread at ss_hot_bcs, 4.74 % against the project's 4.5 %, worst at
(31,31), which leads (63,0) by 2.7 deg. The switched clock load slows the clock by an amount
set by the spine's drive, a MOS corner, while the driver's AM-PM follows Cu, a capacitor corner;
with slow MOS and best-case capacitors the compensation overshoots, where ss_cold with
worst-case capacitors is under-compensated by 1.7 deg at (32,0). It is listed in
``signoff/pending``; the function row of the whole circuit (6 %) was not run at the crossed
corners.

13. Behavioural model
=====================

The model (model/oveiq_model.sv) treats each cell as a square wave of fundamental 2 VDD/pi
behind its switch resistance and unit capacitor, with idle cells holding their bottom plate at
ground. The cells meet at the top plate with its parasitic capacitance, which drives the
T-match with the series loss of each inductor (Q of 30) into 50 ohm. The load voltage is the
Norton sum of the claimed cells divided by the admittance of the whole array and the T-match.
Supply power is the fundamental power of the sources, the charge-sharing loss of each axis
(two edges a period, C_axis (C_total - C_axis) / C_total VDD^2 f), the driver energy of every
claimed cell, the idle cells and the clock path. The equations follow L. Chen, "High
Efficiency IQ-sharing Transmitter", MSc thesis, Delft University of Technology, 2016,
section 3.3, extended to two phases.

Each model bench (scripts/model_bench.py) runs its own block simulations at its corner
through the header and netlists that signoff gives it:

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Parameter
     - Run
     - Value at tt
   * - Switch resistance of each cell
     - operating points of the extracted cellarray, a probe 50 mV from each rail on every
       bottom plate, (Rn + Rp)/2
     - 90.4 ohm a cell
   * - Capacitance of each cell
     - the cap_cmim of each cell as ngspice evaluates it, plus the extracted bottom-to-top
       parasitic
     - 64.07 to 64.51 fF
   * - Driver energy of a claimed and of an idle cell
     - one transient of the extracted array with the unit capacitors left out, two periods
       idle and two claimed
     - 160 fJ and 0.2 fJ a period
   * - Clock-path power and I-to-Q skew of each sign combination
     - the clock-path bench (model_evm only)
     - 2.82 mW, 0.33 to 0.69 deg with the draw of model_evm
   * - Top-plate parasitic, T-match
     - the extracted netlist, spice/tmatch.sp, the shunt cap_cmim at the corner
     - 79 fF, 5.24 pF

The values are those of the check.params and evm.params files of the .ci/run of commit
80074f9 at tt. The check prints output power, which takes no clock-path figure, so only
model_evm runs the clock-path bench.

The check runs the extracted array with the T-match and 50 ohm through (63,0), (32,0) and
(0,63), each held six periods to settle and measured over three, with ideal clocks through
30 ohm as the array bench has them. KLU with the default tolerance and a 20 ps step gave
output power within 0.01 dB of gear with reltol 1e-4 and a 10 ps step at tt, in half the
time. The .ci/run of commit 80074f9 gave the figures below (model minus transistors).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - (63,0), dB
     - (32,0), dB
     - (0,63), dB
     - Array eff. (63,0), %
     - Model eff. error, %
     - EVM, dB
   * - tt
     - 0.043
     - -0.022
     - 0.058
     - 47.3
     - -0.45
     - -38.2
   * - ss_hot
     - 0.246
     - 0.130
     - 0.257
     - 46.9
     - -1.94
     - -27.6
   * - ss_cold
     - 0.249
     - 0.114
     - 0.261
     - 48.4
     - -2.58
     - -25.5
   * - ff_cold
     - -0.003
     - -0.018
     - 0.002
     - 43.9
     - 0.45
     - -38.0

In that run the model read high at the slow corners by a quarter of a dB. There the drivers'
edges take a larger share of the period, and the model's square wave, which held full swing for
the whole half period, overstated the fundamental. Before the model had its ramp and
switch-loss terms, the INL of the 16 mismatch samples lay between 0.031 and 0.043 LSB (make
model on commit d15c026): the cells' spread alone, their switch resistances by 1.0 to 1.4 % and
their capacitances by 0.14 to 0.17 % (one standard deviation over the 63 cells of a sample).
With the terms, model_inl gives 0.212 to 0.233 LSB over the 16 samples at tt (.ci/run of
commit 01e6876); the whole circuit's own bend at (32,0), from the codes bench at each corner,
stands beside it at row inl of the oveiq datasheet, section 5.

The EVM bench draws one mismatch sample (seed 1) for the array and the clock path alike. At
ss_hot and ss_cold that draw skews I against Q by up to 5.5 and 7.2 deg on some sign
combinations, and the EVM misses the stretch limit of -28 dB there (section 11). The model's
copy of the clock-path bench runs to 15 ns, because at ss_cold the draw moved the strobe late
enough that the 14 ns deck ended inside its second window.

14. Allocator and its flow
==========================

The allocator (rtl/alloc.sv) registers signs and enables on SYMCLK. Its testbench
(tb/alloc_tb.sv) steps through all 128 by 128 code pairs and compares every output bit with
the model's sharing rule (package oveiq_sharing, written from the equations), checks that -64
gives exactly the enables of -63 and that no cell is claimed by both axes. The reset test
(tb/alloc_reset_tb.sv) starts with the clock, the codes and the reset unknown, asserts reset,
and counts output bits that stay unknown. In the .ci/run of commit 80074f9 both gave no failure
over 16,384 pairs and no unknown bit. The planted reversal of the tie rule gave 133 failures,
the tied pairs with magnitudes from 32 to 63.

flow/run.sh takes the allocator through the kit's stock OpenROAD flow on one thread. The
clock is 8.889 ns, inputs may arrive half a symbol after the edge, and outputs are due four
carrier periods (4.44 ns) after it. That is a bound, not the strobe's time: LD's place in the
symbol depends on the signs and the corner (oveiq datasheet, section 7). Both Liberty
corners are timed with a 5 % derate. The .ci/run of commit 80074f9 gave a worst setup slack of
0.583 ns (slow corner, an input-to-register path that hold repair had lengthened) and a worst
hold slack of 0.073 ns (fast corner), with no violation left by the router. The flow took
3.3 minutes of one core when run alone.

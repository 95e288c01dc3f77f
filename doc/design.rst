.. ------------------------------------------------------------------------------
.. design.rst : design notes of the first transistor cut
.. ------------------------------------------------------------------------------

==========================
oveiq design notes
==========================

1. Design
=========

oveiq divides a 1.8 GHz clock into four 900 MHz phases (quaddiv). A sign selector for each
axis (signsel) passes PH0 or PH180 as the I clock and PH90 or PH270 as the Q clock, and a
spine carries each axis clock across the 63-cell array. Each cell holds two enable latch pairs
(celllatch) and a unit cell (pacell): an AO22 built as NAND2-NAND2, a two-stage driver and a
63.4 fF cap_cmim whose bottom plate the driver switches. The top plates join at RFOUT, which a
lumped T-match couples to 50 ohm. The SCPA loss model of L. Chen, "High Efficiency IQ-sharing
Transmitter", MSc thesis, Delft University of Technology, 2016, section 3.3, sets R_opt, C1
and the switch resistance, and section 2.2.5 of the same work describes the sharing of cells
between I and Q.

1.1 Changes from the plan
-------------------------

Block runs moved the design away from the plan in the points below. Each change was made
because a run showed the plan's version failing or costing more than it allows.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Item
     - Plan
     - Now, and the run that showed why
   * - Load strobe
     - LD is one pulse of W, the quarter in which both axis clocks are low, and the signs
       load on LD too
     - LD is one pulse of V, the quarter in which both axis clocks are high, for signs and
       enables alike. Every gating latch is opaque then and passes the new enable when its own
       clock falls, so the enable has half a period to settle. With the plan's strobe the
       celllatch testbench showed the gated enable settling 17 ps after CK rose at ss_hot.
       LD now reaches the cells 110 to 190 ps into the quarter, and any delay up to three
       quarters of a period is safe, so its path no longer needs matching to the axis spines.
   * - symgen
     - clocks of the V and W domains, two clock gates, outputs LDS and LD
     - one clock gate in the V domain; the W path is gone (164 devices, was 208)
   * - celllatch
     - retiming latch and gating latch of any static form
     - two jam latches with long-channel keepers, 16 devices, because the whole-circuit
       transient cost is proportional to the device count and the timing is now relaxed
   * - Supplies
     - one VDD
     - VDDPA for the final inverters, VDDD for the AO22 and pre-driver, VDDCK for the clock
       path (quaddiv, symgen, signsel, spines, celllatch), so that the testbenches measure each
       part and the 38 mA driver currents stay off the clock supply
   * - Driver and load
     - Rs 3 ohm, R_opt 15 ohm, T-match L1 12.2 nH, C2 6.3 pF, L2 2.8 nH
     - Rs 1.2 ohm (final inverter 13/21 um), R_opt 20 ohm, L1 12.54 nH, C2 5.24 pF, L2 2.8 nH.
       The stronger driver holds the AM-PM of the array to about 2 degrees at half scale, and
       the higher R_opt lets the loaded T-match settle with a 1 ns time constant (design
       failures 12 to 14).
   * - Spines
     - sized for 0.4 pF and 40 ps edges
     - final stage reduced to 6 parallel 9.2/4.4 um devices for the 0.36 pF that a row tree
       presents, which saves clock power
   * - Dummy cells
     - dummy cells
     - a dummy unit capacitor at each end of each row, plates grounded, since a dummy driver
       would only add devices to every run
   * - quaddiv latches
     - single-ended static latches
     - each latch drives Q and QB from its own clocked inverter, with slightly unequal keepers
       so that the ring cannot rest with Q equal to QB at power-up (design failures 4 to 6),
       and a dummy inverter on PH90, PH180 and PH270 that copies the load of symgen on PH0

2. Block runs
=============

The figures below come from the block testbenches at the corner given. The pacell and
celllatch testbenches run in CI at every corner; the quaddiv, spine, symgen and signsel figures
come from characterisation decks of the first cut that are not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 38

   * - Figure
     - tt
     - ss_hot
     - Run
   * - Rn / Rp of one final inverter (ohm)
     - 55.1 / 95.6
     - 82.0 / 139.2
     - pacell testbench, CI run
   * - Rs, 63 drivers in parallel (ohm)
     - 1.20
     - 1.76
     - pacell testbench, CI run
   * - Cu from the kit model (fF)
     - 63.5
     - 69.8
     - pacell testbench, CI run
   * - Energy a period from both supplies, less the charge into Cu (fJ)
     - 184
     - 144
     - pacell testbench, CI run
   * - I to Q delay difference of one cell (ps)
     - -0.75
     - -0.99
     - pacell testbench, CI run
   * - celllatch CK input / LD input (fF)
     - 1.36 / 1.45
     - 1.31 / 1.40
     - celllatch testbench, CI run
   * - celllatch gated enable settled before CK rises (ps)
     - 361
     - 252
     - celllatch testbench, CI run
   * - quaddiv latch clock to output (ps), limit 111 at ss_hot
     - 65.8
     - 103.3
     - characterisation of the first cut, not kept
   * - quaddiv power with 25 fF a phase (uW)
     - 443
     - 351
     - characterisation of the first cut, not kept
   * - symgen power / one signsel power (uW)
     - 89.7 / 37.0
     - 70.7 / 29.6
     - characterisation of the first cut, not kept
   * - signsel PHA or PHB to CKX (ps)
     - 105.7
     - 163 to 168
     - characterisation of the first cut, not kept
   * - LD width at symgen, one pulse a symbol (ps)
     - 308 to 335
     - 306 to 347
     - characterisation of the first cut, not kept


3. Whole circuit at the typical corner
======================================

The whole circuit runs as transistors in ngspice, with the allocator acting through d_cosim
(Icarus) on the core's own SYMCLK. The figures below are from the CI run of
``signoff run signoff/oveiq.toml`` at tt (1.2 V, 27 C), on the schematic with estimated wire
loads.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Value
     - Plan
     - Testbench
   * - Peak output at (63,0)
     - 9.95 dBm
     - 9.9 dBm
     - fullscale
   * - Efficiency at (63,0)
     - 40.2 %
     - 44 %
     - fullscale
   * - Supply power at (63,0): output stage, drivers, clock path
     - 24.6 mW: 13.7, 8.13, 2.78
     - 22 mW
     - fullscale
   * - Phase of I over Q, amplitude of I over Q
     - 89.98 deg, 0.003 dB
     - 90 deg
     - fullscale
   * - Efficiency at (32,0), eight periods holding one load
     - 21.1 %
     - 24 %
     - codes
   * - Supply power at (32,0): output stage, drivers, clock path
     - 12.2 mW: 5.33, 4.15, 2.74
     -
     - codes
   * - Vector error, worst of seven codes
     - 2.96 % at (31,31)
     - 2.3 % at (0,63)
     - codes
   * - Phase of (32,0) against (63,0) (AM-PM at half scale)
     - -2.4 deg
     -
     - codes
   * - Narrowest load strobe at any row, settling margin of the gated enables
     - 306 ps, 362 ps
     - 150 ps, 60 ps at ss_hot
     - codes
   * - Cells claimed by both axes, cut axis clock pulses, widest bottom plate pulse across (63,0) to (0,63)
     - 0, 0, 545.5 ps
     - 0, 0, 575.6 ps
     - codes

4. Budgets
==========

The plan's budgets are compared below with the same CI run at tt. The clock path is the VDDCK
supply (quaddiv, symgen, both signsel, the three spines and 126 celllatch); the drivers are the
VDDD supply (AO22 and pre-driver of 63 pacells); the output stage is VDDPA.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Budget
     - First cut
     - Status
   * - Clock path power at (63,0)
     - 2.5 mW
     - 2.78 mW
     - over by 0.28 mW
   * - Driver power at (63,0)
     - 6 mW
     - 8.13 mW
     - over; the driver was made 2.5 times stronger against AM-PM
   * - Rs, 63 drivers in parallel
     - about 3 ohm, at most 5 at ss_hot
     - 1.20 ohm, 1.76 at ss_hot
     - met
   * - I to Q skew
     - at most 4 ps
     - 0.06 ps (89.98 deg)
     - met
   * - quaddiv latch delay at ss_hot
     - under 111 ps
     - 103 ps
     - met, with little margin
   * - CPU time, fullscale and codes at tt
     - 6 and 12 minutes
     - 16 and 25 minutes
     - over (section 6)

5. Efficiency at (32,0) at ss_hot
=================================

The block runs at ss_hot (1.08 V, 105 C, ss, worst-case capacitors) scale the (32,0) figures
of the tt run as follows. The output falls with VDD squared and with the higher switch
resistance (Rs 1.76 ohm against 1.20), and the 10 % larger C1 detunes the T-match by about
0.1 dB, which gives 1.94 mW against 2.57 mW. The output stage's own losses (2.76 mW at tt) scale
with C1 VDD squared to 2.46 mW. The drivers scale with the pacell energy (144 fJ against 184 fJ)
to 3.23 mW, and the clock path with the celllatch, quaddiv and symgen powers (about 0.80) to
2.19 mW. The projection is therefore 1.94 / (1.94 + 2.46 + 3.23 + 2.19) = 19.8 %, above the
19.5 % at which the plan is to be revised and above the 18 % limit.

The codes testbench at ss_hot in the same CI run gives 21.4 % (2.04 mW out of 9.51 mW), so the
projection is the more pessimistic of the two. At ff_cold the drivers and the clock path cost
more and the run gives 18.5 %, the lowest of the four corners and the closest to the limit.

6. Simulation time
==================

Each bench was timed at tt on one thread, in the CI run, from the start of its ngspice run to
the end of its log. The plan allowed 6 minutes for fullscale and 12 for codes. Both are over,
because every PSP device is evaluated at every Newton iteration (about 6.5 us each) and the
whole circuit holds about 3,500 of them; the CI run of all benches, corners, samples and the planted
fault took 37 minutes (2,209 s) on 8 cores in the last .ci/run on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Bench
     - Simulated
     - CPU time
     - Note
   * - codes
     - 95 ns, nine symbols
     - 24.7 min
     - about 3,500 MOS devices; the limit set for CI is 90 min
   * - fullscale
     - 58 ns, five symbols
     - 16.2 min
     - run 12 times in CI (four corners, eight mismatch samples)
   * - startup
     - 12 ns, quaddiv with its next stages
     - 19 s
     -
   * - pacell
     - 6.7 ns, four cells
     - 2 s
     -
   * - celllatch
     - 11.3 ns, one cell
     - 1 s
     -

7. Open points
==============

The vector error misses the 6 % of the function row at ss_hot (6.60 %) and ss_cold (6.92 %),
worst at (31,31), while ff_cold gives 1.16 %. The cause is the AM-PM of design failure 12,
which grows as the final inverters slow down. It is listed in ``signoff/pending``.

The eight mismatch samples of fullscale keep I and Q within 0.013 dB of each other, but the
phase of I over Q spreads from 87.8 to 95.1 degrees. The iq_phase row is judged at the corners
only, where it lies within 0.2 degree of 90, so the spread under mismatch is not yet a failing
row. It points at the divider's latches and is to be studied with the corners and mismatch.

The clock path (2.78 mW) and the drivers (8.13 mW) are over the plan's budgets, and ff_cold
leaves the (32,0) efficiency only 0.5 % above its limit.


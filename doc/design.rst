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
       so that the ring cannot rest with Q equal to QB at power-up (design failures 4 to 6)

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
     - RN_SS
     - pacell_tb_tran_drive, signoff sim
   * - Rs, 63 drivers in parallel (ohm)
     - 1.20
     - RS_SS
     - pacell_tb_tran_drive
   * - Cu from the kit model (fF)
     - 63.5
     - CU_SS
     - pacell_tb_tran_drive
   * - Driver energy a period, AO22 and driver (fJ)
     - E_TT
     - E_SS
     - pacell_tb_tran_drive
   * - I to Q delay difference of one cell (ps)
     - SKEW_TT
     - SKEW_SS
     - pacell_tb_tran_drive
   * - celllatch CK input / LD input (fF)
     - 1.36 / 1.45
     - 1.31 / 1.40
     - celllatch_tb_tran_timing
   * - celllatch gated enable settled before CK rises (ps)
     - 361
     - 252
     - celllatch_tb_tran_timing
   * - quaddiv latch clock to output (ps), limit 111 at ss_hot
     - 65.8
     - 103.3
     - first-cut characterisation
   * - quaddiv power with 25 fF a phase (uW)
     - 443
     - 351
     - first-cut characterisation
   * - symgen power / one signsel power (uW)
     - 89.7 / 37.0
     - 70.7 / 29.6
     - first-cut characterisation
   * - signsel PHA or PHB to CKX (ps)
     - 105.7
     - 163 to 168
     - first-cut characterisation
   * - LD width at symgen, one pulse a symbol (ps)
     - 308 to 335
     - 306 to 347
     - first-cut characterisation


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
   * - Dummy cells
     - dummy cells
     - a dummy unit capacitor at each end of each row, plates grounded, since a dummy driver
       would only add devices to every run
   * - quaddiv latches
     - single-ended static latches
     - each latch drives Q and QB from its own clocked inverter, with slightly unequal keepers
       so that the ring cannot rest with Q equal to QB at power-up (design failures 4 to 6)

=====================================================
oveiq: 900 MHz IQ-sharing switched-capacitor RF-DAC
=====================================================

1. Description
==============

oveiq is the transmit output stage of an IEEE 802.11ah sensor-node radio in IHP SG13G2,
built from sg13_lv MOS devices and cap_cmim capacitors on a single 1.2 V supply. Its 63 unit
cells are shared by the two axes: I claims cells from cell 0 upwards and Q from cell 62
downwards, so a full-scale code on either axis uses every cell and reaches the peak power of a
polar DAC. Each cell switches the bottom plate of a 64 fF capacitor with the phase of its axis,
and the joined top plates drive a lumped T-match into 50 ohm.

A quadrature divider makes four 900 MHz phases from a 1.8 GHz differential clock. A sign
selector for each axis passes the positive or the negative phase, and once a symbol a load
strobe, taken from the quarter period in which both axis clocks are high, retimes every enable
and both signs into the cells' clock-gating latches. A SystemVerilog allocator, clocked by the
core's own 112.5 MHz symbol clock, turns two 7-bit codes into the 126 enables and two signs.
PH90 lags PH0 and clocks the Q cells, so full-scale Q lags full-scale I by 90 deg and the output
follows I cos wt + Q sin wt; a baseband written for I cos wt - Q sin wt negates Q.

The main figures at the typical corner are 9.8 dBm at full scale with 41 % efficiency (drivers,
divider and every latch included), 21 % at the 6 dB back-off code (32,0), and a supply power of
23 mW. Section 5 gives every figure over the corners.

2. Block diagram
================

The signal flow is shown below. The blocks inside the dashed line form the drawn array.

.. code-block:: text

    CKP, CKN 1.8 GHz ──► quaddiv ──► PH0, PH180 ──► signsel I ──► spine ──► CKI ──┐
                            │   └──► PH90, PH270 ──► signsel Q ──► spine ──► CKQ ──┤
                            │                            ▲ SGNI      ▲ SGNQ        │
                            └──► symgen ──► LD ──────────┴───────────┴─► spine ──► │
                                   │ SYMCLK                                        ▼
    CODEI, CODEQ ──► alloc ◄───────┘  ENI[62:0], ENQ[62:0] ──► 126 celllatch ──► - - - - - - - - - -
                                                                               ¦ 63 pacell, cap_cmim ¦
                                                                               ¦ RFOUT bus           ¦
                                                                                - - - - - - - - - - -
                                                                                       │ RFOUT
                                                                   50 ohm ◄── tmatch ◄─┘

3. Ports and pins
=================

The core's ports are listed below. The allocator's ports are named in lower case.

.. list-table:: Ports
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - CKP, CKN
     - in
     - 1.8 GHz differential clock, full CMOS swing, fed through 50 ohm each, 50 % duty within
       0.4 %. quaddiv times PH0 and PH90 from opposite edges of the clock, so each percent of
       duty error (5.6 ps) moves the I-to-Q phase by 1.8 deg, and 0.4 % takes up the 0.74 deg
       margin that row iq_phase keeps at ss_cold
   * - RST_N
     - in
     - reset, active low, shared with the allocator; parks both sign selectors, clears the 126
       latches and holds the symbol count, so the output is silent until the first load
   * - SGNI, SGNQ
     - in
     - signs from the allocator, high for a negative code
   * - ENI0 to ENI62, ENQ0 to ENQ62
     - in
     - cell enables from the allocator, thermometer coded from each end
   * - SYMCLK
     - out
     - 112.5 MHz symbol clock (PH0 divided by 8) to the allocator
   * - RFOUT
     - out
     - joined top plates, to the T-match; swings about 2.6 V peak around ground at full scale
   * - VDDPA, VDDD, VDDCK
     - supply
     - final driver stages, AO22 and pre-drivers, clock path; one voltage
   * - VSS
     - supply
     - ground, down-bonded to the exposed pad that also returns the load
   * - clk, rst_n
     - in
     - allocator clock (SYMCLK) and reset
   * - code_i, code_q
     - in
     - 7-bit two's complement codes, registered on the rising edge of clk
   * - sign_i, sign_q, en_i, en_q
     - out
     - registered signs and enables, cleared by reset

The benches feed each supply through bond wires of 1 nH and 0.2 ohm a pin: VDDPA and VDDD on
two pins each and VDDCK on one. The core carries 2.84 nF of on-chip MOS decoupling.

4. Operating conditions
=======================

Every figure of section 5 holds over the conditions below, which the four corners of the
specification span.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply VDDPA, VDDD, VDDCK (V)
     - 1.08
     - 1.2
     - 1.32
   * - Temperature (C)
     - -40
     - 27
     - 105
   * - Input clock duty cycle, CKP high (%)
     - 49.6
     - 50
     - 50.4
   * - Carrier (MHz)
     -
     - 900
     -
   * - Code rate (MS/s)
     -
     - 112.5
     -
   * - Load (ohm)
     -
     - 50
     -

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C, worst-case passives), ss_cold
(1.08 V, -40 C, worst-case passives) and ff_cold (1.32 V, -40 C, best-case passives).
Mismatch samples are drawn at tt with fixed seeds.

5. Electrical characteristics
=============================

The source column says which netlist gave each figure. *Extracted array* means the drawn
cellarray from its capacitance extraction with the rest of the core from its schematics;
*schematic* means a block bench with no drawn part; *model* means the behavioural model of
section 6, fed by block runs of the same netlists at the same corner.

.. include:: datasheet_rows.rst

6. Behavioural model
====================

The model (model/oveiq_model.sv) is a real-number SystemVerilog module. Each cell is a square
wave of fundamental 2 VDD/pi behind its switch resistance and its unit capacitor, and idle
cells hold their bottom plate at ground. Two terms bend the output with code: a claimed cell's
edge is a ramp that slows as fewer cells share the swing, which keeps sin(x)/x of the
fundamental and delays it by half the ramp, and a claimed cell loses more in its switches than
an idle one, so the array's loss grows with the number of claimed cells. The cells join at the
top plate with its parasitic capacitance, and the T-match (series inductor with its loss, shunt
capacitor, series inductor with its loss) carries the output into 50 ohm. Supply power adds the
fundamental power of the sources, the charge-sharing loss of each axis's two edges a period
against the rest of the array, the driver energy of every claimed cell, the idle cells and the
clock path. The equations follow L. Chen, "High Efficiency IQ-sharing Transmitter", MSc thesis,
Delft University of Technology, 2016, section 3.3.

Its parameters come from runs that each model bench makes at its own corner: operating points
of the extracted array give each cell's switch resistances to ground and to the supply (50 mV
from each rail) and each cell's capacitance (its cap_cmim with the extracted bottom-to-top
parasitic); a transient of the extracted cell 31, copied for the claimed and the idle cells of
(8,0) and (56,0) with ideal clocks and supplies, gives the ramp and the switch-loss terms; one
short transient of the array with the unit capacitors left out gives the driver energy of a
claimed and of an idle cell; and the clock-path bench gives the clock power and the I-to-Q skew
of each sign combination. INL takes neither energy nor skew, which do not move the amplitude
along one axis. The model leaves out settling after a code change, supply bounce, the clock
path's delay against code, harmonics beyond the charge-sharing loss and the change of switch
resistance with current, and with them the part of the array's gain compression with code that
the packaged supplies and the clock path add in the whole circuit (section 5, row inl).

.. include:: datasheet_model.rst

With its ramp and switch-loss terms the model stays within 0.07 dB of the array and T-match at
every corner and code of the table, and row model_linearity holds its mid codes to the bare
array within 0.08 LSB (section 5).

7. Allocator
============

The allocator takes each magnitude (-64 saturates to 63). Where the magnitudes add to more than
63 it keeps the smaller and sets the larger to 63 minus it, and on a tie Q gives way. It sets
en_i[k] for k below the kept I magnitude and en_q[k] for k at or above 63 minus the kept Q
magnitude, and each sign is high for a negative code. Reset clears every output. The rows
alloc_bench, alloc_cases and alloc_reset in section 5 come from an exhaustive Icarus bench of
all 16,384 code pairs against the model's own sharing rule and a reset test with unknown inputs.
The rows alloc_setup_slack, alloc_hold_slack and alloc_route_drc come from the stock OpenROAD
flow of the kit at 112.5 MHz, with slow and fast corners, a 5 % derate and outputs due 4.44 ns
(four carrier periods) after the clock.

The 4.44 ns is a bound on the allocator, not the time of the load. The core takes the outputs
into its retiming latches on the load strobe LD, which is cut from the quarter period in which
both axis clocks are high, so its place in the symbol depends on the signs and on the corner,
and the retiming latches close on the falling edge of LD. LD comes about four carrier periods
after SYMCLK, on some sign pairs and corners a little before the bound. The allocator is far
faster than the bound: at the slow library corner the flow's worst setup slack of 0.583 ns puts
every output within 3.9 ns of the clock, and the typical and fast libraries are faster still.

8. Budgets
==========

.. include:: datasheet_budgets.rst

The clock path and the drivers stay over the plan's budgets at tt. Both were set before the
first block runs, and the efficiency rows they were meant to protect hold with margin.

9. Typical curves
=================

Output power and phase against code along +I and +Q are shown below, from the model at tt
with the transistor figures overlaid.

.. image:: datasheet_power_phase.png

Efficiency against output power along +I is shown below, from the model at tt with the two
whole-circuit points.

.. image:: datasheet_efficiency.png

The model's endpoint INL of the four half-axes over the 16 mismatch samples at tt is shown
below, with the 0.8 LSB limit. It holds the cells' mismatch and the model's bend with code,
which follows the bare array; the whole circuit, with its packaged supplies and clock path,
bends further, by the figures that section 5 gives at row inl (0.43 LSB at (32,0) at tt).

.. image:: datasheet_inl.png

The equalised constellation and the output spectrum of the 8 MHz 64-QAM OFDM signal, through
the sharing rule and the model at tt with one mismatch draw, are shown below.

.. image:: datasheet_ofdm.png

10. Layout
==========

The drawn core, cellarray, holds the 63 unit cells in a gradient-cancelling order on a 12 by
13 um pitch, a dummy capacitor at each row end, the RFOUT bus on TopMetal1, the supply buses on
Metal5 between the capacitor rows and the CKI and CKQ trees from the array centre. It passes
the kit's DRC and LVS in signoff and covers 12,078 um2 (.ci/run of commit 80074f9). The celllatch pairs, the spines and
the clock path are simulated from their schematics with estimated wire loads.

.. image:: cellarray_layout.png

11. Not checked
===============

The items below are not checked, for the reasons given.

- Noise: ngspice has no periodic noise analysis and its devices are silent in transient, so no
  phase-noise or far-out noise figure is given.
- Spectral purity of a modulated signal on transistors: the OFDM signal runs through the model
  alone, because a transistor run of even one OFDM symbol (40 us) is far beyond CI.
- The crossed corners (fast MOS with slow passives and the reverse, supply and temperature
  crossed) are run by make crossed outside CI. One row, ampm_spread, missed there (4.74 %
  against 4.5 % at ss_hot_bcs), and it is listed in signoff/pending.
- The I-to-Q phase under mismatch away from tt: the mismatch rows run at tt, and the one draw
  of model_evm gives skews of up to 5.5 deg at ss_hot and 7.2 deg at ss_cold on some sign
  combinations, which is why the stretch EVM misses there (listed in signoff/pending as
  slow_corner_iq_skew).
- Electromigration, ESD and the pad: RFOUT swings about 2.6 V peak around ground, which the pad
  and its clamp outside this IP must tolerate.
- The latches, spines and clock path are not drawn, so their wire loads are estimates.

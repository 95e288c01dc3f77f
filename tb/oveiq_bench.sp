* ------------------------------------------------------------------------------
* oveiq_bench.sp : whole circuit with its clock, logic and load
* ------------------------------------------------------------------------------

.include ../spice/oveiq_core.sp
.include ../spice/tmatch.sp

.param fc=900e6
.param fclock={2*fc}
.param edge=50p
.param drive=2k

* ==============================================================================
* Supplies: output stage, drivers, clock path, each through its bond wires
* ==============================================================================

* No node is named vdd: on a long instance line ngspice 45 replaces a node that
* shares a parameter's name with the parameter, which leaves the node floating.

* Each pin is a 1 nH, 0.2 ohm bond wire from an ideal board supply. The die
* ground and the load's return are one node: VSS is down-bonded to the exposed
* pad, which is soldered to the board ground under the 50 ohm port, so its
* inductance is left out. The T-match's C2 is on the die and returns to VSS.
.param lbond  = 1n
.param rbond  = 0.2
.param npa    = 2
.param ndd    = 2
.param nck    = 1

* The run starts from zero with the supplies ramping, as at power-up, so no
* operating point is solved for the latches. Through the bond wires the ramp
* rings the decoupled rails up to about 1.5 V for 2 ns; they settle well before
* the first load.
.param ramp=0.5n
vvddpa vddpa_board 0 pwl(0 0 {ramp} {vdd})
vvddd  vddd_board  0 pwl(0 0 {ramp} {vdd})
vvddck vddck_board 0 pwl(0 0 {ramp} {vdd})
lvddpa vddpa_board vddpa_wire {lbond/npa}
rvddpa vddpa_wire  vddpa      {rbond/npa}
lvddd  vddd_board  vddd_wire  {lbond/ndd}
rvddd  vddd_wire   vddd       {rbond/ndd}
lvddck vddck_board vddck_wire {lbond/nck}
rvddck vddck_wire  vddck      {rbond/nck}

* ==============================================================================
* 1.8 GHz clock, 50 ohm each side, 30 ps 20-80 % edges (50 ps 0-100 %)
* ==============================================================================

vckp ckp_source 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fclock-edge} {1/fclock})
vckn ckn_source 0 pulse({vdd} 0 0 {edge} {edge} {0.5/fclock-edge} {1/fclock})
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* ==============================================================================
* Allocator through d_cosim, clocked by the core's SYMCLK
* ==============================================================================

* Reset is released while the divider starts, before the first SYMCLK edge; the
* core takes it through the same output drive as the allocator's enables
vreset rst_n 0 pwl(0 0 1n 0 1.1n {vdd})
rdrive_rst rst_n rst_core {drive}

* SYMCLK loads the logic's clock pin and its route, 20 fF
csymclk symclk 0 20f

abridge_in [symclk rst_n] [logic_symclk logic_rst_n] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

acosim [logic_symclk logic_rst_n] [logic_sgni logic_sgnq logic_eni0 logic_eni1 logic_eni2
+ logic_eni3 logic_eni4 logic_eni5 logic_eni6 logic_eni7 logic_eni8 logic_eni9 logic_eni10
+ logic_eni11 logic_eni12 logic_eni13 logic_eni14 logic_eni15 logic_eni16 logic_eni17 logic_eni18
+ logic_eni19 logic_eni20 logic_eni21 logic_eni22 logic_eni23 logic_eni24 logic_eni25 logic_eni26
+ logic_eni27 logic_eni28 logic_eni29 logic_eni30 logic_eni31 logic_eni32 logic_eni33 logic_eni34
+ logic_eni35 logic_eni36 logic_eni37 logic_eni38 logic_eni39 logic_eni40 logic_eni41 logic_eni42
+ logic_eni43 logic_eni44 logic_eni45 logic_eni46 logic_eni47 logic_eni48 logic_eni49 logic_eni50
+ logic_eni51 logic_eni52 logic_eni53 logic_eni54 logic_eni55 logic_eni56 logic_eni57 logic_eni58
+ logic_eni59 logic_eni60 logic_eni61 logic_eni62 logic_enq0 logic_enq1 logic_enq2 logic_enq3
+ logic_enq4 logic_enq5 logic_enq6 logic_enq7 logic_enq8 logic_enq9 logic_enq10 logic_enq11
+ logic_enq12 logic_enq13 logic_enq14 logic_enq15 logic_enq16 logic_enq17 logic_enq18 logic_enq19
+ logic_enq20 logic_enq21 logic_enq22 logic_enq23 logic_enq24 logic_enq25 logic_enq26 logic_enq27
+ logic_enq28 logic_enq29 logic_enq30 logic_enq31 logic_enq32 logic_enq33 logic_enq34 logic_enq35
+ logic_enq36 logic_enq37 logic_enq38 logic_enq39 logic_enq40 logic_enq41 logic_enq42 logic_enq43
+ logic_enq44 logic_enq45 logic_enq46 logic_enq47 logic_enq48 logic_enq49 logic_enq50 logic_enq51
+ logic_enq52 logic_enq53 logic_enq54 logic_enq55 logic_enq56 logic_enq57 logic_enq58 logic_enq59
+ logic_enq60 logic_enq61 logic_enq62] null allocator

* Logic outputs: 100 ps edges, then 2 kohm for the output drive of a small cell
abridge_out [logic_sgni logic_sgnq logic_eni0 logic_eni1 logic_eni2 logic_eni3 logic_eni4
+ logic_eni5 logic_eni6 logic_eni7 logic_eni8 logic_eni9 logic_eni10 logic_eni11 logic_eni12
+ logic_eni13 logic_eni14 logic_eni15 logic_eni16 logic_eni17 logic_eni18 logic_eni19 logic_eni20
+ logic_eni21 logic_eni22 logic_eni23 logic_eni24 logic_eni25 logic_eni26 logic_eni27 logic_eni28
+ logic_eni29 logic_eni30 logic_eni31 logic_eni32 logic_eni33 logic_eni34 logic_eni35 logic_eni36
+ logic_eni37 logic_eni38 logic_eni39 logic_eni40 logic_eni41 logic_eni42 logic_eni43 logic_eni44
+ logic_eni45 logic_eni46 logic_eni47 logic_eni48 logic_eni49 logic_eni50 logic_eni51 logic_eni52
+ logic_eni53 logic_eni54 logic_eni55 logic_eni56 logic_eni57 logic_eni58 logic_eni59 logic_eni60
+ logic_eni61 logic_eni62 logic_enq0 logic_enq1 logic_enq2 logic_enq3 logic_enq4 logic_enq5
+ logic_enq6 logic_enq7 logic_enq8 logic_enq9 logic_enq10 logic_enq11 logic_enq12 logic_enq13
+ logic_enq14 logic_enq15 logic_enq16 logic_enq17 logic_enq18 logic_enq19 logic_enq20 logic_enq21
+ logic_enq22 logic_enq23 logic_enq24 logic_enq25 logic_enq26 logic_enq27 logic_enq28 logic_enq29
+ logic_enq30 logic_enq31 logic_enq32 logic_enq33 logic_enq34 logic_enq35 logic_enq36 logic_enq37
+ logic_enq38 logic_enq39 logic_enq40 logic_enq41 logic_enq42 logic_enq43 logic_enq44 logic_enq45
+ logic_enq46 logic_enq47 logic_enq48 logic_enq49 logic_enq50 logic_enq51 logic_enq52 logic_enq53
+ logic_enq54 logic_enq55 logic_enq56 logic_enq57 logic_enq58 logic_enq59 logic_enq60 logic_enq61
+ logic_enq62] [sgni_drive sgnq_drive eni0_drive eni1_drive eni2_drive eni3_drive eni4_drive
+ eni5_drive eni6_drive eni7_drive eni8_drive eni9_drive eni10_drive eni11_drive eni12_drive
+ eni13_drive eni14_drive eni15_drive eni16_drive eni17_drive eni18_drive eni19_drive eni20_drive
+ eni21_drive eni22_drive eni23_drive eni24_drive eni25_drive eni26_drive eni27_drive eni28_drive
+ eni29_drive eni30_drive eni31_drive eni32_drive eni33_drive eni34_drive eni35_drive eni36_drive
+ eni37_drive eni38_drive eni39_drive eni40_drive eni41_drive eni42_drive eni43_drive eni44_drive
+ eni45_drive eni46_drive eni47_drive eni48_drive eni49_drive eni50_drive eni51_drive eni52_drive
+ eni53_drive eni54_drive eni55_drive eni56_drive eni57_drive eni58_drive eni59_drive eni60_drive
+ eni61_drive eni62_drive enq0_drive enq1_drive enq2_drive enq3_drive enq4_drive enq5_drive
+ enq6_drive enq7_drive enq8_drive enq9_drive enq10_drive enq11_drive enq12_drive enq13_drive
+ enq14_drive enq15_drive enq16_drive enq17_drive enq18_drive enq19_drive enq20_drive enq21_drive
+ enq22_drive enq23_drive enq24_drive enq25_drive enq26_drive enq27_drive enq28_drive enq29_drive
+ enq30_drive enq31_drive enq32_drive enq33_drive enq34_drive enq35_drive enq36_drive enq37_drive
+ enq38_drive enq39_drive enq40_drive enq41_drive enq42_drive enq43_drive enq44_drive enq45_drive
+ enq46_drive enq47_drive enq48_drive enq49_drive enq50_drive enq51_drive enq52_drive enq53_drive
+ enq54_drive enq55_drive enq56_drive enq57_drive enq58_drive enq59_drive enq60_drive enq61_drive
+ enq62_drive] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
rdrive_sgni sgni_drive sgni {drive}
rdrive_sgnq sgnq_drive sgnq {drive}
rdrive_eni0 eni0_drive eni0 {drive}
rdrive_eni1 eni1_drive eni1 {drive}
rdrive_eni2 eni2_drive eni2 {drive}
rdrive_eni3 eni3_drive eni3 {drive}
rdrive_eni4 eni4_drive eni4 {drive}
rdrive_eni5 eni5_drive eni5 {drive}
rdrive_eni6 eni6_drive eni6 {drive}
rdrive_eni7 eni7_drive eni7 {drive}
rdrive_eni8 eni8_drive eni8 {drive}
rdrive_eni9 eni9_drive eni9 {drive}
rdrive_eni10 eni10_drive eni10 {drive}
rdrive_eni11 eni11_drive eni11 {drive}
rdrive_eni12 eni12_drive eni12 {drive}
rdrive_eni13 eni13_drive eni13 {drive}
rdrive_eni14 eni14_drive eni14 {drive}
rdrive_eni15 eni15_drive eni15 {drive}
rdrive_eni16 eni16_drive eni16 {drive}
rdrive_eni17 eni17_drive eni17 {drive}
rdrive_eni18 eni18_drive eni18 {drive}
rdrive_eni19 eni19_drive eni19 {drive}
rdrive_eni20 eni20_drive eni20 {drive}
rdrive_eni21 eni21_drive eni21 {drive}
rdrive_eni22 eni22_drive eni22 {drive}
rdrive_eni23 eni23_drive eni23 {drive}
rdrive_eni24 eni24_drive eni24 {drive}
rdrive_eni25 eni25_drive eni25 {drive}
rdrive_eni26 eni26_drive eni26 {drive}
rdrive_eni27 eni27_drive eni27 {drive}
rdrive_eni28 eni28_drive eni28 {drive}
rdrive_eni29 eni29_drive eni29 {drive}
rdrive_eni30 eni30_drive eni30 {drive}
rdrive_eni31 eni31_drive eni31 {drive}
rdrive_eni32 eni32_drive eni32 {drive}
rdrive_eni33 eni33_drive eni33 {drive}
rdrive_eni34 eni34_drive eni34 {drive}
rdrive_eni35 eni35_drive eni35 {drive}
rdrive_eni36 eni36_drive eni36 {drive}
rdrive_eni37 eni37_drive eni37 {drive}
rdrive_eni38 eni38_drive eni38 {drive}
rdrive_eni39 eni39_drive eni39 {drive}
rdrive_eni40 eni40_drive eni40 {drive}
rdrive_eni41 eni41_drive eni41 {drive}
rdrive_eni42 eni42_drive eni42 {drive}
rdrive_eni43 eni43_drive eni43 {drive}
rdrive_eni44 eni44_drive eni44 {drive}
rdrive_eni45 eni45_drive eni45 {drive}
rdrive_eni46 eni46_drive eni46 {drive}
rdrive_eni47 eni47_drive eni47 {drive}
rdrive_eni48 eni48_drive eni48 {drive}
rdrive_eni49 eni49_drive eni49 {drive}
rdrive_eni50 eni50_drive eni50 {drive}
rdrive_eni51 eni51_drive eni51 {drive}
rdrive_eni52 eni52_drive eni52 {drive}
rdrive_eni53 eni53_drive eni53 {drive}
rdrive_eni54 eni54_drive eni54 {drive}
rdrive_eni55 eni55_drive eni55 {drive}
rdrive_eni56 eni56_drive eni56 {drive}
rdrive_eni57 eni57_drive eni57 {drive}
rdrive_eni58 eni58_drive eni58 {drive}
rdrive_eni59 eni59_drive eni59 {drive}
rdrive_eni60 eni60_drive eni60 {drive}
rdrive_eni61 eni61_drive eni61 {drive}
rdrive_eni62 eni62_drive eni62 {drive}
rdrive_enq0 enq0_drive enq0 {drive}
rdrive_enq1 enq1_drive enq1 {drive}
rdrive_enq2 enq2_drive enq2 {drive}
rdrive_enq3 enq3_drive enq3 {drive}
rdrive_enq4 enq4_drive enq4 {drive}
rdrive_enq5 enq5_drive enq5 {drive}
rdrive_enq6 enq6_drive enq6 {drive}
rdrive_enq7 enq7_drive enq7 {drive}
rdrive_enq8 enq8_drive enq8 {drive}
rdrive_enq9 enq9_drive enq9 {drive}
rdrive_enq10 enq10_drive enq10 {drive}
rdrive_enq11 enq11_drive enq11 {drive}
rdrive_enq12 enq12_drive enq12 {drive}
rdrive_enq13 enq13_drive enq13 {drive}
rdrive_enq14 enq14_drive enq14 {drive}
rdrive_enq15 enq15_drive enq15 {drive}
rdrive_enq16 enq16_drive enq16 {drive}
rdrive_enq17 enq17_drive enq17 {drive}
rdrive_enq18 enq18_drive enq18 {drive}
rdrive_enq19 enq19_drive enq19 {drive}
rdrive_enq20 enq20_drive enq20 {drive}
rdrive_enq21 enq21_drive enq21 {drive}
rdrive_enq22 enq22_drive enq22 {drive}
rdrive_enq23 enq23_drive enq23 {drive}
rdrive_enq24 enq24_drive enq24 {drive}
rdrive_enq25 enq25_drive enq25 {drive}
rdrive_enq26 enq26_drive enq26 {drive}
rdrive_enq27 enq27_drive enq27 {drive}
rdrive_enq28 enq28_drive enq28 {drive}
rdrive_enq29 enq29_drive enq29 {drive}
rdrive_enq30 enq30_drive enq30 {drive}
rdrive_enq31 enq31_drive enq31 {drive}
rdrive_enq32 enq32_drive enq32 {drive}
rdrive_enq33 enq33_drive enq33 {drive}
rdrive_enq34 enq34_drive enq34 {drive}
rdrive_enq35 enq35_drive enq35 {drive}
rdrive_enq36 enq36_drive enq36 {drive}
rdrive_enq37 enq37_drive enq37 {drive}
rdrive_enq38 enq38_drive enq38 {drive}
rdrive_enq39 enq39_drive enq39 {drive}
rdrive_enq40 enq40_drive enq40 {drive}
rdrive_enq41 enq41_drive enq41 {drive}
rdrive_enq42 enq42_drive enq42 {drive}
rdrive_enq43 enq43_drive enq43 {drive}
rdrive_enq44 enq44_drive enq44 {drive}
rdrive_enq45 enq45_drive enq45 {drive}
rdrive_enq46 enq46_drive enq46 {drive}
rdrive_enq47 enq47_drive enq47 {drive}
rdrive_enq48 enq48_drive enq48 {drive}
rdrive_enq49 enq49_drive enq49 {drive}
rdrive_enq50 enq50_drive enq50 {drive}
rdrive_enq51 enq51_drive enq51 {drive}
rdrive_enq52 enq52_drive enq52 {drive}
rdrive_enq53 enq53_drive enq53 {drive}
rdrive_enq54 enq54_drive enq54 {drive}
rdrive_enq55 enq55_drive enq55 {drive}
rdrive_enq56 enq56_drive enq56 {drive}
rdrive_enq57 enq57_drive enq57 {drive}
rdrive_enq58 enq58_drive enq58 {drive}
rdrive_enq59 enq59_drive enq59 {drive}
rdrive_enq60 enq60_drive enq60 {drive}
rdrive_enq61 enq61_drive enq61 {drive}
rdrive_enq62 enq62_drive enq62 {drive}

* ==============================================================================
* Core, T-match and 50 ohm
* ==============================================================================

xcore ckp ckn sgni sgnq rst_core eni0 eni1 eni2 eni3 eni4 eni5 eni6 eni7 eni8 eni9 eni10 eni11 eni12 eni13
+ eni14 eni15 eni16 eni17 eni18 eni19 eni20 eni21 eni22 eni23 eni24 eni25 eni26 eni27 eni28 eni29
+ eni30 eni31 eni32 eni33 eni34 eni35 eni36 eni37 eni38 eni39 eni40 eni41 eni42 eni43 eni44 eni45
+ eni46 eni47 eni48 eni49 eni50 eni51 eni52 eni53 eni54 eni55 eni56 eni57 eni58 eni59 eni60 eni61
+ eni62 enq0 enq1 enq2 enq3 enq4 enq5 enq6 enq7 enq8 enq9 enq10 enq11 enq12 enq13 enq14 enq15 enq16
+ enq17 enq18 enq19 enq20 enq21 enq22 enq23 enq24 enq25 enq26 enq27 enq28 enq29 enq30 enq31 enq32
+ enq33 enq34 enq35 enq36 enq37 enq38 enq39 enq40 enq41 enq42 enq43 enq44 enq45 enq46 enq47 enq48
+ enq49 enq50 enq51 enq52 enq53 enq54 enq55 enq56 enq57 enq58 enq59 enq60 enq61 enq62 symclk rfout
+ vddpa vddd vddck 0 oveiq_core
xmatch rfout load 0 tmatch
rload load 0 50

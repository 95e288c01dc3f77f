* ------------------------------------------------------------------------------
* dacarray.sp : latches, spines, wire loads and the drawn cell array
* ------------------------------------------------------------------------------

* ==============================================================================
* One slice: I and Q enable latches of a unit cell
* ==============================================================================

.subckt dacslice ENI ENQ CKI CKQ LD RST_N GATED_I GATED_Q VDDCK VSS
xlatch_i ENI LD CKI RST_N eni_gated VDDCK VSS celllatch
xlatch_q ENQ LD CKQ RST_N enq_gated VDDCK VSS celllatch

* Gated enables to the drawn cell: 20 um of Metal2, 2 ohm and 2 fF each
rwire_i eni_gated GATED_I 2
cwire_i eni_gated VSS 2f
rwire_q enq_gated GATED_Q 2
cwire_q enq_gated VSS 2f
.ends dacslice

* ==============================================================================
* Array
* ==============================================================================

.subckt dacarray
+ ENI0 ENI1 ENI2 ENI3 ENI4 ENI5 ENI6 ENI7 ENI8
+ ENI9 ENI10 ENI11 ENI12 ENI13 ENI14 ENI15 ENI16 ENI17
+ ENI18 ENI19 ENI20 ENI21 ENI22 ENI23 ENI24 ENI25 ENI26
+ ENI27 ENI28 ENI29 ENI30 ENI31 ENI32 ENI33 ENI34 ENI35
+ ENI36 ENI37 ENI38 ENI39 ENI40 ENI41 ENI42 ENI43 ENI44
+ ENI45 ENI46 ENI47 ENI48 ENI49 ENI50 ENI51 ENI52 ENI53
+ ENI54 ENI55 ENI56 ENI57 ENI58 ENI59 ENI60 ENI61 ENI62
+ ENQ0 ENQ1 ENQ2 ENQ3 ENQ4 ENQ5 ENQ6 ENQ7 ENQ8
+ ENQ9 ENQ10 ENQ11 ENQ12 ENQ13 ENQ14 ENQ15 ENQ16 ENQ17
+ ENQ18 ENQ19 ENQ20 ENQ21 ENQ22 ENQ23 ENQ24 ENQ25 ENQ26
+ ENQ27 ENQ28 ENQ29 ENQ30 ENQ31 ENQ32 ENQ33 ENQ34 ENQ35
+ ENQ36 ENQ37 ENQ38 ENQ39 ENQ40 ENQ41 ENQ42 ENQ43 ENQ44
+ ENQ45 ENQ46 ENQ47 ENQ48 ENQ49 ENQ50 ENQ51 ENQ52 ENQ53
+ ENQ54 ENQ55 ENQ56 ENQ57 ENQ58 ENQ59 ENQ60 ENQ61 ENQ62
+ CKI CKQ LD RST_N RFOUT VDDPA VDDD VDDCK VSS

* Spines, driven from the array centre (row 3)
xspine_i CKI cki_tree VDDCK VSS spine
xspine_q CKQ ckq_tree VDDCK VSS spine
xspine_ld LD ld_r3 VDDCK VSS spine

* LD trunk: 16 um of 2 um wide Metal3 between rows, 0.7 ohm and 2.4 fF a step
rw_ld_32 ld_r3 ld_r2 0.7
cw_ld_32 ld_r2 VSS 2.4f
rw_ld_21 ld_r2 ld_r1 0.7
cw_ld_21 ld_r1 VSS 2.4f
rw_ld_10 ld_r1 ld_r0 0.7
cw_ld_10 ld_r0 VSS 2.4f
rw_ld_34 ld_r3 ld_r4 0.7
cw_ld_34 ld_r4 VSS 2.4f
rw_ld_45 ld_r4 ld_r5 0.7
cw_ld_45 ld_r5 VSS 2.4f
rw_ld_56 ld_r5 ld_r6 0.7
cw_ld_56 ld_r6 VSS 2.4f

* LD row branches: a copy of the drawn CKI row branch of cellarray (108 um of
* 0.2 um Metal3), whose share of the extracted CKI tree is 15.1 fF
cw_ld_row0 ld_r0 VSS 15.1f
cw_ld_row1 ld_r1 VSS 15.1f
cw_ld_row2 ld_r2 VSS 15.1f
cw_ld_row3 ld_r3 VSS 15.1f
cw_ld_row4 ld_r4 VSS 15.1f
cw_ld_row5 ld_r5 VSS 15.1f
cw_ld_row6 ld_r6 VSS 15.1f

* Latch clocks: the drawn trees in cellarray reach every row, and the latches
* of a row hang on their own branch, a copy of the drawn CKI branch (15.1 fF).
* The tap is the Metal3 from the trunk to the middle of each half branch, both
* halves in parallel: 27 um of 0.2 um at 88 mohm/sq, halved, 5.9 ohm.
rtap_cki_r0 cki_tree cki_r0 5.9
ctap_cki_r0 cki_r0 VSS 15.1f
rtap_cki_r1 cki_tree cki_r1 5.9
ctap_cki_r1 cki_r1 VSS 15.1f
rtap_cki_r2 cki_tree cki_r2 5.9
ctap_cki_r2 cki_r2 VSS 15.1f
rtap_cki_r3 cki_tree cki_r3 5.9
ctap_cki_r3 cki_r3 VSS 15.1f
rtap_cki_r4 cki_tree cki_r4 5.9
ctap_cki_r4 cki_r4 VSS 15.1f
rtap_cki_r5 cki_tree cki_r5 5.9
ctap_cki_r5 cki_r5 VSS 15.1f
rtap_cki_r6 cki_tree cki_r6 5.9
ctap_cki_r6 cki_r6 VSS 15.1f
rtap_ckq_r0 ckq_tree ckq_r0 5.9
ctap_ckq_r0 ckq_r0 VSS 15.1f
rtap_ckq_r1 ckq_tree ckq_r1 5.9
ctap_ckq_r1 ckq_r1 VSS 15.1f
rtap_ckq_r2 ckq_tree ckq_r2 5.9
ctap_ckq_r2 ckq_r2 VSS 15.1f
rtap_ckq_r3 ckq_tree ckq_r3 5.9
ctap_ckq_r3 ckq_r3 VSS 15.1f
rtap_ckq_r4 ckq_tree ckq_r4 5.9
ctap_ckq_r4 ckq_r4 VSS 15.1f
rtap_ckq_r5 ckq_tree ckq_r5 5.9
ctap_ckq_r5 ckq_r5 VSS 15.1f
rtap_ckq_r6 ckq_tree ckq_r6 5.9
ctap_ckq_r6 ckq_r6 VSS 15.1f

* Enable wires from the logic edge: 100 um of Metal2 on average, 15 fF each
cw_eni0 ENI0 VSS 15f
cw_eni1 ENI1 VSS 15f
cw_eni2 ENI2 VSS 15f
cw_eni3 ENI3 VSS 15f
cw_eni4 ENI4 VSS 15f
cw_eni5 ENI5 VSS 15f
cw_eni6 ENI6 VSS 15f
cw_eni7 ENI7 VSS 15f
cw_eni8 ENI8 VSS 15f
cw_eni9 ENI9 VSS 15f
cw_eni10 ENI10 VSS 15f
cw_eni11 ENI11 VSS 15f
cw_eni12 ENI12 VSS 15f
cw_eni13 ENI13 VSS 15f
cw_eni14 ENI14 VSS 15f
cw_eni15 ENI15 VSS 15f
cw_eni16 ENI16 VSS 15f
cw_eni17 ENI17 VSS 15f
cw_eni18 ENI18 VSS 15f
cw_eni19 ENI19 VSS 15f
cw_eni20 ENI20 VSS 15f
cw_eni21 ENI21 VSS 15f
cw_eni22 ENI22 VSS 15f
cw_eni23 ENI23 VSS 15f
cw_eni24 ENI24 VSS 15f
cw_eni25 ENI25 VSS 15f
cw_eni26 ENI26 VSS 15f
cw_eni27 ENI27 VSS 15f
cw_eni28 ENI28 VSS 15f
cw_eni29 ENI29 VSS 15f
cw_eni30 ENI30 VSS 15f
cw_eni31 ENI31 VSS 15f
cw_eni32 ENI32 VSS 15f
cw_eni33 ENI33 VSS 15f
cw_eni34 ENI34 VSS 15f
cw_eni35 ENI35 VSS 15f
cw_eni36 ENI36 VSS 15f
cw_eni37 ENI37 VSS 15f
cw_eni38 ENI38 VSS 15f
cw_eni39 ENI39 VSS 15f
cw_eni40 ENI40 VSS 15f
cw_eni41 ENI41 VSS 15f
cw_eni42 ENI42 VSS 15f
cw_eni43 ENI43 VSS 15f
cw_eni44 ENI44 VSS 15f
cw_eni45 ENI45 VSS 15f
cw_eni46 ENI46 VSS 15f
cw_eni47 ENI47 VSS 15f
cw_eni48 ENI48 VSS 15f
cw_eni49 ENI49 VSS 15f
cw_eni50 ENI50 VSS 15f
cw_eni51 ENI51 VSS 15f
cw_eni52 ENI52 VSS 15f
cw_eni53 ENI53 VSS 15f
cw_eni54 ENI54 VSS 15f
cw_eni55 ENI55 VSS 15f
cw_eni56 ENI56 VSS 15f
cw_eni57 ENI57 VSS 15f
cw_eni58 ENI58 VSS 15f
cw_eni59 ENI59 VSS 15f
cw_eni60 ENI60 VSS 15f
cw_eni61 ENI61 VSS 15f
cw_eni62 ENI62 VSS 15f
cw_enq0 ENQ0 VSS 15f
cw_enq1 ENQ1 VSS 15f
cw_enq2 ENQ2 VSS 15f
cw_enq3 ENQ3 VSS 15f
cw_enq4 ENQ4 VSS 15f
cw_enq5 ENQ5 VSS 15f
cw_enq6 ENQ6 VSS 15f
cw_enq7 ENQ7 VSS 15f
cw_enq8 ENQ8 VSS 15f
cw_enq9 ENQ9 VSS 15f
cw_enq10 ENQ10 VSS 15f
cw_enq11 ENQ11 VSS 15f
cw_enq12 ENQ12 VSS 15f
cw_enq13 ENQ13 VSS 15f
cw_enq14 ENQ14 VSS 15f
cw_enq15 ENQ15 VSS 15f
cw_enq16 ENQ16 VSS 15f
cw_enq17 ENQ17 VSS 15f
cw_enq18 ENQ18 VSS 15f
cw_enq19 ENQ19 VSS 15f
cw_enq20 ENQ20 VSS 15f
cw_enq21 ENQ21 VSS 15f
cw_enq22 ENQ22 VSS 15f
cw_enq23 ENQ23 VSS 15f
cw_enq24 ENQ24 VSS 15f
cw_enq25 ENQ25 VSS 15f
cw_enq26 ENQ26 VSS 15f
cw_enq27 ENQ27 VSS 15f
cw_enq28 ENQ28 VSS 15f
cw_enq29 ENQ29 VSS 15f
cw_enq30 ENQ30 VSS 15f
cw_enq31 ENQ31 VSS 15f
cw_enq32 ENQ32 VSS 15f
cw_enq33 ENQ33 VSS 15f
cw_enq34 ENQ34 VSS 15f
cw_enq35 ENQ35 VSS 15f
cw_enq36 ENQ36 VSS 15f
cw_enq37 ENQ37 VSS 15f
cw_enq38 ENQ38 VSS 15f
cw_enq39 ENQ39 VSS 15f
cw_enq40 ENQ40 VSS 15f
cw_enq41 ENQ41 VSS 15f
cw_enq42 ENQ42 VSS 15f
cw_enq43 ENQ43 VSS 15f
cw_enq44 ENQ44 VSS 15f
cw_enq45 ENQ45 VSS 15f
cw_enq46 ENQ46 VSS 15f
cw_enq47 ENQ47 VSS 15f
cw_enq48 ENQ48 VSS 15f
cw_enq49 ENQ49 VSS 15f
cw_enq50 ENQ50 VSS 15f
cw_enq51 ENQ51 VSS 15f
cw_enq52 ENQ52 VSS 15f
cw_enq53 ENQ53 VSS 15f
cw_enq54 ENQ54 VSS 15f
cw_enq55 ENQ55 VSS 15f
cw_enq56 ENQ56 VSS 15f
cw_enq57 ENQ57 VSS 15f
cw_enq58 ENQ58 VSS 15f
cw_enq59 ENQ59 VSS 15f
cw_enq60 ENQ60 VSS 15f
cw_enq61 ENQ61 VSS 15f
cw_enq62 ENQ62 VSS 15f

* ==============================================================================
* Drawn unit cells, dummies, CKI and CKQ trees and RFOUT bus
* ==============================================================================

xcells
+ gated_i0 gated_i1 gated_i2 gated_i3 gated_i4 gated_i5 gated_i6 gated_i7 gated_i8
+ gated_i9 gated_i10 gated_i11 gated_i12 gated_i13 gated_i14 gated_i15 gated_i16 gated_i17
+ gated_i18 gated_i19 gated_i20 gated_i21 gated_i22 gated_i23 gated_i24 gated_i25 gated_i26
+ gated_i27 gated_i28 gated_i29 gated_i30 gated_i31 gated_i32 gated_i33 gated_i34 gated_i35
+ gated_i36 gated_i37 gated_i38 gated_i39 gated_i40 gated_i41 gated_i42 gated_i43 gated_i44
+ gated_i45 gated_i46 gated_i47 gated_i48 gated_i49 gated_i50 gated_i51 gated_i52 gated_i53
+ gated_i54 gated_i55 gated_i56 gated_i57 gated_i58 gated_i59 gated_i60 gated_i61 gated_i62
+ gated_q0 gated_q1 gated_q2 gated_q3 gated_q4 gated_q5 gated_q6 gated_q7 gated_q8
+ gated_q9 gated_q10 gated_q11 gated_q12 gated_q13 gated_q14 gated_q15 gated_q16 gated_q17
+ gated_q18 gated_q19 gated_q20 gated_q21 gated_q22 gated_q23 gated_q24 gated_q25 gated_q26
+ gated_q27 gated_q28 gated_q29 gated_q30 gated_q31 gated_q32 gated_q33 gated_q34 gated_q35
+ gated_q36 gated_q37 gated_q38 gated_q39 gated_q40 gated_q41 gated_q42 gated_q43 gated_q44
+ gated_q45 gated_q46 gated_q47 gated_q48 gated_q49 gated_q50 gated_q51 gated_q52 gated_q53
+ gated_q54 gated_q55 gated_q56 gated_q57 gated_q58 gated_q59 gated_q60 gated_q61 gated_q62
+ cki_tree ckq_tree RFOUT VDDPA VDDD VSS cellarray

* ==============================================================================
* Latches; logical cell k at (row, column), spread about the centre so that a
* linear gradient cancels in every thermometer code
* ==============================================================================

xslice0 ENI0 ENQ0 cki_r3 ckq_r3 ld_r3 RST_N gated_i0 gated_q0 VDDCK VSS dacslice ; row 3 column 4
xslice1 ENI1 ENQ1 cki_r2 ckq_r2 ld_r2 RST_N gated_i1 gated_q1 VDDCK VSS dacslice ; row 2 column 4
xslice2 ENI2 ENQ2 cki_r4 ckq_r4 ld_r4 RST_N gated_i2 gated_q2 VDDCK VSS dacslice ; row 4 column 4
xslice3 ENI3 ENQ3 cki_r1 ckq_r1 ld_r1 RST_N gated_i3 gated_q3 VDDCK VSS dacslice ; row 1 column 4
xslice4 ENI4 ENQ4 cki_r5 ckq_r5 ld_r5 RST_N gated_i4 gated_q4 VDDCK VSS dacslice ; row 5 column 4
xslice5 ENI5 ENQ5 cki_r0 ckq_r0 ld_r0 RST_N gated_i5 gated_q5 VDDCK VSS dacslice ; row 0 column 4
xslice6 ENI6 ENQ6 cki_r6 ckq_r6 ld_r6 RST_N gated_i6 gated_q6 VDDCK VSS dacslice ; row 6 column 4
xslice7 ENI7 ENQ7 cki_r3 ckq_r3 ld_r3 RST_N gated_i7 gated_q7 VDDCK VSS dacslice ; row 3 column 3
xslice8 ENI8 ENQ8 cki_r2 ckq_r2 ld_r2 RST_N gated_i8 gated_q8 VDDCK VSS dacslice ; row 2 column 3
xslice9 ENI9 ENQ9 cki_r4 ckq_r4 ld_r4 RST_N gated_i9 gated_q9 VDDCK VSS dacslice ; row 4 column 3
xslice10 ENI10 ENQ10 cki_r1 ckq_r1 ld_r1 RST_N gated_i10 gated_q10 VDDCK VSS dacslice ; row 1 column 3
xslice11 ENI11 ENQ11 cki_r5 ckq_r5 ld_r5 RST_N gated_i11 gated_q11 VDDCK VSS dacslice ; row 5 column 3
xslice12 ENI12 ENQ12 cki_r0 ckq_r0 ld_r0 RST_N gated_i12 gated_q12 VDDCK VSS dacslice ; row 0 column 3
xslice13 ENI13 ENQ13 cki_r6 ckq_r6 ld_r6 RST_N gated_i13 gated_q13 VDDCK VSS dacslice ; row 6 column 3
xslice14 ENI14 ENQ14 cki_r3 ckq_r3 ld_r3 RST_N gated_i14 gated_q14 VDDCK VSS dacslice ; row 3 column 5
xslice15 ENI15 ENQ15 cki_r2 ckq_r2 ld_r2 RST_N gated_i15 gated_q15 VDDCK VSS dacslice ; row 2 column 5
xslice16 ENI16 ENQ16 cki_r4 ckq_r4 ld_r4 RST_N gated_i16 gated_q16 VDDCK VSS dacslice ; row 4 column 5
xslice17 ENI17 ENQ17 cki_r1 ckq_r1 ld_r1 RST_N gated_i17 gated_q17 VDDCK VSS dacslice ; row 1 column 5
xslice18 ENI18 ENQ18 cki_r5 ckq_r5 ld_r5 RST_N gated_i18 gated_q18 VDDCK VSS dacslice ; row 5 column 5
xslice19 ENI19 ENQ19 cki_r0 ckq_r0 ld_r0 RST_N gated_i19 gated_q19 VDDCK VSS dacslice ; row 0 column 5
xslice20 ENI20 ENQ20 cki_r6 ckq_r6 ld_r6 RST_N gated_i20 gated_q20 VDDCK VSS dacslice ; row 6 column 5
xslice21 ENI21 ENQ21 cki_r3 ckq_r3 ld_r3 RST_N gated_i21 gated_q21 VDDCK VSS dacslice ; row 3 column 2
xslice22 ENI22 ENQ22 cki_r2 ckq_r2 ld_r2 RST_N gated_i22 gated_q22 VDDCK VSS dacslice ; row 2 column 2
xslice23 ENI23 ENQ23 cki_r4 ckq_r4 ld_r4 RST_N gated_i23 gated_q23 VDDCK VSS dacslice ; row 4 column 2
xslice24 ENI24 ENQ24 cki_r1 ckq_r1 ld_r1 RST_N gated_i24 gated_q24 VDDCK VSS dacslice ; row 1 column 2
xslice25 ENI25 ENQ25 cki_r5 ckq_r5 ld_r5 RST_N gated_i25 gated_q25 VDDCK VSS dacslice ; row 5 column 2
xslice26 ENI26 ENQ26 cki_r0 ckq_r0 ld_r0 RST_N gated_i26 gated_q26 VDDCK VSS dacslice ; row 0 column 2
xslice27 ENI27 ENQ27 cki_r6 ckq_r6 ld_r6 RST_N gated_i27 gated_q27 VDDCK VSS dacslice ; row 6 column 2
xslice28 ENI28 ENQ28 cki_r3 ckq_r3 ld_r3 RST_N gated_i28 gated_q28 VDDCK VSS dacslice ; row 3 column 6
xslice29 ENI29 ENQ29 cki_r2 ckq_r2 ld_r2 RST_N gated_i29 gated_q29 VDDCK VSS dacslice ; row 2 column 6
xslice30 ENI30 ENQ30 cki_r4 ckq_r4 ld_r4 RST_N gated_i30 gated_q30 VDDCK VSS dacslice ; row 4 column 6
xslice31 ENI31 ENQ31 cki_r1 ckq_r1 ld_r1 RST_N gated_i31 gated_q31 VDDCK VSS dacslice ; row 1 column 6
xslice32 ENI32 ENQ32 cki_r5 ckq_r5 ld_r5 RST_N gated_i32 gated_q32 VDDCK VSS dacslice ; row 5 column 6
xslice33 ENI33 ENQ33 cki_r0 ckq_r0 ld_r0 RST_N gated_i33 gated_q33 VDDCK VSS dacslice ; row 0 column 6
xslice34 ENI34 ENQ34 cki_r6 ckq_r6 ld_r6 RST_N gated_i34 gated_q34 VDDCK VSS dacslice ; row 6 column 6
xslice35 ENI35 ENQ35 cki_r3 ckq_r3 ld_r3 RST_N gated_i35 gated_q35 VDDCK VSS dacslice ; row 3 column 1
xslice36 ENI36 ENQ36 cki_r2 ckq_r2 ld_r2 RST_N gated_i36 gated_q36 VDDCK VSS dacslice ; row 2 column 1
xslice37 ENI37 ENQ37 cki_r4 ckq_r4 ld_r4 RST_N gated_i37 gated_q37 VDDCK VSS dacslice ; row 4 column 1
xslice38 ENI38 ENQ38 cki_r1 ckq_r1 ld_r1 RST_N gated_i38 gated_q38 VDDCK VSS dacslice ; row 1 column 1
xslice39 ENI39 ENQ39 cki_r5 ckq_r5 ld_r5 RST_N gated_i39 gated_q39 VDDCK VSS dacslice ; row 5 column 1
xslice40 ENI40 ENQ40 cki_r0 ckq_r0 ld_r0 RST_N gated_i40 gated_q40 VDDCK VSS dacslice ; row 0 column 1
xslice41 ENI41 ENQ41 cki_r6 ckq_r6 ld_r6 RST_N gated_i41 gated_q41 VDDCK VSS dacslice ; row 6 column 1
xslice42 ENI42 ENQ42 cki_r3 ckq_r3 ld_r3 RST_N gated_i42 gated_q42 VDDCK VSS dacslice ; row 3 column 7
xslice43 ENI43 ENQ43 cki_r2 ckq_r2 ld_r2 RST_N gated_i43 gated_q43 VDDCK VSS dacslice ; row 2 column 7
xslice44 ENI44 ENQ44 cki_r4 ckq_r4 ld_r4 RST_N gated_i44 gated_q44 VDDCK VSS dacslice ; row 4 column 7
xslice45 ENI45 ENQ45 cki_r1 ckq_r1 ld_r1 RST_N gated_i45 gated_q45 VDDCK VSS dacslice ; row 1 column 7
xslice46 ENI46 ENQ46 cki_r5 ckq_r5 ld_r5 RST_N gated_i46 gated_q46 VDDCK VSS dacslice ; row 5 column 7
xslice47 ENI47 ENQ47 cki_r0 ckq_r0 ld_r0 RST_N gated_i47 gated_q47 VDDCK VSS dacslice ; row 0 column 7
xslice48 ENI48 ENQ48 cki_r6 ckq_r6 ld_r6 RST_N gated_i48 gated_q48 VDDCK VSS dacslice ; row 6 column 7
xslice49 ENI49 ENQ49 cki_r3 ckq_r3 ld_r3 RST_N gated_i49 gated_q49 VDDCK VSS dacslice ; row 3 column 0
xslice50 ENI50 ENQ50 cki_r2 ckq_r2 ld_r2 RST_N gated_i50 gated_q50 VDDCK VSS dacslice ; row 2 column 0
xslice51 ENI51 ENQ51 cki_r4 ckq_r4 ld_r4 RST_N gated_i51 gated_q51 VDDCK VSS dacslice ; row 4 column 0
xslice52 ENI52 ENQ52 cki_r1 ckq_r1 ld_r1 RST_N gated_i52 gated_q52 VDDCK VSS dacslice ; row 1 column 0
xslice53 ENI53 ENQ53 cki_r5 ckq_r5 ld_r5 RST_N gated_i53 gated_q53 VDDCK VSS dacslice ; row 5 column 0
xslice54 ENI54 ENQ54 cki_r0 ckq_r0 ld_r0 RST_N gated_i54 gated_q54 VDDCK VSS dacslice ; row 0 column 0
xslice55 ENI55 ENQ55 cki_r6 ckq_r6 ld_r6 RST_N gated_i55 gated_q55 VDDCK VSS dacslice ; row 6 column 0
xslice56 ENI56 ENQ56 cki_r3 ckq_r3 ld_r3 RST_N gated_i56 gated_q56 VDDCK VSS dacslice ; row 3 column 8
xslice57 ENI57 ENQ57 cki_r2 ckq_r2 ld_r2 RST_N gated_i57 gated_q57 VDDCK VSS dacslice ; row 2 column 8
xslice58 ENI58 ENQ58 cki_r4 ckq_r4 ld_r4 RST_N gated_i58 gated_q58 VDDCK VSS dacslice ; row 4 column 8
xslice59 ENI59 ENQ59 cki_r1 ckq_r1 ld_r1 RST_N gated_i59 gated_q59 VDDCK VSS dacslice ; row 1 column 8
xslice60 ENI60 ENQ60 cki_r5 ckq_r5 ld_r5 RST_N gated_i60 gated_q60 VDDCK VSS dacslice ; row 5 column 8
xslice61 ENI61 ENQ61 cki_r0 ckq_r0 ld_r0 RST_N gated_i61 gated_q61 VDDCK VSS dacslice ; row 0 column 8
xslice62 ENI62 ENQ62 cki_r6 ckq_r6 ld_r6 RST_N gated_i62 gated_q62 VDDCK VSS dacslice ; row 6 column 8

.ends dacarray

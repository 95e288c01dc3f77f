v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pacell.sch : unit cell, AO22, driver and capacitor} -400 -760 0 0 0.5 0.5 {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=ENI}
C {ipin.sym} -700 -240 0 0 {name=p2 lab=CKI}
C {ipin.sym} -700 -180 0 0 {name=p3 lab=ENQ}
C {ipin.sym} -700 -120 0 0 {name=p4 lab=CKQ}
C {iopin.sym} -700 -60 0 0 {name=p5 lab=TOP}
C {iopin.sym} -700 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -700 30 0 0 {name=p8 lab=VDDD}
C {iopin.sym} -700 60 0 0 {name=p7 lab=VSS}
T {ENI CKI ENQ CKQ | BOTTOM
1   1   x   x   | 1
x   x   1   1   | 1
other           | 0} -760 180 0 0 0.25 0.25 {}
T {AO22} -400 -380 0 0 0.35 0.35 {}
T {Driver and unit capacitor} -400 520 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=M1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} -380 -330 0 1 {name=l1 lab=NANDI}
C {lab_pin.sym} -420 -300 0 0 {name=l2 lab=CKI}
C {lab_pin.sym} -380 -270 0 1 {name=l3 lab=MIDI}
C {lab_pin.sym} -380 -300 0 1 {name=l4 lab=VSS}
T {M1: late CKI next to output} -460 -255 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -300 0 0 {name=M2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} -40 -330 0 1 {name=l5 lab=MIDI}
C {lab_pin.sym} -80 -300 0 0 {name=l6 lab=ENI}
C {lab_pin.sym} -40 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -40 -300 0 1 {name=l8 lab=VSS}
T {M2: ENI load 1.5 fF} -120 -255 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -300 0 0 {name=M3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 300 -330 0 1 {name=l9 lab=VDDD}
C {lab_pin.sym} 260 -300 0 0 {name=l10 lab=ENI}
C {lab_pin.sym} 300 -270 0 1 {name=l11 lab=NANDI}
C {lab_pin.sym} 300 -300 0 1 {name=l12 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -300 0 0 {name=M4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 640 -330 0 1 {name=l13 lab=VDDD}
C {lab_pin.sym} 600 -300 0 0 {name=l14 lab=CKI}
C {lab_pin.sym} 640 -270 0 1 {name=l15 lab=NANDI}
C {lab_pin.sym} 640 -300 0 1 {name=l16 lab=VDDD}
T {M4: small CKI load} 560 -255 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -300 0 0 {name=M5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 980 -330 0 1 {name=l17 lab=NANDQ}
C {lab_pin.sym} 940 -300 0 0 {name=l18 lab=CKQ}
C {lab_pin.sym} 980 -270 0 1 {name=l19 lab=MIDQ}
C {lab_pin.sym} 980 -300 0 1 {name=l20 lab=VSS}
T {M5 to M8 mirror M1 to M4 for I/Q match} 900 -255 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=M6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1320 -330 0 1 {name=l21 lab=MIDQ}
C {lab_pin.sym} 1280 -300 0 0 {name=l22 lab=ENQ}
C {lab_pin.sym} 1320 -270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 -300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -300 0 0 {name=M7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1660 -330 0 1 {name=l25 lab=VDDD}
C {lab_pin.sym} 1620 -300 0 0 {name=l26 lab=ENQ}
C {lab_pin.sym} 1660 -270 0 1 {name=l27 lab=NANDQ}
C {lab_pin.sym} 1660 -300 0 1 {name=l28 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -80 0 0 {name=M8 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} -380 -110 0 1 {name=l29 lab=VDDD}
C {lab_pin.sym} -420 -80 0 0 {name=l30 lab=CKQ}
C {lab_pin.sym} -380 -50 0 1 {name=l31 lab=NANDQ}
C {lab_pin.sym} -380 -80 0 1 {name=l32 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -80 0 0 {name=M9 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} -40 -110 0 1 {name=l33 lab=AO}
C {lab_pin.sym} -80 -80 0 0 {name=l34 lab=NANDI}
C {lab_pin.sym} -40 -50 0 1 {name=l35 lab=MIDA}
C {lab_pin.sym} -40 -80 0 1 {name=l36 lab=VSS}
T {M9: half stack, NANDI on top} -120 -35 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -80 0 0 {name=M10 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 300 -110 0 1 {name=l37 lab=MIDA}
C {lab_pin.sym} 260 -80 0 0 {name=l38 lab=NANDQ}
C {lab_pin.sym} 300 -50 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 300 -80 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -80 0 0 {name=M11 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 640 -110 0 1 {name=l41 lab=AO}
C {lab_pin.sym} 600 -80 0 0 {name=l42 lab=NANDQ}
C {lab_pin.sym} 640 -50 0 1 {name=l43 lab=MIDB}
C {lab_pin.sym} 640 -80 0 1 {name=l44 lab=VSS}
T {M11: half stack, NANDQ on top} 560 -35 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -80 0 0 {name=M12 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 980 -110 0 1 {name=l45 lab=MIDB}
C {lab_pin.sym} 940 -80 0 0 {name=l46 lab=NANDI}
C {lab_pin.sym} 980 -50 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 980 -80 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -80 0 0 {name=M13 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.374p ad=0.374p ps=2.88u pd=2.88u}
C {lab_pin.sym} 1320 -110 0 1 {name=l49 lab=VDDD}
C {lab_pin.sym} 1280 -80 0 0 {name=l50 lab=NANDI}
C {lab_pin.sym} 1320 -50 0 1 {name=l51 lab=AO}
C {lab_pin.sym} 1320 -80 0 1 {name=l52 lab=VDDD}
T {M13, M14: the AO edge hardly moves the AM-PM} 1240 -35 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -80 0 0 {name=M14 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.374p ad=0.374p ps=2.88u pd=2.88u}
C {lab_pin.sym} 1660 -110 0 1 {name=l53 lab=VDDD}
C {lab_pin.sym} 1620 -80 0 0 {name=l54 lab=NANDQ}
C {lab_pin.sym} 1660 -50 0 1 {name=l55 lab=AO}
C {lab_pin.sym} 1660 -80 0 1 {name=l56 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 620 0 0 {name=M15 l=0.13u w=3.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.054p ad=1.054p ps=6.88u pd=6.88u}
C {lab_pin.sym} -380 590 0 1 {name=l57 lab=DRIVE}
C {lab_pin.sym} -420 620 0 0 {name=l58 lab=AO}
C {lab_pin.sym} -380 650 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} -380 620 0 1 {name=l60 lab=VSS}
T {M15, M16: taper 3.5 to M17, M18} -460 665 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 620 0 0 {name=M16 l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} -40 590 0 1 {name=l61 lab=VDDD}
C {lab_pin.sym} -80 620 0 0 {name=l62 lab=AO}
C {lab_pin.sym} -40 650 0 1 {name=l63 lab=DRIVE}
C {lab_pin.sym} -40 620 0 1 {name=l64 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 620 0 0 {name=M17 l=0.13u w=10.8u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.376p ad=2.052p ps=17.36u pd=14.6u}
C {lab_pin.sym} 300 590 0 1 {name=l65 lab=BOTTOM}
C {lab_pin.sym} 260 620 0 0 {name=l66 lab=DRIVE}
C {lab_pin.sym} 300 650 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 300 620 0 1 {name=l68 lab=VSS}
T {M17: Rn 67 ohm, Wp/Wn 1.6 least Rn+Rp} 220 665 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 620 0 0 {name=M18 l=0.13u w=17.55u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.51p ad=3.51p ps=24.72u pd=24.72u}
C {lab_pin.sym} 640 590 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 600 620 0 0 {name=l70 lab=DRIVE}
C {lab_pin.sym} 640 650 0 1 {name=l71 lab=BOTTOM}
C {lab_pin.sym} 640 620 0 1 {name=l72 lab=VDD}
T {M18: Rp 114 ohm; a weaker pair spreads I from Q at (31,31)} 560 665 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1500 620 0 0 {name=C1 model=cap_cmim w=6.45e-6 l=6.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 590 0 1 {name=l73 lab=TOP}
C {lab_pin.sym} 1500 650 0 1 {name=l74 lab=BOTTOM}
T {C1: Cu 63.5 fF from the kit model} 1440 665 0 0 0.18 0.18 {}
T {Clock load switched by the enable} -400 160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 250 0 0 {name=MC1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -380 220 0 1 {name=l75 lab=MIDI}
C {lab_pin.sym} -420 250 0 0 {name=l76 lab=CKI}
C {lab_pin.sym} -380 280 0 1 {name=l77 lab=MIDI}
C {lab_pin.sym} -380 250 0 1 {name=l78 lab=VSS}
T {MC1: a channel forms only while M2 holds MIDI low,
so CKI slows with the number of I cells and
tracks the faster driver edge at high code} -460 295 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 250 0 0 {name=MC2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -40 220 0 1 {name=l79 lab=MIDQ}
C {lab_pin.sym} -80 250 0 0 {name=l80 lab=CKQ}
C {lab_pin.sym} -40 280 0 1 {name=l81 lab=MIDQ}
C {lab_pin.sym} -40 250 0 1 {name=l82 lab=VSS}

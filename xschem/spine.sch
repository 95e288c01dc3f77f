v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spine.sch : two-stage clock spine driver} -600 -760 0 0 0.6 0.6 {}
L 4 -600 -700 1480 -700 {}
C {ipin.sym} -560 -620 0 0 {name=p1 lab=IN}
C {opin.sym} -560 -580 0 0 {name=p2 lab=OUT}
C {iopin.sym} -560 -540 0 0 {name=p3 lab=VDD}
C {iopin.sym} -560 -500 0 0 {name=p4 lab=VSS}
L 4 -60 -610 680 -610 {}
T {Input stage} -60 -600 0 0 0.35 0.35 {}
T {Each stage is split into separate devices, since the
kit draws sigma-L once per device whatever its width.} -60 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=M1 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.425p ad=0.425p ps=3.18u pd=3.18u}
C {lab_pin.sym} 20 -490 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -460 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=S1}
C {lab_pin.sym} 20 -460 0 1 {name=l4 lab=VDD}
T {eight 1.25 um devices} 150 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -330 0 0 {name=M2 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.425p ad=0.425p ps=3.18u pd=3.18u}
C {lab_pin.sym} 20 -360 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 -330 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -300 0 1 {name=l7 lab=S1}
C {lab_pin.sym} 20 -330 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.425p ad=0.425p ps=3.18u pd=3.18u}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=S1}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -70 0 0 {name=M4 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.425p ad=0.425p ps=3.18u pd=3.18u}
C {lab_pin.sym} 20 -100 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 -70 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 20 -40 0 1 {name=l15 lab=S1}
C {lab_pin.sym} 20 -70 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=M5 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.425p ad=0.425p ps=3.18u pd=3.18u}
C {lab_pin.sym} 20 30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 60 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 20 90 0 1 {name=l19 lab=S1}
C {lab_pin.sym} 20 60 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 190 0 0 {name=M6 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.425p ad=0.425p ps=3.18u pd=3.18u}
C {lab_pin.sym} 20 160 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 190 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 20 220 0 1 {name=l23 lab=S1}
C {lab_pin.sym} 20 190 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M7 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.425p ad=0.425p ps=3.18u pd=3.18u}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=IN}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=S1}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=M8 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.425p ad=0.425p ps=3.18u pd=3.18u}
C {lab_pin.sym} 20 420 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 450 0 0 {name=l30 lab=IN}
C {lab_pin.sym} 20 480 0 1 {name=l31 lab=S1}
C {lab_pin.sym} 20 450 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=M9 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.425p ad=0.425p ps=3.18u pd=3.18u}
C {lab_pin.sym} 20 550 0 1 {name=l33 lab=S1}
C {lab_pin.sym} -20 580 0 0 {name=l34 lab=IN}
C {lab_pin.sym} 20 610 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 580 0 1 {name=l36 lab=VSS}
T {four 1.25 um devices} 150 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 710 0 0 {name=M10 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.425p ad=0.425p ps=3.18u pd=3.18u}
C {lab_pin.sym} 20 680 0 1 {name=l37 lab=S1}
C {lab_pin.sym} -20 710 0 0 {name=l38 lab=IN}
C {lab_pin.sym} 20 740 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 710 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M11 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.425p ad=0.425p ps=3.18u pd=3.18u}
C {lab_pin.sym} 20 810 0 1 {name=l41 lab=S1}
C {lab_pin.sym} -20 840 0 0 {name=l42 lab=IN}
C {lab_pin.sym} 20 870 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 970 0 0 {name=M12 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.425p ad=0.425p ps=3.18u pd=3.18u}
C {lab_pin.sym} 20 940 0 1 {name=l45 lab=S1}
C {lab_pin.sym} -20 970 0 0 {name=l46 lab=IN}
C {lab_pin.sym} 20 1000 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 970 0 1 {name=l48 lab=VSS}
L 4 740 -610 1480 -610 {}
T {Output stage} 740 -600 0 0 0.35 0.35 {}
T {Fanout about 10 into 0.33 pF of rows; 100 ps edges
at the rows keep clock power inside its budget.} 740 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -460 0 0 {name=M13 l=0.13u w=2.167u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7368p ad=0.7368p ps=5.014u pd=5.014u}
C {lab_pin.sym} 820 -490 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 780 -460 0 0 {name=l50 lab=S1}
C {lab_pin.sym} 820 -430 0 1 {name=l51 lab=OUT}
C {lab_pin.sym} 820 -460 0 1 {name=l52 lab=VDD}
T {twelve 2.17 um devices} 950 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -330 0 0 {name=M14 l=0.13u w=2.167u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7368p ad=0.7368p ps=5.014u pd=5.014u}
C {lab_pin.sym} 820 -360 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 780 -330 0 0 {name=l54 lab=S1}
C {lab_pin.sym} 820 -300 0 1 {name=l55 lab=OUT}
C {lab_pin.sym} 820 -330 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M15 l=0.13u w=2.167u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7368p ad=0.7368p ps=5.014u pd=5.014u}
C {lab_pin.sym} 820 -230 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l58 lab=S1}
C {lab_pin.sym} 820 -170 0 1 {name=l59 lab=OUT}
C {lab_pin.sym} 820 -200 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -70 0 0 {name=M16 l=0.13u w=2.167u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7368p ad=0.7368p ps=5.014u pd=5.014u}
C {lab_pin.sym} 820 -100 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 780 -70 0 0 {name=l62 lab=S1}
C {lab_pin.sym} 820 -40 0 1 {name=l63 lab=OUT}
C {lab_pin.sym} 820 -70 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 60 0 0 {name=M17 l=0.13u w=2.167u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7368p ad=0.7368p ps=5.014u pd=5.014u}
C {lab_pin.sym} 820 30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 780 60 0 0 {name=l66 lab=S1}
C {lab_pin.sym} 820 90 0 1 {name=l67 lab=OUT}
C {lab_pin.sym} 820 60 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 190 0 0 {name=M18 l=0.13u w=2.167u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7368p ad=0.7368p ps=5.014u pd=5.014u}
C {lab_pin.sym} 820 160 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 780 190 0 0 {name=l70 lab=S1}
C {lab_pin.sym} 820 220 0 1 {name=l71 lab=OUT}
C {lab_pin.sym} 820 190 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=M19 l=0.13u w=2.167u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7368p ad=0.7368p ps=5.014u pd=5.014u}
C {lab_pin.sym} 820 290 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 780 320 0 0 {name=l74 lab=S1}
C {lab_pin.sym} 820 350 0 1 {name=l75 lab=OUT}
C {lab_pin.sym} 820 320 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=M20 l=0.13u w=2.167u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7368p ad=0.7368p ps=5.014u pd=5.014u}
C {lab_pin.sym} 820 420 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 780 450 0 0 {name=l78 lab=S1}
C {lab_pin.sym} 820 480 0 1 {name=l79 lab=OUT}
C {lab_pin.sym} 820 450 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 580 0 0 {name=M21 l=0.13u w=2.167u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7368p ad=0.7368p ps=5.014u pd=5.014u}
C {lab_pin.sym} 820 550 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 780 580 0 0 {name=l82 lab=S1}
C {lab_pin.sym} 820 610 0 1 {name=l83 lab=OUT}
C {lab_pin.sym} 820 580 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 710 0 0 {name=M22 l=0.13u w=2.167u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7368p ad=0.7368p ps=5.014u pd=5.014u}
C {lab_pin.sym} 820 680 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 780 710 0 0 {name=l86 lab=S1}
C {lab_pin.sym} 820 740 0 1 {name=l87 lab=OUT}
C {lab_pin.sym} 820 710 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 840 0 0 {name=M23 l=0.13u w=2.167u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7368p ad=0.7368p ps=5.014u pd=5.014u}
C {lab_pin.sym} 820 810 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 780 840 0 0 {name=l90 lab=S1}
C {lab_pin.sym} 820 870 0 1 {name=l91 lab=OUT}
C {lab_pin.sym} 820 840 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 970 0 0 {name=M24 l=0.13u w=2.167u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7368p ad=0.7368p ps=5.014u pd=5.014u}
C {lab_pin.sym} 820 940 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 780 970 0 0 {name=l94 lab=S1}
C {lab_pin.sym} 820 1000 0 1 {name=l95 lab=OUT}
C {lab_pin.sym} 820 970 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=M25 l=0.13u w=2.167u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7368p ad=0.7368p ps=5.014u pd=5.014u}
C {lab_pin.sym} 820 1070 0 1 {name=l97 lab=OUT}
C {lab_pin.sym} 780 1100 0 0 {name=l98 lab=S1}
C {lab_pin.sym} 820 1130 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 820 1100 0 1 {name=l100 lab=VSS}
T {six 2.17 um devices} 950 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1230 0 0 {name=M26 l=0.13u w=2.167u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7368p ad=0.7368p ps=5.014u pd=5.014u}
C {lab_pin.sym} 820 1200 0 1 {name=l101 lab=OUT}
C {lab_pin.sym} 780 1230 0 0 {name=l102 lab=S1}
C {lab_pin.sym} 820 1260 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 820 1230 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1360 0 0 {name=M27 l=0.13u w=2.167u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7368p ad=0.7368p ps=5.014u pd=5.014u}
C {lab_pin.sym} 820 1330 0 1 {name=l105 lab=OUT}
C {lab_pin.sym} 780 1360 0 0 {name=l106 lab=S1}
C {lab_pin.sym} 820 1390 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 820 1360 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1490 0 0 {name=M28 l=0.13u w=2.167u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7368p ad=0.7368p ps=5.014u pd=5.014u}
C {lab_pin.sym} 820 1460 0 1 {name=l109 lab=OUT}
C {lab_pin.sym} 780 1490 0 0 {name=l110 lab=S1}
C {lab_pin.sym} 820 1520 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 820 1490 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1620 0 0 {name=M29 l=0.13u w=2.167u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7368p ad=0.7368p ps=5.014u pd=5.014u}
C {lab_pin.sym} 820 1590 0 1 {name=l113 lab=OUT}
C {lab_pin.sym} 780 1620 0 0 {name=l114 lab=S1}
C {lab_pin.sym} 820 1650 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 820 1620 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1750 0 0 {name=M30 l=0.13u w=2.167u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.7368p ad=0.7368p ps=5.014u pd=5.014u}
C {lab_pin.sym} 820 1720 0 1 {name=l117 lab=OUT}
C {lab_pin.sym} 780 1750 0 0 {name=l118 lab=S1}
C {lab_pin.sym} 820 1780 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 820 1750 0 1 {name=l120 lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {signsel.sch : axis clock sign selector with reset} -1000 -900 0 0 0.6 0.6 {}
L 4 -1000 -840 3880 -840 {}
C {ipin.sym} -960 -760 0 0 {name=p1 lab=PHA}
C {ipin.sym} -960 -720 0 0 {name=p2 lab=PHB}
C {ipin.sym} -960 -680 0 0 {name=p3 lab=SGN}
C {ipin.sym} -960 -640 0 0 {name=p4 lab=LD}
C {ipin.sym} -960 -600 0 0 {name=p5 lab=RST_N}
C {opin.sym} -960 -560 0 0 {name=p6 lab=CKX}
C {iopin.sym} -960 -520 0 0 {name=p7 lab=VDD}
C {iopin.sym} -960 -480 0 0 {name=p8 lab=VSS}
L 4 -60 -790 680 -790 {}
T {Sign latch} -60 -780 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -690 0 0 {name=M1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 20 -720 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -690 0 0 {name=l2 lab=LD}
C {lab_pin.sym} 20 -660 0 1 {name=l3 lab=LDN}
C {lab_pin.sym} 20 -690 0 1 {name=l4 lab=VDD}
T {fast local LD complement for the sign path} 150 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -560 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 20 -590 0 1 {name=l5 lab=LDN}
C {lab_pin.sym} -20 -560 0 0 {name=l6 lab=LD}
C {lab_pin.sym} 20 -530 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -560 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -430 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -460 0 1 {name=l9 lab=SX}
C {lab_pin.sym} -20 -430 0 0 {name=l10 lab=LD}
C {lab_pin.sym} 20 -400 0 1 {name=l11 lab=SGN}
C {lab_pin.sym} 20 -430 0 1 {name=l12 lab=VSS}
T {sign path, settles before the phase edge at ss} 150 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=SGN}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=LDN}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=SX}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -170 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 20 -200 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 -170 0 0 {name=l18 lab=SX}
C {lab_pin.sym} 20 -140 0 1 {name=l19 lab=SN}
C {lab_pin.sym} 20 -170 0 1 {name=l20 lab=VDD}
T {NAND with RST_N, so reset reads as positive} 150 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -70 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 -40 0 0 {name=l22 lab=RST_N}
C {lab_pin.sym} 20 -10 0 1 {name=l23 lab=SN}
C {lab_pin.sym} 20 -40 0 1 {name=l24 lab=VDD}
T {reset pull-up only} 150 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 60 0 1 {name=l25 lab=SN}
C {lab_pin.sym} -20 90 0 0 {name=l26 lab=SX}
C {lab_pin.sym} 20 120 0 1 {name=l27 lab=SN_X}
C {lab_pin.sym} 20 90 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 190 0 1 {name=l29 lab=SN_X}
C {lab_pin.sym} -20 220 0 0 {name=l30 lab=RST_N}
C {lab_pin.sym} 20 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 320 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 350 0 0 {name=l34 lab=SN}
C {lab_pin.sym} 20 380 0 1 {name=l35 lab=SK_KP}
C {lab_pin.sym} 20 350 0 1 {name=l36 lab=VDD}
T {minimum keepers throughout} 150 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 450 0 1 {name=l37 lab=SK_KP}
C {lab_pin.sym} -20 480 0 0 {name=l38 lab=LD}
C {lab_pin.sym} 20 510 0 1 {name=l39 lab=SX}
C {lab_pin.sym} 20 480 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 610 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 580 0 1 {name=l41 lab=SX}
C {lab_pin.sym} -20 610 0 0 {name=l42 lab=LDN}
C {lab_pin.sym} 20 640 0 1 {name=l43 lab=SK_KN}
C {lab_pin.sym} 20 610 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 710 0 1 {name=l45 lab=SK_KN}
C {lab_pin.sym} -20 740 0 0 {name=l46 lab=SN}
C {lab_pin.sym} 20 770 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 740 0 1 {name=l48 lab=VSS}
L 4 -60 900 680 900 {}
T {Enable inputs} -60 910 0 0 0.35 0.35 {}
T {DA and DB read the storage node SX directly
to save one stage on the sign path.} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 20 1020 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 1050 0 0 {name=l50 lab=SX}
C {lab_pin.sym} 20 1080 0 1 {name=l51 lab=DA_X}
C {lab_pin.sym} 20 1050 0 1 {name=l52 lab=VDD}
T {three-high stack, widened} 150 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1180 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 20 1150 0 1 {name=l53 lab=DA_X}
C {lab_pin.sym} -20 1180 0 0 {name=l54 lab=RA}
C {lab_pin.sym} 20 1210 0 1 {name=l55 lab=DA_Y}
C {lab_pin.sym} 20 1180 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1310 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 20 1280 0 1 {name=l57 lab=DA_Y}
C {lab_pin.sym} -20 1310 0 0 {name=l58 lab=ENBD}
C {lab_pin.sym} 20 1340 0 1 {name=l59 lab=DA}
C {lab_pin.sym} 20 1310 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=M16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 20 1410 0 1 {name=l61 lab=DA}
C {lab_pin.sym} -20 1440 0 0 {name=l62 lab=SX}
C {lab_pin.sym} 20 1470 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=l64 lab=VSS}
T {fast fall closes the leaving gate} 150 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1570 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 1540 0 1 {name=l65 lab=DA}
C {lab_pin.sym} -20 1570 0 0 {name=l66 lab=ENBD}
C {lab_pin.sym} 20 1600 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 1570 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1670 0 1 {name=l69 lab=DA}
C {lab_pin.sym} -20 1700 0 0 {name=l70 lab=RA}
C {lab_pin.sym} 20 1730 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 1700 0 1 {name=l72 lab=VSS}
T {held low until reset is released} 150 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1830 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 20 1800 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -20 1830 0 0 {name=l74 lab=SN}
C {lab_pin.sym} 20 1860 0 1 {name=l75 lab=DB_X}
C {lab_pin.sym} 20 1830 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1960 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 20 1930 0 1 {name=l77 lab=DB_X}
C {lab_pin.sym} -20 1960 0 0 {name=l78 lab=RB}
C {lab_pin.sym} 20 1990 0 1 {name=l79 lab=DB_Y}
C {lab_pin.sym} 20 1960 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2090 0 0 {name=M21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 20 2060 0 1 {name=l81 lab=DB_Y}
C {lab_pin.sym} -20 2090 0 0 {name=l82 lab=ENAD}
C {lab_pin.sym} 20 2120 0 1 {name=l83 lab=DB}
C {lab_pin.sym} 20 2090 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2220 0 0 {name=M22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 20 2190 0 1 {name=l85 lab=DB}
C {lab_pin.sym} -20 2220 0 0 {name=l86 lab=SN}
C {lab_pin.sym} 20 2250 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 2220 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2350 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 2320 0 1 {name=l89 lab=DB}
C {lab_pin.sym} -20 2350 0 0 {name=l90 lab=ENAD}
C {lab_pin.sym} 20 2380 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 20 2350 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2480 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 2450 0 1 {name=l93 lab=DB}
C {lab_pin.sym} -20 2480 0 0 {name=l94 lab=RB}
C {lab_pin.sym} 20 2510 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 20 2480 0 1 {name=l96 lab=VSS}
L 4 740 -790 1480 -790 {}
T {Enable A latch, open while PHA low} 740 -780 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -690 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 820 -720 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 780 -690 0 0 {name=l98 lab=PHA}
C {lab_pin.sym} 820 -660 0 1 {name=l99 lab=PHAN}
C {lab_pin.sym} 820 -690 0 1 {name=l100 lab=VDD}
T {light load on the phase input} 950 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -560 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 -590 0 1 {name=l101 lab=PHAN}
C {lab_pin.sym} 780 -560 0 0 {name=l102 lab=PHA}
C {lab_pin.sym} 820 -530 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 820 -560 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -430 0 0 {name=M27 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 820 -460 0 1 {name=l105 lab=XA}
C {lab_pin.sym} 780 -430 0 0 {name=l106 lab=PHAN}
C {lab_pin.sym} 820 -400 0 1 {name=l107 lab=DA}
C {lab_pin.sym} 820 -430 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M28 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 820 -330 0 1 {name=l109 lab=DA}
C {lab_pin.sym} 780 -300 0 0 {name=l110 lab=PHA}
C {lab_pin.sym} 820 -270 0 1 {name=l111 lab=XA}
C {lab_pin.sym} 820 -300 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -170 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 -200 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 780 -170 0 0 {name=l114 lab=XA}
C {lab_pin.sym} 820 -140 0 1 {name=l115 lab=ENAN}
C {lab_pin.sym} 820 -170 0 1 {name=l116 lab=VDD}
T {NAND with RST_N parks the gate at once} 950 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -40 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 -70 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 780 -40 0 0 {name=l118 lab=RST_N}
C {lab_pin.sym} 820 -10 0 1 {name=l119 lab=ENAN}
C {lab_pin.sym} 820 -40 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 90 0 0 {name=M31 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 820 60 0 1 {name=l121 lab=ENAN}
C {lab_pin.sym} 780 90 0 0 {name=l122 lab=XA}
C {lab_pin.sym} 820 120 0 1 {name=l123 lab=ENAN_X}
C {lab_pin.sym} 820 90 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=M32 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 820 190 0 1 {name=l125 lab=ENAN_X}
C {lab_pin.sym} 780 220 0 0 {name=l126 lab=RST_N}
C {lab_pin.sym} 820 250 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 820 220 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 350 0 0 {name=M33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 320 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 780 350 0 0 {name=l130 lab=ENAN}
C {lab_pin.sym} 820 380 0 1 {name=l131 lab=AK_KP}
C {lab_pin.sym} 820 350 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 450 0 1 {name=l133 lab=AK_KP}
C {lab_pin.sym} 780 480 0 0 {name=l134 lab=PHAN}
C {lab_pin.sym} 820 510 0 1 {name=l135 lab=XA}
C {lab_pin.sym} 820 480 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 610 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 580 0 1 {name=l137 lab=XA}
C {lab_pin.sym} 780 610 0 0 {name=l138 lab=PHA}
C {lab_pin.sym} 820 640 0 1 {name=l139 lab=AK_KN}
C {lab_pin.sym} 820 610 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 740 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 710 0 1 {name=l141 lab=AK_KN}
C {lab_pin.sym} 780 740 0 0 {name=l142 lab=ENAN}
C {lab_pin.sym} 820 770 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 820 740 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 870 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 840 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 780 870 0 0 {name=l146 lab=ENAN}
C {lab_pin.sym} 820 900 0 1 {name=l147 lab=ENA}
C {lab_pin.sym} 820 870 0 1 {name=l148 lab=VDD}
T {closes the gate well before the next phase edge at ss} 950 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 970 0 1 {name=l149 lab=ENA}
C {lab_pin.sym} 780 1000 0 0 {name=l150 lab=ENAN}
C {lab_pin.sym} 820 1030 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l152 lab=VSS}
L 4 740 1140 1480 1140 {}
T {Enable A delay} 740 1150 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1240 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 1210 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 780 1240 0 0 {name=l154 lab=ENA}
C {lab_pin.sym} 820 1270 0 1 {name=l155 lab=ENAM}
C {lab_pin.sym} 820 1240 0 1 {name=l156 lab=VDD}
T {slow on purpose: the interlock waits for the gate to close} 950 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1370 0 0 {name=M40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 1340 0 1 {name=l157 lab=ENAM}
C {lab_pin.sym} 780 1370 0 0 {name=l158 lab=ENA}
C {lab_pin.sym} 820 1400 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 820 1370 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 1470 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 780 1500 0 0 {name=l162 lab=ENAM}
C {lab_pin.sym} 820 1530 0 1 {name=l163 lab=ENAD}
C {lab_pin.sym} 820 1500 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1630 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 1600 0 1 {name=l165 lab=ENAD}
C {lab_pin.sym} 780 1630 0 0 {name=l166 lab=ENAM}
C {lab_pin.sym} 820 1660 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 820 1630 0 1 {name=l168 lab=VSS}
L 4 1540 -790 2280 -790 {}
T {Enable B latch, open while PHB low} 1540 -780 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -690 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1620 -720 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1580 -690 0 0 {name=l170 lab=PHB}
C {lab_pin.sym} 1620 -660 0 1 {name=l171 lab=PHBN}
C {lab_pin.sym} 1620 -690 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -560 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 -590 0 1 {name=l173 lab=PHBN}
C {lab_pin.sym} 1580 -560 0 0 {name=l174 lab=PHB}
C {lab_pin.sym} 1620 -530 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1620 -560 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -430 0 0 {name=M45 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1620 -460 0 1 {name=l177 lab=XB}
C {lab_pin.sym} 1580 -430 0 0 {name=l178 lab=PHBN}
C {lab_pin.sym} 1620 -400 0 1 {name=l179 lab=DB}
C {lab_pin.sym} 1620 -430 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M46 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1620 -330 0 1 {name=l181 lab=DB}
C {lab_pin.sym} 1580 -300 0 0 {name=l182 lab=PHB}
C {lab_pin.sym} 1620 -270 0 1 {name=l183 lab=XB}
C {lab_pin.sym} 1620 -300 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -170 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 -200 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 1580 -170 0 0 {name=l186 lab=XB}
C {lab_pin.sym} 1620 -140 0 1 {name=l187 lab=ENBN}
C {lab_pin.sym} 1620 -170 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -40 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 -70 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 1580 -40 0 0 {name=l190 lab=RST_N}
C {lab_pin.sym} 1620 -10 0 1 {name=l191 lab=ENBN}
C {lab_pin.sym} 1620 -40 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 90 0 0 {name=M49 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1620 60 0 1 {name=l193 lab=ENBN}
C {lab_pin.sym} 1580 90 0 0 {name=l194 lab=XB}
C {lab_pin.sym} 1620 120 0 1 {name=l195 lab=ENBN_X}
C {lab_pin.sym} 1620 90 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=M50 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1620 190 0 1 {name=l197 lab=ENBN_X}
C {lab_pin.sym} 1580 220 0 0 {name=l198 lab=RST_N}
C {lab_pin.sym} 1620 250 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1620 220 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 350 0 0 {name=M51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 320 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1580 350 0 0 {name=l202 lab=ENBN}
C {lab_pin.sym} 1620 380 0 1 {name=l203 lab=BK_KP}
C {lab_pin.sym} 1620 350 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=M52 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 450 0 1 {name=l205 lab=BK_KP}
C {lab_pin.sym} 1580 480 0 0 {name=l206 lab=PHBN}
C {lab_pin.sym} 1620 510 0 1 {name=l207 lab=XB}
C {lab_pin.sym} 1620 480 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 610 0 0 {name=M53 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 580 0 1 {name=l209 lab=XB}
C {lab_pin.sym} 1580 610 0 0 {name=l210 lab=PHB}
C {lab_pin.sym} 1620 640 0 1 {name=l211 lab=BK_KN}
C {lab_pin.sym} 1620 610 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 740 0 0 {name=M54 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 710 0 1 {name=l213 lab=BK_KN}
C {lab_pin.sym} 1580 740 0 0 {name=l214 lab=ENBN}
C {lab_pin.sym} 1620 770 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1620 740 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 870 0 0 {name=M55 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 840 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 1580 870 0 0 {name=l218 lab=ENBN}
C {lab_pin.sym} 1620 900 0 1 {name=l219 lab=ENB}
C {lab_pin.sym} 1620 870 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 970 0 1 {name=l221 lab=ENB}
C {lab_pin.sym} 1580 1000 0 0 {name=l222 lab=ENBN}
C {lab_pin.sym} 1620 1030 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1620 1000 0 1 {name=l224 lab=VSS}
L 4 1540 1140 2280 1140 {}
T {Enable B delay} 1540 1150 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1240 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 1210 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 1580 1240 0 0 {name=l226 lab=ENB}
C {lab_pin.sym} 1620 1270 0 1 {name=l227 lab=ENBM}
C {lab_pin.sym} 1620 1240 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1370 0 0 {name=M58 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 1340 0 1 {name=l229 lab=ENBM}
C {lab_pin.sym} 1580 1370 0 0 {name=l230 lab=ENB}
C {lab_pin.sym} 1620 1400 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1620 1370 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=M59 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 1470 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 1580 1500 0 0 {name=l234 lab=ENBM}
C {lab_pin.sym} 1620 1530 0 1 {name=l235 lab=ENBD}
C {lab_pin.sym} 1620 1500 0 1 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1630 0 0 {name=M60 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 1600 0 1 {name=l237 lab=ENBD}
C {lab_pin.sym} 1580 1630 0 0 {name=l238 lab=ENBM}
C {lab_pin.sym} 1620 1660 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1620 1630 0 1 {name=l240 lab=VSS}
L 4 3140 -790 3880 -790 {}
T {Reset release} 3140 -780 0 0 0.35 0.35 {}
T {RA and RB are set at once by RST_N and cleared only
while their own phase is high, so a gate opens
at the next falling edge of its phase.} 3140 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -620 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3220 -650 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 3180 -620 0 0 {name=l242 lab=RST_N}
C {lab_pin.sym} 3220 -590 0 1 {name=l243 lab=RST}
C {lab_pin.sym} 3220 -620 0 1 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -490 0 0 {name=M62 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3220 -520 0 1 {name=l245 lab=RST}
C {lab_pin.sym} 3180 -490 0 0 {name=l246 lab=RST_N}
C {lab_pin.sym} 3220 -460 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 3220 -490 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -360 0 0 {name=M63 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3220 -390 0 1 {name=l249 lab=RA}
C {lab_pin.sym} 3180 -360 0 0 {name=l250 lab=PHA}
C {lab_pin.sym} 3220 -330 0 1 {name=l251 lab=RST}
C {lab_pin.sym} 3220 -360 0 1 {name=l252 lab=VSS}
T {open while its phase is high} 3350 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -230 0 0 {name=M64 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3220 -260 0 1 {name=l253 lab=RST}
C {lab_pin.sym} 3180 -230 0 0 {name=l254 lab=PHAN}
C {lab_pin.sym} 3220 -200 0 1 {name=l255 lab=RA}
C {lab_pin.sym} 3220 -230 0 1 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -100 0 0 {name=M65 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3220 -130 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 3180 -100 0 0 {name=l258 lab=RST_N}
C {lab_pin.sym} 3220 -70 0 1 {name=l259 lab=RA}
C {lab_pin.sym} 3220 -100 0 1 {name=l260 lab=VDD}
T {asynchronous set} 3350 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 30 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3220 0 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 3180 30 0 0 {name=l262 lab=RA}
C {lab_pin.sym} 3220 60 0 1 {name=l263 lab=RAN}
C {lab_pin.sym} 3220 30 0 1 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 160 0 0 {name=M67 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3220 130 0 1 {name=l265 lab=RAN}
C {lab_pin.sym} 3180 160 0 0 {name=l266 lab=RA}
C {lab_pin.sym} 3220 190 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 3220 160 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 290 0 0 {name=M68 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3220 260 0 1 {name=l269 lab=VDD}
C {lab_pin.sym} 3180 290 0 0 {name=l270 lab=RAN}
C {lab_pin.sym} 3220 320 0 1 {name=l271 lab=RA}
C {lab_pin.sym} 3220 290 0 1 {name=l272 lab=VDD}
T {long keepers, so the pass gate writes easily} 3350 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 420 0 0 {name=M69 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3220 390 0 1 {name=l273 lab=RA}
C {lab_pin.sym} 3180 420 0 0 {name=l274 lab=RAN}
C {lab_pin.sym} 3220 450 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 3220 420 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 550 0 0 {name=M70 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3220 520 0 1 {name=l277 lab=RB}
C {lab_pin.sym} 3180 550 0 0 {name=l278 lab=PHB}
C {lab_pin.sym} 3220 580 0 1 {name=l279 lab=RST}
C {lab_pin.sym} 3220 550 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 680 0 0 {name=M71 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3220 650 0 1 {name=l281 lab=RST}
C {lab_pin.sym} 3180 680 0 0 {name=l282 lab=PHBN}
C {lab_pin.sym} 3220 710 0 1 {name=l283 lab=RB}
C {lab_pin.sym} 3220 680 0 1 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 810 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3220 780 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 3180 810 0 0 {name=l286 lab=RST_N}
C {lab_pin.sym} 3220 840 0 1 {name=l287 lab=RB}
C {lab_pin.sym} 3220 810 0 1 {name=l288 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 940 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3220 910 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} 3180 940 0 0 {name=l290 lab=RB}
C {lab_pin.sym} 3220 970 0 1 {name=l291 lab=RBN}
C {lab_pin.sym} 3220 940 0 1 {name=l292 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1070 0 0 {name=M74 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3220 1040 0 1 {name=l293 lab=RBN}
C {lab_pin.sym} 3180 1070 0 0 {name=l294 lab=RB}
C {lab_pin.sym} 3220 1100 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 3220 1070 0 1 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1200 0 0 {name=M75 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3220 1170 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 3180 1200 0 0 {name=l298 lab=RBN}
C {lab_pin.sym} 3220 1230 0 1 {name=l299 lab=RB}
C {lab_pin.sym} 3220 1200 0 1 {name=l300 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1330 0 0 {name=M76 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3220 1300 0 1 {name=l301 lab=RB}
C {lab_pin.sym} 3180 1330 0 0 {name=l302 lab=RBN}
C {lab_pin.sym} 3220 1360 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 3220 1330 0 1 {name=l304 lab=VSS}
L 4 2340 -790 3080 -790 {}
T {Phase gates} 2340 -780 0 0 0.35 0.35 {}
T {NA = NAND(PHA, ENA) and NB = NAND(PHB, ENB);
both high park CKX low.} 2340 -730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -640 0 0 {name=M77 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2420 -670 0 1 {name=l305 lab=NA}
C {lab_pin.sym} 2380 -640 0 0 {name=l306 lab=PHA}
C {lab_pin.sym} 2420 -610 0 1 {name=l307 lab=NA_X}
C {lab_pin.sym} 2420 -640 0 1 {name=l308 lab=VSS}
T {phase device next to the output} 2550 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -510 0 0 {name=M78 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2420 -540 0 1 {name=l309 lab=NA_X}
C {lab_pin.sym} 2380 -510 0 0 {name=l310 lab=ENA}
C {lab_pin.sym} 2420 -480 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 2420 -510 0 1 {name=l312 lab=VSS}
T {static while the gate is open} 2550 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -380 0 0 {name=M79 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 -410 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 2380 -380 0 0 {name=l314 lab=PHA}
C {lab_pin.sym} 2420 -350 0 1 {name=l315 lab=NA}
C {lab_pin.sym} 2420 -380 0 1 {name=l316 lab=VDD}
T {four separate devices: sigma-L averages} 2550 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -250 0 0 {name=M80 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 -280 0 1 {name=l317 lab=VDD}
C {lab_pin.sym} 2380 -250 0 0 {name=l318 lab=PHA}
C {lab_pin.sym} 2420 -220 0 1 {name=l319 lab=NA}
C {lab_pin.sym} 2420 -250 0 1 {name=l320 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -120 0 0 {name=M81 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 -150 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 2380 -120 0 0 {name=l322 lab=PHA}
C {lab_pin.sym} 2420 -90 0 1 {name=l323 lab=NA}
C {lab_pin.sym} 2420 -120 0 1 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 10 0 0 {name=M82 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 -20 0 1 {name=l325 lab=VDD}
C {lab_pin.sym} 2380 10 0 0 {name=l326 lab=PHA}
C {lab_pin.sym} 2420 40 0 1 {name=l327 lab=NA}
C {lab_pin.sym} 2420 10 0 1 {name=l328 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 140 0 0 {name=M83 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 110 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 2380 140 0 0 {name=l330 lab=ENA}
C {lab_pin.sym} 2420 170 0 1 {name=l331 lab=NA}
C {lab_pin.sym} 2420 140 0 1 {name=l332 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 270 0 0 {name=M84 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2420 240 0 1 {name=l333 lab=NB}
C {lab_pin.sym} 2380 270 0 0 {name=l334 lab=PHB}
C {lab_pin.sym} 2420 300 0 1 {name=l335 lab=NB_X}
C {lab_pin.sym} 2420 270 0 1 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=M85 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2420 370 0 1 {name=l337 lab=NB_X}
C {lab_pin.sym} 2380 400 0 0 {name=l338 lab=ENB}
C {lab_pin.sym} 2420 430 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 530 0 0 {name=M86 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 500 0 1 {name=l341 lab=VDD}
C {lab_pin.sym} 2380 530 0 0 {name=l342 lab=PHB}
C {lab_pin.sym} 2420 560 0 1 {name=l343 lab=NB}
C {lab_pin.sym} 2420 530 0 1 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 660 0 0 {name=M87 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 630 0 1 {name=l345 lab=VDD}
C {lab_pin.sym} 2380 660 0 0 {name=l346 lab=PHB}
C {lab_pin.sym} 2420 690 0 1 {name=l347 lab=NB}
C {lab_pin.sym} 2420 660 0 1 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 790 0 0 {name=M88 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 760 0 1 {name=l349 lab=VDD}
C {lab_pin.sym} 2380 790 0 0 {name=l350 lab=PHB}
C {lab_pin.sym} 2420 820 0 1 {name=l351 lab=NB}
C {lab_pin.sym} 2420 790 0 1 {name=l352 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 920 0 0 {name=M89 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 890 0 1 {name=l353 lab=VDD}
C {lab_pin.sym} 2380 920 0 0 {name=l354 lab=PHB}
C {lab_pin.sym} 2420 950 0 1 {name=l355 lab=NB}
C {lab_pin.sym} 2420 920 0 1 {name=l356 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1050 0 0 {name=M90 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 1020 0 1 {name=l357 lab=VDD}
C {lab_pin.sym} 2380 1050 0 0 {name=l358 lab=ENB}
C {lab_pin.sym} 2420 1080 0 1 {name=l359 lab=NB}
C {lab_pin.sym} 2420 1050 0 1 {name=l360 lab=VDD}
L 4 2340 1190 3080 1190 {}
T {CKX gate} 2340 1200 0 0 0.35 0.35 {}
T {Two half-width stacks in opposite order, so that
PHA and PHB pass through the same network.} 2340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1340 0 0 {name=M91 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {lab_pin.sym} 2420 1310 0 1 {name=l361 lab=CKX}
C {lab_pin.sym} 2380 1340 0 0 {name=l362 lab=NA}
C {lab_pin.sym} 2420 1370 0 1 {name=l363 lab=CKX_A}
C {lab_pin.sym} 2420 1340 0 1 {name=l364 lab=VSS}
T {drives the spine input, about 17 fF} 2550 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1470 0 0 {name=M92 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {lab_pin.sym} 2420 1440 0 1 {name=l365 lab=CKX_A}
C {lab_pin.sym} 2380 1470 0 0 {name=l366 lab=NB}
C {lab_pin.sym} 2420 1500 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 2420 1470 0 1 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=M93 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {lab_pin.sym} 2420 1570 0 1 {name=l369 lab=CKX}
C {lab_pin.sym} 2380 1600 0 0 {name=l370 lab=NB}
C {lab_pin.sym} 2420 1630 0 1 {name=l371 lab=CKX_B}
C {lab_pin.sym} 2420 1600 0 1 {name=l372 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1730 0 0 {name=M94 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {lab_pin.sym} 2420 1700 0 1 {name=l373 lab=CKX_B}
C {lab_pin.sym} 2380 1730 0 0 {name=l374 lab=NA}
C {lab_pin.sym} 2420 1760 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 2420 1730 0 1 {name=l376 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1860 0 0 {name=M95 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2420 1830 0 1 {name=l377 lab=VDD}
C {lab_pin.sym} 2380 1860 0 0 {name=l378 lab=NA}
C {lab_pin.sym} 2420 1890 0 1 {name=l379 lab=CKX}
C {lab_pin.sym} 2420 1860 0 1 {name=l380 lab=VDD}
T {P/N ratio sets 50 % duty at ss_hot} 2550 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1990 0 0 {name=M96 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2420 1960 0 1 {name=l381 lab=VDD}
C {lab_pin.sym} 2380 1990 0 0 {name=l382 lab=NA}
C {lab_pin.sym} 2420 2020 0 1 {name=l383 lab=CKX}
C {lab_pin.sym} 2420 1990 0 1 {name=l384 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2120 0 0 {name=M97 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2420 2090 0 1 {name=l385 lab=VDD}
C {lab_pin.sym} 2380 2120 0 0 {name=l386 lab=NA}
C {lab_pin.sym} 2420 2150 0 1 {name=l387 lab=CKX}
C {lab_pin.sym} 2420 2120 0 1 {name=l388 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2250 0 0 {name=M98 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2420 2220 0 1 {name=l389 lab=VDD}
C {lab_pin.sym} 2380 2250 0 0 {name=l390 lab=NA}
C {lab_pin.sym} 2420 2280 0 1 {name=l391 lab=CKX}
C {lab_pin.sym} 2420 2250 0 1 {name=l392 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2380 0 0 {name=M99 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2420 2350 0 1 {name=l393 lab=VDD}
C {lab_pin.sym} 2380 2380 0 0 {name=l394 lab=NB}
C {lab_pin.sym} 2420 2410 0 1 {name=l395 lab=CKX}
C {lab_pin.sym} 2420 2380 0 1 {name=l396 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2510 0 0 {name=M100 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2420 2480 0 1 {name=l397 lab=VDD}
C {lab_pin.sym} 2380 2510 0 0 {name=l398 lab=NB}
C {lab_pin.sym} 2420 2540 0 1 {name=l399 lab=CKX}
C {lab_pin.sym} 2420 2510 0 1 {name=l400 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2640 0 0 {name=M101 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2420 2610 0 1 {name=l401 lab=VDD}
C {lab_pin.sym} 2380 2640 0 0 {name=l402 lab=NB}
C {lab_pin.sym} 2420 2670 0 1 {name=l403 lab=CKX}
C {lab_pin.sym} 2420 2640 0 1 {name=l404 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2770 0 0 {name=M102 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2420 2740 0 1 {name=l405 lab=VDD}
C {lab_pin.sym} 2380 2770 0 0 {name=l406 lab=NB}
C {lab_pin.sym} 2420 2800 0 1 {name=l407 lab=CKX}
C {lab_pin.sym} 2420 2770 0 1 {name=l408 lab=VDD}
T {S (SGN at LD)    gate on   CKX
      0            A       PHA
      1            B       PHB
RST_N low          none      0

ENA opens only while PHA is low and ENB while PHB is low,
so a sign change leaves CKX low for exactly one period.
Reset clears S, so after release gate A opens at the
first falling edge of PHA that follows a high PHA.} -1000 -400 0 0 0.3 0.3 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {signsel.sch : axis clock sign selector} -1000 -900 0 0 0.6 0.6 {}
L 4 -1000 -840 4600 -840 {}
C {ipin.sym} -960 -760 0 0 {name=p1 lab=PHA}
C {ipin.sym} -960 -720 0 0 {name=p2 lab=PHB}
C {ipin.sym} -960 -680 0 0 {name=p3 lab=SGN}
C {ipin.sym} -960 -640 0 0 {name=p4 lab=LD}
C {opin.sym} -960 -600 0 0 {name=p5 lab=CKX}
C {iopin.sym} -960 -560 0 0 {name=p6 lab=VDD}
C {iopin.sym} -960 -520 0 0 {name=p7 lab=VSS}
T {S (SGN at LD)    gate on   CKX
      0            A       PHA
      1            B       PHB

ENA opens only while PHA is low and ENB while PHB is low,
so a sign change leaves CKX low for exactly one period.} -1000 -400 0 0 0.3 0.3 {}
L 4 -60 -780 680 -780 {}
T {Sign latch} -60 -770 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -680 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 20 -710 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -680 0 0 {name=l2 lab=LD}
C {lab_pin.sym} 20 -650 0 1 {name=l3 lab=LDN}
C {lab_pin.sym} 20 -680 0 1 {name=l4 lab=VDD}
T {fast local LD complement} 150 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -550 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 -580 0 1 {name=l5 lab=LDN}
C {lab_pin.sym} -20 -550 0 0 {name=l6 lab=LD}
C {lab_pin.sym} 20 -520 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -550 0 1 {name=l8 lab=VSS}
T {fast local LD complement} 150 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -420 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -450 0 1 {name=l9 lab=SX}
C {lab_pin.sym} -20 -420 0 0 {name=l10 lab=LD}
C {lab_pin.sym} 20 -390 0 1 {name=l11 lab=SGN}
C {lab_pin.sym} 20 -420 0 1 {name=l12 lab=VSS}
T {0.5u, sign change path speed} 150 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -290 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 20 -320 0 1 {name=l13 lab=SGN}
C {lab_pin.sym} -20 -290 0 0 {name=l14 lab=LDN}
C {lab_pin.sym} 20 -260 0 1 {name=l15 lab=SX}
C {lab_pin.sym} 20 -290 0 1 {name=l16 lab=VDD}
T {0.5u, sign change path speed} 150 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 20 -190 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 -160 0 0 {name=l18 lab=SX}
C {lab_pin.sym} 20 -130 0 1 {name=l19 lab=SN}
C {lab_pin.sym} 20 -160 0 1 {name=l20 lab=VDD}
T {0.5u, sign change path speed} 150 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 -60 0 1 {name=l21 lab=SN}
C {lab_pin.sym} -20 -30 0 0 {name=l22 lab=SX}
C {lab_pin.sym} 20 0 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l24 lab=VSS}
T {0.5u, sign change path speed} 150 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 70 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l26 lab=SN}
C {lab_pin.sym} 20 130 0 1 {name=l27 lab=SK_KP}
C {lab_pin.sym} 20 100 0 1 {name=l28 lab=VDD}
T {minimum, weak keeper} 150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 230 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 200 0 1 {name=l29 lab=SK_KP}
C {lab_pin.sym} -20 230 0 0 {name=l30 lab=LD}
C {lab_pin.sym} 20 260 0 1 {name=l31 lab=SX}
C {lab_pin.sym} 20 230 0 1 {name=l32 lab=VDD}
T {minimum, keeper clock} 150 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 330 0 1 {name=l33 lab=SX}
C {lab_pin.sym} -20 360 0 0 {name=l34 lab=LDN}
C {lab_pin.sym} 20 390 0 1 {name=l35 lab=SK_KN}
C {lab_pin.sym} 20 360 0 1 {name=l36 lab=VSS}
T {minimum, keeper clock} 150 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 490 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 460 0 1 {name=l37 lab=SK_KN}
C {lab_pin.sym} -20 490 0 0 {name=l38 lab=SN}
C {lab_pin.sym} 20 520 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 490 0 1 {name=l40 lab=VSS}
T {minimum, weak keeper} 150 480 0 0 0.2 0.2 {}
L 4 -60 640 680 640 {}
T {Enable inputs} -60 650 0 0 0.35 0.35 {}
T {DA reads the storage node SX directly
to save one stage on the sign path.} -60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 750 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=l42 lab=SX}
C {lab_pin.sym} 20 810 0 1 {name=l43 lab=NA_X}
C {lab_pin.sym} 20 780 0 1 {name=l44 lab=VDD}
T {sign change path speed, series pair} 150 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 910 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 880 0 1 {name=l45 lab=NA_X}
C {lab_pin.sym} -20 910 0 0 {name=l46 lab=ENBD}
C {lab_pin.sym} 20 940 0 1 {name=l47 lab=DA}
C {lab_pin.sym} 20 910 0 1 {name=l48 lab=VDD}
T {sign change path speed, series pair} 150 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 1010 0 1 {name=l49 lab=DA}
C {lab_pin.sym} -20 1040 0 0 {name=l50 lab=SX}
C {lab_pin.sym} 20 1070 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l52 lab=VSS}
T {sign change path speed} 150 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1170 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 1140 0 1 {name=l53 lab=DA}
C {lab_pin.sym} -20 1170 0 0 {name=l54 lab=ENBD}
C {lab_pin.sym} 20 1200 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 1170 0 1 {name=l56 lab=VSS}
T {sign change path speed} 150 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1270 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l58 lab=SN}
C {lab_pin.sym} 20 1330 0 1 {name=l59 lab=NB_X}
C {lab_pin.sym} 20 1300 0 1 {name=l60 lab=VDD}
T {sign change path speed, series pair} 150 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1430 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1400 0 1 {name=l61 lab=NB_X}
C {lab_pin.sym} -20 1430 0 0 {name=l62 lab=ENAD}
C {lab_pin.sym} 20 1460 0 1 {name=l63 lab=DB}
C {lab_pin.sym} 20 1430 0 1 {name=l64 lab=VDD}
T {sign change path speed, series pair} 150 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 1530 0 1 {name=l65 lab=DB}
C {lab_pin.sym} -20 1560 0 0 {name=l66 lab=SN}
C {lab_pin.sym} 20 1590 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l68 lab=VSS}
T {sign change path speed} 150 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1690 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 1660 0 1 {name=l69 lab=DB}
C {lab_pin.sym} -20 1690 0 0 {name=l70 lab=ENAD}
C {lab_pin.sym} 20 1720 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 1690 0 1 {name=l72 lab=VSS}
T {sign change path speed} 150 1680 0 0 0.2 0.2 {}
L 4 740 -780 1480 -780 {}
T {Enable A latch, open while PHA low} 740 -770 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -680 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 820 -710 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 780 -680 0 0 {name=l74 lab=PHA}
C {lab_pin.sym} 820 -650 0 1 {name=l75 lab=PHAN}
C {lab_pin.sym} 820 -680 0 1 {name=l76 lab=VDD}
T {near minimum, light load on PHA} 950 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -550 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 -580 0 1 {name=l77 lab=PHAN}
C {lab_pin.sym} 780 -550 0 0 {name=l78 lab=PHA}
C {lab_pin.sym} 820 -520 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 820 -550 0 1 {name=l80 lab=VSS}
T {near minimum, light load on PHA} 950 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -420 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 -450 0 1 {name=l81 lab=XA}
C {lab_pin.sym} 780 -420 0 0 {name=l82 lab=PHAN}
C {lab_pin.sym} 820 -390 0 1 {name=l83 lab=DA}
C {lab_pin.sym} 820 -420 0 1 {name=l84 lab=VSS}
T {0.5u, sign change path speed} 950 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -290 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 -320 0 1 {name=l85 lab=DA}
C {lab_pin.sym} 780 -290 0 0 {name=l86 lab=PHA}
C {lab_pin.sym} 820 -260 0 1 {name=l87 lab=XA}
C {lab_pin.sym} 820 -290 0 1 {name=l88 lab=VDD}
T {0.5u, sign change path speed} 950 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -160 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 -190 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 780 -160 0 0 {name=l90 lab=XA}
C {lab_pin.sym} 820 -130 0 1 {name=l91 lab=ENAN}
C {lab_pin.sym} 820 -160 0 1 {name=l92 lab=VDD}
T {0.5u, sign change path speed} 950 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -30 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 -60 0 1 {name=l93 lab=ENAN}
C {lab_pin.sym} 780 -30 0 0 {name=l94 lab=XA}
C {lab_pin.sym} 820 0 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 820 -30 0 1 {name=l96 lab=VSS}
T {0.5u, sign change path speed} 950 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 70 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 780 100 0 0 {name=l98 lab=ENAN}
C {lab_pin.sym} 820 130 0 1 {name=l99 lab=AK_KP}
C {lab_pin.sym} 820 100 0 1 {name=l100 lab=VDD}
T {minimum, weak keeper} 950 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 230 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 200 0 1 {name=l101 lab=AK_KP}
C {lab_pin.sym} 780 230 0 0 {name=l102 lab=PHAN}
C {lab_pin.sym} 820 260 0 1 {name=l103 lab=XA}
C {lab_pin.sym} 820 230 0 1 {name=l104 lab=VDD}
T {minimum, keeper clock} 950 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 330 0 1 {name=l105 lab=XA}
C {lab_pin.sym} 780 360 0 0 {name=l106 lab=PHA}
C {lab_pin.sym} 820 390 0 1 {name=l107 lab=AK_KN}
C {lab_pin.sym} 820 360 0 1 {name=l108 lab=VSS}
T {minimum, keeper clock} 950 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 490 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 460 0 1 {name=l109 lab=AK_KN}
C {lab_pin.sym} 780 490 0 0 {name=l110 lab=ENAN}
C {lab_pin.sym} 820 520 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 820 490 0 1 {name=l112 lab=VSS}
T {minimum, weak keeper} 950 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 620 0 0 {name=M29 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 820 590 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 780 620 0 0 {name=l114 lab=ENAN}
C {lab_pin.sym} 820 650 0 1 {name=l115 lab=ENA}
C {lab_pin.sym} 820 620 0 1 {name=l116 lab=VDD}
T {drives gate A and delay} 950 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=M30 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 820 720 0 1 {name=l117 lab=ENA}
C {lab_pin.sym} 780 750 0 0 {name=l118 lab=ENAN}
C {lab_pin.sym} 820 780 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 820 750 0 1 {name=l120 lab=VSS}
T {drives gate A and delay} 950 740 0 0 0.2 0.2 {}
L 4 740 900 1480 900 {}
T {Enable A delay} 740 910 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 970 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l122 lab=ENA}
C {lab_pin.sym} 820 1030 0 1 {name=l123 lab=ENAM}
C {lab_pin.sym} 820 1000 0 1 {name=l124 lab=VDD}
T {minimum, slow on purpose (race delay)} 950 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1130 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 1100 0 1 {name=l125 lab=ENAM}
C {lab_pin.sym} 780 1130 0 0 {name=l126 lab=ENA}
C {lab_pin.sym} 820 1160 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 820 1130 0 1 {name=l128 lab=VSS}
T {minimum, slow on purpose (race delay)} 950 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1260 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 1230 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 780 1260 0 0 {name=l130 lab=ENAM}
C {lab_pin.sym} 820 1290 0 1 {name=l131 lab=ENAD}
C {lab_pin.sym} 820 1260 0 1 {name=l132 lab=VDD}
T {minimum, slow on purpose (race delay)} 950 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1390 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 1360 0 1 {name=l133 lab=ENAD}
C {lab_pin.sym} 780 1390 0 0 {name=l134 lab=ENAM}
C {lab_pin.sym} 820 1420 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 820 1390 0 1 {name=l136 lab=VSS}
T {minimum, slow on purpose (race delay)} 950 1380 0 0 0.2 0.2 {}
L 4 1540 -780 2280 -780 {}
T {Enable B latch, open while PHB low} 1540 -770 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -680 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1620 -710 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1580 -680 0 0 {name=l138 lab=PHB}
C {lab_pin.sym} 1620 -650 0 1 {name=l139 lab=PHBN}
C {lab_pin.sym} 1620 -680 0 1 {name=l140 lab=VDD}
T {near minimum, light load on PHB} 1750 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -550 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 -580 0 1 {name=l141 lab=PHBN}
C {lab_pin.sym} 1580 -550 0 0 {name=l142 lab=PHB}
C {lab_pin.sym} 1620 -520 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1620 -550 0 1 {name=l144 lab=VSS}
T {near minimum, light load on PHB} 1750 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -420 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 -450 0 1 {name=l145 lab=XB}
C {lab_pin.sym} 1580 -420 0 0 {name=l146 lab=PHBN}
C {lab_pin.sym} 1620 -390 0 1 {name=l147 lab=DB}
C {lab_pin.sym} 1620 -420 0 1 {name=l148 lab=VSS}
T {0.5u, sign change path speed} 1750 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -290 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 -320 0 1 {name=l149 lab=DB}
C {lab_pin.sym} 1580 -290 0 0 {name=l150 lab=PHB}
C {lab_pin.sym} 1620 -260 0 1 {name=l151 lab=XB}
C {lab_pin.sym} 1620 -290 0 1 {name=l152 lab=VDD}
T {0.5u, sign change path speed} 1750 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -160 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 -190 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1580 -160 0 0 {name=l154 lab=XB}
C {lab_pin.sym} 1620 -130 0 1 {name=l155 lab=ENBN}
C {lab_pin.sym} 1620 -160 0 1 {name=l156 lab=VDD}
T {0.5u, sign change path speed} 1750 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -30 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 -60 0 1 {name=l157 lab=ENBN}
C {lab_pin.sym} 1580 -30 0 0 {name=l158 lab=XB}
C {lab_pin.sym} 1620 0 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1620 -30 0 1 {name=l160 lab=VSS}
T {0.5u, sign change path speed} 1750 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=M41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 70 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 1580 100 0 0 {name=l162 lab=ENBN}
C {lab_pin.sym} 1620 130 0 1 {name=l163 lab=BK_KP}
C {lab_pin.sym} 1620 100 0 1 {name=l164 lab=VDD}
T {minimum, weak keeper} 1750 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 230 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 200 0 1 {name=l165 lab=BK_KP}
C {lab_pin.sym} 1580 230 0 0 {name=l166 lab=PHBN}
C {lab_pin.sym} 1620 260 0 1 {name=l167 lab=XB}
C {lab_pin.sym} 1620 230 0 1 {name=l168 lab=VDD}
T {minimum, keeper clock} 1750 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 330 0 1 {name=l169 lab=XB}
C {lab_pin.sym} 1580 360 0 0 {name=l170 lab=PHB}
C {lab_pin.sym} 1620 390 0 1 {name=l171 lab=BK_KN}
C {lab_pin.sym} 1620 360 0 1 {name=l172 lab=VSS}
T {minimum, keeper clock} 1750 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 490 0 0 {name=M44 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 460 0 1 {name=l173 lab=BK_KN}
C {lab_pin.sym} 1580 490 0 0 {name=l174 lab=ENBN}
C {lab_pin.sym} 1620 520 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1620 490 0 1 {name=l176 lab=VSS}
T {minimum, weak keeper} 1750 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 620 0 0 {name=M45 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1620 590 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 1580 620 0 0 {name=l178 lab=ENBN}
C {lab_pin.sym} 1620 650 0 1 {name=l179 lab=ENB}
C {lab_pin.sym} 1620 620 0 1 {name=l180 lab=VDD}
T {drives gate B and delay} 1750 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=M46 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1620 720 0 1 {name=l181 lab=ENB}
C {lab_pin.sym} 1580 750 0 0 {name=l182 lab=ENBN}
C {lab_pin.sym} 1620 780 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1620 750 0 1 {name=l184 lab=VSS}
T {drives gate B and delay} 1750 740 0 0 0.2 0.2 {}
L 4 1540 900 2280 900 {}
T {Enable B delay} 1540 910 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 970 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 1580 1000 0 0 {name=l186 lab=ENB}
C {lab_pin.sym} 1620 1030 0 1 {name=l187 lab=ENBM}
C {lab_pin.sym} 1620 1000 0 1 {name=l188 lab=VDD}
T {minimum, slow on purpose (race delay)} 1750 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1130 0 0 {name=M48 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 1100 0 1 {name=l189 lab=ENBM}
C {lab_pin.sym} 1580 1130 0 0 {name=l190 lab=ENB}
C {lab_pin.sym} 1620 1160 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1620 1130 0 1 {name=l192 lab=VSS}
T {minimum, slow on purpose (race delay)} 1750 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1260 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 1230 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 1580 1260 0 0 {name=l194 lab=ENBM}
C {lab_pin.sym} 1620 1290 0 1 {name=l195 lab=ENBD}
C {lab_pin.sym} 1620 1260 0 1 {name=l196 lab=VDD}
T {minimum, slow on purpose (race delay)} 1750 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1390 0 0 {name=M50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 1360 0 1 {name=l197 lab=ENBD}
C {lab_pin.sym} 1580 1390 0 0 {name=l198 lab=ENBM}
C {lab_pin.sym} 1620 1420 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1620 1390 0 1 {name=l200 lab=VSS}
T {minimum, slow on purpose (race delay)} 1750 1380 0 0 0.2 0.2 {}
L 4 2340 -780 3080 -780 {}
T {Phase gates} 2340 -770 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -680 0 0 {name=M51 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2420 -710 0 1 {name=l201 lab=MUX}
C {lab_pin.sym} 2380 -680 0 0 {name=l202 lab=ENA}
C {lab_pin.sym} 2420 -650 0 1 {name=l203 lab=PHA}
C {lab_pin.sym} 2420 -680 0 1 {name=l204 lab=VSS}
T {MUX edges under 30 ps} 2550 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -550 0 0 {name=M52 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.612p ad=0.612p ps=4.28u pd=4.28u}
C {lab_pin.sym} 2420 -580 0 1 {name=l205 lab=PHA}
C {lab_pin.sym} 2380 -550 0 0 {name=l206 lab=ENAN}
C {lab_pin.sym} 2420 -520 0 1 {name=l207 lab=MUX}
C {lab_pin.sym} 2420 -550 0 1 {name=l208 lab=VDD}
T {MUX edges under 30 ps} 2550 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -420 0 0 {name=M53 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2420 -450 0 1 {name=l209 lab=MUX}
C {lab_pin.sym} 2380 -420 0 0 {name=l210 lab=ENB}
C {lab_pin.sym} 2420 -390 0 1 {name=l211 lab=PHB}
C {lab_pin.sym} 2420 -420 0 1 {name=l212 lab=VSS}
T {MUX edges under 30 ps} 2550 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -290 0 0 {name=M54 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.612p ad=0.612p ps=4.28u pd=4.28u}
C {lab_pin.sym} 2420 -320 0 1 {name=l213 lab=PHB}
C {lab_pin.sym} 2380 -290 0 0 {name=l214 lab=ENBN}
C {lab_pin.sym} 2420 -260 0 1 {name=l215 lab=MUX}
C {lab_pin.sym} 2420 -290 0 1 {name=l216 lab=VDD}
T {MUX edges under 30 ps} 2550 -300 0 0 0.2 0.2 {}
L 4 2340 -140 3080 -140 {}
T {Parking} 2340 -130 0 0 0.35 0.35 {}
T {Two mirrored stacks give MUX the same load with gate A or gate B on,
so the PHA and PHB delays match.} 2340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 20 0 0 {name=M55 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2420 -10 0 1 {name=l217 lab=MUX}
C {lab_pin.sym} 2380 20 0 0 {name=l218 lab=ENAN}
C {lab_pin.sym} 2420 50 0 1 {name=l219 lab=PARKA}
C {lab_pin.sym} 2420 20 0 1 {name=l220 lab=VSS}
T {minimum, holds MUX only} 2550 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 150 0 0 {name=M56 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2420 120 0 1 {name=l221 lab=PARKA}
C {lab_pin.sym} 2380 150 0 0 {name=l222 lab=ENBN}
C {lab_pin.sym} 2420 180 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 2420 150 0 1 {name=l224 lab=VSS}
T {minimum, holds MUX only} 2550 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 280 0 0 {name=M57 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2420 250 0 1 {name=l225 lab=MUX}
C {lab_pin.sym} 2380 280 0 0 {name=l226 lab=ENBN}
C {lab_pin.sym} 2420 310 0 1 {name=l227 lab=PARKB}
C {lab_pin.sym} 2420 280 0 1 {name=l228 lab=VSS}
T {minimum, holds MUX only} 2550 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 410 0 0 {name=M58 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2420 380 0 1 {name=l229 lab=PARKB}
C {lab_pin.sym} 2380 410 0 0 {name=l230 lab=ENAN}
C {lab_pin.sym} 2420 440 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 2420 410 0 1 {name=l232 lab=VSS}
T {minimum, holds MUX only} 2550 400 0 0 0.2 0.2 {}
L 4 2340 560 3080 560 {}
T {CKX buffer} 2340 570 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 660 0 0 {name=M59 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2420 630 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 2380 660 0 0 {name=l234 lab=MUX}
C {lab_pin.sym} 2420 690 0 1 {name=l235 lab=CKXN}
C {lab_pin.sym} 2420 660 0 1 {name=l236 lab=VDD}
T {light load keeps MUX edges sharp} 2550 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 790 0 0 {name=M60 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2420 760 0 1 {name=l237 lab=CKXN}
C {lab_pin.sym} 2380 790 0 0 {name=l238 lab=MUX}
C {lab_pin.sym} 2420 820 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 2420 790 0 1 {name=l240 lab=VSS}
T {light load keeps MUX edges sharp} 2550 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 920 0 0 {name=M61 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 2420 890 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 2380 920 0 0 {name=l242 lab=CKXN}
C {lab_pin.sym} 2420 950 0 1 {name=l243 lab=CKX}
C {lab_pin.sym} 2420 920 0 1 {name=l244 lab=VDD}
T {drives 12 fF (spine and strobe gates)} 2550 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1050 0 0 {name=M62 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2420 1020 0 1 {name=l245 lab=CKX}
C {lab_pin.sym} 2380 1050 0 0 {name=l246 lab=CKXN}
C {lab_pin.sym} 2420 1080 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 2420 1050 0 1 {name=l248 lab=VSS}
T {drives 12 fF (spine and strobe gates)} 2550 1040 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {celllatch.sch : LD retiming latch and CK gating latch} -700 -760 0 0 0.5 0.5 {}
C {ipin.sym} -700 -560 0 0 {name=p1 lab=D}
C {ipin.sym} -700 -500 0 0 {name=p2 lab=LD}
C {ipin.sym} -700 -440 0 0 {name=p3 lab=CK}
C {ipin.sym} -700 -380 0 0 {name=p4 lab=RST_N}
C {opin.sym} -700 -320 0 0 {name=p5 lab=EN}
C {iopin.sym} -700 -260 0 0 {name=p6 lab=VDD}
C {iopin.sym} -700 -200 0 0 {name=p7 lab=VSS}
T {RST_N  LD  CK  | S1     QB1     S2     EN
1      1   1   | D      not D   held   held
1      0   1   | held   held    held   held
1      0   0   | held   held    not S1 S1
1      1   0   | D      not D   not D  D
0      x   0   | 0      1       1      0

LD high with CK low occurs in the array where the strobe
outlasts the both-high quarter at a cell; both latches are
then open and D reaches EN while the axis clock is low.
Reset needs CK low, which both sign selectors give while
RST_N is low.} -700 -100 0 0 0.25 0.25 {}
T {Retiming latch, transparent while LD is high} -300 -560 0 0 0.35 0.35 {}
T {Gating latch, transparent while CK is low} -300 -60 0 0 0.35 0.35 {}
T {Reset} -300 440 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -420 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -180 -450 0 1 {name=l1 lab=LDB}
C {lab_pin.sym} -220 -420 0 0 {name=l2 lab=LD}
C {lab_pin.sym} -180 -390 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 -420 0 1 {name=l4 lab=VSS}
T {M1: LDB fall opens M4 early in a short LD} -260 -375 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -420 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 160 -450 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 120 -420 0 0 {name=l6 lab=LD}
C {lab_pin.sym} 160 -390 0 1 {name=l7 lab=LDB}
C {lab_pin.sym} 160 -420 0 1 {name=l8 lab=VDD}
T {M2: LDB rise shuts M4 as LD falls} 80 -375 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -420 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 500 -450 0 1 {name=l9 lab=D}
C {lab_pin.sym} 460 -420 0 0 {name=l10 lab=LD}
C {lab_pin.sym} 500 -390 0 1 {name=l11 lab=S1}
C {lab_pin.sym} 500 -420 0 1 {name=l12 lab=VSS}
T {M3: writes S1 low against M8} 420 -375 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -420 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 840 -450 0 1 {name=l13 lab=D}
C {lab_pin.sym} 800 -420 0 0 {name=l14 lab=LDB}
C {lab_pin.sym} 840 -390 0 1 {name=l15 lab=S1}
C {lab_pin.sym} 840 -420 0 1 {name=l16 lab=VDD}
T {M4: writes S1 high against M7, sets minimum LD} 760 -375 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} -180 -230 0 1 {name=l17 lab=QB1}
C {lab_pin.sym} -220 -200 0 0 {name=l18 lab=S1}
C {lab_pin.sym} -180 -170 0 1 {name=l19 lab=QB1_X}
C {lab_pin.sym} -180 -200 0 1 {name=l20 lab=VSS}
T {M5: with M17, QB1 falls fast enough for the late strobe} -260 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -200 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 160 -230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 120 -200 0 0 {name=l22 lab=S1}
C {lab_pin.sym} 160 -170 0 1 {name=l23 lab=QB1}
C {lab_pin.sym} 160 -200 0 1 {name=l24 lab=VDD}
T {M6: pulls S2 high through M12 against M15} 80 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -200 0 0 {name=M7 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 500 -230 0 1 {name=l25 lab=S1}
C {lab_pin.sym} 460 -200 0 0 {name=l26 lab=QB1}
C {lab_pin.sym} 500 -170 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 500 -200 0 1 {name=l28 lab=VSS}
T {M7: keeper, long L, a third of M4} 420 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -200 0 0 {name=M8 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 840 -230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 800 -200 0 0 {name=l30 lab=QB1}
C {lab_pin.sym} 840 -170 0 1 {name=l31 lab=S1}
C {lab_pin.sym} 840 -200 0 1 {name=l32 lab=VDD}
T {M8: keeper, long L, weak against M3} 760 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 80 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -180 50 0 1 {name=l33 lab=CKB}
C {lab_pin.sym} -220 80 0 0 {name=l34 lab=CK}
C {lab_pin.sym} -180 110 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -180 80 0 1 {name=l36 lab=VSS}
T {M9: minimum, CK load} -260 125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 80 0 0 {name=M10 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 160 50 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 120 80 0 0 {name=l38 lab=CK}
C {lab_pin.sym} 160 110 0 1 {name=l39 lab=CKB}
C {lab_pin.sym} 160 80 0 1 {name=l40 lab=VDD}
T {M10: CKB rise opens M11 soon after CK falls} 80 125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 80 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 500 50 0 1 {name=l41 lab=QB1}
C {lab_pin.sym} 460 80 0 0 {name=l42 lab=CKB}
C {lab_pin.sym} 500 110 0 1 {name=l43 lab=S2}
C {lab_pin.sym} 500 80 0 1 {name=l44 lab=VSS}
T {M11: writes S2 low against M16} 420 125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 80 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 840 50 0 1 {name=l45 lab=QB1}
C {lab_pin.sym} 800 80 0 0 {name=l46 lab=CK}
C {lab_pin.sym} 840 110 0 1 {name=l47 lab=S2}
C {lab_pin.sym} 840 80 0 1 {name=l48 lab=VDD}
T {M12: writes S2 high against M15; kept small, it loads CK} 760 125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -180 270 0 1 {name=l49 lab=EN}
C {lab_pin.sym} -220 300 0 0 {name=l50 lab=S2}
C {lab_pin.sym} -180 330 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} -180 300 0 1 {name=l52 lab=VSS}
T {M13: low trip point eases the S2 high write} -260 345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 300 0 0 {name=M14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 160 270 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 120 300 0 0 {name=l54 lab=S2}
C {lab_pin.sym} 160 330 0 1 {name=l55 lab=EN}
C {lab_pin.sym} 160 300 0 1 {name=l56 lab=VDD}
T {M14: EN rise into 3 fF and keeper gates} 80 345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=M15 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 500 270 0 1 {name=l57 lab=S2}
C {lab_pin.sym} 460 300 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 500 330 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 500 300 0 1 {name=l60 lab=VSS}
T {M15: keeper, long L, weak against M6 and M12} 420 345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 300 0 0 {name=M16 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 840 270 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 800 300 0 0 {name=l62 lab=EN}
C {lab_pin.sym} 840 330 0 1 {name=l63 lab=S2}
C {lab_pin.sym} 840 300 0 1 {name=l64 lab=VDD}
T {M16: keeper, weak against M5 and M11} 760 345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 520 0 0 {name=M17 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} -180 490 0 1 {name=l65 lab=QB1_X}
C {lab_pin.sym} -220 520 0 0 {name=l66 lab=RST_N}
C {lab_pin.sym} -180 550 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} -180 520 0 1 {name=l68 lab=VSS}
T {M17: opens the stack in reset; twice M5, so a late strobe still settles EN} -260 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 520 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 160 490 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 120 520 0 0 {name=l70 lab=RST_N}
C {lab_pin.sym} 160 550 0 1 {name=l71 lab=QB1}
C {lab_pin.sym} 160 520 0 1 {name=l72 lab=VDD}
T {M18: holds QB1 high in reset, so EN clears} 80 565 0 0 0.18 0.18 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quaddiv.sch : divide-by-2 quadrature clock generator} -600 -1100 0 0 0.5 0.5 {}
T {CK = CKP, CKB = CKN, both buffered
latch 1: Q1 <= not Q2 while CK high
latch 2: Q2 <= Q1 while CKB high
PH0 = Q1, PH90 = Q2, PH180 = Q1B, PH270 = Q2B} -600 -560 0 0 0.25 0.25 {}
C {ipin.sym} -560 -900 0 0 {name=p1 lab=CKP}
C {ipin.sym} -560 -860 0 0 {name=p2 lab=CKN}
C {opin.sym} -560 -820 0 0 {name=p3 lab=PH0}
C {opin.sym} -560 -780 0 0 {name=p4 lab=PH90}
C {opin.sym} -560 -740 0 0 {name=p5 lab=PH180}
C {opin.sym} -560 -700 0 0 {name=p6 lab=PH270}
C {iopin.sym} -560 -660 0 0 {name=p7 lab=VDD}
C {iopin.sym} -560 -620 0 0 {name=p8 lab=VSS}
T {---- input clock chains ----} 0 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -880 0 0 {name=M1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 20 -910 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -880 0 0 {name=l2 lab=CKP}
C {lab_pin.sym} 20 -850 0 1 {name=l3 lab=CKP_B}
C {lab_pin.sym} 20 -880 0 1 {name=l4 lab=VDD}
T {P/N 2:1 for equal edges} 90 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -760 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 20 -790 0 1 {name=l5 lab=CKP_B}
C {lab_pin.sym} -20 -760 0 0 {name=l6 lab=CKP}
C {lab_pin.sym} 20 -730 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -760 0 1 {name=l8 lab=VSS}
T {also clocks the keepers, one stage early} 90 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -880 0 0 {name=M3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 470 -910 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 430 -880 0 0 {name=l10 lab=CKP_B}
C {lab_pin.sym} 470 -850 0 1 {name=l11 lab=CK}
C {lab_pin.sym} 470 -880 0 1 {name=l12 lab=VDD}
T {P/N 2:1 for equal edges} 540 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -760 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 470 -790 0 1 {name=l13 lab=CK}
C {lab_pin.sym} 430 -760 0 0 {name=l14 lab=CKP_B}
C {lab_pin.sym} 470 -730 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 470 -760 0 1 {name=l16 lab=VSS}
T {drives four latch input clock gates} 540 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -880 0 0 {name=M5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 920 -910 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 880 -880 0 0 {name=l18 lab=CKN}
C {lab_pin.sym} 920 -850 0 1 {name=l19 lab=CKN_B}
C {lab_pin.sym} 920 -880 0 1 {name=l20 lab=VDD}
T {P/N 2:1 for equal edges} 990 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -760 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 920 -790 0 1 {name=l21 lab=CKN_B}
C {lab_pin.sym} 880 -760 0 0 {name=l22 lab=CKN}
C {lab_pin.sym} 920 -730 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 920 -760 0 1 {name=l24 lab=VSS}
T {also clocks the keepers, one stage early} 990 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -880 0 0 {name=M7 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 1370 -910 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1330 -880 0 0 {name=l26 lab=CKN_B}
C {lab_pin.sym} 1370 -850 0 1 {name=l27 lab=CKB}
C {lab_pin.sym} 1370 -880 0 1 {name=l28 lab=VDD}
T {P/N 2:1 for equal edges} 1440 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -760 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1370 -790 0 1 {name=l29 lab=CKB}
C {lab_pin.sym} 1330 -760 0 0 {name=l30 lab=CKN_B}
C {lab_pin.sym} 1370 -730 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1370 -760 0 1 {name=l32 lab=VSS}
T {drives four latch input clock gates} 1440 -770 0 0 0.2 0.2 {}
T {---- latch 1, transparent while CK is high ----} 0 -600 0 0 0.4 0.4 {}
T {---- latch 2, transparent while CKB is high ----} 1900 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=M9 l=0.13u w=1.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.663p ad=0.663p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 -510 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 -480 0 0 {name=l34 lab=Q2}
C {lab_pin.sym} 20 -450 0 1 {name=l35 lab=Q1_INP}
C {lab_pin.sym} 20 -480 0 1 {name=l36 lab=VDD}
T {data, sets clock-to-output delay} 90 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=M10 l=0.13u w=1.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.663p ad=0.663p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 -410 0 1 {name=l37 lab=Q1_INP}
C {lab_pin.sym} -20 -380 0 0 {name=l38 lab=CKB}
C {lab_pin.sym} 20 -350 0 1 {name=l39 lab=Q1}
C {lab_pin.sym} 20 -380 0 1 {name=l40 lab=VDD}
T {clock next to output} 90 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=M11 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 20 -310 0 1 {name=l41 lab=Q1}
C {lab_pin.sym} -20 -280 0 0 {name=l42 lab=CK}
C {lab_pin.sym} 20 -250 0 1 {name=l43 lab=Q1_INN}
C {lab_pin.sym} 20 -280 0 1 {name=l44 lab=VSS}
T {clock next to output} 90 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=M12 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 20 -210 0 1 {name=l45 lab=Q1_INN}
C {lab_pin.sym} -20 -180 0 0 {name=l46 lab=Q2}
C {lab_pin.sym} 20 -150 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 -180 0 1 {name=l48 lab=VSS}
T {data, sets clock-to-output delay} 90 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -480 0 0 {name=M13 l=0.13u w=1.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.663p ad=0.663p ps=4.58u pd=4.58u}
C {lab_pin.sym} 470 -510 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 430 -480 0 0 {name=l50 lab=Q2B}
C {lab_pin.sym} 470 -450 0 1 {name=l51 lab=Q1B_INP}
C {lab_pin.sym} 470 -480 0 1 {name=l52 lab=VDD}
T {data, sets clock-to-output delay} 540 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -380 0 0 {name=M14 l=0.13u w=1.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.663p ad=0.663p ps=4.58u pd=4.58u}
C {lab_pin.sym} 470 -410 0 1 {name=l53 lab=Q1B_INP}
C {lab_pin.sym} 430 -380 0 0 {name=l54 lab=CKB}
C {lab_pin.sym} 470 -350 0 1 {name=l55 lab=Q1B}
C {lab_pin.sym} 470 -380 0 1 {name=l56 lab=VDD}
T {clock next to output} 540 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -280 0 0 {name=M15 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 470 -310 0 1 {name=l57 lab=Q1B}
C {lab_pin.sym} 430 -280 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 470 -250 0 1 {name=l59 lab=Q1B_INN}
C {lab_pin.sym} 470 -280 0 1 {name=l60 lab=VSS}
T {clock next to output} 540 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -180 0 0 {name=M16 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 470 -210 0 1 {name=l61 lab=Q1B_INN}
C {lab_pin.sym} 430 -180 0 0 {name=l62 lab=Q2B}
C {lab_pin.sym} 470 -150 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 470 -180 0 1 {name=l64 lab=VSS}
T {data, sets clock-to-output delay} 540 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -480 0 0 {name=M17 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 920 -510 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 880 -480 0 0 {name=l66 lab=Q1B}
C {lab_pin.sym} 920 -450 0 1 {name=l67 lab=Q1_FBP}
C {lab_pin.sym} 920 -480 0 1 {name=l68 lab=VDD}
T {keeper, holds state} 990 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -380 0 0 {name=M18 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 920 -410 0 1 {name=l69 lab=Q1_FBP}
C {lab_pin.sym} 880 -380 0 0 {name=l70 lab=CKN_B}
C {lab_pin.sym} 920 -350 0 1 {name=l71 lab=Q1}
C {lab_pin.sym} 920 -380 0 1 {name=l72 lab=VDD}
T {keeper clock, off before the latch opens} 990 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -280 0 0 {name=M19 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 920 -310 0 1 {name=l73 lab=Q1}
C {lab_pin.sym} 880 -280 0 0 {name=l74 lab=CKP_B}
C {lab_pin.sym} 920 -250 0 1 {name=l75 lab=Q1_FBN}
C {lab_pin.sym} 920 -280 0 1 {name=l76 lab=VSS}
T {keeper clock, off before the latch opens} 990 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -180 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 920 -210 0 1 {name=l77 lab=Q1_FBN}
C {lab_pin.sym} 880 -180 0 0 {name=l78 lab=Q1B}
C {lab_pin.sym} 920 -150 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 920 -180 0 1 {name=l80 lab=VSS}
T {stronger pull-down than the Q1B keeper} 990 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -480 0 0 {name=M21 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1370 -510 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1330 -480 0 0 {name=l82 lab=Q1}
C {lab_pin.sym} 1370 -450 0 1 {name=l83 lab=Q1B_FBP}
C {lab_pin.sym} 1370 -480 0 1 {name=l84 lab=VDD}
T {stronger pull-up than the Q1 keeper} 1440 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -380 0 0 {name=M22 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 1370 -410 0 1 {name=l85 lab=Q1B_FBP}
C {lab_pin.sym} 1330 -380 0 0 {name=l86 lab=CKN_B}
C {lab_pin.sym} 1370 -350 0 1 {name=l87 lab=Q1B}
C {lab_pin.sym} 1370 -380 0 1 {name=l88 lab=VDD}
T {keeper clock, off before the latch opens} 1440 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -280 0 0 {name=M23 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1370 -310 0 1 {name=l89 lab=Q1B}
C {lab_pin.sym} 1330 -280 0 0 {name=l90 lab=CKP_B}
C {lab_pin.sym} 1370 -250 0 1 {name=l91 lab=Q1B_FBN}
C {lab_pin.sym} 1370 -280 0 1 {name=l92 lab=VSS}
T {keeper clock, off before the latch opens} 1440 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -180 0 0 {name=M24 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1370 -210 0 1 {name=l93 lab=Q1B_FBN}
C {lab_pin.sym} 1330 -180 0 0 {name=l94 lab=Q1}
C {lab_pin.sym} 1370 -150 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1370 -180 0 1 {name=l96 lab=VSS}
T {keeper, holds state} 1440 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -70 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 -40 0 0 {name=l98 lab=Q1B}
C {lab_pin.sym} 20 -10 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 20 -40 0 1 {name=l100 lab=VDD}
T {dummy gate, matches the keeper step on Q1} 90 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -40 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 470 -70 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 430 -40 0 0 {name=l102 lab=Q1}
C {lab_pin.sym} 470 -10 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 470 -40 0 1 {name=l104 lab=VSS}
T {dummy gate, matches the keeper step on Q1B} 540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -480 0 0 {name=M27 l=0.13u w=1.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.663p ad=0.663p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1920 -510 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1880 -480 0 0 {name=l106 lab=Q1B}
C {lab_pin.sym} 1920 -450 0 1 {name=l107 lab=Q2_INP}
C {lab_pin.sym} 1920 -480 0 1 {name=l108 lab=VDD}
T {data, sets clock-to-output delay} 1990 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -380 0 0 {name=M28 l=0.13u w=1.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.663p ad=0.663p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1920 -410 0 1 {name=l109 lab=Q2_INP}
C {lab_pin.sym} 1880 -380 0 0 {name=l110 lab=CK}
C {lab_pin.sym} 1920 -350 0 1 {name=l111 lab=Q2}
C {lab_pin.sym} 1920 -380 0 1 {name=l112 lab=VDD}
T {clock next to output} 1990 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -280 0 0 {name=M29 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 1920 -310 0 1 {name=l113 lab=Q2}
C {lab_pin.sym} 1880 -280 0 0 {name=l114 lab=CKB}
C {lab_pin.sym} 1920 -250 0 1 {name=l115 lab=Q2_INN}
C {lab_pin.sym} 1920 -280 0 1 {name=l116 lab=VSS}
T {clock next to output} 1990 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -180 0 0 {name=M30 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 1920 -210 0 1 {name=l117 lab=Q2_INN}
C {lab_pin.sym} 1880 -180 0 0 {name=l118 lab=Q1B}
C {lab_pin.sym} 1920 -150 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1920 -180 0 1 {name=l120 lab=VSS}
T {data, sets clock-to-output delay} 1990 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -480 0 0 {name=M31 l=0.13u w=1.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.663p ad=0.663p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2370 -510 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2330 -480 0 0 {name=l122 lab=Q1}
C {lab_pin.sym} 2370 -450 0 1 {name=l123 lab=Q2B_INP}
C {lab_pin.sym} 2370 -480 0 1 {name=l124 lab=VDD}
T {data, sets clock-to-output delay} 2440 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -380 0 0 {name=M32 l=0.13u w=1.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.663p ad=0.663p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2370 -410 0 1 {name=l125 lab=Q2B_INP}
C {lab_pin.sym} 2330 -380 0 0 {name=l126 lab=CK}
C {lab_pin.sym} 2370 -350 0 1 {name=l127 lab=Q2B}
C {lab_pin.sym} 2370 -380 0 1 {name=l128 lab=VDD}
T {clock next to output} 2440 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -280 0 0 {name=M33 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 2370 -310 0 1 {name=l129 lab=Q2B}
C {lab_pin.sym} 2330 -280 0 0 {name=l130 lab=CKB}
C {lab_pin.sym} 2370 -250 0 1 {name=l131 lab=Q2B_INN}
C {lab_pin.sym} 2370 -280 0 1 {name=l132 lab=VSS}
T {clock next to output} 2440 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -180 0 0 {name=M34 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 2370 -210 0 1 {name=l133 lab=Q2B_INN}
C {lab_pin.sym} 2330 -180 0 0 {name=l134 lab=Q1}
C {lab_pin.sym} 2370 -150 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2370 -180 0 1 {name=l136 lab=VSS}
T {data, sets clock-to-output delay} 2440 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -480 0 0 {name=M35 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 2820 -510 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 2780 -480 0 0 {name=l138 lab=Q2B}
C {lab_pin.sym} 2820 -450 0 1 {name=l139 lab=Q2_FBP}
C {lab_pin.sym} 2820 -480 0 1 {name=l140 lab=VDD}
T {keeper, holds state} 2890 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -380 0 0 {name=M36 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 2820 -410 0 1 {name=l141 lab=Q2_FBP}
C {lab_pin.sym} 2780 -380 0 0 {name=l142 lab=CKP_B}
C {lab_pin.sym} 2820 -350 0 1 {name=l143 lab=Q2}
C {lab_pin.sym} 2820 -380 0 1 {name=l144 lab=VDD}
T {keeper clock, off before the latch opens} 2890 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -280 0 0 {name=M37 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2820 -310 0 1 {name=l145 lab=Q2}
C {lab_pin.sym} 2780 -280 0 0 {name=l146 lab=CKN_B}
C {lab_pin.sym} 2820 -250 0 1 {name=l147 lab=Q2_FBN}
C {lab_pin.sym} 2820 -280 0 1 {name=l148 lab=VSS}
T {keeper clock, off before the latch opens} 2890 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -180 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2820 -210 0 1 {name=l149 lab=Q2_FBN}
C {lab_pin.sym} 2780 -180 0 0 {name=l150 lab=Q2B}
C {lab_pin.sym} 2820 -150 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2820 -180 0 1 {name=l152 lab=VSS}
T {stronger pull-down than the Q2B keeper} 2890 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -480 0 0 {name=M39 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 3270 -510 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 3230 -480 0 0 {name=l154 lab=Q2}
C {lab_pin.sym} 3270 -450 0 1 {name=l155 lab=Q2B_FBP}
C {lab_pin.sym} 3270 -480 0 1 {name=l156 lab=VDD}
T {stronger pull-up than the Q2 keeper} 3340 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -380 0 0 {name=M40 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 3270 -410 0 1 {name=l157 lab=Q2B_FBP}
C {lab_pin.sym} 3230 -380 0 0 {name=l158 lab=CKP_B}
C {lab_pin.sym} 3270 -350 0 1 {name=l159 lab=Q2B}
C {lab_pin.sym} 3270 -380 0 1 {name=l160 lab=VDD}
T {keeper clock, off before the latch opens} 3340 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 -280 0 0 {name=M41 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3270 -310 0 1 {name=l161 lab=Q2B}
C {lab_pin.sym} 3230 -280 0 0 {name=l162 lab=CKN_B}
C {lab_pin.sym} 3270 -250 0 1 {name=l163 lab=Q2B_FBN}
C {lab_pin.sym} 3270 -280 0 1 {name=l164 lab=VSS}
T {keeper clock, off before the latch opens} 3340 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 -180 0 0 {name=M42 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 3270 -210 0 1 {name=l165 lab=Q2B_FBN}
C {lab_pin.sym} 3230 -180 0 0 {name=l166 lab=Q2}
C {lab_pin.sym} 3270 -150 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 3270 -180 0 1 {name=l168 lab=VSS}
T {keeper, holds state} 3340 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -40 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1920 -70 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1880 -40 0 0 {name=l170 lab=Q2B}
C {lab_pin.sym} 1920 -10 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 1920 -40 0 1 {name=l172 lab=VDD}
T {dummy gate, matches the keeper step on Q2} 1990 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -40 0 0 {name=M44 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2370 -70 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 2330 -40 0 0 {name=l174 lab=Q2}
C {lab_pin.sym} 2370 -10 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 2370 -40 0 1 {name=l176 lab=VSS}
T {dummy gate, matches the keeper step on Q2B} 2440 -50 0 0 0.2 0.2 {}
T {The keepers of each latch are deliberately unequal. A balanced netlist can
lock with Q and QB equal after power-up, which the unequal keepers resolve.
Dummy gates restore equal loading on Q and QB.} 0 40 0 0 0.25 0.25 {}
T {---- output buffers ----} 0 160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 230 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l178 lab=Q1}
C {lab_pin.sym} 20 290 0 1 {name=l179 lab=PH0_B}
C {lab_pin.sym} 20 260 0 1 {name=l180 lab=VDD}
T {P/N 2.5:1 for 50 % duty} 90 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=M46 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 350 0 1 {name=l181 lab=PH0_B}
C {lab_pin.sym} -20 380 0 0 {name=l182 lab=Q1}
C {lab_pin.sym} 20 410 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 20 380 0 1 {name=l184 lab=VSS}
T {light load on the latch node} 90 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 260 0 0 {name=M47 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 470 230 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 430 260 0 0 {name=l186 lab=PH0_B}
C {lab_pin.sym} 470 290 0 1 {name=l187 lab=PH0}
C {lab_pin.sym} 470 260 0 1 {name=l188 lab=VDD}
T {P/N 2.5:1 for 50 % duty} 540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 380 0 0 {name=M48 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 470 350 0 1 {name=l189 lab=PH0}
C {lab_pin.sym} 430 380 0 0 {name=l190 lab=PH0_B}
C {lab_pin.sym} 470 410 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 470 380 0 1 {name=l192 lab=VSS}
T {drives the 25 fF phase load} 540 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 230 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 880 260 0 0 {name=l194 lab=Q2}
C {lab_pin.sym} 920 290 0 1 {name=l195 lab=PH90_B}
C {lab_pin.sym} 920 260 0 1 {name=l196 lab=VDD}
T {P/N 2.5:1 for 50 % duty} 990 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 380 0 0 {name=M50 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 920 350 0 1 {name=l197 lab=PH90_B}
C {lab_pin.sym} 880 380 0 0 {name=l198 lab=Q2}
C {lab_pin.sym} 920 410 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 920 380 0 1 {name=l200 lab=VSS}
T {light load on the latch node} 990 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 260 0 0 {name=M51 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1370 230 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1330 260 0 0 {name=l202 lab=PH90_B}
C {lab_pin.sym} 1370 290 0 1 {name=l203 lab=PH90}
C {lab_pin.sym} 1370 260 0 1 {name=l204 lab=VDD}
T {P/N 2.5:1 for 50 % duty} 1440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 380 0 0 {name=M52 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 1370 350 0 1 {name=l205 lab=PH90}
C {lab_pin.sym} 1330 380 0 0 {name=l206 lab=PH90_B}
C {lab_pin.sym} 1370 410 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1370 380 0 1 {name=l208 lab=VSS}
T {drives the 25 fF phase load} 1440 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 230 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 1780 260 0 0 {name=l210 lab=Q1B}
C {lab_pin.sym} 1820 290 0 1 {name=l211 lab=PH180_B}
C {lab_pin.sym} 1820 260 0 1 {name=l212 lab=VDD}
T {P/N 2.5:1 for 50 % duty} 1890 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 380 0 0 {name=M54 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1820 350 0 1 {name=l213 lab=PH180_B}
C {lab_pin.sym} 1780 380 0 0 {name=l214 lab=Q1B}
C {lab_pin.sym} 1820 410 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1820 380 0 1 {name=l216 lab=VSS}
T {light load on the latch node} 1890 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 260 0 0 {name=M55 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2270 230 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 2230 260 0 0 {name=l218 lab=PH180_B}
C {lab_pin.sym} 2270 290 0 1 {name=l219 lab=PH180}
C {lab_pin.sym} 2270 260 0 1 {name=l220 lab=VDD}
T {P/N 2.5:1 for 50 % duty} 2340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 380 0 0 {name=M56 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 2270 350 0 1 {name=l221 lab=PH180}
C {lab_pin.sym} 2230 380 0 0 {name=l222 lab=PH180_B}
C {lab_pin.sym} 2270 410 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 2270 380 0 1 {name=l224 lab=VSS}
T {drives the 25 fF phase load} 2340 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 260 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 230 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 2680 260 0 0 {name=l226 lab=Q2B}
C {lab_pin.sym} 2720 290 0 1 {name=l227 lab=PH270_B}
C {lab_pin.sym} 2720 260 0 1 {name=l228 lab=VDD}
T {P/N 2.5:1 for 50 % duty} 2790 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 380 0 0 {name=M58 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2720 350 0 1 {name=l229 lab=PH270_B}
C {lab_pin.sym} 2680 380 0 0 {name=l230 lab=Q2B}
C {lab_pin.sym} 2720 410 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 2720 380 0 1 {name=l232 lab=VSS}
T {light load on the latch node} 2790 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 260 0 0 {name=M59 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 3170 230 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 3130 260 0 0 {name=l234 lab=PH270_B}
C {lab_pin.sym} 3170 290 0 1 {name=l235 lab=PH270}
C {lab_pin.sym} 3170 260 0 1 {name=l236 lab=VDD}
T {P/N 2.5:1 for 50 % duty} 3240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 380 0 0 {name=M60 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {lab_pin.sym} 3170 350 0 1 {name=l237 lab=PH270}
C {lab_pin.sym} 3130 380 0 0 {name=l238 lab=PH270_B}
C {lab_pin.sym} 3170 410 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 3170 380 0 1 {name=l240 lab=VSS}
T {drives the 25 fF phase load} 3240 370 0 0 0.2 0.2 {}

T {Phase load dummies} 0 560 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M61 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 630 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} -20 660 0 0 {name=l242 lab=PH90}
C {lab_pin.sym} 20 690 0 1 {name=l243 lab=DUMMY_PH90}
C {lab_pin.sym} 20 660 0 1 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=M62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 730 0 1 {name=l245 lab=DUMMY_PH90}
C {lab_pin.sym} -20 760 0 0 {name=l246 lab=PH90}
C {lab_pin.sym} 20 790 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 20 760 0 1 {name=l248 lab=VSS}
T {M61 M62: copy of the PH0 input of symgen} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 660 0 0 {name=M63 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 470 630 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 430 660 0 0 {name=l250 lab=PH180}
C {lab_pin.sym} 470 690 0 1 {name=l251 lab=DUMMY_PH180}
C {lab_pin.sym} 470 660 0 1 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 760 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 470 730 0 1 {name=l253 lab=DUMMY_PH180}
C {lab_pin.sym} 430 760 0 0 {name=l254 lab=PH180}
C {lab_pin.sym} 470 790 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 470 760 0 1 {name=l256 lab=VSS}
T {M63 M64: copy of the PH0 input of symgen} 510 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=M65 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 920 630 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 880 660 0 0 {name=l258 lab=PH270}
C {lab_pin.sym} 920 690 0 1 {name=l259 lab=DUMMY_PH270}
C {lab_pin.sym} 920 660 0 1 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 760 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 920 730 0 1 {name=l261 lab=DUMMY_PH270}
C {lab_pin.sym} 880 760 0 0 {name=l262 lab=PH270}
C {lab_pin.sym} 920 790 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 920 760 0 1 {name=l264 lab=VSS}
T {M65 M66: copy of the PH0 input of symgen} 960 700 0 0 0.2 0.2 {}

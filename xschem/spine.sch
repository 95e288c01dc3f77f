v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spine.sch : tapered clock spine driver, 0.36 pF} -600 -600 0 0 0.5 0.5 {}
C {ipin.sym} -560 -480 0 0 {name=p1 lab=IN}
C {opin.sym} -560 -440 0 0 {name=p2 lab=OUT}
C {iopin.sym} -560 -400 0 0 {name=p3 lab=VDD}
C {iopin.sym} -560 -360 0 0 {name=p4 lab=VSS}
T {---- four stages, fanout about 3 ----} 0 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=M1 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.748p ad=0.748p ps=5.08u pd=5.08u}
C {lab_pin.sym} 20 -510 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -480 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=S1}
C {lab_pin.sym} 20 -480 0 1 {name=l4 lab=VDD}
T {P/N 2.2:1 for equal edges} 90 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -360 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -390 0 1 {name=l5 lab=S1}
C {lab_pin.sym} -20 -360 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -330 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -360 0 1 {name=l8 lab=VSS}
T {input load about 6 fF} 90 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -480 0 0 {name=M3 l=0.13u w=2.2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.748p ad=0.748p ps=5.08u pd=5.08u}
C {lab_pin.sym} 470 -510 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 430 -480 0 0 {name=l10 lab=S1}
C {lab_pin.sym} 470 -450 0 1 {name=l11 lab=S2}
C {lab_pin.sym} 470 -480 0 1 {name=l12 lab=VDD}
T {P/N 2:1} 540 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -360 0 0 {name=M4 l=0.13u w=1.1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.374p ad=0.374p ps=2.88u pd=2.88u}
C {lab_pin.sym} 470 -390 0 1 {name=l13 lab=S2}
C {lab_pin.sym} 430 -360 0 0 {name=l14 lab=S1}
C {lab_pin.sym} 470 -330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 470 -360 0 1 {name=l16 lab=VSS}
T {fanout 3 on stage 1} 540 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -480 0 0 {name=M5 l=0.13u w=6u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 920 -510 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 880 -480 0 0 {name=l18 lab=S2}
C {lab_pin.sym} 920 -450 0 1 {name=l19 lab=S3}
C {lab_pin.sym} 920 -480 0 1 {name=l20 lab=VDD}
T {ratio trimmed for equal rise and fall delay} 990 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -360 0 0 {name=M6 l=0.13u w=2.9u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.986p ad=0.986p ps=6.48u pd=6.48u}
C {lab_pin.sym} 920 -390 0 1 {name=l21 lab=S3}
C {lab_pin.sym} 880 -360 0 0 {name=l22 lab=S2}
C {lab_pin.sym} 920 -330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 920 -360 0 1 {name=l24 lab=VSS}
T {fanout 2.7 on stage 2} 990 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -480 0 0 {name=M7 l=0.13u w=9.2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.128p ad=3.128p ps=19.08u pd=19.08u}
C {lab_pin.sym} 1370 -510 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1330 -480 0 0 {name=l26 lab=S3}
C {lab_pin.sym} 1370 -450 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 1370 -480 0 1 {name=l28 lab=VDD}
T {50 ps edges into 0.36 pF} 1440 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -360 0 0 {name=M8 l=0.13u w=4.4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.496p ad=1.496p ps=9.48u pd=9.48u}
C {lab_pin.sym} 1370 -390 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 1330 -360 0 0 {name=l30 lab=S3}
C {lab_pin.sym} 1370 -330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1370 -360 0 1 {name=l32 lab=VSS}
T {50 ps edges into 0.36 pF} 1440 -370 0 0 0.2 0.2 {}

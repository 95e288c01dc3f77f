* ------------------------------------------------------------------------------
* cellarray.sp : 63 unit cells, dummies and the drawn wiring
* ------------------------------------------------------------------------------

* The drawn CKI and CKQ trees and the RFOUT bus are single nets here; their
* load comes from the extraction of layout/cellarray.tcl. The row taps CKI_R0 to
* CKI_R6 and CKQ_R0 to CKQ_R6 are labelled on the drawn branches but are not
* ports, because the extraction holds capacitance only, so each tap is the same
* net as CKI or CKQ and LVS refuses two ports on one net.

.subckt cellarray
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
+ CKI CKQ RFOUT VDDPA VDDD VSS

* ==============================================================================
* Unit cells; logical cell k at (row, column), as in dacarray
* ==============================================================================

xcell0 ENI0 CKI ENQ0 CKQ RFOUT VDDPA VDDD VSS pacell ; row 3 column 4
xcell1 ENI1 CKI ENQ1 CKQ RFOUT VDDPA VDDD VSS pacell ; row 2 column 4
xcell2 ENI2 CKI ENQ2 CKQ RFOUT VDDPA VDDD VSS pacell ; row 4 column 4
xcell3 ENI3 CKI ENQ3 CKQ RFOUT VDDPA VDDD VSS pacell ; row 1 column 4
xcell4 ENI4 CKI ENQ4 CKQ RFOUT VDDPA VDDD VSS pacell ; row 5 column 4
xcell5 ENI5 CKI ENQ5 CKQ RFOUT VDDPA VDDD VSS pacell ; row 0 column 4
xcell6 ENI6 CKI ENQ6 CKQ RFOUT VDDPA VDDD VSS pacell ; row 6 column 4
xcell7 ENI7 CKI ENQ7 CKQ RFOUT VDDPA VDDD VSS pacell ; row 3 column 3
xcell8 ENI8 CKI ENQ8 CKQ RFOUT VDDPA VDDD VSS pacell ; row 2 column 3
xcell9 ENI9 CKI ENQ9 CKQ RFOUT VDDPA VDDD VSS pacell ; row 4 column 3
xcell10 ENI10 CKI ENQ10 CKQ RFOUT VDDPA VDDD VSS pacell ; row 1 column 3
xcell11 ENI11 CKI ENQ11 CKQ RFOUT VDDPA VDDD VSS pacell ; row 5 column 3
xcell12 ENI12 CKI ENQ12 CKQ RFOUT VDDPA VDDD VSS pacell ; row 0 column 3
xcell13 ENI13 CKI ENQ13 CKQ RFOUT VDDPA VDDD VSS pacell ; row 6 column 3
xcell14 ENI14 CKI ENQ14 CKQ RFOUT VDDPA VDDD VSS pacell ; row 3 column 5
xcell15 ENI15 CKI ENQ15 CKQ RFOUT VDDPA VDDD VSS pacell ; row 2 column 5
xcell16 ENI16 CKI ENQ16 CKQ RFOUT VDDPA VDDD VSS pacell ; row 4 column 5
xcell17 ENI17 CKI ENQ17 CKQ RFOUT VDDPA VDDD VSS pacell ; row 1 column 5
xcell18 ENI18 CKI ENQ18 CKQ RFOUT VDDPA VDDD VSS pacell ; row 5 column 5
xcell19 ENI19 CKI ENQ19 CKQ RFOUT VDDPA VDDD VSS pacell ; row 0 column 5
xcell20 ENI20 CKI ENQ20 CKQ RFOUT VDDPA VDDD VSS pacell ; row 6 column 5
xcell21 ENI21 CKI ENQ21 CKQ RFOUT VDDPA VDDD VSS pacell ; row 3 column 2
xcell22 ENI22 CKI ENQ22 CKQ RFOUT VDDPA VDDD VSS pacell ; row 2 column 2
xcell23 ENI23 CKI ENQ23 CKQ RFOUT VDDPA VDDD VSS pacell ; row 4 column 2
xcell24 ENI24 CKI ENQ24 CKQ RFOUT VDDPA VDDD VSS pacell ; row 1 column 2
xcell25 ENI25 CKI ENQ25 CKQ RFOUT VDDPA VDDD VSS pacell ; row 5 column 2
xcell26 ENI26 CKI ENQ26 CKQ RFOUT VDDPA VDDD VSS pacell ; row 0 column 2
xcell27 ENI27 CKI ENQ27 CKQ RFOUT VDDPA VDDD VSS pacell ; row 6 column 2
xcell28 ENI28 CKI ENQ28 CKQ RFOUT VDDPA VDDD VSS pacell ; row 3 column 6
xcell29 ENI29 CKI ENQ29 CKQ RFOUT VDDPA VDDD VSS pacell ; row 2 column 6
xcell30 ENI30 CKI ENQ30 CKQ RFOUT VDDPA VDDD VSS pacell ; row 4 column 6
xcell31 ENI31 CKI ENQ31 CKQ RFOUT VDDPA VDDD VSS pacell ; row 1 column 6
xcell32 ENI32 CKI ENQ32 CKQ RFOUT VDDPA VDDD VSS pacell ; row 5 column 6
xcell33 ENI33 CKI ENQ33 CKQ RFOUT VDDPA VDDD VSS pacell ; row 0 column 6
xcell34 ENI34 CKI ENQ34 CKQ RFOUT VDDPA VDDD VSS pacell ; row 6 column 6
xcell35 ENI35 CKI ENQ35 CKQ RFOUT VDDPA VDDD VSS pacell ; row 3 column 1
xcell36 ENI36 CKI ENQ36 CKQ RFOUT VDDPA VDDD VSS pacell ; row 2 column 1
xcell37 ENI37 CKI ENQ37 CKQ RFOUT VDDPA VDDD VSS pacell ; row 4 column 1
xcell38 ENI38 CKI ENQ38 CKQ RFOUT VDDPA VDDD VSS pacell ; row 1 column 1
xcell39 ENI39 CKI ENQ39 CKQ RFOUT VDDPA VDDD VSS pacell ; row 5 column 1
xcell40 ENI40 CKI ENQ40 CKQ RFOUT VDDPA VDDD VSS pacell ; row 0 column 1
xcell41 ENI41 CKI ENQ41 CKQ RFOUT VDDPA VDDD VSS pacell ; row 6 column 1
xcell42 ENI42 CKI ENQ42 CKQ RFOUT VDDPA VDDD VSS pacell ; row 3 column 7
xcell43 ENI43 CKI ENQ43 CKQ RFOUT VDDPA VDDD VSS pacell ; row 2 column 7
xcell44 ENI44 CKI ENQ44 CKQ RFOUT VDDPA VDDD VSS pacell ; row 4 column 7
xcell45 ENI45 CKI ENQ45 CKQ RFOUT VDDPA VDDD VSS pacell ; row 1 column 7
xcell46 ENI46 CKI ENQ46 CKQ RFOUT VDDPA VDDD VSS pacell ; row 5 column 7
xcell47 ENI47 CKI ENQ47 CKQ RFOUT VDDPA VDDD VSS pacell ; row 0 column 7
xcell48 ENI48 CKI ENQ48 CKQ RFOUT VDDPA VDDD VSS pacell ; row 6 column 7
xcell49 ENI49 CKI ENQ49 CKQ RFOUT VDDPA VDDD VSS pacell ; row 3 column 0
xcell50 ENI50 CKI ENQ50 CKQ RFOUT VDDPA VDDD VSS pacell ; row 2 column 0
xcell51 ENI51 CKI ENQ51 CKQ RFOUT VDDPA VDDD VSS pacell ; row 4 column 0
xcell52 ENI52 CKI ENQ52 CKQ RFOUT VDDPA VDDD VSS pacell ; row 1 column 0
xcell53 ENI53 CKI ENQ53 CKQ RFOUT VDDPA VDDD VSS pacell ; row 5 column 0
xcell54 ENI54 CKI ENQ54 CKQ RFOUT VDDPA VDDD VSS pacell ; row 0 column 0
xcell55 ENI55 CKI ENQ55 CKQ RFOUT VDDPA VDDD VSS pacell ; row 6 column 0
xcell56 ENI56 CKI ENQ56 CKQ RFOUT VDDPA VDDD VSS pacell ; row 3 column 8
xcell57 ENI57 CKI ENQ57 CKQ RFOUT VDDPA VDDD VSS pacell ; row 2 column 8
xcell58 ENI58 CKI ENQ58 CKQ RFOUT VDDPA VDDD VSS pacell ; row 4 column 8
xcell59 ENI59 CKI ENQ59 CKQ RFOUT VDDPA VDDD VSS pacell ; row 1 column 8
xcell60 ENI60 CKI ENQ60 CKQ RFOUT VDDPA VDDD VSS pacell ; row 5 column 8
xcell61 ENI61 CKI ENQ61 CKQ RFOUT VDDPA VDDD VSS pacell ; row 0 column 8
xcell62 ENI62 CKI ENQ62 CKQ RFOUT VDDPA VDDD VSS pacell ; row 6 column 8

* ==============================================================================
* Dummy unit capacitors at both row ends, plates on VSS
* ==============================================================================

xdummy_w0 VSS VSS cap_cmim w=6.45e-6 l=6.45e-6 m=1
xdummy_e0 VSS VSS cap_cmim w=6.45e-6 l=6.45e-6 m=1
xdummy_w1 VSS VSS cap_cmim w=6.45e-6 l=6.45e-6 m=1
xdummy_e1 VSS VSS cap_cmim w=6.45e-6 l=6.45e-6 m=1
xdummy_w2 VSS VSS cap_cmim w=6.45e-6 l=6.45e-6 m=1
xdummy_e2 VSS VSS cap_cmim w=6.45e-6 l=6.45e-6 m=1
xdummy_w3 VSS VSS cap_cmim w=6.45e-6 l=6.45e-6 m=1
xdummy_e3 VSS VSS cap_cmim w=6.45e-6 l=6.45e-6 m=1
xdummy_w4 VSS VSS cap_cmim w=6.45e-6 l=6.45e-6 m=1
xdummy_e4 VSS VSS cap_cmim w=6.45e-6 l=6.45e-6 m=1
xdummy_w5 VSS VSS cap_cmim w=6.45e-6 l=6.45e-6 m=1
xdummy_e5 VSS VSS cap_cmim w=6.45e-6 l=6.45e-6 m=1
xdummy_w6 VSS VSS cap_cmim w=6.45e-6 l=6.45e-6 m=1
xdummy_e6 VSS VSS cap_cmim w=6.45e-6 l=6.45e-6 m=1

.ends cellarray

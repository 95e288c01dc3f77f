* ------------------------------------------------------------------------------
* oveiq_core.sp : divider, strobes, sign selectors and array
* ------------------------------------------------------------------------------

.include dacarray.sp
.include decap.sp

.subckt oveiq_core CKP CKN SGNI SGNQ RST_N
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
+ SYMCLK RFOUT VDDPA VDDD VDDCK VSS

* Phases
xdivider CKP CKN ph0 ph90 ph180 ph270 VDDCK VSS quaddiv

* Symbol clock and the load strobe, one pulse a symbol in the quarter in which
* both axis clocks are high; it loads the signs and, through its spine, every cell
xstrobes ph0 ckxi ckxq RST_N SYMCLK ld VDDCK VSS symgen

* Sign selectors
xselect_i ph0 ph180 SGNI ld RST_N ckxi VDDCK VSS signsel
xselect_q ph90 ph270 SGNQ ld RST_N ckxq VDDCK VSS signsel

* Array
xarray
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
+ ckxi ckxq ld RST_N RFOUT VDDPA VDDD VDDCK VSS dacarray

* ==============================================================================
* Decoupling of the three supplies (decap.sp)
* ==============================================================================
xdecap VDDPA VDDD VDDCK VSS decap

.ends oveiq_core

* oveiq_tb_tran_typ : whole circuit through the four typical codes

.include oveiq_bench.sp

.model allocator d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/typ.vvp"] delay=1p

* XSPICE lowers trtol to 1 when A devices are present; the analog part keeps the usual 7.
* The 10 ps step is needed: 20 ps moved the vector error at (31,31) by 0.36 % and 40 ps by
* 0.22 % against a reltol of 3e-4, where 10 ps stays within 0.1 %. KLU gives the same
* figures as the sparse solver in 7 % less time.
.option method=gear xtrtol=7 klu
* The first load comes 9.1 ns into the run at tt and then one a symbol (8.89 ns); the last
* window closes at the fifth load, 44.6 ns.
.tran 10p 46n uic

.control
set num_threads=1
set filetype=binary
* The centre load strobe marks the measurement windows
save v(load) v(symclk) v(rst_n) v(xcore.xarray.ld_r3)
run
write typ.raw
.endc

.end

* oveiq_tb_tran_fullscale : whole circuit at full scale on I, then on Q

.include oveiq_bench.sp

.model allocator d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/fullscale.vvp"] delay=1p

* XSPICE lowers trtol to 1 when A devices are present; the analog part keeps the usual 7.
* A 20 ps step is enough here: against a reltol of 3e-4 it moved the output by 0.011 dB,
* the phase of I over Q by 0.09 degree and the efficiency by 0.05 %, and saves a third of
* the time. The codes testbench keeps 10 ps for its vector error.
.option method=gear xtrtol=7 klu
* The first load comes 9.1 ns into the run at tt and then one a symbol (8.89 ns); the (0,63)
* window, four periods past the fourth load, ends at 40.2 ns, and the slow corners start the
* divider up to 0.9 ns later.
.tran 10p 41.5n 0 20p uic

.control
set num_threads=1
set filetype=binary
* The centre load strobe marks the measurement windows
save v(load) v(symclk) v(rst_n) i(vvddpa) i(vvddd) i(vvddck) v(xcore.xarray.ld_r3)
run
write fullscale.raw
.endc

.end

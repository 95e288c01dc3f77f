* oveiq_tb_tran_codes : whole circuit through the code sequence

.include oveiq_bench.sp

.model allocator d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/codes.vvp"] delay=1p

* XSPICE lowers trtol to 1 when A devices are present; the analog part keeps the usual 7.
* The 10 ps step is needed: 20 ps moved the vector error at (31,31) by 0.36 % and 40 ps by
* 0.22 % against a reltol of 3e-4, where 10 ps stays within 0.1 %. KLU gives the same
* figures as the sparse solver in 7 % less time.
.option method=gear xtrtol=7 klu
* The first load comes 9.1 ns into the run at tt and then one a symbol (8.89 ns); the last
* window, four periods past the eighth load, ends at 75.7 ns, and the slow corners start the
* divider up to 0.9 ns later.
.tran 10p 77n uic

.control
set num_threads=1
set filetype=binary
* Both strobes, every gated enable and one bottom plate are kept for the load checks
save v(load) v(symclk) v(rst_n) i(vvddpa) i(vvddd) i(vvddck) v(xcore.xarray.ld_r0)
save v(xcore.xarray.ld_r1) v(xcore.xarray.ld_r2) v(xcore.xarray.ld_r3) v(xcore.xarray.ld_r4)
save v(xcore.xarray.ld_r5) v(xcore.xarray.ld_r6) v(xcore.xarray.cki_r0) v(xcore.xarray.cki_r1)
save v(xcore.xarray.cki_r2) v(xcore.xarray.cki_r3) v(xcore.xarray.cki_r4) v(xcore.xarray.cki_r5)
save v(xcore.xarray.cki_r6) v(xcore.xarray.ckq_r0) v(xcore.xarray.ckq_r1) v(xcore.xarray.ckq_r2)
save v(xcore.xarray.ckq_r3) v(xcore.xarray.ckq_r4) v(xcore.xarray.ckq_r5) v(xcore.xarray.ckq_r6)
save v(xcore.xarray.xslice0.eni_gated) v(xcore.xarray.xslice0.enq_gated)
save v(xcore.xarray.xslice1.eni_gated) v(xcore.xarray.xslice1.enq_gated)
save v(xcore.xarray.xslice2.eni_gated) v(xcore.xarray.xslice2.enq_gated)
save v(xcore.xarray.xslice3.eni_gated) v(xcore.xarray.xslice3.enq_gated)
save v(xcore.xarray.xslice4.eni_gated) v(xcore.xarray.xslice4.enq_gated)
save v(xcore.xarray.xslice5.eni_gated) v(xcore.xarray.xslice5.enq_gated)
save v(xcore.xarray.xslice6.eni_gated) v(xcore.xarray.xslice6.enq_gated)
save v(xcore.xarray.xslice7.eni_gated) v(xcore.xarray.xslice7.enq_gated)
save v(xcore.xarray.xslice8.eni_gated) v(xcore.xarray.xslice8.enq_gated)
save v(xcore.xarray.xslice9.eni_gated) v(xcore.xarray.xslice9.enq_gated)
save v(xcore.xarray.xslice10.eni_gated) v(xcore.xarray.xslice10.enq_gated)
save v(xcore.xarray.xslice11.eni_gated) v(xcore.xarray.xslice11.enq_gated)
save v(xcore.xarray.xslice12.eni_gated) v(xcore.xarray.xslice12.enq_gated)
save v(xcore.xarray.xslice13.eni_gated) v(xcore.xarray.xslice13.enq_gated)
save v(xcore.xarray.xslice14.eni_gated) v(xcore.xarray.xslice14.enq_gated)
save v(xcore.xarray.xslice15.eni_gated) v(xcore.xarray.xslice15.enq_gated)
save v(xcore.xarray.xslice16.eni_gated) v(xcore.xarray.xslice16.enq_gated)
save v(xcore.xarray.xslice17.eni_gated) v(xcore.xarray.xslice17.enq_gated)
save v(xcore.xarray.xslice18.eni_gated) v(xcore.xarray.xslice18.enq_gated)
save v(xcore.xarray.xslice19.eni_gated) v(xcore.xarray.xslice19.enq_gated)
save v(xcore.xarray.xslice20.eni_gated) v(xcore.xarray.xslice20.enq_gated)
save v(xcore.xarray.xslice21.eni_gated) v(xcore.xarray.xslice21.enq_gated)
save v(xcore.xarray.xslice22.eni_gated) v(xcore.xarray.xslice22.enq_gated)
save v(xcore.xarray.xslice23.eni_gated) v(xcore.xarray.xslice23.enq_gated)
save v(xcore.xarray.xslice24.eni_gated) v(xcore.xarray.xslice24.enq_gated)
save v(xcore.xarray.xslice25.eni_gated) v(xcore.xarray.xslice25.enq_gated)
save v(xcore.xarray.xslice26.eni_gated) v(xcore.xarray.xslice26.enq_gated)
save v(xcore.xarray.xslice27.eni_gated) v(xcore.xarray.xslice27.enq_gated)
save v(xcore.xarray.xslice28.eni_gated) v(xcore.xarray.xslice28.enq_gated)
save v(xcore.xarray.xslice29.eni_gated) v(xcore.xarray.xslice29.enq_gated)
save v(xcore.xarray.xslice30.eni_gated) v(xcore.xarray.xslice30.enq_gated)
save v(xcore.xarray.xslice31.eni_gated) v(xcore.xarray.xslice31.enq_gated)
save v(xcore.xarray.xslice32.eni_gated) v(xcore.xarray.xslice32.enq_gated)
save v(xcore.xarray.xslice33.eni_gated) v(xcore.xarray.xslice33.enq_gated)
save v(xcore.xarray.xslice34.eni_gated) v(xcore.xarray.xslice34.enq_gated)
save v(xcore.xarray.xslice35.eni_gated) v(xcore.xarray.xslice35.enq_gated)
save v(xcore.xarray.xslice36.eni_gated) v(xcore.xarray.xslice36.enq_gated)
save v(xcore.xarray.xslice37.eni_gated) v(xcore.xarray.xslice37.enq_gated)
save v(xcore.xarray.xslice38.eni_gated) v(xcore.xarray.xslice38.enq_gated)
save v(xcore.xarray.xslice39.eni_gated) v(xcore.xarray.xslice39.enq_gated)
save v(xcore.xarray.xslice40.eni_gated) v(xcore.xarray.xslice40.enq_gated)
save v(xcore.xarray.xslice41.eni_gated) v(xcore.xarray.xslice41.enq_gated)
save v(xcore.xarray.xslice42.eni_gated) v(xcore.xarray.xslice42.enq_gated)
save v(xcore.xarray.xslice43.eni_gated) v(xcore.xarray.xslice43.enq_gated)
save v(xcore.xarray.xslice44.eni_gated) v(xcore.xarray.xslice44.enq_gated)
save v(xcore.xarray.xslice45.eni_gated) v(xcore.xarray.xslice45.enq_gated)
save v(xcore.xarray.xslice46.eni_gated) v(xcore.xarray.xslice46.enq_gated)
save v(xcore.xarray.xslice47.eni_gated) v(xcore.xarray.xslice47.enq_gated)
save v(xcore.xarray.xslice48.eni_gated) v(xcore.xarray.xslice48.enq_gated)
save v(xcore.xarray.xslice49.eni_gated) v(xcore.xarray.xslice49.enq_gated)
save v(xcore.xarray.xslice50.eni_gated) v(xcore.xarray.xslice50.enq_gated)
save v(xcore.xarray.xslice51.eni_gated) v(xcore.xarray.xslice51.enq_gated)
save v(xcore.xarray.xslice52.eni_gated) v(xcore.xarray.xslice52.enq_gated)
save v(xcore.xarray.xslice53.eni_gated) v(xcore.xarray.xslice53.enq_gated)
save v(xcore.xarray.xslice54.eni_gated) v(xcore.xarray.xslice54.enq_gated)
save v(xcore.xarray.xslice55.eni_gated) v(xcore.xarray.xslice55.enq_gated)
save v(xcore.xarray.xslice56.eni_gated) v(xcore.xarray.xslice56.enq_gated)
save v(xcore.xarray.xslice57.eni_gated) v(xcore.xarray.xslice57.enq_gated)
save v(xcore.xarray.xslice58.eni_gated) v(xcore.xarray.xslice58.enq_gated)
save v(xcore.xarray.xslice59.eni_gated) v(xcore.xarray.xslice59.enq_gated)
save v(xcore.xarray.xslice60.eni_gated) v(xcore.xarray.xslice60.enq_gated)
save v(xcore.xarray.xslice61.eni_gated) v(xcore.xarray.xslice61.enq_gated)
save v(xcore.xarray.xslice62.eni_gated) v(xcore.xarray.xslice62.enq_gated)
* Cell 31's bottom plate, by its schematic name and by its name in the extracted array;
* ngspice saves the one that exists
save v(xcore.xarray.xcells.xcell31.bottom) v(xcore.xarray.xcells.xcell31_bottom)
run
write codes.raw
.endc

.end

* oveiq_tb_tran_reset.sp : silence from power-up until the first load after reset
* ------------------------------------------------------------------------------

.include ../spice/oveiq_core.sp
.include ../spice/tmatch.sp

.param fc      = 900e6
.param period  = {1/fc}
.param edge    = 50p
.param drive   = 2k
.param ramp    = 2n
.param release = 3n
.param tstop   = 15.2n
* The first load comes 7.2 to 8.6 ns after release, as the divider's start phase and the
* corner fall; the output after it is judged from two periods later to the end.
.csparam period  = {period}
.csparam vsupply = {vdd}
.csparam ramp    = {ramp}
.csparam release = {release}
.csparam tstop   = {tstop}

* ==============================================================================
* Supplies ramping with the clock running, as at power-up
* ==============================================================================

* A 2 ns ramp is far faster than any real supply, yet slow enough that the ramp
* itself puts little 900 MHz content through the T-match.

vvddpa vddpa 0 pwl(0 0 {ramp} {vdd})
vvddd  vddd  0 pwl(0 0 {ramp} {vdd})
vvddck vddck 0 pwl(0 0 {ramp} {vdd})

vckp ckp_source 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/(2*fc)-edge} {1/(2*fc)})
vckn ckn_source 0 pulse({vdd} 0 0 {edge} {edge} {0.5/(2*fc)-edge} {1/(2*fc)})
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* ==============================================================================
* Reset, and every sign and enable held high from the start
* ==============================================================================

* The enables and signs rise with the supply, so each latch powers up against a
* high input; only reset keeps the cells and the selectors quiet.
vreset rst_source 0 pwl(0 0 {release} 0 {release+100p} {vdd})
rreset rst_source rst_n {drive}
vhigh  high 0 pwl(0 0 {ramp} {vdd})
rsgni  high sgni {drive}
rsgnq  high sgnq {drive}
csymclk symclk 0 20f

reni0 high eni0 {drive}
reni1 high eni1 {drive}
reni2 high eni2 {drive}
reni3 high eni3 {drive}
reni4 high eni4 {drive}
reni5 high eni5 {drive}
reni6 high eni6 {drive}
reni7 high eni7 {drive}
reni8 high eni8 {drive}
reni9 high eni9 {drive}
reni10 high eni10 {drive}
reni11 high eni11 {drive}
reni12 high eni12 {drive}
reni13 high eni13 {drive}
reni14 high eni14 {drive}
reni15 high eni15 {drive}
reni16 high eni16 {drive}
reni17 high eni17 {drive}
reni18 high eni18 {drive}
reni19 high eni19 {drive}
reni20 high eni20 {drive}
reni21 high eni21 {drive}
reni22 high eni22 {drive}
reni23 high eni23 {drive}
reni24 high eni24 {drive}
reni25 high eni25 {drive}
reni26 high eni26 {drive}
reni27 high eni27 {drive}
reni28 high eni28 {drive}
reni29 high eni29 {drive}
reni30 high eni30 {drive}
reni31 high eni31 {drive}
reni32 high eni32 {drive}
reni33 high eni33 {drive}
reni34 high eni34 {drive}
reni35 high eni35 {drive}
reni36 high eni36 {drive}
reni37 high eni37 {drive}
reni38 high eni38 {drive}
reni39 high eni39 {drive}
reni40 high eni40 {drive}
reni41 high eni41 {drive}
reni42 high eni42 {drive}
reni43 high eni43 {drive}
reni44 high eni44 {drive}
reni45 high eni45 {drive}
reni46 high eni46 {drive}
reni47 high eni47 {drive}
reni48 high eni48 {drive}
reni49 high eni49 {drive}
reni50 high eni50 {drive}
reni51 high eni51 {drive}
reni52 high eni52 {drive}
reni53 high eni53 {drive}
reni54 high eni54 {drive}
reni55 high eni55 {drive}
reni56 high eni56 {drive}
reni57 high eni57 {drive}
reni58 high eni58 {drive}
reni59 high eni59 {drive}
reni60 high eni60 {drive}
reni61 high eni61 {drive}
reni62 high eni62 {drive}
renq0 high enq0 {drive}
renq1 high enq1 {drive}
renq2 high enq2 {drive}
renq3 high enq3 {drive}
renq4 high enq4 {drive}
renq5 high enq5 {drive}
renq6 high enq6 {drive}
renq7 high enq7 {drive}
renq8 high enq8 {drive}
renq9 high enq9 {drive}
renq10 high enq10 {drive}
renq11 high enq11 {drive}
renq12 high enq12 {drive}
renq13 high enq13 {drive}
renq14 high enq14 {drive}
renq15 high enq15 {drive}
renq16 high enq16 {drive}
renq17 high enq17 {drive}
renq18 high enq18 {drive}
renq19 high enq19 {drive}
renq20 high enq20 {drive}
renq21 high enq21 {drive}
renq22 high enq22 {drive}
renq23 high enq23 {drive}
renq24 high enq24 {drive}
renq25 high enq25 {drive}
renq26 high enq26 {drive}
renq27 high enq27 {drive}
renq28 high enq28 {drive}
renq29 high enq29 {drive}
renq30 high enq30 {drive}
renq31 high enq31 {drive}
renq32 high enq32 {drive}
renq33 high enq33 {drive}
renq34 high enq34 {drive}
renq35 high enq35 {drive}
renq36 high enq36 {drive}
renq37 high enq37 {drive}
renq38 high enq38 {drive}
renq39 high enq39 {drive}
renq40 high enq40 {drive}
renq41 high enq41 {drive}
renq42 high enq42 {drive}
renq43 high enq43 {drive}
renq44 high enq44 {drive}
renq45 high enq45 {drive}
renq46 high enq46 {drive}
renq47 high enq47 {drive}
renq48 high enq48 {drive}
renq49 high enq49 {drive}
renq50 high enq50 {drive}
renq51 high enq51 {drive}
renq52 high enq52 {drive}
renq53 high enq53 {drive}
renq54 high enq54 {drive}
renq55 high enq55 {drive}
renq56 high enq56 {drive}
renq57 high enq57 {drive}
renq58 high enq58 {drive}
renq59 high enq59 {drive}
renq60 high enq60 {drive}
renq61 high enq61 {drive}
renq62 high enq62 {drive}

* ==============================================================================
* Core, T-match and 50 ohm
* ==============================================================================

xcore ckp ckn sgni sgnq rst_n eni0 eni1 eni2 eni3 eni4 eni5 eni6 eni7 eni8 eni9 eni10 eni11 eni12
+ eni13 eni14 eni15 eni16 eni17 eni18 eni19 eni20 eni21 eni22 eni23 eni24 eni25 eni26 eni27 eni28
+ eni29 eni30 eni31 eni32 eni33 eni34 eni35 eni36 eni37 eni38 eni39 eni40 eni41 eni42 eni43 eni44
+ eni45 eni46 eni47 eni48 eni49 eni50 eni51 eni52 eni53 eni54 eni55 eni56 eni57 eni58 eni59 eni60
+ eni61 eni62 enq0 enq1 enq2 enq3 enq4 enq5 enq6 enq7 enq8 enq9 enq10 enq11 enq12 enq13 enq14 enq15
+ enq16 enq17 enq18 enq19 enq20 enq21 enq22 enq23 enq24 enq25 enq26 enq27 enq28 enq29 enq30 enq31
+ enq32 enq33 enq34 enq35 enq36 enq37 enq38 enq39 enq40 enq41 enq42 enq43 enq44 enq45 enq46 enq47
+ enq48 enq49 enq50 enq51 enq52 enq53 enq54 enq55 enq56 enq57 enq58 enq59 enq60 enq61 enq62 symclk
+ rfout vddpa vddd vddck 0 oveiq_core
xmatch rfout load 0 tmatch
rload load 0 50

.option method=gear
* A 20 ps step: this bench judges millivolts of silence and whole enables, not phase.
.tran 10p {tstop} 0 20p uic

* ==============================================================================
* Measurement
* ==============================================================================

.control
set num_threads=1
* Every gated enable, for the count of enables high before the first load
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
save v(load) v(rst_n) v(vddck) v(xcore.xarray.ld_r3) v(xcore.xarray.cki_r3) v(xcore.xarray.ckq_r3)
save v(xcore.xselect_i.ena) v(xcore.xselect_i.enb) v(xcore.xselect_q.ena) v(xcore.xselect_q.enb)
run

let vmid = vsupply/2

* First load strobe after reset
let tload = -1
meas tran tload when v(xcore.xarray.ld_r3)=$&vmid rise=1 td=$&release
if tload < 0
  echo "error: no load strobe after reset"
  quit 1
end

* Peak output during the supply ramp, and from three time constants of the loaded
* T-match after it (the ramp itself rings the T-match) to the first load; full scale
* is about 1 V peak at the load, so half an LSB is 8 mV
let tquiet = ramp + 3.5n
let tafter = tload + 2*period
let highramp = 0
let lowramp = 0
let highest = 0
let lowest = 0
let highafter = 0
let lowafter = 0
meas tran highramp max v(load) from=0 to=$&tquiet
meas tran lowramp min v(load) from=0 to=$&tquiet
meas tran highest max v(load) from=$&tquiet to=$&tload
meas tran lowest min v(load) from=$&tquiet to=$&tload
meas tran highafter max v(load) from=$&tafter to=$&tstop
meas tran lowafter min v(load) from=$&tafter to=$&tstop
let output_ramp_mv = 1e3*highramp
if -lowramp > highramp
  let output_ramp_mv = -1e3*lowramp
end
let output_before_load_mv = 1e3*highest
if -lowest > highest
  let output_before_load_mv = -1e3*lowest
end
let output_after_load_mv = 1e3*highafter
if -lowafter > highafter
  let output_after_load_mv = -1e3*lowafter
end

* Gated enables of all 126 cell latches above half the supply from the end of the
* ramp to the first load: a cell radiates only when its gated enable is high
let enables_high = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62
  let peak_i = 0
  let peak_q = 0
  meas tran peak_i max v(xcore.xarray.xslice{$k}.eni_gated) from=$&ramp to=$&tload
  meas tran peak_q max v(xcore.xarray.xslice{$k}.enq_gated) from=$&ramp to=$&tload
  if peak_i > vmid
    let enables_high = enables_high + 1
  end
  if peak_q > vmid
    let enables_high = enables_high + 1
  end
end

* Time from power-up with both gates of one selector open; a gate counts as open
* while its enable is above half the supply of that instant, once the supply is
* above 0.3 V, below which no device of the kit conducts
let halfck = v(vddck)/2
let alive = v(vddck) gt 0.3
let bothi = alive and (v(xcore.xselect_i.ena) gt halfck) and (v(xcore.xselect_i.enb) gt halfck)
let bothq = alive and (v(xcore.xselect_q.ena) gt halfck) and (v(xcore.xselect_q.enb) gt halfck)
let overlap = integ(bothi + bothq)
let both_gates_on_ps = 1e12*overlap[length(overlap) - 1]

let load_after_release_ns = 1e9*(tload - release)

echo "output_ramp_mv = $&output_ramp_mv"
echo "output_before_load_mv = $&output_before_load_mv"
echo "enables_high = $&enables_high"
echo "output_after_load_mv = $&output_after_load_mv"
echo "both_gates_on_ps = $&both_gates_on_ps"
echo "load_after_release_ns = $&load_after_release_ns"
.endc

.end

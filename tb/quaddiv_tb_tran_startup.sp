* quaddiv_tb_tran_startup.sp : quaddiv start-up from a VDD ramp
* ------------------------------------------------------------------------------

.param tclk     = 555.556p
.param tedge    = 50p
.param tcarrier = 1.111111n
.csparam vsup     = {vdd}
.csparam tcarrier = {tcarrier}

* ==============================================================================
* Supply ramp and clock
* ==============================================================================
* The clock runs at full swing from t = 0 while VDD is still ramping.
* A 50 ps full ramp gives the 30 ps 20-80 % edge.
vsupply supply  0 pwl(0 0 1n {vdd})
vckp    ckp_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vckn    ckn_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rckp    ckp_src ckp 50
rckn    ckn_src ckn 50

* ==============================================================================
* Divider and its next stages
* ==============================================================================
xquaddiv ckp ckn ph0 ph90 ph180 ph270 supply 0 quaddiv

* Both sign selectors with positive signs and reset released, the strobe generator
* and the spine inputs
vsign    sign     0 0
rsign_i  sign sgni  2k
rsign_q  sign sgnq  2k
rreset   supply rst_n 2k
xselect_i ph0  ph180 sgni ld rst_n ckxi supply 0 signsel
xselect_q ph90 ph270 sgnq ld rst_n ckxq supply 0 signsel
xstrobes  ph0 ckxi ckxq rst_n symclk ld supply 0 symgen
csymclk   symclk 0 20f
xspine_i  ckxi cki supply 0 spine
xspine_q  ckxq ckq supply 0 spine
xspine_ld ld   ldx supply 0 spine

* Array load of each spine: its latch and gate inputs and about 150 fF of wire
cspine_i  cki 0 360f
cspine_q  ckq 0 360f
cspine_ld ldx 0 340f

.option method=gear
.tran 5p 12n

* ==============================================================================
* Measurement
* ==============================================================================
.control
set num_threads=1
save v(supply) v(ph0) v(ph90) v(ph180) v(ph270)
run

let vmid   = vsup/2
let v90    = 0.9*vsup
let result = 99

let t90 = -1
meas tran t90 when v(supply)=$&v90 rise=1

* walk PH0 rising edges
if t90 gt 0
  let tsearch   = t90
  let searching = 1
  while searching gt 0
    let t0 = -1
    meas tran t0 when v(ph0)=$&vmid rise=1 td=$&tsearch
    if t0 lt 0
      let searching = 0
    else
      * A measure that finds no edge keeps its preset, so a missing phase
      * fails the order check and a missing second rise passes it.
      let t1 = -1
      let t2 = -1
      let t3 = -1
      let t0next = 1
      let t1next = 1
      let t2next = 1
      let tafter = t0 + 1p
      meas tran t1 when v(ph90)=$&vmid rise=1 td=$&t0
      meas tran t2 when v(ph180)=$&vmid rise=1 td=$&t0
      meas tran t3 when v(ph270)=$&vmid rise=1 td=$&t0
      meas tran t0next when v(ph0)=$&vmid rise=1 td=$&tafter
      if t1 gt 0
        meas tran t1next when v(ph90)=$&vmid rise=2 td=$&t0
      end
      if t2 gt 0
        meas tran t2next when v(ph180)=$&vmid rise=2 td=$&t0
      end
      let tlimit  = t0 + tcarrier
      let inorder = (t1 gt t0) and (t2 gt t1) and (t3 gt t2) and (t3 le tlimit)
      let once    = (t0next gt t3) and (t1next gt t3) and (t2next gt t3)
      if inorder and once
        let result    = floor(100*(t0 - t90)/tcarrier + 0.5)/100
        let searching = 0
      else
        let tsearch = tafter
      end
    end
  end
end

echo "cycles = $&result"
.endc

.end

* celllatch_tb_tran_timing.sp : strobe to enable timing, clock load and reset
* ------------------------------------------------------------------------------

.param per     = '1/900e6'
.param tfirst  = 0.2n
.param tedge   = 30p
.param rclk    = 50
.param rdata   = 2k
.param cwire   = 30f
.param ldlate  = 210p
.param ldwidth = 300p
.param cen     = 3f
.param treset  = '0.2n + 13.5*per'

* ==============================================================================
* Supply
* ==============================================================================

VDD    vdd  0  {vdd}

* ==============================================================================
* Stimulus
* ==============================================================================

* CKI is high in the first half of each period and CKQ a quarter period later.
* LD is strobed every fourth period, 210 ps into the quarter in which both are
* high, and is 300 ps wide, so it outlasts CKI high by 232 ps: the codes bench
* saw LD reach the far rows 208 ps into that quarter at ss_cold. The first
* strobe loads the reset state.
VCKI   cki_src 0 PULSE(0 {vdd} {tfirst} {tedge} {tedge} {per/2-tedge} {per})
RCKI   cki_src cki {rclk}
VCKQ   ckq_src 0 PULSE(0 {vdd} {tfirst+per/4} {tedge} {tedge} {per/2-tedge} {per})
RCKQ   ckq_src ckq {rclk}
VLD    ld_src  0 PULSE(0 {vdd} {tfirst+per/4+ldlate} {tedge} {tedge} {ldwidth-tedge} {4*per})
RLD    ld_src  ld {rclk}

* D rises before the second strobe and falls before the third, each with LD low
* and CKI low, so any leak through the I retiming latch would reach ENI at once.
* D rises again before the fourth strobe, and reset then clears both enables.
VD     d_src  0  PWL(0 0 {tfirst+2.6*per} 0 {tfirst+2.6*per+tedge} {vdd} {tfirst+6.6*per} {vdd}
+ {tfirst+6.6*per+tedge} 0 {tfirst+10.1*per} 0 {tfirst+10.1*per+tedge} {vdd})
RD     d_src  d  {rdata}
CD     d  0  {cwire}
VRST   rst_src 0 PWL(0 0 {tfirst} 0 {tfirst+tedge} {vdd} {treset} {vdd} {treset+tedge} 0)
RRST   rst_src rst_n {rdata}

* ==============================================================================
* Cells of one slice and their enable loads
* ==============================================================================

X1     d ld cki rst_n eni vdd 0 celllatch
X2     d ld ckq rst_n enq vdd 0 celllatch
* one pacell enable input (1 fF) and its wire (2 fF)
CENI   eni 0 {cen}
CENQ   enq 0 {cen}

.option method=gear
.tran 5p {tfirst+15.5*per}
.csparam period={per}
.csparam tstart={tfirst}
.csparam vsupply={vdd}
.csparam width={ldwidth}
.csparam treset={treset}
.save v(cki) v(ckq) v(ld) v(d) v(eni) v(enq) v(rst_n) i(vcki) i(vld) i(vdd)

.control
set num_threads=1
run

let failures = 0
let vhalf = vsupply/2
let vtop  = 0.9*vsupply
let vbot  = 0.1*vsupply

* ==============================================================================
* Strobe, enable and clock edges of the two timed loads, each cell
* ==============================================================================

let tldr = -1
let tldf = -1
meas tran tldr when v(ld)=vhalf rise=2
meas tran tldf when v(ld)=vhalf rise=3
if tldr < 0 | tldf < 0
  echo "error: strobe not found"
  quit 1
end

let en_delay = 0
let en_settle = period
let reset_clear_ps = 0
foreach axis i q
  * Clock edges after each strobe: the fall that opens the gating latch and the
  * rise that ends its settling time
  let tfr = -1
  let tff = -1
  let trr = -1
  let trf = -1
  meas tran tfr when v(ck$axis)=vhalf fall=1 td=tldr
  meas tran tff when v(ck$axis)=vhalf fall=1 td=tldf
  meas tran trr when v(ck$axis)=vhalf rise=1 td=tfr
  meas tran trf when v(ck$axis)=vhalf rise=1 td=tff
  let tenr = -1
  let tenf = -1
  let tsetr = -1
  let tsetf = -1
  meas tran tenr when v(en$axis)=vhalf rise=1 td=tldr
  meas tran tenf when v(en$axis)=vhalf fall=1 td=tldf
  meas tran tsetr when v(en$axis)=vtop rise=1 td=tldr
  meas tran tsetf when v(en$axis)=vbot fall=1 td=tldf
  if tfr < 0 | tff < 0 | trr < 0 | trf < 0 | tenr < 0 | tenf < 0 | tsetr < 0 | tsetf < 0
    echo "error: clock or enable edge not found, cell $axis"
    quit 1
  end

  * EN may move only once its own clock has fallen
  if tenr < tfr | tenf < tff
    let failures = failures + 1
  end
  if tenr - tfr > en_delay
    let en_delay = tenr - tfr
  end
  if tenf - tff > en_delay
    let en_delay = tenf - tff
  end
  if trr - tsetr < en_settle
    let en_settle = trr - tsetr
  end
  if trf - tsetf < en_settle
    let en_settle = trf - tsetf
  end

  * EN holds its value between the loads
  let lowmax = -1
  let highmin = -1
  let t0 = tstart + period
  meas tran lowmax max v(en$axis) from=$&t0 to=$&tldr
  meas tran highmin min v(en$axis) from=$&trr to=$&tldf
  if lowmax < 0 | highmin < 0
    echo "error: hold window not found, cell $axis"
    quit 1
  end
  if lowmax > vbot | highmin < vtop
    let failures = failures + 1
  end

  * Reset clears a high EN within two periods and keeps it low to the end; the
  * gating latch passes the cleared value in the next CK low half
  let enreset = -1
  meas tran enreset find v(en$axis) at=treset
  let tclear = -1
  meas tran tclear when v(en$axis)=vbot fall=1 td=treset
  if enreset < vtop | tclear < 0
    let failures = failures + 1
  else
    if tclear - treset > 2*period
      let failures = failures + 1
    end
    let clearmax = -1
    let tafter = tclear + 20e-12
    let tend = tstart + 15.5*period
    meas tran clearmax max v(en$axis) from=$&tafter to=$&tend
    if clearmax > vbot
      let failures = failures + 1
    end
    if 1e12*(tclear - treset) > reset_clear_ps
      let reset_clear_ps = 1e12*(tclear - treset)
    end
  end
end
let en_delay_ps = 1e12*en_delay
let en_settle_margin_ps = 1e12*en_settle

* ==============================================================================
* Input charge and clock energy
* ==============================================================================

* Quiet periods with EN low (CKI rise 3) and with EN high (CKI rise 7); LD loads
* both cells and each period holds one clock edge pair of each, so the charges
* are halved for one cell
let tcklow  = -1
let tckhigh = -1
meas tran tcklow when v(cki)=vhalf rise=3
meas tran tckhigh when v(cki)=vhalf rise=7
if tcklow < 0 | tckhigh < 0
  echo "error: quiet clock edges not found"
  quit 1
end
let qck = 0
meas tran qck integ i(vcki) from=tckhigh-period/4 to=tckhigh+period/4
let qld = 0
meas tran qld integ i(vld) from=tldr-period/8 to=tldr+width/2
let qvddlow  = 0
let qvddhigh = 0
meas tran qvddlow integ i(vdd) from=tcklow-period/2 to=tcklow+period/2
meas tran qvddhigh integ i(vdd) from=tckhigh-period/2 to=tckhigh+period/2
if qck >= 0 | qld >= 0 | qvddlow >= 0 | qvddhigh >= 0
  echo "error: input charge or supply charge not found"
  quit 1
end
let ck_cap_ff = 1e15*abs(qck)/vsupply
let ld_cap_ff = 1e15*abs(qld)/vsupply/2
let ck_energy_low_fj  = 1e15*vsupply*abs(qvddlow)/2
let ck_energy_high_fj = 1e15*vsupply*abs(qvddhigh)/2
let ck_energy_fj = ck_energy_low_fj
if ck_energy_high_fj > ck_energy_fj
  let ck_energy_fj = ck_energy_high_fj
end

* ==============================================================================
* Results
* ==============================================================================

echo "failures = $&failures"
echo "en_delay_ps = $&en_delay_ps"
echo "en_settle_margin_ps = $&en_settle_margin_ps"
echo "reset_clear_ps = $&reset_clear_ps"
echo "ck_cap_ff = $&ck_cap_ff"
echo "ld_cap_ff = $&ld_cap_ff"
echo "ck_energy_fj = $&ck_energy_fj"
echo "ck_energy_low_fj = $&ck_energy_low_fj"
echo "ck_energy_high_fj = $&ck_energy_high_fj"
.endc

.end

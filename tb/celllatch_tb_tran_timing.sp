* celllatch timing testbench
*-------------------------------------------------------------------------------
* celllatch_tb_tran_timing.sp : CK-to-EN delay, settle margin and clock load
*-------------------------------------------------------------------------------

.param per     = '1/900e6'
.param tfirst  = 0.2n
.param tedge   = 30p
.param rclk    = 50
.param rdata   = 2k
.param cwire   = 30f
.param ldwidth = 150p
.param cen     = 3f

*-------------------------------------------------------------------------------
* Supply
*-------------------------------------------------------------------------------
VDD    vdd  0  {vdd}

*-------------------------------------------------------------------------------
* Stimulus
*-------------------------------------------------------------------------------
* CK is high in the first half of each period. LD is strobed every fourth
* period, a quarter period after CK rises, which places it in the quarter where
* both axis clocks are high. The first strobe only sets a known state.
VCK    ck_src  0  PULSE(0 {vdd} {tfirst} {tedge} {tedge} {per/2-tedge} {per})
RCK    ck_src  ck  {rclk}
VLD    ld_src  0  PULSE(0 {vdd} {tfirst+0.25*per-tedge/2} {tedge} {tedge} {ldwidth-tedge} {4*per})
RLD    ld_src  ld  {rclk}

* D rises before the second strobe and falls before the third. Both edges
* fall in a CK-low interval with LD low, so any leak through the retiming
* latch would reach EN at once.
VD     d_src  0  PULSE(0 {vdd} {tfirst+2.6*per} {tedge} {tedge} {4*per-tedge} {20*per})
RD     d_src  d  {rdata}
CD     d  0  {cwire}

*-------------------------------------------------------------------------------
* Cell under test and load
*-------------------------------------------------------------------------------
X1     d ld ck en vdd 0 celllatch
* one pacell enable input (1 fF) and its wire (2 fF)
CEN    en 0 {cen}

*-------------------------------------------------------------------------------
* Analysis
*-------------------------------------------------------------------------------
.option method=gear
.tran 5p {tfirst+10*per}
.csparam period={per}
.csparam tstart={tfirst}
.csparam vsupply={vdd}
.csparam width={ldwidth}
.save v(ck) v(ld) v(d) v(en) i(vck) i(vld) i(vdd)

.control
set num_threads=1
run

let fail  = 0
let vhalf = vsupply/2
let vtop  = 0.9*vsupply
let vbot  = 0.1*vsupply

* ==============================================================================
* Edges of the two timed loads
* ==============================================================================
let tldr = 0
let tldf = 0
meas tran tldr when v(ld)=vhalf rise=2
meas tran tldf when v(ld)=vhalf rise=3
let tckfr = 0
let tckff = 0
meas tran tckfr when v(ck)=vhalf fall=1 td=tldr
meas tran tckff when v(ck)=vhalf fall=1 td=tldf
let tckrr = 0
let tckrf = 0
meas tran tckrr when v(ck)=vhalf rise=1 td=tckfr
meas tran tckrf when v(ck)=vhalf rise=1 td=tckff
if tldr <= 0 | tldf <= 0 | tckfr <= 0 | tckff <= 0 | tckrr <= 0 | tckrf <= 0
  echo "error: strobe or clock edge not found"
  let fail = 1
end

* ==============================================================================
* EN delay and settle margin
* ==============================================================================
let tenr  = 0
let tenf  = 0
let tsetr = 0
let tsetf = 0
meas tran tenr when v(en)=vhalf rise=1 td=tldr
meas tran tenf when v(en)=vhalf fall=1 td=tldf
meas tran tsetr when v(en)=vtop rise=1 td=tldr
meas tran tsetf when v(en)=vbot fall=1 td=tldf
if tenr <= 0 | tenf <= 0 | tsetr <= 0 | tsetf <= 0
  echo "error: EN edge not found"
  let fail = 1
end

* EN must not move before CK falls, because the gating latch is opaque then
if tenr < tckfr | tenf < tckff
  echo "error: EN changed while CK was high"
  let fail = 1
end

let en_delay_rise_ps = 1e12*(tenr - tckfr)
let en_delay_fall_ps = 1e12*(tenf - tckff)
let en_delay_ps = en_delay_rise_ps
if en_delay_fall_ps > en_delay_ps
  let en_delay_ps = en_delay_fall_ps
end
let en_settle_rise_ps = 1e12*(tckrr - tsetr)
let en_settle_fall_ps = 1e12*(tckrf - tsetf)
let en_settle_margin_ps = en_settle_rise_ps
if en_settle_fall_ps < en_settle_margin_ps
  let en_settle_margin_ps = en_settle_fall_ps
end

* ==============================================================================
* Hold between loads
* ==============================================================================
* The windows span D edges and every CK edge between the strobes.
let enlowmax  = -1
let enhighmin = -1
let enlastmax = -1
meas tran enlowmax max v(en) from=tstart+period to=tldr
meas tran enhighmin min v(en) from=tckrr to=tldf
meas tran enlastmax max v(en) from=tckrf to=tstart+10*period
if enlowmax < 0 | enhighmin < 0 | enlastmax < 0
  echo "error: hold window not found"
  let fail = 1
end
if enlowmax > vbot | enhighmin < vtop | enlastmax > vbot
  echo "error: EN lost its value between loads"
  let fail = 1
end

* ==============================================================================
* Input charge and clock energy
* ==============================================================================
* CK edges in quiet periods, with EN low (rise 3) and with EN high (rise 7)
let tcklow  = 0
let tckhigh = 0
meas tran tcklow when v(ck)=vhalf rise=3
meas tran tckhigh when v(ck)=vhalf rise=7
let qck = 0
meas tran qck integ i(vck) from=tckhigh-period/4 to=tckhigh+period/4
let qld = 0
meas tran qld integ i(vld) from=tldr-period/8 to=tldr+width/2
let qvddlow  = 0
let qvddhigh = 0
meas tran qvddlow integ i(vdd) from=tcklow-period/2 to=tcklow+period/2
meas tran qvddhigh integ i(vdd) from=tckhigh-period/2 to=tckhigh+period/2
if tcklow <= 0 | tckhigh <= 0 | qck >= 0 | qld >= 0 | qvddlow >= 0 | qvddhigh >= 0
  echo "error: input charge or supply charge not found"
  let fail = 1
end
let ck_cap_ff = 1e15*abs(qck)/vsupply
let ld_cap_ff = 1e15*abs(qld)/vsupply
let ck_energy_low_fj  = 1e15*vsupply*abs(qvddlow)
let ck_energy_high_fj = 1e15*vsupply*abs(qvddhigh)
let ck_energy_fj = ck_energy_low_fj
if ck_energy_high_fj > ck_energy_fj
  let ck_energy_fj = ck_energy_high_fj
end

* ==============================================================================
* Results
* ==============================================================================
echo "en_delay_ps = $&en_delay_ps"
echo "en_delay_rise_ps = $&en_delay_rise_ps"
echo "en_delay_fall_ps = $&en_delay_fall_ps"
echo "en_settle_margin_ps = $&en_settle_margin_ps"
echo "en_settle_rise_ps = $&en_settle_rise_ps"
echo "en_settle_fall_ps = $&en_settle_fall_ps"
echo "ck_cap_ff = $&ck_cap_ff"
echo "ld_cap_ff = $&ld_cap_ff"
echo "ck_energy_fj = $&ck_energy_fj"
echo "ck_energy_low_fj = $&ck_energy_low_fj"
echo "ck_energy_high_fj = $&ck_energy_high_fj"
if fail > 0
  echo "result = FAIL"
else
  echo "result = PASS"
end
.endc

.end

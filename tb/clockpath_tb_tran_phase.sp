* clockpath_tb_tran_phase.sp : I-to-Q phase, power and strobe of the clock path
* ------------------------------------------------------------------------------

.param fc      = 900e6
.param period  = {1/fc}
.param edge    = 50p
.param drive   = 2k
.param ramp    = 0.5n
.param release = 0.5n
.param flip    = 2n
.param tstop   = 14n
.csparam period  = {period}
.csparam edge    = {edge}
.csparam vsupply = {vdd}
.csparam release = {release}
.csparam tstop   = {tstop}

* ==============================================================================
* Supplies, one source a block so that the clock-path power splits
* ==============================================================================

vdivider   vdd_divider   0 pwl(0 0 {ramp} {vdd})
vstrobe    vdd_strobe    0 pwl(0 0 {ramp} {vdd})
vselectors vdd_selectors 0 pwl(0 0 {ramp} {vdd})
vspines    vdd_spines    0 pwl(0 0 {ramp} {vdd})
vldspine   vdd_ldspine   0 pwl(0 0 {ramp} {vdd})
vlatches   vdd_latches   0 pwl(0 0 {ramp} {vdd})
vcells     vdd_cells     0 pwl(0 0 {ramp} {vdd})

* ==============================================================================
* 1.8 GHz clock, 50 ohm each side, 30 ps 20-80 % edges
* ==============================================================================

vckp ckp_source 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/(2*fc)-edge} {1/(2*fc)})
vckn ckn_source 0 pulse({vdd} 0 0 {edge} {edge} {0.5/(2*fc)-edge} {1/(2*fc)})
rckp ckp_source ckp 50
rckn ckn_source ckn 50

* ==============================================================================
* Reset, signs and enables through the logic's output drive
* ==============================================================================

* Reset clears both signs, so the axis clocks start from PH0 and PH90. Both signs
* are set before the first strobe, which then moves the axes to PH180 and PH270.
vreset  reset_source 0 pwl(0 0 {release} 0 {release+100p} {vdd})
rreset  reset_source rst_n {drive}
vsign   sign_source 0 pwl(0 0 {flip} 0 {flip+100p} {vdd})
rsign_i sign_source sgni {drive}
rsign_q sign_source sgnq {drive}

* The latches load zeros, so no load in the array changes at the strobe
vdata   data_source 0 0
rdata   data_source data {drive}
cdata   data 0 60f

* Cell enables held high, so each clock input of the AO22 is that of an axis in use
venable enable_source 0 pwl(0 0 {ramp} {vdd})
renable enable_source enable 200

* ==============================================================================
* Divider, strobe generator, sign selectors and spines
* ==============================================================================

xdivider ckp ckn ph0 ph90 ph180 ph270 vdd_divider 0 quaddiv
xstrobes ph0 ckxi ckxq rst_n symclk ld vdd_strobe 0 symgen
csymclk  symclk 0 20f
xselect_i ph0  ph180 sgni ld rst_n ckxi vdd_selectors 0 signsel
xselect_q ph90 ph270 sgnq ld rst_n ckxq vdd_selectors 0 signsel
xspine_i ckxi cki_r3 vdd_spines  0 spine
xspine_q ckxq ckq_r3 vdd_spines  0 spine
xspine_ld ld  ld_r3  vdd_ldspine 0 spine

* ==============================================================================
* Array clock tree with the wire loads of dacarray
* ==============================================================================

* Trunks: 0.7 ohm and 2.4 fF a row step
rw_cki_32 cki_r3 cki_r2 0.7
cw_cki_32 cki_r2 0 2.4f
rw_cki_21 cki_r2 cki_r1 0.7
cw_cki_21 cki_r1 0 2.4f
rw_cki_10 cki_r1 cki_r0 0.7
cw_cki_10 cki_r0 0 2.4f
rw_cki_34 cki_r3 cki_r4 0.7
cw_cki_34 cki_r4 0 2.4f
rw_cki_45 cki_r4 cki_r5 0.7
cw_cki_45 cki_r5 0 2.4f
rw_cki_56 cki_r5 cki_r6 0.7
cw_cki_56 cki_r6 0 2.4f
rw_ckq_32 ckq_r3 ckq_r2 0.7
cw_ckq_32 ckq_r2 0 2.4f
rw_ckq_21 ckq_r2 ckq_r1 0.7
cw_ckq_21 ckq_r1 0 2.4f
rw_ckq_10 ckq_r1 ckq_r0 0.7
cw_ckq_10 ckq_r0 0 2.4f
rw_ckq_34 ckq_r3 ckq_r4 0.7
cw_ckq_34 ckq_r4 0 2.4f
rw_ckq_45 ckq_r4 ckq_r5 0.7
cw_ckq_45 ckq_r5 0 2.4f
rw_ckq_56 ckq_r5 ckq_r6 0.7
cw_ckq_56 ckq_r6 0 2.4f
rw_ld_32 ld_r3 ld_r2 0.7
cw_ld_32 ld_r2 0 2.4f
rw_ld_21 ld_r2 ld_r1 0.7
cw_ld_21 ld_r1 0 2.4f
rw_ld_10 ld_r1 ld_r0 0.7
cw_ld_10 ld_r0 0 2.4f
rw_ld_34 ld_r3 ld_r4 0.7
cw_ld_34 ld_r4 0 2.4f
rw_ld_45 ld_r4 ld_r5 0.7
cw_ld_45 ld_r5 0 2.4f
rw_ld_56 ld_r5 ld_r6 0.7
cw_ld_56 ld_r6 0 2.4f

* Row branches, 19 fF each
cw_cki_row0 cki_r0 0 19f
cw_cki_row1 cki_r1 0 19f
cw_cki_row2 cki_r2 0 19f
cw_cki_row3 cki_r3 0 19f
cw_cki_row4 cki_r4 0 19f
cw_cki_row5 cki_r5 0 19f
cw_cki_row6 cki_r6 0 19f
cw_ckq_row0 ckq_r0 0 19f
cw_ckq_row1 ckq_r1 0 19f
cw_ckq_row2 ckq_r2 0 19f
cw_ckq_row3 ckq_r3 0 19f
cw_ckq_row4 ckq_r4 0 19f
cw_ckq_row5 ckq_r5 0 19f
cw_ckq_row6 ckq_r6 0 19f
cw_ld_row0 ld_r0 0 19f
cw_ld_row1 ld_r1 0 19f
cw_ld_row2 ld_r2 0 19f
cw_ld_row3 ld_r3 0 19f
cw_ld_row4 ld_r4 0 19f
cw_ld_row5 ld_r5 0 19f
cw_ld_row6 ld_r6 0 19f

* ==============================================================================
* Row loads: the nine cells of a row as one instance of each real cell
* ==============================================================================

* m = 9 copies every device of a cell; the copies share one mismatch draw, which
* only the loads see. Each latch output carries a cell enable input and its wire.
xlatch_i0 data ld_r0 cki_r0 rst_n eni0 vdd_latches 0 celllatch m=9
xlatch_q0 data ld_r0 ckq_r0 rst_n enq0 vdd_latches 0 celllatch m=9
xcell0 enable cki_r0 enable ckq_r0 0 vdd_cells vdd_cells 0 pacell m=9
ceni0 eni0 0 27f
cenq0 enq0 0 27f
xlatch_i1 data ld_r1 cki_r1 rst_n eni1 vdd_latches 0 celllatch m=9
xlatch_q1 data ld_r1 ckq_r1 rst_n enq1 vdd_latches 0 celllatch m=9
xcell1 enable cki_r1 enable ckq_r1 0 vdd_cells vdd_cells 0 pacell m=9
ceni1 eni1 0 27f
cenq1 enq1 0 27f
xlatch_i2 data ld_r2 cki_r2 rst_n eni2 vdd_latches 0 celllatch m=9
xlatch_q2 data ld_r2 ckq_r2 rst_n enq2 vdd_latches 0 celllatch m=9
xcell2 enable cki_r2 enable ckq_r2 0 vdd_cells vdd_cells 0 pacell m=9
ceni2 eni2 0 27f
cenq2 enq2 0 27f
xlatch_i3 data ld_r3 cki_r3 rst_n eni3 vdd_latches 0 celllatch m=9
xlatch_q3 data ld_r3 ckq_r3 rst_n enq3 vdd_latches 0 celllatch m=9
xcell3 enable cki_r3 enable ckq_r3 0 vdd_cells vdd_cells 0 pacell m=9
ceni3 eni3 0 27f
cenq3 enq3 0 27f
xlatch_i4 data ld_r4 cki_r4 rst_n eni4 vdd_latches 0 celllatch m=9
xlatch_q4 data ld_r4 ckq_r4 rst_n enq4 vdd_latches 0 celllatch m=9
xcell4 enable cki_r4 enable ckq_r4 0 vdd_cells vdd_cells 0 pacell m=9
ceni4 eni4 0 27f
cenq4 enq4 0 27f
xlatch_i5 data ld_r5 cki_r5 rst_n eni5 vdd_latches 0 celllatch m=9
xlatch_q5 data ld_r5 ckq_r5 rst_n enq5 vdd_latches 0 celllatch m=9
xcell5 enable cki_r5 enable ckq_r5 0 vdd_cells vdd_cells 0 pacell m=9
ceni5 eni5 0 27f
cenq5 enq5 0 27f
xlatch_i6 data ld_r6 cki_r6 rst_n eni6 vdd_latches 0 celllatch m=9
xlatch_q6 data ld_r6 ckq_r6 rst_n enq6 vdd_latches 0 celllatch m=9
xcell6 enable cki_r6 enable ckq_r6 0 vdd_cells vdd_cells 0 pacell m=9
ceni6 eni6 0 27f
cenq6 enq6 0 27f

* Trapezoidal with a 20 ps step. At tt, trapezoidal 10 ps was within 0.002 deg of gear 5 ps
* in phase error and 0.15 ps in latch delay; 20 ps was within 0.003 deg and 0.6 ps of 10 ps,
* and 0.3 % in clock power, in 31 % less time.
.option method=trap
.tran 20p {tstop}

* ==============================================================================
* Measurement
* ==============================================================================

.control
set num_threads=1
save v(ph0) v(ph90) v(ph180) v(ph270) v(ckxi) v(ckxq) v(ld) v(rst_n)
save v(cki_r0) v(cki_r3) v(cki_r6) v(ckq_r0) v(ckq_r3) v(ckq_r6) v(ld_r0) v(ld_r3) v(ld_r6)
save v(xdivider.ck) v(xdivider.ckb) v(xdivider.q1) v(xdivider.q1b) v(xdivider.q2) v(xdivider.q2b)
save v(xselect_i.ena) v(xselect_i.enb) v(xselect_q.ena) v(xselect_q.enb)
save i(vdivider) i(vstrobe) i(vselectors) i(vspines) i(vldspine) i(vlatches)
run

let vmid    = vsupply/2
let quarter = period/4
let half    = period/2
let windows = 2
let lost    = 0

* ==============================================================================
* The strobe that moves both signs, and the two measurement windows
* ==============================================================================

let tstrobe = -1
meas tran tstrobe when v(ld_r3)=$&vmid rise=1 td=$&release
if tstrobe < 0
  echo "error: no load strobe after reset"
  quit 1
end

* Two whole periods before the strobe, and two from 1.25 periods after it, once the
* one-period rest of each axis clock has passed
let start_pos = tstrobe - (windows + 0.5)*period
let start_neg = tstrobe + 1.25*period
let tlast = start_neg + (windows + 1)*period
if tlast > tstop
  echo "error: the run ends inside the second window"
  quit 1
end

* ==============================================================================
* Edge offsets from the clock source, every whole period of each window
* ==============================================================================

* off_<node>_<edge>_<window>: mean time from a rising edge of the ideal CKP source
* (every second one, so one period apart) to the next edge of the node
let tsource = edge/2
foreach window pos neg
  strcmp other $window pos
  let wstart = start_pos
  if $other <> 0
    let wstart = start_neg
  end
  let tbase = tsource + period*floor((wstart - tsource)/period + 1)
  foreach node ph0 ph90 ph180 ph270 ckxi ckxq cki_r3 ckq_r3 cki_r0 ckq_r0 cki_r6 ckq_r6
    foreach edge rise fall
      let k = 0
      let total = 0
      while k lt windows
        let tref = tbase + k*period
        let tedge = -1
        meas tran tedge when v($node)=$&vmid $edge=1 td=$&tref
        if tedge < 0
          let lost = lost + 1
        end
        let total = total + tedge - tref
        let k = k + 1
      end
      let off_{$node}_{$edge}_{$window} = total/windows
    end
  end
end
if lost > 0
  echo "error: $&lost edges not found in the measurement windows"
  quit 1
end

* ==============================================================================
* I-to-Q phase error, every sign combination and stage
* ==============================================================================

* CKQ - CKI - T/4 of each edge, folded into one half period, then the mean of both
* edges in degrees. An axis with a negative sign is taken from the second window.
* The load of a divider output depends on the signs, so the divider's outputs are
* taken from the window of their own sign too.
let worst = 0
foreach combination pos_pos neg_neg pos_neg neg_pos
  set signi = pos
  set signq = pos
  strcmp first $combination neg_neg
  strcmp second $combination pos_neg
  strcmp third $combination neg_pos
  if $first = 0 | $third = 0
    set signi = neg
  end
  if $first = 0 | $second = 0
    set signq = neg
  end
  foreach stage divider selector spine row0 row6
    set wini = $signi
    set winq = $signq
    strcmp divider $stage divider
    strcmp selector $stage selector
    strcmp spine $stage spine
    strcmp row0 $stage row0
    strcmp row6 $stage row6
    strcmp negi $signi neg
    strcmp negq $signq neg
    if $divider = 0
      set nodei = ph0
      set nodeq = ph90
      if $negi = 0
        set nodei = ph180
      end
      if $negq = 0
        set nodeq = ph270
      end
    end
    if $selector = 0
      set nodei = ckxi
      set nodeq = ckxq
    end
    if $spine = 0
      set nodei = cki_r3
      set nodeq = ckq_r3
    end
    if $row0 = 0
      set nodei = cki_r0
      set nodeq = ckq_r0
    end
    if $row6 = 0
      set nodei = cki_r6
      set nodeq = ckq_r6
    end
    let rise = off_{$nodeq}_rise_{$winq} - off_{$nodei}_rise_{$wini} - quarter
    let fall = off_{$nodeq}_fall_{$winq} - off_{$nodei}_fall_{$wini} - quarter
    let rise = rise - half*floor(rise/half + 0.5)
    let fall = fall - half*floor(fall/half + 0.5)
    let phase_{$combination}_{$stage}_deg = 180*(rise + fall)/period
    if $spine = 0
      let phase_{$combination}_rise_deg = 360*rise/period
      let phase_{$combination}_fall_deg = 360*fall/period
    end
    let value = phase_{$combination}_{$stage}_deg
    if $spine = 0 | $row0 = 0 | $row6 = 0
      if abs(value) > abs(worst)
        let worst = value
      end
    end
  end
end
let phase_error_deg = worst

* ==============================================================================
* Divider latch and selector delays, first window
* ==============================================================================

let latch_delay = 0
let selector_delay = 0
let k = 1
while k le windows
  foreach pair ck:q1 ck:q1b ckb:q2 ckb:q2b
    set clock = xdivider.ck
    set output = xdivider.q1
    strcmp which $pair ck:q1b
    if $which = 0
      set output = xdivider.q1b
    end
    strcmp which $pair ckb:q2
    if $which = 0
      set clock = xdivider.ckb
      set output = xdivider.q2
    end
    strcmp which $pair ckb:q2b
    if $which = 0
      set clock = xdivider.ckb
      set output = xdivider.q2b
    end
    let topen = -1
    let tout = -1
    meas tran topen when v($clock)=$&vmid rise=$&k td=$&start_pos
    meas tran tout when v($output)=$&vmid cross=1 td=$&topen
    if topen < 0 | tout < 0
      let lost = lost + 1
    end
    if tout - topen > latch_delay
      let latch_delay = tout - topen
    end
  end
  foreach pair ph0:ckxi ph90:ckxq
    set input = ph0
    set output = ckxi
    strcmp which $pair ph90:ckxq
    if $which = 0
      set input = ph90
      set output = ckxq
    end
    foreach edge rise fall
      let tin = -1
      let tout = -1
      meas tran tin when v($input)=$&vmid $edge=$&k td=$&start_pos
      meas tran tout when v($output)=$&vmid $edge=1 td=$&tin
      if tin < 0 | tout < 0
        let lost = lost + 1
      end
      if tout - tin > selector_delay
        let selector_delay = tout - tin
      end
    end
  end
  let k = k + 1
end
let latch_delay_ps = 1e12*latch_delay
let selector_delay_ps = 1e12*selector_delay

* ==============================================================================
* Load strobe and the sign change at the rows
* ==============================================================================

let ld_width = period
foreach node ld ld_r0 ld_r3 ld_r6
  let tup = -1
  let tdown = -1
  meas tran tup when v($node)=$&vmid rise=1 td=$&release
  meas tran tdown when v($node)=$&vmid fall=1 td=$&tup
  if tup < 0 | tdown < 0
    let lost = lost + 1
  end
  let width_{$node} = tdown - tup
  strcmp source $node ld
  if $source <> 0 & tdown - tup < ld_width
    let ld_width = tdown - tup
  end
end
let ld_width_ps = 1e12*ld_width
let ld_source_width_ps = 1e12*width_ld

* Strobe start after the later axis clock rises at the centre row
let tquarter = -1
let tsearch = tstrobe - quarter - half
meas tran tquarter when v(ckq_r3)=$&vmid rise=1 td=$&tsearch
if tquarter < 0
  let lost = lost + 1
end
let ld_delay_ps = 1e12*(tstrobe - tquarter)

* Low time of each axis clock across the sign change, in periods
foreach node cki_r3 ckq_r3
  let tlow = -1
  let thigh = -1
  let tsearch = tstrobe - quarter
  meas tran tlow when v($node)=$&vmid fall=1 td=$&tsearch
  meas tran thigh when v($node)=$&vmid rise=1 td=$&tlow
  if tlow < 0 | thigh < 0
    let lost = lost + 1
  end
  let rest_{$node} = (thigh - tlow)/period
end
let rest_i_periods = rest_cki_r3
let rest_q_periods = rest_ckq_r3

* Sign change inside each selector: the leaving gate must close before the first
* phase edge it blocks, and the arriving gate open before its first pulse
let sign_margin = period
let tldsource = -1
meas tran tldsource when v(ld)=$&vmid rise=1 td=$&release
foreach select i q
  set phasea = ph0
  set phaseb = ph180
  strcmp axis $select q
  if $axis = 0
    set phasea = ph90
    set phaseb = ph270
  end
  let tblocked = -1
  let tclose = -1
  let tfirst = -1
  let topen = -1
  meas tran tblocked when v($phasea)=$&vmid rise=1 td=$&tldsource
  meas tran tclose when v(xselect_{$select}.ena)=$&vmid fall=1 td=$&tldsource
  meas tran tfirst when v($phaseb)=$&vmid rise=1 td=$&tblocked
  meas tran topen when v(xselect_{$select}.enb)=$&vmid rise=1 td=$&tldsource
  if tldsource < 0 | tblocked < 0 | tclose < 0 | tfirst < 0 | topen < 0
    let lost = lost + 1
  end
  if tblocked - tclose < sign_margin
    let sign_margin = tblocked - tclose
  end
  if tfirst - topen < sign_margin
    let sign_margin = tfirst - topen
  end
end
let sign_margin_ps = 1e12*sign_margin

* Axis clock pulses at the rows more than 20 ps short of T/2, from the start of the
* first window to the last pulse that ends inside the run
let cut_pulses = 0
let tend = 12e-9 - period
foreach node cki_r0 cki_r3 cki_r6 ckq_r0 ckq_r3 ckq_r6
  let tnext = start_pos
  while tnext < tend
    let tup = -1
    let tdown = -1
    meas tran tup when v($node)=$&vmid rise=1 td=$&tnext
    if tup > 0 & tup < tend
      meas tran tdown when v($node)=$&vmid fall=1 td=$&tup
      if tdown < 0
        let lost = lost + 1
      end
      if tdown - tup < half - 20e-12
        let cut_pulses = cut_pulses + 1
      end
      let tnext = tup + 1e-12
    else
      let tnext = tend
    end
  end
end
if lost > 0
  echo "error: $&lost edges not found for the delays and the strobe"
  quit 1
end

* ==============================================================================
* Clock-path power
* ==============================================================================

* Supply power over the two whole periods of the first window, with the energy of
* the load strobe spine added once a symbol
let pstart = start_pos
let pstop = start_pos + windows*period
foreach supply vdivider vstrobe vselectors vspines vlatches
  let charge = 0
  meas tran charge integ i($supply) from=$&pstart to=$&pstop
  let power_{$supply} = -vsupply*charge/(pstop - pstart)
end
let charge = 0
let pstart = tstrobe - half
let pstop = tstrobe + period
meas tran charge integ i(vldspine) from=$&pstart to=$&pstop
let power_vldspine = -vsupply*charge/(8*period)
let power_divider_uw = 1e6*power_vdivider
let power_strobe_uw = 1e6*power_vstrobe
let power_selectors_uw = 1e6*power_vselectors
let power_spines_uw = 1e6*(power_vspines + power_vldspine)
let power_latches_uw = 1e6*power_vlatches
let power_clock_mw = 1e-3*(power_divider_uw + power_strobe_uw + power_selectors_uw + power_spines_uw + power_latches_uw)

* ==============================================================================
* Results
* ==============================================================================

echo "phase_error_deg = $&phase_error_deg"
echo "power_clock_mw = $&power_clock_mw"
echo "power_divider_uw = $&power_divider_uw"
echo "power_strobe_uw = $&power_strobe_uw"
echo "power_selectors_uw = $&power_selectors_uw"
echo "power_spines_uw = $&power_spines_uw"
echo "power_latches_uw = $&power_latches_uw"
echo "latch_delay_ps = $&latch_delay_ps"
echo "selector_delay_ps = $&selector_delay_ps"
echo "ld_width_ps = $&ld_width_ps"
echo "ld_source_width_ps = $&ld_source_width_ps"
echo "ld_delay_ps = $&ld_delay_ps"
echo "rest_i_periods = $&rest_i_periods"
echo "rest_q_periods = $&rest_q_periods"
echo "cut_pulses = $&cut_pulses"
echo "sign_margin_ps = $&sign_margin_ps"
foreach combination pos_pos neg_neg pos_neg neg_pos
  foreach stage divider selector spine row0 row6 rise fall
    let value = phase_{$combination}_{$stage}_deg
    echo "phase_{$combination}_{$stage}_deg = $&value"
  end
end
.endc

.end

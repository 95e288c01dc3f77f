* pacell AM-PM testbench
*-------------------------------------------------------------------------------
* pacell_tb_tran_ampm.sp : output amplitude and phase against code
*-------------------------------------------------------------------------------

.include ../spice/tmatch.sp
.include ../spice/decap.sp

.param per    = '1/900e6'
.param tfirst = 0.2n
.param tedge  = 40p
.param rsel   = 100
.param cwire  = 235f
.param ren    = 1k
.param cbus   = 100f
.param nwait  = 8
.param nper   = 3
.param lbond  = 1n
.param rbond  = 0.2
.param npa    = 2
.param ndd    = 2
.param nck    = 1

*-------------------------------------------------------------------------------
* Axis clocks
*-------------------------------------------------------------------------------
* Each lane has its own pair of spines, fed through RSEL for the sign selector's
* gate. CWIRE stands for the trunk, the row branches and 63 latch clock inputs.
VCKI   cki_src  0  PULSE(0 {vdd} {tfirst} {tedge} {tedge} {per/2-tedge} {per})
VCKQ   ckq_src  0  PULSE(0 {vdd} {tfirst+per/4} {tedge} {tedge} {per/2-tedge} {per})

*-------------------------------------------------------------------------------
* One lane: clocks, enables, packaged supplies with decoupling, top-plate bus,
* T-match and 50 ohm
*-------------------------------------------------------------------------------
.subckt lane CKISRC CKQSRC CKI CKQ HI LO RFOUT LOAD VDDPA VDDD
RSELI  CKISRC  spin_i  {rsel}
XSPI   spin_i  CKI  VDDCK 0 spine
CCKI   CKI     0    {cwire}
RSELQ  CKQSRC  spin_q  {rsel}
XSPQ   spin_q  CKQ  VDDCK 0 spine
CCKQ   CKQ     0    {cwire}
VEN    en_src  0    {vdd}
RHI    en_src  HI   {ren}
RLO    0       LO   {ren}
VPA    pa_pin  0    {vdd}
LPA    pa_pin  pa_wire {lbond/npa}
RPA    pa_wire VDDPA {rbond/npa}
VDR    dd_pin  0    {vdd}
LDR    dd_pin  dd_wire {lbond/ndd}
RDR    dd_wire VDDD {rbond/ndd}
VCK    ck_pin  0    {vdd}
LCK    ck_pin  ck_wire {lbond/nck}
RCK    ck_wire VDDCK {rbond/nck}
XDEC   VDDPA VDDD VDDCK 0 decap
CBUS   RFOUT   0    {cbus}
XMATCH RFOUT   LOAD 0  tmatch
RLOAD  LOAD    0    50
.ends lane

*-------------------------------------------------------------------------------
* Lanes, one code each
*-------------------------------------------------------------------------------
* Every lane holds 63 cells: a probe cell and instances with m = k that stand
* for k identical cells (switching I, switching Q, idle). Copies made with m
* switch together, so the lanes are nominal, without mismatch.

* (63,0), the reference
XLF63  cki_src ckq_src cki_f63 ckq_f63 hi_f63 lo_f63 top_f63 load_f63 pa_f63 dr_f63 lane
XPF63  hi_f63 cki_f63 lo_f63 ckq_f63 top_f63 pa_f63 dr_f63 0 pacell
XIF63  hi_f63 cki_f63 lo_f63 ckq_f63 top_f63 pa_f63 dr_f63 0 pacell m=62

* (48,0)
XLI48  cki_src ckq_src cki_i48 ckq_i48 hi_i48 lo_i48 top_i48 load_i48 pa_i48 dr_i48 lane
XPI48  hi_i48 cki_i48 lo_i48 ckq_i48 top_i48 pa_i48 dr_i48 0 pacell
XII48  hi_i48 cki_i48 lo_i48 ckq_i48 top_i48 pa_i48 dr_i48 0 pacell m=47
XNI48  lo_i48 cki_i48 lo_i48 ckq_i48 top_i48 pa_i48 dr_i48 0 pacell m=15

* (32,0)
XLI32  cki_src ckq_src cki_i32 ckq_i32 hi_i32 lo_i32 top_i32 load_i32 pa_i32 dr_i32 lane
XPI32  hi_i32 cki_i32 lo_i32 ckq_i32 top_i32 pa_i32 dr_i32 0 pacell
XII32  hi_i32 cki_i32 lo_i32 ckq_i32 top_i32 pa_i32 dr_i32 0 pacell m=31
XNI32  lo_i32 cki_i32 lo_i32 ckq_i32 top_i32 pa_i32 dr_i32 0 pacell m=31

* (24,0)
XLI24  cki_src ckq_src cki_i24 ckq_i24 hi_i24 lo_i24 top_i24 load_i24 pa_i24 dr_i24 lane
XPI24  hi_i24 cki_i24 lo_i24 ckq_i24 top_i24 pa_i24 dr_i24 0 pacell
XII24  hi_i24 cki_i24 lo_i24 ckq_i24 top_i24 pa_i24 dr_i24 0 pacell m=23
XNI24  lo_i24 cki_i24 lo_i24 ckq_i24 top_i24 pa_i24 dr_i24 0 pacell m=39

* (16,0)
XLI16  cki_src ckq_src cki_i16 ckq_i16 hi_i16 lo_i16 top_i16 load_i16 pa_i16 dr_i16 lane
XPI16  hi_i16 cki_i16 lo_i16 ckq_i16 top_i16 pa_i16 dr_i16 0 pacell
XII16  hi_i16 cki_i16 lo_i16 ckq_i16 top_i16 pa_i16 dr_i16 0 pacell m=15
XNI16  lo_i16 cki_i16 lo_i16 ckq_i16 top_i16 pa_i16 dr_i16 0 pacell m=47

* (8,0)
XLI8   cki_src ckq_src cki_i8 ckq_i8 hi_i8 lo_i8 top_i8 load_i8 pa_i8 dr_i8 lane
XPI8   hi_i8 cki_i8 lo_i8 ckq_i8 top_i8 pa_i8 dr_i8 0 pacell
XII8   hi_i8 cki_i8 lo_i8 ckq_i8 top_i8 pa_i8 dr_i8 0 pacell m=7
XNI8   lo_i8 cki_i8 lo_i8 ckq_i8 top_i8 pa_i8 dr_i8 0 pacell m=55

* (0,63), probe on Q
XLQ63  cki_src ckq_src cki_q63 ckq_q63 hi_q63 lo_q63 top_q63 load_q63 pa_q63 dr_q63 lane
XPQ63  lo_q63 cki_q63 hi_q63 ckq_q63 top_q63 pa_q63 dr_q63 0 pacell
XQQ63  lo_q63 cki_q63 hi_q63 ckq_q63 top_q63 pa_q63 dr_q63 0 pacell m=62

* (31,31)
XLD31  cki_src ckq_src cki_d31 ckq_d31 hi_d31 lo_d31 top_d31 load_d31 pa_d31 dr_d31 lane
XPD31  hi_d31 cki_d31 lo_d31 ckq_d31 top_d31 pa_d31 dr_d31 0 pacell
XID31  hi_d31 cki_d31 lo_d31 ckq_d31 top_d31 pa_d31 dr_d31 0 pacell m=30
XQD31  lo_d31 cki_d31 hi_d31 ckq_d31 top_d31 pa_d31 dr_d31 0 pacell m=31
XND31  lo_d31 cki_d31 lo_d31 ckq_d31 top_d31 pa_d31 dr_d31 0 pacell

* (16,16)
XLD16  cki_src ckq_src cki_d16 ckq_d16 hi_d16 lo_d16 top_d16 load_d16 pa_d16 dr_d16 lane
XPD16  hi_d16 cki_d16 lo_d16 ckq_d16 top_d16 pa_d16 dr_d16 0 pacell
XID16  hi_d16 cki_d16 lo_d16 ckq_d16 top_d16 pa_d16 dr_d16 0 pacell m=15
XQD16  lo_d16 cki_d16 hi_d16 ckq_d16 top_d16 pa_d16 dr_d16 0 pacell m=16
XND16  lo_d16 cki_d16 lo_d16 ckq_d16 top_d16 pa_d16 dr_d16 0 pacell m=31

* (24,24)
XLD24  cki_src ckq_src cki_d24 ckq_d24 hi_d24 lo_d24 top_d24 load_d24 pa_d24 dr_d24 lane
XPD24  hi_d24 cki_d24 lo_d24 ckq_d24 top_d24 pa_d24 dr_d24 0 pacell
XID24  hi_d24 cki_d24 lo_d24 ckq_d24 top_d24 pa_d24 dr_d24 0 pacell m=23
XQD24  lo_d24 cki_d24 hi_d24 ckq_d24 top_d24 pa_d24 dr_d24 0 pacell m=24
XND24  lo_d24 cki_d24 lo_d24 ckq_d24 top_d24 pa_d24 dr_d24 0 pacell m=15

* (8,8)
XLD8   cki_src ckq_src cki_d8 ckq_d8 hi_d8 lo_d8 top_d8 load_d8 pa_d8 dr_d8 lane
XPD8   hi_d8 cki_d8 lo_d8 ckq_d8 top_d8 pa_d8 dr_d8 0 pacell
XID8   hi_d8 cki_d8 lo_d8 ckq_d8 top_d8 pa_d8 dr_d8 0 pacell m=7
XQD8   lo_d8 cki_d8 hi_d8 ckq_d8 top_d8 pa_d8 dr_d8 0 pacell m=8
XND8   lo_d8 cki_d8 lo_d8 ckq_d8 top_d8 pa_d8 dr_d8 0 pacell m=47

* (16,47)
XLS16  cki_src ckq_src cki_s16 ckq_s16 hi_s16 lo_s16 top_s16 load_s16 pa_s16 dr_s16 lane
XPS16  hi_s16 cki_s16 lo_s16 ckq_s16 top_s16 pa_s16 dr_s16 0 pacell
XIS16  hi_s16 cki_s16 lo_s16 ckq_s16 top_s16 pa_s16 dr_s16 0 pacell m=15
XQS16  lo_s16 cki_s16 hi_s16 ckq_s16 top_s16 pa_s16 dr_s16 0 pacell m=47

* (8,55)
XLS8   cki_src ckq_src cki_s8 ckq_s8 hi_s8 lo_s8 top_s8 load_s8 pa_s8 dr_s8 lane
XPS8   hi_s8 cki_s8 lo_s8 ckq_s8 top_s8 pa_s8 dr_s8 0 pacell
XIS8   hi_s8 cki_s8 lo_s8 ckq_s8 top_s8 pa_s8 dr_s8 0 pacell m=7
XQS8   lo_s8 cki_s8 hi_s8 ckq_s8 top_s8 pa_s8 dr_s8 0 pacell m=55

* (20,17), the magnitudes of (-20,17)
XLM20  cki_src ckq_src cki_m20 ckq_m20 hi_m20 lo_m20 top_m20 load_m20 pa_m20 dr_m20 lane
XPM20  hi_m20 cki_m20 lo_m20 ckq_m20 top_m20 pa_m20 dr_m20 0 pacell
XIM20  hi_m20 cki_m20 lo_m20 ckq_m20 top_m20 pa_m20 dr_m20 0 pacell m=19
XQM20  lo_m20 cki_m20 hi_m20 ckq_m20 top_m20 pa_m20 dr_m20 0 pacell m=17
XNM20  lo_m20 cki_m20 lo_m20 ckq_m20 top_m20 pa_m20 dr_m20 0 pacell m=26

*-------------------------------------------------------------------------------
* Analysis
*-------------------------------------------------------------------------------
* Trapezoidal with a 10 ps step: against gear with 5 ps at tt it moved every phase by at most
* 0.023 deg and the vector error by 0.018 %, in 42 % less time
.option method=trap reltol=1e-4
.tran 10p {tfirst+(nwait+nper)*per}
.csparam period={per}
.csparam tstart={tfirst+nwait*per}
.csparam nperiod={nper}
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

.control
set num_threads=1
save v(load_f63) v(load_i48) v(load_i32) v(load_i24) v(load_i16) v(load_i8) v(load_q63)
save v(load_d31) v(load_d24) v(load_d16) v(load_d8) v(load_s16) v(load_s8) v(load_m20)
save v(cki_f63) v(cki_i48) v(cki_i32) v(cki_i24) v(cki_i16) v(cki_i8) v(cki_d31)
save v(cki_d16) v(cki_d8) v(xpf63.bottom) v(xpi48.bottom) v(xpi32.bottom)
save v(xpi24.bottom) v(xpi16.bottom) v(xpi8.bottom) v(xpd31.bottom) v(xpd16.bottom)
save v(xpd8.bottom) i(v.xlf63.vpa) i(v.xlf63.vdr) i(v.xli32.vpa) i(v.xli32.vdr)
save i(v.xli16.vpa) i(v.xli16.vdr) i(v.xld31.vpa) i(v.xld31.vdr)
save v(pa_f63) v(dr_f63) v(xlf63.vddck) v(pa_i32) v(dr_i32) v(xli32.vddck)
save v(pa_d31) v(dr_d31) v(xld31.vddck)
run

let omega = 2*pi/period
let tstop = tstart + nperiod*period
let fail  = 0

* fundamental at each load over whole periods, as a phasor of cos
let cosine = cos(omega*time)
let sine   = sin(omega*time)
foreach lane f63 i48 i32 i24 i16 i8 q63 d31 d24 d16 d8 s16 s8 m20
  let a_$lane = 0
  let b_$lane = 0
  let real_$lane = v(load_$lane)*cosine
  let imag_$lane = v(load_$lane)*sine
  meas tran a_$lane integ real_$lane from=tstart to=tstop
  meas tran b_$lane integ imag_$lane from=tstart to=tstop
  if a_$lane = 0 & b_$lane = 0
    echo "error: no output in lane $lane"
    let fail = 1
  end
  let z_$lane = (a_$lane - j(b_$lane))*2/(tstop - tstart)
end

* codes of the lanes
let ni_f63 = 63
let nq_f63 = 0
let ni_i48 = 48
let nq_i48 = 0
let ni_i32 = 32
let nq_i32 = 0
let ni_i24 = 24
let nq_i24 = 0
let ni_i16 = 16
let nq_i16 = 0
let ni_i8  = 8
let nq_i8  = 0
let ni_q63 = 0
let nq_q63 = 63
let ni_d31 = 31
let nq_d31 = 31
let ni_d24 = 24
let nq_d24 = 24
let ni_d16 = 16
let nq_d16 = 16
let ni_d8  = 8
let nq_d8  = 8
let ni_s16 = 16
let nq_s16 = 47
let ni_s8  = 8
let nq_s8  = 55
let ni_m20 = 20
let nq_m20 = 17

* error against the (63,0) phasor, in % of full scale
let full   = mag(z_f63)
let worst  = 0
foreach lane f63 i48 i32 i24 i16 i8 q63 d31 d24 d16 d8 s16 s8 m20
  let scaled = z_$lane/z_f63
  let wanted = (ni_$lane - j(nq_$lane))/63
  let error  = 100*mag(scaled - wanted)
  let lsb    = 63*mag(scaled) - 63*mag(wanted)
  let shift  = 180/pi*(ph(scaled) - ph(wanted))
  let worst  = max(worst, error)
  echo "error_pct_$lane = $&error"
  echo "amplitude_lsb_$lane = $&lsb"
  echo "phase_deg_$lane = $&shift"
end
let amplitude_v = full
echo "amplitude_v_f63 = $&amplitude_v"
echo "vector_error_pct = $&worst"

* endpoint INL in LSB: along +I through (0,0) and (63,0), which amplitude_lsb
* gives lane by lane, and along the diagonal through (0,0) and (31,31)
let inl_i = 0
foreach lane i48 i32 i24 i16 i8
  let inl_i = max(inl_i, abs(63*mag(z_$lane)/full - ni_$lane))
end
let inl_d = 0
foreach lane d24 d16 d8
  let inl = 31*mag(z_$lane)/mag(z_d31) - ni_$lane
  let inl_d = max(inl_d, abs(inl))
  echo "inl_lsb_$lane = $&inl"
end
echo "inl_lsb = $&inl_i"
echo "inl_diagonal_lsb = $&inl_d"

* supply power of each lane
foreach lane f63 i32 i16 d31
  let ppa = 0
  let pdr = 0
  meas tran ppa avg i(v.xl{$lane}.vpa) from=tstart to=tstop
  meas tran pdr avg i(v.xl{$lane}.vdr) from=tstart to=tstop
  let ppa = -1e3*vsupply*ppa
  let pdr = -1e3*vsupply*pdr
  let pout = 1e3*mag(z_$lane)^2/100
  if ppa <= 0 | pdr <= 0
    echo "error: supply current of lane $lane not found"
    let fail = 1
  end
  echo "pstage_mw_$lane = $&ppa"
  echo "pdriver_mw_$lane = $&pdr"
  echo "pout_mw_$lane = $&pout"
end

* supply ripple at the die, peak to peak
foreach lane f63 i32 d31
  let top = 0
  let bottom = 0
  meas tran top max v(pa_{$lane}) from=tstart to=tstop
  meas tran bottom min v(pa_{$lane}) from=tstart to=tstop
  let ripple = 1e3*(top - bottom)
  echo "ripple_vddpa_mv_$lane = $&ripple"
  meas tran top max v(dr_{$lane}) from=tstart to=tstop
  meas tran bottom min v(dr_{$lane}) from=tstart to=tstop
  let ripple = 1e3*(top - bottom)
  echo "ripple_vddd_mv_$lane = $&ripple"
  meas tran top max v(xl{$lane}.vddck) from=tstart to=tstop
  meas tran bottom min v(xl{$lane}.vddck) from=tstart to=tstop
  let ripple = 1e3*(top - bottom)
  echo "ripple_vddck_mv_$lane = $&ripple"
  if top = 0 | bottom = 0
    echo "error: supply of lane $lane not found"
    let fail = 1
  end
end

* probe cell: clock to bottom plate, rising and falling, last period
foreach lane f63 i48 i32 i24 i16 i8 d31 d16 d8
  let tck_r = 0
  let tck_f = 0
  let tb_r  = 0
  let tb_f  = 0
  meas tran tck_r when v(cki_$lane)=vhalf rise=1 td=tstart
  meas tran tck_f when v(cki_$lane)=vhalf fall=1 td=tstart
  meas tran tb_r when v(xp{$lane}.bottom)=vhalf rise=1 td=tck_r
  meas tran tb_f when v(xp{$lane}.bottom)=vhalf fall=1 td=tck_f
  if tck_r = 0 | tck_f = 0 | tb_r = 0 | tb_f = 0
    echo "error: probe edge not found in lane $lane"
    let fail = 1
  end
  let delay_r = 1e12*(tb_r - tck_r)
  let delay_f = 1e12*(tb_f - tck_f)
  echo "delay_rise_ps_$lane = $&delay_r"
  echo "delay_fall_ps_$lane = $&delay_f"
end

if fail > 0
  echo "result = FAIL"
else
  echo "result = PASS"
end
.endc

.end

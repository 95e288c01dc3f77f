* pacell drive testbench
*-------------------------------------------------------------------------------
* pacell_tb_tran_drive.sp : driver resistance, Cu, energy, crowbar and skew
*-------------------------------------------------------------------------------

.param per    = '1/900e6'
.param tedge  = 30p
.param rclk   = 50
.param ren    = 1k
.param carray = '62*63.5f'
.param rload  = 20
.param tmeas  = 3.3n
.param nper   = 3
.param vsmall = 0.05

*-------------------------------------------------------------------------------
* Supplies and static levels
*-------------------------------------------------------------------------------
VPAI   vpai  0  {vdd}
VDDI   vddi  0  {vdd}
VDDQ   vddq  0  {vdd}
VDDS   vdds  0  {vdd}
VHI    hi    0  {vdd}

RENI1  hi    eni1  {ren}
RENQ1  0     enq1  {ren}
RENI2  0     eni2  {ren}
RENQ2  hi    enq2  {ren}
RENI5  0     eni5  {ren}
RENQ5  0     enq5  {ren}

*-------------------------------------------------------------------------------
* Axis clocks
*-------------------------------------------------------------------------------
* PH0 on the I axis and PH90 on the Q axis, both at the carrier
VCKI   cki_src  0  PULSE(0 {vdd} 0.2n {tedge} {tedge} {per/2-tedge} {per})
RCKI   cki_src  cki  {rclk}
VCKQ   ckq_src  0  PULSE(0 {vdd} {0.2n+per/4} {tedge} {tedge} {per/2-tedge} {per})
RCKQ   ckq_src  ckq  {rclk}
* A copy of the I clock for the idle cell, whose clock load is taken alone
VCKD   ckd_src  0  PULSE(0 {vdd} 0.2n {tedge} {tedge} {per/2-tedge} {per})
RCKD   ckd_src  ckd  {rclk}

*-------------------------------------------------------------------------------
* Cells under test
*-------------------------------------------------------------------------------
* Each top plate sees the other 62 capacitors behind the 20 ohm matched load.
* RDC only gives that node a DC path (400 ns, far longer than the run).

* I path enabled; the output stage and the drivers have their own sources
X1     eni1 cki enq1 ckq top1 vpai vddi 0 pacell
VTOP1  top1 arr1t 0
RARR1  arr1t arr1 {rload}
CARR1  arr1 0 {carray}
RDC1   arr1 0 100k

* Q path enabled
X2     eni2 cki enq2 ckq top2 vddq vddq 0 pacell
RARR2  top2 arr2 {rload}
CARR2  arr2 0 {carray}
RDC2   arr2 0 100k

* Idle cell on its own copy of the I clock
X5     eni5 ckd enq5 0 top5 vdds vdds 0 pacell
CTOP5  top5 0 {carray}

* Static cells for on-resistance. The bottom plate is an internal net, so it
* is forced through its hierarchical name (x3.bottom, x4.bottom).
X3     hi hi 0 0 0 vdds vdds 0 pacell
VFP    x3.bottom 0 {vdd-vsmall}
X4     0 0 0 0 0 vdds vdds 0 pacell
VFN    x4.bottom 0 {vsmall}

*-------------------------------------------------------------------------------
* Analysis
*-------------------------------------------------------------------------------
.option method=gear
.tran 5p {tmeas+nper*per+0.1n}
.csparam period={per}
.csparam tstart={tmeas}
.csparam nperiod={nper}
.csparam vsmall={vsmall}
.csparam vhalf={vdd/2}
.save v(cki) v(ckq) v(x1.bottom) v(x2.bottom) v(top1) i(vpai) i(vddi) i(vtop1) i(vfp) i(vfn)
.save i(vcki) i(vckd) @n.x1.xm17.nsg13_lv_nmos[ids] @n.x1.xm18.nsg13_lv_pmos[ids]

.control
set num_threads=1
run

let tq     = tstart + period/4
let tend   = tstart + nperiod*period
let fail   = 0

* on-resistance at 50 mV
let ip = 0
let in = 0
meas tran ip find i(vfp) at=1n
meas tran in find i(vfn) at=1n
if abs(ip) < 1e-9 | abs(in) < 1e-9
  echo "error: on-resistance measure not found"
  let fail = 1
end
let rn_ohm = vsmall/abs(in)
let rp_ohm = vsmall/abs(ip)

* edge delays, each target searched from its own clock edge
let tir = 0
let tif = 0
let tqr = 0
let tqf = 0
meas tran tir when v(cki)=vhalf rise=1 td=tstart
meas tran tif when v(cki)=vhalf fall=1 td=tstart
meas tran tqr when v(ckq)=vhalf rise=1 td=tq
meas tran tqf when v(ckq)=vhalf fall=1 td=tq
let bir = 0
let bif = 0
let bqr = 0
let bqf = 0
meas tran bir when v(x1.bottom)=vhalf rise=1 td=tir
meas tran bif when v(x1.bottom)=vhalf fall=1 td=tif
meas tran bqr when v(x2.bottom)=vhalf rise=1 td=tqr
meas tran bqf when v(x2.bottom)=vhalf fall=1 td=tqf
if tir <= 0 | tif <= 0 | tqr <= 0 | tqf <= 0 | bir <= 0 | bif <= 0 | bqr <= 0 | bqf <= 0
  echo "error: edge not found"
  let fail = 1
end
let di_r = bir - tir
let di_f = bif - tif
let dq_r = bqr - tqr
let dq_f = bqf - tqf
let skew_ps = 1e12*((dq_r - di_r) + (dq_f - di_f))/2

* charge onto the capacitor over one rising edge
let tlow  = bir - period/4
let thigh = bir + period/4
let qcap  = 0
let vlow  = 0
let vhigh = 0
meas tran qcap integ i(vtop1) from=tlow to=thigh
let vcap = v(x1.bottom) - v(top1)
meas tran vlow find vcap at=tlow
meas tran vhigh find vcap at=thigh
if qcap <= 0 | vhigh - vlow < 0.5*vhalf
  echo "error: capacitor charge not found"
  let fail = 1
end
let cu_ff = 1e15*qcap/(vhigh - vlow)

* supply energy over whole periods, less the capacitor charge
let qpa = 0
let qdd = 0
meas tran qpa integ i(vpai) from=tstart to=tend
meas tran qdd integ i(vddi) from=tstart to=tend
if qpa >= 0 | qdd >= 0
  echo "error: supply charge not found"
  let fail = 1
end
let epa_fj = 1e15*2*vhalf*abs(qpa)/nperiod
let edd_fj = 1e15*2*vhalf*abs(qdd)/nperiod
let etotal_fj = epa_fj + edd_fj
let energy_fj = etotal_fj - 1e15*2*vhalf*qcap

* Crowbar: the current that runs through both final devices at once, taken
* from their drain currents over whole periods, so it needs the schematic
let in = @n.x1.xm17.nsg13_lv_nmos[ids]
let ip = @n.x1.xm18.nsg13_lv_pmos[ids]
let both = (in gt 0)*(ip gt 0)*((in lt ip)*in + (ip le in)*ip)
let qcb = -1
meas tran qcb integ both from=tstart to=tend
if qcb < 0
  echo "error: crowbar current not found"
  let fail = 1
end
let crowbar_fj = 1e15*2*vhalf*qcb/nperiod

* Clock input charge over a rising edge: enabled cell X1 and the Q-enabled X2
* on one source, the idle X5 on its own
let tck1 = tir - period/4
let tck2 = tir + period/4
let qcki = 0
let qckd = 0
meas tran qcki integ i(vcki) from=tck1 to=tck2
meas tran qckd integ i(vckd) from=tck1 to=tck2
if qcki >= 0 | qckd >= 0
  echo "error: clock charge not found"
  let fail = 1
end
let ck_idle_ff = 1e15*abs(qckd)/(2*vhalf)
let ck_enabled_ff = 1e15*abs(qcki)/(2*vhalf) - ck_idle_ff

* 63 drivers in parallel, each half the period on its NMOS and half on its PMOS
let rs_array_ohm = (rn_ohm + rp_ohm)/2/63

echo "rn_ohm = $&rn_ohm"
echo "rp_ohm = $&rp_ohm"
echo "rs_array_ohm = $&rs_array_ohm"
echo "cu_ff = $&cu_ff"
echo "epa_fj = $&epa_fj"
echo "edd_fj = $&edd_fj"
echo "etotal_fj = $&etotal_fj"
echo "energy_fj = $&energy_fj"
echo "crowbar_fj = $&crowbar_fj"
echo "ck_idle_ff = $&ck_idle_ff"
echo "ck_enabled_ff = $&ck_enabled_ff"
let di_r_ps = 1e12*di_r
echo "delay_i_rise_ps = $&di_r_ps"
let di_f_ps = 1e12*di_f
echo "delay_i_fall_ps = $&di_f_ps"
let dq_r_ps = 1e12*dq_r
echo "delay_q_rise_ps = $&dq_r_ps"
let dq_f_ps = 1e12*dq_f
echo "delay_q_fall_ps = $&dq_f_ps"
echo "skew_ps = $&skew_ps"
if fail > 0
  echo "result = FAIL"
else
  echo "result = PASS"
end
.endc

.end

* pacell drive testbench
*-------------------------------------------------------------------------------
* pacell_tb_tran_drive.sp : driver resistance, Cu, energy and I/Q skew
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
VDDI   vddi  0  {vdd}
VDDQ   vddq  0  {vdd}
VDDS   vdds  0  {vdd}
VHI    hi    0  {vdd}

RENI1  hi    eni1  {ren}
RENQ1  0     enq1  {ren}
RENI2  0     eni2  {ren}
RENQ2  hi    enq2  {ren}

*-------------------------------------------------------------------------------
* Axis clocks
*-------------------------------------------------------------------------------
* PH0 on the I axis and PH90 on the Q axis, both at the carrier
VCKI   cki_src  0  PULSE(0 {vdd} 0.2n {tedge} {tedge} {per/2-tedge} {per})
RCKI   cki_src  cki  {rclk}
VCKQ   ckq_src  0  PULSE(0 {vdd} {0.2n+per/4} {tedge} {tedge} {per/2-tedge} {per})
RCKQ   ckq_src  ckq  {rclk}

*-------------------------------------------------------------------------------
* Cells under test
*-------------------------------------------------------------------------------
* Each top plate sees the other 62 capacitors behind the 15 ohm matched load.
* RDC only gives that node a DC path (400 ns, far longer than the run).

* I path enabled
X1     eni1 cki enq1 ckq top1 vddi vddi 0 pacell
VTOP1  top1 arr1t 0
RARR1  arr1t arr1 {rload}
CARR1  arr1 0 {carray}
RDC1   arr1 0 100k

* Q path enabled
X2     eni2 cki enq2 ckq top2 vddq vddq 0 pacell
RARR2  top2 arr2 {rload}
CARR2  arr2 0 {carray}
RDC2   arr2 0 100k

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
.save v(cki) v(ckq) v(x1.bottom) v(x2.bottom) v(top1) i(vddi) i(vtop1) i(vfp) i(vfn)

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
let qvdd = 0
meas tran qvdd integ i(vddi) from=tstart to=tend
if qvdd >= 0
  echo "error: supply charge not found"
  let fail = 1
end
let etotal_fj = 1e15*2*vhalf*abs(qvdd)/nperiod
let energy_fj = etotal_fj - 1e15*2*vhalf*qcap

* 63 drivers in parallel, each half the period on its NMOS and half on its PMOS
let rs_array_ohm = (rn_ohm + rp_ohm)/2/63

echo "rn_ohm = $&rn_ohm"
echo "rp_ohm = $&rp_ohm"
echo "rs_array_ohm = $&rs_array_ohm"
echo "cu_ff = $&cu_ff"
echo "etotal_fj = $&etotal_fj"
echo "energy_fj = $&energy_fj"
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

* decap supply impedance testbench
*-------------------------------------------------------------------------------
* decap_tb_ac_supply.sp : package and on-chip decoupling seen from the die
*-------------------------------------------------------------------------------

.include ../spice/decap.sp

.param fc     = 900e6
.param lbond  = 1n
.param rbond  = 0.2
.param npa    = 2
.param ndd    = 2
.param nck    = 1

*-------------------------------------------------------------------------------
* Package: bond wires of each supply in parallel, ideal board supply
*-------------------------------------------------------------------------------
VPA    pa_board  0         {vdd}
LPA    pa_board  pa_wire   {lbond/npa}
RPA    pa_wire   die_pa    {rbond/npa}
VDD    dd_board  0         {vdd}
LDD    dd_board  dd_wire   {lbond/ndd}
RDD    dd_wire   die_dd    {rbond/ndd}
VCK    ck_board  0         {vdd}
LCK    ck_board  ck_wire   {lbond/nck}
RCK    ck_wire   die_ck    {rbond/nck}

*-------------------------------------------------------------------------------
* Die: decoupling and a test current into each rail
*-------------------------------------------------------------------------------
XDEC   die_pa die_dd die_ck 0 decap
IPA    0 die_pa  dc 0 ac 1
IDD    0 die_dd  dc 0 ac 1
ICK    0 die_ck  dc 0 ac 1

.control
set num_threads=1
let fail = 0

* decap leakage from the operating point
op
let leak_ua = -1e6*(i(vpa) + i(vdd) + i(vck))
echo "decap_leakage_ua = $&leak_ua"

* The rails share only the ideal ground, so one sweep gives each self impedance
ac dec 100 10meg 5g
foreach rail pa dd ck
  let z = mag(v(die_{$rail}))
  let slope = deriv(z)
  let zpeak = 0
  let fpeak = 0
  let zfc = 0
  let z2fc = 0
  let z3fc = 0
  meas ac zpeak max z
  meas ac fpeak when slope=0 fall=1
  meas ac zfc find z at=900e6
  meas ac z2fc find z at=1.8e9
  meas ac z3fc find z at=2.7e9
  if zpeak <= 0 | fpeak <= 0 | zfc <= 0
    echo "error: impedance of rail $rail not found"
    let fail = 1
  end
  let fpeak_mhz = fpeak/1e6
  echo "z_peak_ohm_$rail = $&zpeak"
  echo "f_peak_mhz_$rail = $&fpeak_mhz"
  echo "z_fc_ohm_$rail = $&zfc"
  echo "z_2fc_ohm_$rail = $&z2fc"
  echo "z_3fc_ohm_$rail = $&z3fc"
end

if fail > 0
  echo "result = FAIL"
else
  echo "result = PASS"
end
.endc

.end

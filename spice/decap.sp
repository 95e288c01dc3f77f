* ------------------------------------------------------------------------------
* decap.sp : on-chip decoupling of the three supplies
* ------------------------------------------------------------------------------

* Each supply has a direct bank and a bulk bank behind a silicided poly
* resistor. The bulk bank sets the resonance with the bond wires well below the
* carrier and its resistor damps it. PMOS capacitors are used because their
* gate leakage is about a fifth of an NMOS capacitor's. They give 12.3 fF/um2
* at 1.2 V, and the banks below hold 0.23 mm2 of gate.

.subckt decap VDDPA VDDD VDDCK VSS

* Output stage, 2 pins: 100 pF direct, 700 pF behind 0.8 ohm
xpa_direct  VDDPA    VSS      VDDPA    VDDPA    sg13_lv_pmos w=10u l=1u ng=1 m=800  as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpa_damp    VDDPA    pa_bulk  VSS      rsil     w=20e-6 l=1e-6
xpa_bulk    pa_bulk  VSS      pa_bulk  pa_bulk  sg13_lv_pmos w=10u l=4u ng=1 m=1429 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Drivers, 2 pins: 400 pF direct, 1200 pF behind 0.55 ohm. Carrier ripple on
* this rail shifts every edge in proportion to the code, so it is the largest.
xdd_direct  VDDD     VSS      VDDD     VDDD     sg13_lv_pmos w=10u l=1u ng=1 m=3200 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdd_damp    VDDD     dd_bulk  VSS      rsil     w=29e-6 l=1e-6
xdd_bulk    dd_bulk  VSS      dd_bulk  dd_bulk  sg13_lv_pmos w=10u l=4u ng=1 m=2449 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Clock path, 1 pin: 40 pF direct, 400 pF behind 2 ohm
xck_direct  VDDCK    VSS      VDDCK    VDDCK    sg13_lv_pmos w=10u l=1u ng=1 m=320  as=3.4p ad=3.4p ps=20.68u pd=20.68u
xck_damp    VDDCK    ck_bulk  VSS      rsil     w=8e-6 l=1e-6
xck_bulk    ck_bulk  VSS      ck_bulk  ck_bulk  sg13_lv_pmos w=10u l=4u ng=1 m=816  as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends decap

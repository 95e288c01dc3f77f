* ------------------------------------------------------------------------------
* tmatch.sp : lumped T-match from the array to 50 ohm
* ------------------------------------------------------------------------------

* The kit has no inductor model, so each inductor is an ideal L with the series
* loss of Q = 30 at 900 MHz, r = 2 pi 900M L / 30.

.subckt tmatch RFOUT LOAD VSS

* L1: 7.8 nH resonates C1 = 63 Cu (4.0 pF), 4.7 nH is the first arm of the T
l1     RFOUT  n_l1   12.54n
r1     n_l1   n_mid  2.36

* C2: 4 x 29.5 um squares of 1.5 fF/um2, 5.24 pF
xc2    n_mid  VSS    cap_cmim w=29.5e-6 l=29.5e-6 m=4

* L2: 50 ohm seen as 20 ohm at RFOUT
l2     n_mid  n_l2   2.8n
r2     n_l2   LOAD   0.528

.ends tmatch

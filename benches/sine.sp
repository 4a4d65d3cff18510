dsm sine record at -3 dBFS for the distortion fit
*------------------------------------------------------------------------------
* sine.sp  -  whole modulator with a sine input
*------------------------------------------------------------------------------
* Tone, level, release and length must equal the constants of
* benches/post/sine.py, which a unit test compares.
.include cells/dsm.sp

.param tone=500 level=-3
.param vcm={(vrefp + vrefn) / 2}
.param vpeak={(vrefp - vrefn) / 2 * pow(10, level / 20)}

*---- supply and reference ------------------------------------------------------
vdd     vdd   0     {vdd}
vrp     vrp   0     {vrefp}
rrp     vrp   vrefp 50
vrn     vrn   0     {vrefn}
rrn     vrn   vrefn 50

*---- input ---------------------------------------------------------------------
vinp    xinp  0     sin({vcm} {vpeak} {tone})
rinp    xinp  inp   50
vinn    xinn  0     sin({vcm} {-vpeak} {tone})
rinn    xinn  inn   50

*---- clock and power-down ------------------------------------------------------
* pd is released in the first cycle, not held low from t = 0. With pd low the
* operating point leaves both integrator outputs at the supply, because the
* switched-capacitor CMFB has no DC path, and the comparator's q and qb both at
* 0.53 V. In power-down every phase is low and the integrators are tied to
* vocm, as in the other modulator benches. The first p1 follows at 1 us.
vclk    clks  0     pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk    clks  clk   50
vpd     pds   0     pwl(0 {vdd} 0.25u {vdd} 0.252u 0)
rpd     pds   pd    50

*---- device under test ---------------------------------------------------------
xdut    vdd   0     inp   inn   vrefp vrefn clk   pd    bs    dsm
xload   bsl   bs    vdd   0     sg13g2_inv_1

* The comparator's set-reset latch solves to its metastable point in the
* operating point, so it starts from q low.
.ic v(bs)=0 v(xdut.bsb)={vdd}

* o2p and o2n let the second integrator's steps be checked against the model
* (design notes, 5.3); the fit reads only bs and the first integrator's rails.
.save v(clk) v(bs) v(vdd) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)

*---- 3066 clock falls after the release ----------------------------------------
.control
tran 10n 3066u
write sine.raw
rusage trantime tranpoints
.endc
.end

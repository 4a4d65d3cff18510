*------------------------------------------------------------------------------
* dsm.sp  -  second-order delta-sigma modulator, top level
*------------------------------------------------------------------------------
.include integ2.sp

.subckt dsm vdd vss inp inn vrefp vrefn clk pd bs

*---- bias ----------------------------------------------------------------------
xiref   vdd   vss   pd    ib1   ib2   vicm  vocm  iref

*---- clock phases --------------------------------------------------------------
xclk    vdd   vss   clk   pd    bs    p1    p1b   p1d   p2    p2b   p2d   rp    rn    clkgen

*---- loop filter ---------------------------------------------------------------
xint1   vdd   vss   pd    ib1   vicm  vocm  inp   inn   vrefp vrefn o1p   o1n
+       p1    p1b   p1d   p2    p2b   p2d   rp    rn    integ1
xint2   vdd   vss   pd    ib2   vicm  vocm  o1p   o1n   vrefp vrefn o2p   o2n
+       p1    p1b   p1d   p2    p2b   p2d   rp    rn    integ2

*---- quantiser -----------------------------------------------------------------
* Decides at the rise of p1, while the second integrator holds.
xcomp   vdd   vss   p1    o2p   o2n   bs    bsb   comp

.ends dsm

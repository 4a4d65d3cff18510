integ1 settling for the largest step
*------------------------------------------------------------------------------
* settle.sp  -  first integrator settling to 0.1% in p2
*------------------------------------------------------------------------------
.include cells/iref.sp
.include cells/clkgen.sp
.include cells/comp.sp
.include cells/integ2.sp

*---- supply and reference ------------------------------------------------------
vdd     vdd   0     {vdd}
vrp     vrp   0     {vrefp}
rrp     vrp   vrefp 50
vrn     vrn   0     {vrefn}
rrn     vrn   vrefn 50

*---- stimulus ------------------------------------------------------------------
* Each cycle samples one full-scale extreme and subtracts the opposite reference,
* so the output steps by 0.4 V differential, alternately up and down. The
* integrating phases of the cycles starting at 6 us and 10 us are held for
* 3.5 us, one step in each direction, so that each is judged against its true
* final value rather than against the end of a normal phase.
vclk    clks  0     pwl(0 0  1n 0  3n {vdd}  501n {vdd}  503n 0
+                   1001n 0  1003n {vdd}  1501n {vdd}  1503n 0  2001n 0  2003n {vdd}  2501n {vdd}  2503n 0
+                   3001n 0  3003n {vdd}  3501n {vdd}  3503n 0  4001n 0  4003n {vdd}  4501n {vdd}  4503n 0
+                   5001n 0  5003n {vdd}  5501n {vdd}  5503n 0  6001n 0  6003n {vdd}  6501n {vdd}  6503n 0
+                   10001n 0  10003n {vdd}  10501n {vdd}  10503n 0  14001n 0  14003n {vdd}  14200n {vdd})
rclk    clks  clk   50

* The input changes in the middle of each integrating phase, q in the middle of
* each sampling phase, as in the modulator.
vinp    xinp  0     pwl(0 {vrefp}  750n {vrefp}  752n {vrefn}  1750n {vrefn}  1752n {vrefp}
+                   2750n {vrefp}  2752n {vrefn}  3750n {vrefn}  3752n {vrefp}  4750n {vrefp}  4752n {vrefn}
+                   5750n {vrefn}  5752n {vrefp}  9750n {vrefp}  9752n {vrefn}  14200n {vrefn})
rinp    xinp  inp   50
vinn    xinn  0     pwl(0 {vrefn}  750n {vrefn}  752n {vrefp}  1750n {vrefp}  1752n {vrefn}
+                   2750n {vrefn}  2752n {vrefp}  3750n {vrefp}  3752n {vrefn}  4750n {vrefn}  4752n {vrefp}
+                   5750n {vrefp}  5752n {vrefn}  9750n {vrefn}  9752n {vrefp}  14200n {vrefp})
rinn    xinn  inn   50
vq      qs    0     pwl(0 0  1250n 0  1252n {vdd}  2250n {vdd}  2252n 0  3250n 0  3252n {vdd}
+                   4250n {vdd}  4252n 0  5250n 0  5252n {vdd}  6250n {vdd}  6252n 0  10250n 0
+                   10252n {vdd}  14200n {vdd})
rq      qs    q     50
vpd     pd    0     0

*---- first integrator and its neighbours ---------------------------------------
xbias   vdd   0     pd    ib1   ib2   vicm  vocm  iref
xclk    vdd   0     clk   pd    q     p1    p1b   p1d   p2    p2b   p2d   rp    rn    clkgen
xdut    vdd   0     pd    ib1   vicm  vocm  inp   inn   vrefp vrefn outp  outn
+       p1    p1b   p1d   p2    p2b   p2d   rp    rn    integ1
xnext   vdd   0     pd    ib2   vicm  vocm  outp  outn  vrefp vrefn o2p   o2n
+       p1    p1b   p1d   p2    p2b   p2d   rp    rn    integ2
xcomp   vdd   0     p1    o2p   o2n   cq    cqb   comp

.save v(p2) v(vdd) v(outp) v(outn) v(vrp) v(vrn)

.control
tran 2n 14.2u
let p2 = v(p2)
let vdd = v(vdd)
let outp = v(outp)
let outn = v(outn)
let vrp = v(vrp)
let vrn = v(vrn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat p2 vdd outp outn vrp vrn
.endc
.end

integ1 settling for the largest step
*------------------------------------------------------------------------------
* settle.sp  -  first integrator settling to 0.1% in p2
*------------------------------------------------------------------------------
.include cells/integ2.sp

*---- supply and reference ------------------------------------------------------
vdd     vdd   0     {vdd}
vrp     vrp   0     {vrefp}
rrp     vrp   vrefp 50
vrn     vrn   0     {vrefn}
rrn     vrn   vrefn 50

*---- stimulus ------------------------------------------------------------------
* Each cycle samples one full-scale extreme and subtracts the opposite reference,
* so the output steps by 0.4 V differential, alternately up and down.
vclk    clks  0     pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk    clks  clk   50
vinp    xinp  0     pulse({vrefp} {vrefn} 0.75u 2n 2n 998n 2u)
rinp    xinp  inp   50
vinn    xinn  0     pulse({vrefn} {vrefp} 0.75u 2n 2n 998n 2u)
rinn    xinn  inn   50
vq      qs    0     pulse(0 {vdd} 1.25u 2n 2n 998n 2u)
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

.save v(p2) v(vdd) v(outp) v(outn)

.control
tran 2n 12u
let p2 = v(p2)
let vdd = v(vdd)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat p2 vdd outp outn
.endc
.end

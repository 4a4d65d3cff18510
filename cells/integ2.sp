*------------------------------------------------------------------------------
* integ2.sp  -  second integrator, Cs 0.25 pF, Ci 1.0 pF
*------------------------------------------------------------------------------
.include ota2.sp
.include bootsw.sp

.subckt integ2 vdd vss pd ib vicm vocm vinp vinn vrefp vrefn outp outn
+ p1 p1b p1d p2 p2b p2d rp rn

*---- opamp -------------------------------------------------------------------
xota    vdd   vss   pd    ib    vgp   vgn   outp  outn  vocm  p1  p1b  p2  p2b  ota2

*---- input switches ----------------------------------------------------------
* The input switches open on p1d, after the vicm switches, for bottom-plate sampling.
xsinp   vdd   vss   p1d   vinp  cpl   bootsw
xsinn   vdd   vss   p1d   vinn  cnl   bootsw

*---- reference switches ------------------------------------------------------
* rp (bit 1) subtracts the reference from the positive side.
xsrpp   vdd   vss   rp    vrefp cpl   bootsw
xsrpn   vdd   vss   rp    vrefn cnl   bootsw
xsrnp   vdd   vss   rn    vrefn cpl   bootsw
xsrnn   vdd   vss   rn    vrefp cnl   bootsw

*---- top-plate switches ------------------------------------------------------
* Plain NMOS, because vicm and the virtual grounds sit near 0.3 V.
xmt1p   cpr   p1    vicm  vss   sg13_lv_nmos  w=1u     l=0.13u            $ 2 kOhm, tau 1 ns
xmt1n   cnr   p1    vicm  vss   sg13_lv_nmos  w=1u     l=0.13u
xmt2p   cpr   p2    vgn   vss   sg13_lv_nmos  w=1u     l=0.13u
xmt2n   cnr   p2    vgp   vss   sg13_lv_nmos  w=1u     l=0.13u

*---- sampling capacitors, 0.25 pF --------------------------------------------
xcsp1   cpr   cpl               cap_cmim      w=9.08u  l=9.08u
xcsp2   cpr   cpl               cap_cmim      w=9.08u  l=9.08u
xcsn1   cnr   cnl               cap_cmim      w=9.08u  l=9.08u
xcsn2   cnr   cnl               cap_cmim      w=9.08u  l=9.08u

*---- integrating capacitors, 1.0 pF ------------------------------------------
* outp integrates the charge of the positive sampling capacitor through vgn.
xcip1   vgn   outp              cap_cmim      w=9.08u  l=9.08u
xcip2   vgn   outp              cap_cmim      w=9.08u  l=9.08u
xcip3   vgn   outp              cap_cmim      w=9.08u  l=9.08u
xcip4   vgn   outp              cap_cmim      w=9.08u  l=9.08u
xcip5   vgn   outp              cap_cmim      w=9.08u  l=9.08u
xcip6   vgn   outp              cap_cmim      w=9.08u  l=9.08u
xcip7   vgn   outp              cap_cmim      w=9.08u  l=9.08u
xcip8   vgn   outp              cap_cmim      w=9.08u  l=9.08u
xcin1   vgp   outn              cap_cmim      w=9.08u  l=9.08u
xcin2   vgp   outn              cap_cmim      w=9.08u  l=9.08u
xcin3   vgp   outn              cap_cmim      w=9.08u  l=9.08u
xcin4   vgp   outn              cap_cmim      w=9.08u  l=9.08u
xcin5   vgp   outn              cap_cmim      w=9.08u  l=9.08u
xcin6   vgp   outn              cap_cmim      w=9.08u  l=9.08u
xcin7   vgp   outn              cap_cmim      w=9.08u  l=9.08u
xcin8   vgp   outn              cap_cmim      w=9.08u  l=9.08u

*---- power-down clamps -------------------------------------------------------
* Every node that would float in power-down is tied to its working level, so the
* state at wake-up does not depend on how long power-down lasted.
xmpgp   vgp   pd    vicm  vss   sg13_lv_nmos  w=0.3u   l=0.13u
xmpgn   vgn   pd    vicm  vss   sg13_lv_nmos  w=0.3u   l=0.13u
xmpop   outp  pd    vocm  vss   sg13_lv_nmos  w=0.3u   l=0.13u
xmpon   outn  pd    vocm  vss   sg13_lv_nmos  w=0.3u   l=0.13u

.ends integ2

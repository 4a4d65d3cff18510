*------------------------------------------------------------------------------
* ota.sp  -  folded-cascode two-stage opamp with SC common-mode feedback
*------------------------------------------------------------------------------
.subckt ota vdd vss pd ib inp inn outp outn vocm p1 p1b p2 p2b

*---- power-down --------------------------------------------------------------
* One switch feeds the source of every PMOS, so it opens every bias branch. The
* drop is common to all mirror devices and does not upset their ratios.
* At release pd reaches the switch through a resistor, so vdds rises from its
* floating 0.7 V over a few ns instead of 0.5 ns, and the pdb inverter, on the
* same slow node, lets the ib and vtp ties go only once vdds is up. Stepped
* at once, vdds kicked ib, vtp and the phase lines beyond vdd, and pdb then
* rose into vcp and vtp as the ties let go.
xrpd     pd    pdl   vss           rhigh         w=0.5u  l=8u    b=11   $ about 300 kOhm, with the switch gate a few ns
xmsw     vdds  pdl   vdd   vdd   sg13_lv_pmos  w=20u   l=0.13u  ng=4   $ 45 uA for a few mV of drop
xmpdi    pdb   pdl   vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u
xmpdip   pdb   pdl   vdd   vdd   sg13_lv_pmos  w=0.3u  l=0.13u
xmpuib   ib    pdb   vdd   vdd   sg13_lv_pmos  w=4u    l=0.13u          $ holds ib within a few mV as vdds rises under 0.3 pF of gates
xmputp   vtp   pdb   vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u          $ holds vtp likewise
xmpdbn   vbn   pdl   vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u

* In power-down the control node sits at the inputs, which the integrator ties
* to vicm, while it ties both outputs to vocm. The sense capacitors then hold
* close to their working charge, so the common-mode loop does not ring through
* the rails at release. xmcm would conduct with its gate at vicm, so its source
* opens in power-down, while vtp is held at vdd to keep the top devices off.
xmpdcp   ctrl  pd    inp   vss   sg13_lv_nmos  w=0.3u  l=0.13u
xmpdcn   ctrl  pd    inn   vss   sg13_lv_nmos  w=0.3u  l=0.13u

* The output stage gates are grounded in power-down. Left floating they rose
* to about 0.15 V, and the output devices pulled vocm 0.16 V low through the
* integrator's output ties.
xmpdyp   yp    pd    vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u
xmpdyn   yn    pd    vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u

*---- bias ----------------------------------------------------------------------
xmbias   ib    ib    vdds  vdd   sg13_lv_pmos  w=20u   l=2u     ng=10  $ 0.5 uA per 2 um finger; every ib mirror at L = 2 um
xmpbn    vbn   ib    vdds  vdd   sg13_lv_pmos  w=4u    l=2u     ng=2
xmbn     vbn   vbn   vss   vss   sg13_lv_nmos  w=2u    l=4u            $ one finger of the folded sinks
xmpcn    vcn   ib    vdds  vdd   sg13_lv_pmos  w=4u    l=2u     ng=2
xmdcn    vcn   vcn   vss   vss   sg13_lv_nmos  w=0.3u  l=4u            $ vgs of cascode plus 180 mV
xcvcn    vcn   vss   cap_cmim      w=6.5u  l=6.5u                  $ 65 fF, holds vcn above vss while ib falls after release
xmncp    vcp   vbn   vss   vss   sg13_lv_nmos  w=2u    l=4u
xmdcp    vcp   vcp   vdds  vdd   sg13_lv_pmos  w=0.3u  l=3u            $ 300 mV across the tops, 90 mV over their vdsat

*---- input pair and tail -------------------------------------------------------
xmtail   tail  ib    vdds  vdd   sg13_lv_pmos  w=36u   l=2u     ng=18  $ 9 uA, pair gm against sinks and tops for the thermal share; L for a tail current that ignores the input common mode
xmip     xp    inp   tail  tail  sg13_lv_pmos  w=48u   l=0.5u   ng=8   $ 24 um2 for flicker, weak inversion
xmin     xn    inn   tail  tail  sg13_lv_pmos  w=48u   l=0.5u   ng=8

*---- folded cascode ------------------------------------------------------------
xmfoldp  xp    vbn   vss   vss   sg13_lv_nmos  w=16u   l=4u     ng=8   $ 7.7 uA, pair plus cascode; L for flicker
xmfoldn  xn    vbn   vss   vss   sg13_lv_nmos  w=16u   l=4u     ng=8
xmcasnp  yp    vcn   xp    vss   sg13_lv_nmos  w=4u    l=0.5u
xmcasnn  yn    vcn   xn    vss   sg13_lv_nmos  w=4u    l=0.5u
xmcaspp  yp    vcp   tp    vdd   sg13_lv_pmos  w=4u    l=0.5u
xmcaspn  yn    vcp   tn    vdd   sg13_lv_pmos  w=4u    l=0.5u
xmtopp   tp    vtp   vdds  vdd   sg13_lv_pmos  w=4.5u  l=3u     ng=3   $ 3.2 uA, set by the CMFB; L for flicker; below 3 uA the loop lost gain margin
xmtopn   tn    vtp   vdds  vdd   sg13_lv_pmos  w=4.5u  l=3u     ng=3

*---- output stage --------------------------------------------------------------
xmoutp   outp  yp    vss   vss   sg13_lv_nmos  w=2u    l=0.5u           $ vgs clears the cascode headroom
xmoutn   outn  yn    vss   vss   sg13_lv_nmos  w=2u    l=0.5u
xmloadp  outp  ib    vdds  vdd   sg13_lv_pmos  w=32u   l=2u     ng=16  $ 8 uA, 4.6 V/us at slow into the integrator and Cc; L so the current ignores the output swing
xmloadn  outn  ib    vdds  vdd   sg13_lv_pmos  w=32u   l=2u     ng=16

*---- cascode compensation ------------------------------------------------------
xccp     outp  xp    cap_cmim      w=27u    l=27u                       $ 1.1 pF, sets the crossover over which the thermal share is sampled
xccn     outn  xn    cap_cmim      w=27u    l=27u

*---- common-mode feedback --------------------------------------------------------
* The control node drives the PMOS tops through an NMOS and a diode. The extra
* inversion is needed because the output stage inverts.
xmcm     vtp   ctrl  cms   vss   sg13_lv_nmos  w=2u    l=4u            $ copy of the vbn diode
xmcms    cms   pdb   vss   vss   sg13_lv_nmos  w=2u    l=0.13u          $ series pd switch, a few mV
xmcmd    vtp   vtp   vdds  vdd   sg13_lv_pmos  w=1.5u  l=3u             $ one finger of the tops

xcsp     outp  ctrl  cap_cmim      w=8.9u   l=8.9u
xcsn     outn  ctrl  cap_cmim      w=8.9u   l=8.9u
xcrp     rtp   rb    cap_cmim      w=8.9u   l=8.9u
xcrn     rtn   rb    cap_cmim      w=8.9u   l=8.9u

xmr1n    rtp   p1    vocm  vss   sg13_lv_nmos  w=0.3u  l=0.13u
xmr1p    rtp   p1b   vocm  vdd   sg13_lv_pmos  w=0.3u  l=0.13u
xmr2n    rtn   p1    vocm  vss   sg13_lv_nmos  w=0.3u  l=0.13u
xmr2p    rtn   p1b   vocm  vdd   sg13_lv_pmos  w=0.3u  l=0.13u
xmr3n    rb    p1    vbn   vss   sg13_lv_nmos  w=0.3u  l=0.13u
xmr3p    rb    p1b   vbn   vdd   sg13_lv_pmos  w=0.3u  l=0.13u
xms1n    rtp   p2    outp  vss   sg13_lv_nmos  w=0.3u  l=0.13u
xms1p    rtp   p2b   outp  vdd   sg13_lv_pmos  w=0.3u  l=0.13u
xms2n    rtn   p2    outn  vss   sg13_lv_nmos  w=0.3u  l=0.13u
xms2p    rtn   p2b   outn  vdd   sg13_lv_pmos  w=0.3u  l=0.13u
xms3n    rb    p2    ctrl  vss   sg13_lv_nmos  w=0.3u  l=0.13u
xms3p    rb    p2b   ctrl  vdd   sg13_lv_pmos  w=0.3u  l=0.13u

.ends ota

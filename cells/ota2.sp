*------------------------------------------------------------------------------
* ota2.sp  -  second integrator's opamp, ota at about half the current
*------------------------------------------------------------------------------
* The topology, the bias branches, power-down and the CMFB are those of ota,
* but for a wider vtp diode.
* Every signal branch is cut in fingers, not in current density, so its devices
* sit at the gate voltages and gm/Id of their namesakes in ota.
.subckt ota2 vdd vss pd ib inp inn outp outn vocm p1 p1b p2 p2b

*---- power-down --------------------------------------------------------------
xrpd     pd    pdl   vss           rhigh         w=0.5u  l=8u    b=11   $ about 300 kOhm, with the switch gate a few ns
xmsw     vdds  pdl   vdd   vdd   sg13_lv_pmos  w=20u   l=0.13u  ng=4   $ as in ota, so vdds rises at release as it does there
xmpdi    pdb   pdl   vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u
xmpdip   pdb   pdl   vdd   vdd   sg13_lv_pmos  w=0.3u  l=0.13u
xmpuib   ib    pdb   vdd   vdd   sg13_lv_pmos  w=4u    l=0.13u
xmputp   vtp   pdb   vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u
xmpdbn   vbn   pdl   vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u

xmpdcp   ctrl  pd    inp   vss   sg13_lv_nmos  w=0.3u  l=0.13u
xmpdcn   ctrl  pd    inn   vss   sg13_lv_nmos  w=0.3u  l=0.13u
xmpdyp   yp    pd    vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u
xmpdyn   yn    pd    vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u

*---- bias ----------------------------------------------------------------------
xmbias   ib    ib    vdds  vdd   sg13_lv_pmos  w=20u   l=2u     ng=10
xmpbn    vbn   ib    vdds  vdd   sg13_lv_pmos  w=4u    l=2u     ng=2
xmbn     vbn   vbn   vss   vss   sg13_lv_nmos  w=2u    l=4u
xmpcn    vcn   ib    vdds  vdd   sg13_lv_pmos  w=4u    l=2u     ng=2
xmdcn    vcn   vcn   vss   vss   sg13_lv_nmos  w=0.3u  l=4u
xcvcn    vcn   vss   cap_cmim      w=6.5u  l=6.5u
xmncp    vcp   vbn   vss   vss   sg13_lv_nmos  w=2u    l=4u
xmdcp    vcp   vcp   vdds  vdd   sg13_lv_pmos  w=0.3u  l=3u

*---- input pair and tail -------------------------------------------------------
xmtail   tail  ib    vdds  vdd   sg13_lv_pmos  w=12u   l=2u     ng=6   $ 3 uA
xmip     xp    inp   tail  tail  sg13_lv_pmos  w=8u    l=0.5u   ng=2   $ small, for the least load on the virtual ground; its noise is shaped
xmin     xn    inn   tail  tail  sg13_lv_pmos  w=8u    l=0.5u   ng=2

*---- folded cascode ------------------------------------------------------------
xmfoldp  xp    vbn   vss   vss   sg13_lv_nmos  w=8u    l=4u     ng=4   $ 3.9 uA
xmfoldn  xn    vbn   vss   vss   sg13_lv_nmos  w=8u    l=4u     ng=4
xmcasnp  yp    vcn   xp    vss   sg13_lv_nmos  w=4u    l=0.5u
xmcasnn  yn    vcn   xn    vss   sg13_lv_nmos  w=4u    l=0.5u
xmcaspp  yp    vcp   tp    vdd   sg13_lv_pmos  w=4u    l=0.5u
xmcaspn  yn    vcp   tn    vdd   sg13_lv_pmos  w=4u    l=0.5u
xmtopp   tp    vtp   vdds  vdd   sg13_lv_pmos  w=3u    l=3u     ng=2   $ 2.4 uA, against a 3 uA tail for the gain margin with the comparator load alone
xmtopn   tn    vtp   vdds  vdd   sg13_lv_pmos  w=3u    l=3u     ng=2

*---- output stage --------------------------------------------------------------
xmoutp   outp  yp    vss   vss   sg13_lv_nmos  w=0.75u l=0.5u
xmoutn   outn  yn    vss   vss   sg13_lv_nmos  w=0.75u l=0.5u
xmloadp  outp  ib    vdds  vdd   sg13_lv_pmos  w=12u   l=2u     ng=6   $ 3 uA, 6 V/us at slow into the comparator and Cc
xmloadn  outn  ib    vdds  vdd   sg13_lv_pmos  w=12u   l=2u     ng=6

*---- cascode compensation ------------------------------------------------------
xccp     outp  xp    cap_cmim      w=18.2u  l=18.2u                     $ 0.5 pF
xccn     outn  xn    cap_cmim      w=18.2u  l=18.2u

*---- common-mode feedback --------------------------------------------------------
* The vtp diode carries 1.5 times a top's current, so the pole at vtp lies well
* above the common-mode crossover at the reference's fast-corner current.
xmcm     vtp   ctrl  cms   vss   sg13_lv_nmos  w=5u    l=4u            $ 2.5 vbn diodes, output common mode within 16 mV of vocm
xmcms    cms   pdb   vss   vss   sg13_lv_nmos  w=2u    l=0.13u
xmcmd    vtp   vtp   vdds  vdd   sg13_lv_pmos  w=4.5u  l=3u            $ three top fingers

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

.ends ota2

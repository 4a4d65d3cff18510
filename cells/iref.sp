*------------------------------------------------------------------------------
* iref.sp  -  beta-multiplier current reference and bias divider
*------------------------------------------------------------------------------
.subckt iref vdd vss pd ib1 ib2 vicm vocm

*---- power-down inputs ---------------------------------------------------------
* The core switches, clamps and start-up take pd through about 0.5 MOhm, so the
* core branches open over a few ns at release. Opened in 0.3 ns they lifted vp
* 29 mV over vdd. The output switches take pd at once through their own
* inverter and close while vn is still clamped; closing after the clamp let go,
* they pushed vn 10 mV below vss.
xrpd    pd    pds   vss         rhigh         w=0.5u   l=20u    b=7       $ about 0.5 MOhm, with the switch gates a few ns
xmpdp   pdb   pds   vdd   vdd   sg13_lv_pmos  w=0.3u   l=0.13u
xmpdn   pdb   pds   vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmpfp   pdf   pd    vdd   vdd   sg13_lv_pmos  w=0.3u   l=0.13u            $ minimum, two switch gates
xmpfn   pdf   pd    vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u

*---- beta multiplier -----------------------------------------------------------
* Weak-inversion core: I = n UT ln(K) / R, K = 4, about 2 uA a branch.
xmswa   sa    pds   vdd   vdd   sg13_lv_pmos  w=2u     l=0.13u            $ series pd switch
xmpa    vp    vp    sa    vdd   sg13_lv_pmos  w=2u     l=2u               $ long L for mirror match
xmnb    vp    vn    vr    vss   sg13_lv_nmos  w=16u    l=2u    ng=4       $ K = 4
xrcore  vr    vss   vss         rppd          w=0.5u   l=8u    b=10       $ sets the core current

xmswb   sb    pds   vdd   vdd   sg13_lv_pmos  w=2u     l=0.13u            $ series pd switch
xmpb    vn    vp    sb    vdd   sg13_lv_pmos  w=2u     l=2u
xmna    vn    vn    vss   vss   sg13_lv_nmos  w=4u     l=2u

*---- start-up ------------------------------------------------------------------
* The weak pull-up lifts kick while the core is dead. Once vn rises, xmsu2 pulls
* kick to ground and xmsu3 turns off. In power-down xmsu4 holds kick low against
* the pull-up, which costs its 50 nA. The pull-up's gate is tied to vss rather
* than to pd: a gate on pd coupled the falling pd edge into kick and took it
* 0.28 V below vss at release.
xmsu1   kick  vss   vdd   vdd   sg13_lv_pmos  w=0.15u  l=10u              $ about 50 nA pull-up, gate static
xmsu2   kick  vn    vss   vss   sg13_lv_nmos  w=2u     l=0.5u             $ outweighs xmsu1 once running
xmsu3   vp    kick  vn    vss   sg13_lv_nmos  w=0.5u   l=0.5u             $ injects start current
xmsu4   kick  pds   vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u

*---- power-down clamps ---------------------------------------------------------
xmclp   vp    pdb   vdd   vdd   sg13_lv_pmos  w=0.3u   l=0.13u
xmcln   vn    pds   vss   vss   sg13_lv_nmos  w=1u     l=0.13u            $ holds vn as the output switches close

*---- output sinks --------------------------------------------------------------
xmout1  ib1   vn    so1   vss   sg13_lv_nmos  w=16u    l=2u    ng=4       $ four xmna units, about 6 uA at typ
xmso1   so1   pdf   vss   vss   sg13_lv_nmos  w=2u     l=0.13u            $ series pd switch
xmout2  ib2   vn    so2   vss   sg13_lv_nmos  w=16u    l=2u    ng=4
xmso2   so2   pdf   vss   vss   sg13_lv_nmos  w=2u     l=0.13u

*---- common-mode divider -------------------------------------------------------
* Stays alive in power-down, so vicm and vocm never have to recover at wake-up.
* Taps at 0.25 and 0.53 of vdd, below 0.5 uA at the fast corner.
xrtop   vdd   vocm  vss         rhigh         w=0.5u   l=39.5u  b=14      $ 0.47 of the string
xrmid   vocm  vicm  vss         rhigh         w=0.5u   l=39.5u  b=8       $ 0.28
xrbot   vicm  vss   vss         rhigh         w=0.5u   l=35u    b=8       $ 0.25
xcicm   vicm  vss               cap_cmim      w=72u    l=72u              $ 8 pF, the top plates of both integrators dump into it at each p1
xcocm   vocm  vss               cap_cmim      w=36u    l=36u

*---- running divider -----------------------------------------------------------
* A string of the same ratios and about 1/14 of the resistance runs in parallel
* while pd is low, so the charge that the top-plate and CMFB switches pump into
* vicm and vocm each cycle moves them little. Three switches cut it into pieces
* that each hang from one tap in power-down and load neither.
xmrtop  rtop  pds   vdd   vdd   sg13_lv_pmos  w=2u     l=0.13u
xrrtop  rtop  vocm  vss         rhigh         w=0.5u   l=21.7u  b=1       $ 0.47, about 117 kOhm
xrrmia  vocm  rmida vss         rhigh         w=0.5u   l=12.9u  b=0       $ 0.28 in two halves
xmrmid  rmida pdb   rmidb vss   sg13_lv_nmos  w=2u     l=0.13u
xrrmib  rmidb vicm  vss         rhigh         w=0.5u   l=12.9u  b=0
xrrbot  vicm  rbot  vss         rhigh         w=0.5u   l=23.0u  b=0       $ 0.25
xmrbot  rbot  pdb   vss   vss   sg13_lv_nmos  w=2u     l=0.13u

.ends iref

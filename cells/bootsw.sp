*------------------------------------------------------------------------------
* bootsw.sp  -  bootstrapped NMOS sampling switch
*------------------------------------------------------------------------------
.subckt bootsw vdd vss en a b

*---- switch ----------------------------------------------------------------------
xsw     a     gate  b     vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ 10 kOhm with margin at ss, a = vdd

*---- boost capacitor -------------------------------------------------------------
xcb     top   bot               cap_cmim      w=8.9u   l=8.9u          $ one unit, Cb/(Cb + Cpar) near 0.9

*---- charge and boost ------------------------------------------------------------
xchg    vdd   gate  top   top   sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
xon     gate  ctl   top   top   sg13_lv_pmos  w=0.3u   l=0.13u  ng=1   $ weaker than the pull-down stack
xoff    ctl   gate  top   top   sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
xtrack  ctl   gate  bot   vss   sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
xkick   ctl   mid   bot   vss   sg13_lv_nmos  w=0.3u   l=0.13u  ng=1

* The bottom plate follows a through a deliberately weak device, so the full
* boost arrives over more than 10 ns and b can follow a before the gate is high.
xin     feed  gate  a     vss   sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
xfeed   feed  bot   vss         rhigh         w=0.5u   l=10u    b=7         $ bottom plate rise time above 10 ns

*---- bottom plate reset ----------------------------------------------------------
xbot    bot   reset vss   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1

*---- gate pull-down stack --------------------------------------------------------
xcas    gate  vdd   mid   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
xpd     mid   late vss   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
xhold   mid   late vdd   vdd   sg13_lv_pmos  w=0.3u   l=0.13u  ng=1

*---- enable inverters ------------------------------------------------------------
xrstp   reset en    vdd   vdd   sg13_lv_pmos  w=0.15u  l=0.5u   ng=1
xrstn   reset en    rret  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
xrstr   rret  vdd   vss   vss   sg13_lv_nmos  w=0.15u  l=6u     ng=1

* The stack must release only after the bottom plate is at vss, otherwise the
* cascode sees the whole boosted gate. Its enable therefore rises slowly.
xdlyp   late  en    lsup  vdd   sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
xdlyr   lsup  vss   vdd   vdd   sg13_lv_pmos  w=0.15u  l=5u     ng=1
xdlyn   late en    vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u  ng=1

*---- wire estimate ---------------------------------------------------------------
cwtop   top   0    3f
cwbot   bot   0    3f
cwgate  gate  0    2f
cwctl   ctl   0    1f
cwmid   mid   0    1f
cwrst   reset  0    1f
cwdly   late 0    1f

.ends bootsw

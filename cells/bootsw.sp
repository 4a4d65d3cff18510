*------------------------------------------------------------------------------
* bootsw.sp  -  bootstrapped NMOS sampling switch
*------------------------------------------------------------------------------
.subckt bootsw vdd vss en a b

*---- switch ----------------------------------------------------------------------
xsw     a     gate  b     vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ 10 kOhm with margin at ss, a = vdd

*---- boost capacitor -------------------------------------------------------------
xcb     top   bot               cap_cmim      w=8.9u   l=8.9u          $ one unit, Cb/(Cb + Cpar) near 0.9
xchg    vdd   gate  top   top   sg13_lv_pmos  w=1u     l=0.13u  ng=1
xbot    bot   enb   vss   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1

* A second unit holds the bottom plate. Without it the plate is pulled below
* vss when the gate takes its charge from the boost capacitor at turn-on.
xcbot   bot   vss               cap_cmim      w=8.9u   l=8.9u

*---- bottom plate feed -----------------------------------------------------------
* The plate follows a through about 85 kOhm, so the boost arrives over more than
* 10 ns and b can follow a before the gate is high.
xfeed   a     feed  vss             rhigh         w=0.5u   l=14u    b=1
xin     feed  gate  bot   vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

*---- gate driver -----------------------------------------------------------------
* The gate is pulled down to the bottom plate, not to vss, so no device holds
* more than the capacitor voltage.
xon     gate  ctl   top   top   sg13_lv_pmos  w=1u     l=0.13u  ng=1
xgd     gate  ctl   bot   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1

*---- control node ----------------------------------------------------------------
* xup and xkick are strong, so ctl follows en rather than the loop through
* xtrack. With weaker devices the turn-off solve failed in long transients.
xup     ctl   en    vdd   vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1
xkick   ctl   en    bot   vss   sg13_lv_nmos  w=2u     l=0.13u  ng=1
xtrack  ctl   gate  bot   vss   sg13_lv_nmos  w=0.15u  l=2u     ng=1   $ ctl on the plate above vdd - Vt, loses to xup

*---- enable inverter -------------------------------------------------------------
xenp    enb   en    vdd   vdd   sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
xenn    enb   en    vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u  ng=1

.ends bootsw

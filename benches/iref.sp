iref start-up after a supply ramp
*------------------------------------------------------------------------------
* iref.sp  -  reference start-up time after a supply ramp
*------------------------------------------------------------------------------

*---- supplies and stimulus -----------------------------------------------------
vdd     vdd   0     pwl(0 0 10u 0 12u {vdd})
vpd     pdin  0     0
rpd     pdin  pd    50

* The start-up time counts from the start of the supply ramp at 10 us.

*---- device under test ---------------------------------------------------------
xdut    vdd   0     pd    ib1   ib2   vicm  vocm  iref

*---- loads: the ota bias diodes ------------------------------------------------
xl1     ib1   ib1   vdd   vdd   sg13_lv_pmos  w=4u  l=1u
xl2     ib2   ib2   vdd   vdd   sg13_lv_pmos  w=4u  l=1u

.save @n.xl1.nsg13_lv_pmos[ids] @n.xl2.nsg13_lv_pmos[ids] v(vicm) v(vocm) v(vdd)

.control
tran 20n 100u
let i1 = abs(@n.xl1.nsg13_lv_pmos[ids])
let i2 = abs(@n.xl2.nsg13_lv_pmos[ids])
meas tran i1_final avg i1 from=90u to=100u
meas tran i2_final avg i2 from=90u to=100u
let err1 = abs(i1/i1_final - 1)
let err2 = abs(i2/i2_final - 1)
let err = (err1 + err2 + abs(err1 - err2)) / 2
meas tran t_out when err=0.01 fall=last
let startup_us = (t_out - 10u) * 1e6
let ib_ua = i1_final * 1e6
meas tran vicm_v avg v(vicm) from=90u to=100u
meas tran vocm_v avg v(vocm) from=90u to=100u
meas tran vdd_v avg v(vdd) from=90u to=100u
echo "startup_us = $&startup_us"
echo "ib_ua = $&ib_ua"
let vicm_ratio = vicm_v / vdd_v
let vocm_ratio = vocm_v / vdd_v
echo "vicm_ratio = $&vicm_ratio"
echo "vocm_ratio = $&vocm_ratio"
.endc
.end

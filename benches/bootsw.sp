bootsw testbench: gate rise, turn-off delay, supply power and device stress
*------------------------------------------------------------------------------
* bootsw.sp  -  bootstrapped switch timing, power and stress
*------------------------------------------------------------------------------

*---- supplies ------------------------------------------------------------------
* The switch has its own supply, so its power excludes the enable inverter.
vdd     vdd   0     {vdd}
vdds    vdds  0     {vdd}
vcm     cms   0     0.3
rcm     cms   cm    50

*---- enable and plate clocks ---------------------------------------------------
* en comes from a kit inverter as in the clock generator. The far plate of the
* sampling capacitor is released 2 ns before en falls and tied again 3 ns after,
* so b is held between phases as in bottom-plate sampling.
vclkb   clkb  0     pulse({vdd} 0 100n 2n 2n 478n 1u)
rclk    clkb  clkr  50
xinv    en    clkr  vdd   0     sg13g2_inv_1
vps     pss   0     pulse(0 {vdd} 100n 2n 2n 476n 1u)
rps     pss   ps    50
vph     phs   0     pulse(0 {vdd} 583n 2n 2n 517n 1u)
rph     phs   ph    50

*---- input ---------------------------------------------------------------------
* a swaps between 0.3 and 0.9 V while the switch is open, so every turn-on
* starts from the opposite extreme.
va      as    0     pulse(0.3 0.9 800n 2n 2n 998n 2u)
ra      as    a     50

*---- device under test and load ------------------------------------------------
xdut    vdds  0     en    a     b     bootsw
xcs1    b     cr    cap_cmim  w=8.9u  l=8.9u
xcs2    b     cr    cap_cmim  w=8.9u  l=8.9u
xcs3    b     cr    cap_cmim  w=8.9u  l=8.9u
xcs4    b     cr    cap_cmim  w=8.9u  l=8.9u
xps     cr    ps    cm    0     sg13_lv_nmos  w=1u  l=0.13u
xph     cr    ph    cm    0     sg13_lv_nmos  w=1u  l=0.13u
cwcr    cr    0     5f

*---- measures ------------------------------------------------------------------
* The second on-phase closes with a at 0.9 V and b at 0.3 V. Rise is counted
* from en crossing vdd/2 to the gate reaching 90% of its final value, and the
* turn-off from en falling through vdd/2 to the gate falling below a and b.
.control
tran 0.2n 4u
write stress.raw
meas tran supply find v(vdd) at=1u
let half = supply/2
meas tran ton when v(en)=$&half rise=2
meas tran toff when v(en)=$&half fall=2
let tend = toff - 2e-9
meas tran gate_final find v(xdut.gate) at=$&tend
let gate90 = 0.9*gate_final
meas tran t90 when v(xdut.gate)=$&gate90 rise=1 from=$&ton
let lower = (v(a) lt v(b))*v(a) + (v(a) ge v(b))*v(b)
let over = v(xdut.gate) - lower
meas tran tbelow when over=0 fall=1 from=$&toff
meas tran idd avg i(vdds) from=1.1u to=3.1u
let gate_rise_ns = (t90 - ton)*1e9
let turnoff_ns = (tbelow - toff)*1e9
let power_uw = -idd*supply*1e6
echo "gate_rise_ns = $&gate_rise_ns"
echo "turnoff_ns = $&turnoff_ns"
echo "power_uw = $&power_uw"
.endc

.end

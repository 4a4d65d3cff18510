dsm power at a quarter of full scale
*------------------------------------------------------------------------------
* power.sp  -  power from the supply and both reference inputs
*------------------------------------------------------------------------------
.include benches/modulator.inc

*---- clock and power-down ------------------------------------------------------
vclk    clks  0     pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk    clks  clk   50
vpd     pds   0     pwl(0 {vdd} 1.25u {vdd} 1.252u 0)
rpd     pds   pd    50

.control
tran 5n 41u
let supply = -v(vdd) * i(vdd) - v(vrp) * i(vrp) - v(vrn) * i(vrn)
meas tran power_w avg supply from=21u to=41u
let power_uw = power_w * 1e6
echo "power_uw = $&power_uw"
.endc
.end

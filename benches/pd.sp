dsm power-down current with the clock held low and held high
*------------------------------------------------------------------------------
* pd.sp  -  supply current in power-down, clock held
*------------------------------------------------------------------------------
.include benches/modulator.inc

*---- clock and power-down ------------------------------------------------------
* Three clock cycles, then the clock is held low until 20 us and high after it.
vclk    clks  0     pwl(0 0 0.002u {vdd} 0.5u {vdd} 0.502u 0 1u 0 1.002u {vdd} 1.5u {vdd}
+                       1.502u 0 2u 0 2.002u {vdd} 2.5u {vdd} 2.502u 0 20u 0 20.002u {vdd})
rclk    clks  clk   50
vpd     pd    0     {vdd}

.control
tran 10n 40u
meas tran idd_low avg i(vdd) from=12u to=20u
meas tran idd_high avg i(vdd) from=32u to=40u
let ipd_low = -idd_low * 1e6
let ipd_high = -idd_high * 1e6
echo "ipd_ua = $&ipd_low"
echo "ipd_ua = $&ipd_high"
.endc
.end

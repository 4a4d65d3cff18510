dsm device stress through power-down, wake and full-scale input
*------------------------------------------------------------------------------
* stress.sp  -  terminal voltages of every MOS of dsm
*------------------------------------------------------------------------------
.include benches/modulator.inc

*---- clock and power-down ------------------------------------------------------
* The clock runs through power-down. After the release the input swaps between
* plus and minus full scale every 4 us, so each switch turns on from the
* opposite extreme.
vclk    clks  0     pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk    clks  clk   50
vpd     pds   0     pwl(0 {vdd} 3.25u {vdd} 3.252u 0)
rpd     pds   pd    50
.param xin=1 tswap=11.75u tswapw=3.998u tswapp=8u

.control
tran 10n 28u
write stress.raw
.endc
.end

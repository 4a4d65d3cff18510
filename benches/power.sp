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
tran 10n 41u
let supply = -v(vdd) * i(vdd) - v(vrp) * i(vrp) - v(vrn) * i(vrn)
meas tran power_w avg supply from=21u to=41u
let power_uw = power_w * 1e6
echo "power_uw = $&power_uw"

* Common-mode levels and their ripple
meas tran vicm_mean avg v(xdut.vicm) from=21u to=41u
meas tran vicm_max max v(xdut.vicm) from=21u to=41u
meas tran vicm_min min v(xdut.vicm) from=21u to=41u
meas tran vocm_mean avg v(xdut.vocm) from=21u to=41u
meas tran vocm_max max v(xdut.vocm) from=21u to=41u
meas tran vocm_min min v(xdut.vocm) from=21u to=41u
let vicm_pp_mv = (vicm_max - vicm_min) * 1e3
let vocm_pp_mv = (vocm_max - vocm_min) * 1e3
meas tran vdd_mean avg v(vdd) from=21u to=41u
let vicm_ratio = vicm_mean / vdd_mean
let vocm_ratio = vocm_mean / vdd_mean
echo "vicm_pp_mv = $&vicm_pp_mv"

* vicm as the top plates leave it, 10 ns before each p1 falls. The spread
* above includes a spike of a few ns at each p1 rise, while the two input
* switches of an integrator close at slightly different times.
let sample_lo = 10
let sample_hi = -10
let cycle = 21
while cycle < 41
  let sample_at = cycle * 1e-6 + 0.49e-6
  meas tran vicm_sample find v(xdut.vicm) at=$&sample_at
  if vicm_sample < sample_lo
    let sample_lo = vicm_sample
  end
  if vicm_sample > sample_hi
    let sample_hi = vicm_sample
  end
  let cycle = cycle + 1
end
let vicm_sampled_pp_mv = (sample_hi - sample_lo) * 1e3
echo "vicm_sampled_pp_mv = $&vicm_sampled_pp_mv"
echo "vocm_pp_mv = $&vocm_pp_mv"
echo "vicm_ratio = $&vicm_ratio"
echo "vocm_ratio = $&vocm_ratio"
.endc
.end

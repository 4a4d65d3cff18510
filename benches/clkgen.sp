clkgen testbench: non-overlap gaps, restart after power-down, power-down current
*------------------------------------------------------------------------------
* clkgen.sp  -  clock generator gaps, restart and idle current
*------------------------------------------------------------------------------

*---- supplies ------------------------------------------------------------------
vdd   vdd  0  {vdd}
vss   vss  0  0

*---- clock ---------------------------------------------------------------------
* Thirteen cycles at 1 MHz, then held high from 13 us and low from 15 us.
vclk  clk_src  0  pwl(
+ 0n 0  1n 0  3n {vdd}  501n {vdd}  503n 0  1001n 0
+ 1003n {vdd}  1501n {vdd}  1503n 0  2001n 0  2003n {vdd}  2501n {vdd}
+ 2503n 0  3001n 0  3003n {vdd}  3501n {vdd}  3503n 0  4001n 0
+ 4003n {vdd}  4501n {vdd}  4503n 0  5001n 0  5003n {vdd}  5501n {vdd}
+ 5503n 0  6001n 0  6003n {vdd}  6501n {vdd}  6503n 0  7001n 0
+ 7003n {vdd}  7501n {vdd}  7503n 0  8001n 0  8003n {vdd}  8501n {vdd}
+ 8503n 0  9001n 0  9003n {vdd}  9501n {vdd}  9503n 0  10001n 0
+ 10003n {vdd}  10501n {vdd}  10503n 0  11001n 0  11003n {vdd}  11501n {vdd}
+ 11503n 0  12001n 0  12003n {vdd}  12501n {vdd}  12503n 0  13001n 0
+ 13003n {vdd}  15001n {vdd}  15003n 0  17000n 0 )
rclk  clk_src  clk  50

*---- power-down ----------------------------------------------------------------
* Released once with the clock low (2.7 us) and once with it high (8.3 us).
vpd   pd_src  0  pwl(
+ 0n {vdd}  2699n {vdd}  2701n 0  6199n 0  6201n {vdd}
+ 8299n {vdd}  8301n 0  11699n 0  11701n {vdd}  17000n {vdd} )
rpd   pd_src  pd  50

*---- comparator decision -------------------------------------------------------
* q changes 20 ns after each rise of clk, as the comparator output would. The
* idle current is averaged clear of these edges, whose gate charge flows back
* into vdd.
vq    q_src  0  pulse(0 {vdd} 20n 2n 2n 1u 2u)
rq    q_src  q  50

*---- device under test ---------------------------------------------------------
xdut  vdd vss clk pd q p1 p1b p1d p2 p2b p2d rp rn  clkgen

*---- loads ---------------------------------------------------------------------
* Switch gates and CMFB transmission gates of both integrators and the
* comparator clock on p1 and p2, bootstrapped driver inputs on the others.
cp1   p1   0  150f
cp2   p2   0  150f
cp1b  p1b  0  50f
cp2b  p2b  0  50f
cp1d  p1d  0  30f
cp2d  p2d  0  20f
crp   rp   0  30f
crn   rn   0  30f

*---- analysis ------------------------------------------------------------------
.tran 0.2n 17u

*---- gaps ----------------------------------------------------------------------
* Taken at half supply in one steady cycle after each release.
.meas tran gap_a1 trig v(p1)  val='vdd/2' td=4.2u fall=1 targ v(p2) val='vdd/2' td=4.2u rise=1
.meas tran gap_a2 trig v(p1d) val='vdd/2' td=4.2u fall=1 targ v(p2) val='vdd/2' td=4.2u rise=1
.meas tran gap_a3 trig v(p2)  val='vdd/2' td=4.7u fall=1 targ v(p1) val='vdd/2' td=4.7u rise=1
.meas tran gap_a4 trig v(p2d) val='vdd/2' td=4.7u fall=1 targ v(p1) val='vdd/2' td=4.7u rise=1
.meas tran gap_b1 trig v(p1)  val='vdd/2' td=10.2u fall=1 targ v(p2) val='vdd/2' td=10.2u rise=1
.meas tran gap_b2 trig v(p1d) val='vdd/2' td=10.2u fall=1 targ v(p2) val='vdd/2' td=10.2u rise=1
.meas tran gap_b3 trig v(p2)  val='vdd/2' td=10.7u fall=1 targ v(p1) val='vdd/2' td=10.7u rise=1
.meas tran gap_b4 trig v(p2d) val='vdd/2' td=10.7u fall=1 targ v(p1) val='vdd/2' td=10.7u rise=1
.meas tran gap_min_ns param='1e9*min(min(min(gap_a1, gap_a2), min(gap_a3, gap_a4)), min(min(gap_b1, gap_b2), min(gap_b3, gap_b4)))'
.meas tran p1_to_p1d_ns trig v(p1) val='vdd/2' td=4.2u fall=1 targ v(p1d) val='vdd/2' td=4.2u fall=1
.meas tran p2_to_p2d_ns trig v(p2) val='vdd/2' td=4.7u fall=1 targ v(p2d) val='vdd/2' td=4.7u fall=1

*---- restart -------------------------------------------------------------------
* A release counts a runt when its first p1 or p2 is shorter than 400 ns, or
* when p2 comes first.
.meas tran p1_rise_a when v(p1)='vdd/2' td=2.7u rise=1
.meas tran p1_fall_a when v(p1)='vdd/2' td=2.7u fall=1
.meas tran p2_rise_a when v(p2)='vdd/2' td=2.7u rise=1
.meas tran p2_fall_a when v(p2)='vdd/2' td=2.7u fall=1
.meas tran p1_rise_b when v(p1)='vdd/2' td=8.3u rise=1
.meas tran p1_fall_b when v(p1)='vdd/2' td=8.3u fall=1
.meas tran p2_rise_b when v(p2)='vdd/2' td=8.3u rise=1
.meas tran p2_fall_b when v(p2)='vdd/2' td=8.3u fall=1
.meas tran runts param='(p1_fall_a - p1_rise_a < 400n) + (p2_fall_a - p2_rise_a < 400n) + (p2_rise_a < p1_rise_a)
+ + (p1_fall_b - p1_rise_b < 400n) + (p2_fall_b - p2_rise_b < 400n) + (p2_rise_b < p1_rise_b)'
.meas tran first_p1_a_ns param='1e9*(p1_rise_a - 3u)'
.meas tran first_p1_b_ns param='1e9*(p1_rise_b - 9u)'

*---- power-down levels ---------------------------------------------------------
.meas tran p1_pd_max  max v(p1)  from=6.3u to=8.3u
.meas tran p2_pd_max  max v(p2)  from=6.3u to=8.3u
.meas tran p1d_pd_max max v(p1d) from=6.3u to=8.3u
.meas tran p2d_pd_max max v(p2d) from=6.3u to=8.3u
.meas tran rp_pd_max  max v(rp)  from=6.3u to=8.3u
.meas tran rn_pd_max  max v(rn)  from=6.3u to=8.3u
.meas tran p1b_pd_min min v(p1b) from=6.3u to=8.3u
.meas tran p2b_pd_min min v(p2b) from=6.3u to=8.3u
.meas tran pd_low_max_mv  param='1e3*max(max(max(p1_pd_max, p2_pd_max), max(p1d_pd_max, p2d_pd_max)), max(rp_pd_max, rn_pd_max))'
.meas tran pd_high_min_mv param='1e3*min(p1b_pd_min, p2b_pd_min)'

*---- current -------------------------------------------------------------------
.meas tran idd_clk_high avg i(vdd) from=14.1u to=15u
.meas tran idd_clk_low  avg i(vdd) from=16.1u to=17u
.meas tran idd_run      avg i(vdd) from=4u  to=6u
.meas tran ipd_clk_high_ua param='-1e6*idd_clk_high'
.meas tran ipd_clk_low_ua  param='-1e6*idd_clk_low'
.meas tran ipd_ua          param='max(ipd_clk_high_ua, ipd_clk_low_ua)'
.meas tran power_uw        param='-1e6*idd_run*vdd'

*---- transistor count ----------------------------------------------------------
* Eight inverters of 2, delay pair 2, run latch 5, phase gates 6 and 5, rp
* and rn 3 each.
.meas tran transistors param='8*2 + 2 + 5 + 6 + 5 + 2*3'

.end

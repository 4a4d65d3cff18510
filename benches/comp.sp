comp testbench: decision time and decisions at 1 mV against a fixed pattern
*------------------------------------------------------------------------------
* comp.sp  -  comparator decision time and correctness
*------------------------------------------------------------------------------
.param vcm = {0.53*vdd}

*---- supplies ------------------------------------------------------------------
* The loads have their own supply, so idd is the comparator alone.
vdd   vdd   0  {vdd}
vddl  vddl  0  {vdd}
vss   vss   0  0

*---- clock ---------------------------------------------------------------------
* p1-like: rises 10 ns after each cycle starts and stays high for 480 ns.
vclk  clk_src  0  pulse(0 {vdd} 10n 2n 2n 478n 1u)
rclk  clk_src  clk  50

*---- inputs --------------------------------------------------------------------
* Differential values in mV for the sixteen decisions: 1 -1 1 -1 300 -1 -300
* 1 5 -5 50 -50 1 1 -1 -1, each applied 410 ns before the decision. The 1 mV
* decisions after 300 mV show any memory of the last decision.
vinp  inp_src  0  pwl(
+ 0n {vcm + 0.0005}  600n {vcm + 0.0005}  602n {vcm - 0.0005}  1600n {vcm - 0.0005}
+ 1602n {vcm + 0.0005}  2600n {vcm + 0.0005}  2602n {vcm - 0.0005}  3600n {vcm - 0.0005}
+ 3602n {vcm + 0.15}  4600n {vcm + 0.15}  4602n {vcm - 0.0005}  5600n {vcm - 0.0005}
+ 5602n {vcm - 0.15}  6600n {vcm - 0.15}  6602n {vcm + 0.0005}  7600n {vcm + 0.0005}
+ 7602n {vcm + 0.0025}  8600n {vcm + 0.0025}  8602n {vcm - 0.0025}  9600n {vcm - 0.0025}
+ 9602n {vcm + 0.025}  10600n {vcm + 0.025}  10602n {vcm - 0.025}  11600n {vcm - 0.025}
+ 11602n {vcm + 0.0005}  12600n {vcm + 0.0005}  12602n {vcm + 0.0005}  13600n {vcm + 0.0005}
+ 13602n {vcm - 0.0005}  14600n {vcm - 0.0005}  14602n {vcm - 0.0005}  16000n {vcm - 0.0005} )
vinn  inn_src  0  pwl(
+ 0n {vcm - 0.0005}  600n {vcm - 0.0005}  602n {vcm + 0.0005}  1600n {vcm + 0.0005}
+ 1602n {vcm - 0.0005}  2600n {vcm - 0.0005}  2602n {vcm + 0.0005}  3600n {vcm + 0.0005}
+ 3602n {vcm - 0.15}  4600n {vcm - 0.15}  4602n {vcm + 0.0005}  5600n {vcm + 0.0005}
+ 5602n {vcm + 0.15}  6600n {vcm + 0.15}  6602n {vcm - 0.0005}  7600n {vcm - 0.0005}
+ 7602n {vcm - 0.0025}  8600n {vcm - 0.0025}  8602n {vcm + 0.0025}  9600n {vcm + 0.0025}
+ 9602n {vcm - 0.025}  10600n {vcm - 0.025}  10602n {vcm + 0.025}  11600n {vcm + 0.025}
+ 11602n {vcm - 0.0005}  12600n {vcm - 0.0005}  12602n {vcm - 0.0005}  13600n {vcm - 0.0005}
+ 13602n {vcm + 0.0005}  14600n {vcm + 0.0005}  14602n {vcm + 0.0005}  16000n {vcm + 0.0005} )
rinp  inp_src  inp  50
rinn  inn_src  inn  50

*---- device under test ---------------------------------------------------------
xdut  vdd vss clk inp inn q qb  comp

*---- loads ---------------------------------------------------------------------
* Second integrator output capacitance on the inputs, and on q the clock
* generator's q input (an inverter and a nor2) and the bit-stream inverter.
cinp  inp  0  1p
cinn  inn  0  1p
xbs   bs    q   vddl  vss      sg13g2_inv_1
xqn   qn    q   vddl  vss      sg13g2_inv_1
xrn   rn    p2b q     vddl vss sg13g2_nor2_1
vp2b  p2b   0  0
cwq   q     0  5f

*---- analysis ------------------------------------------------------------------
.tran 0.2n 16u

*---- decision time -------------------------------------------------------------
* Clock rise to q within a tenth of the supply of its new rail, for each 1 mV
* decision that toggles q.
.meas tran res1  trig v(clk) val='vdd/2' td=1u  rise=1 targ v(q) val='0.1*vdd' td=1u  fall=1
.meas tran res2  trig v(clk) val='vdd/2' td=2u  rise=1 targ v(q) val='0.9*vdd' td=2u  rise=1
.meas tran res3  trig v(clk) val='vdd/2' td=3u  rise=1 targ v(q) val='0.1*vdd' td=3u  fall=1
.meas tran res5  trig v(clk) val='vdd/2' td=5u  rise=1 targ v(q) val='0.1*vdd' td=5u  fall=1
.meas tran res7  trig v(clk) val='vdd/2' td=7u  rise=1 targ v(q) val='0.9*vdd' td=7u  rise=1
.meas tran res12 trig v(clk) val='vdd/2' td=12u rise=1 targ v(q) val='0.9*vdd' td=12u rise=1
.meas tran res14 trig v(clk) val='vdd/2' td=14u rise=1 targ v(q) val='0.1*vdd' td=14u fall=1
.meas tran resolve_ns param='1e9*max(max(max(res1, res2), max(res3, res5)), max(max(res7, res12), res14))'
.meas tran res_large trig v(clk) val='vdd/2' td=4u rise=1 targ v(q) val='0.9*vdd' td=4u rise=1
.meas tran resolve_300mv_ns param='1e9*res_large'

*---- decisions -----------------------------------------------------------------
.meas tran q0  find v(q) at=0.4u
.meas tran q1  find v(q) at=1.4u
.meas tran q2  find v(q) at=2.4u
.meas tran q3  find v(q) at=3.4u
.meas tran q4  find v(q) at=4.4u
.meas tran q5  find v(q) at=5.4u
.meas tran q6  find v(q) at=6.4u
.meas tran q7  find v(q) at=7.4u
.meas tran q8  find v(q) at=8.4u
.meas tran q9  find v(q) at=9.4u
.meas tran q10 find v(q) at=10.4u
.meas tran q11 find v(q) at=11.4u
.meas tran q12 find v(q) at=12.4u
.meas tran q13 find v(q) at=13.4u
.meas tran q14 find v(q) at=14.4u
.meas tran q15 find v(q) at=15.4u
.meas tran correct param='(q0 > vdd/2) + (q1 < vdd/2) + (q2 > vdd/2) + (q3 < vdd/2)
+ + (q4 > vdd/2) + (q5 < vdd/2) + (q6 < vdd/2) + (q7 > vdd/2)
+ + (q8 > vdd/2) + (q9 < vdd/2) + (q10 > vdd/2) + (q11 < vdd/2)
+ + (q12 > vdd/2) + (q13 > vdd/2) + (q14 < vdd/2) + (q15 < vdd/2)'

*---- kickback and power --------------------------------------------------------
.meas tran kick_max  max v(inp) from=5u to=5.2u
.meas tran kick_mv   param='1e3*(kick_max - (vcm - 0.0005))'
.meas tran idd_avg   avg i(vdd) from=1u to=15u
.meas tran power_uw  param='-1e6*idd_avg*vdd'
.meas tran transistors param='12 + 2*2 + 8'

.end

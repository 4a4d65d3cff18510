bootsw on-resistance over the input range, for each use
*------------------------------------------------------------------------------
* ron.sp  -  bootstrapped switch resistance from 0 to vdd
*------------------------------------------------------------------------------

*---- parameters -----------------------------------------------------------------
.param fraction = 0
.param level    = {fraction*vdd}
.param itest    = 2u

*---- simulator ---------------------------------------------------------------
* At ss, 0 C and 1.26 V one of the 13 levels stopped with 'timestep too small'
* at the first clock edge, inside the clock buffers. A tighter truncation
* tolerance passes it at a small cost in this short bench.
.option trtol=1

*---- supplies and stimulus -----------------------------------------------------
vdd     vdd   0     {vdd}
vclk    clk   0     pulse(0 {vdd} 100n 2n 2n 478n 1u)
rclk    clk   clkr  50

* The test current steps on once the switch has settled and stops before it
* opens, so b keeps no offset into the next phase.
*---- input switch, Cs of the first integrator ----------------------------------
xbuf1   en1   clkr  vdd   0     sg13g2_buf_1
vin1    src1  0     {level}
rin1    src1  a1    50
xsw1    vdd   0     en1   a1    b1    bootsw
xcs1a   b1    0     cap_cmim  w=8.9u  l=8.9u
xcs1b   b1    0     cap_cmim  w=8.9u  l=8.9u
xcs1c   b1    0     cap_cmim  w=8.9u  l=8.9u
xcs1d   b1    0     cap_cmim  w=8.9u  l=8.9u
itest1  b1    0     pwl(0 0 1320n 0 1322n {itest} 1560n {itest} 1562n 0)

*---- reference switch, Cs of the first integrator ------------------------------
xbuf2   en2   clkr  vdd   0     sg13g2_buf_1
vin2    src2  0     {level}
rin2    src2  a2    50
xsw2    vdd   0     en2   a2    b2    bootsw
xcs2a   b2    0     cap_cmim  w=8.9u  l=8.9u
xcs2b   b2    0     cap_cmim  w=8.9u  l=8.9u
xcs2c   b2    0     cap_cmim  w=8.9u  l=8.9u
xcs2d   b2    0     cap_cmim  w=8.9u  l=8.9u
xsw2i   vdd   0     0     a2    b2    bootsw
itest2  b2    0     pwl(0 0 1320n 0 1322n {itest} 1560n {itest} 1562n 0)

*---- input switch, Cs of the second integrator ---------------------------------
xbuf3   en3   clkr  vdd   0     sg13g2_buf_1
vin3    src3  0     {level}
rin3    src3  a3    50
xsw3    vdd   0     en3   a3    b3    bootsw
xcs3a   b3    0     cap_cmim  w=8.9u  l=8.9u
xcs3b   b3    0     cap_cmim  w=8.9u  l=8.9u
itest3  b3    0     pwl(0 0 1320n 0 1322n {itest} 1560n {itest} 1562n 0)

*---- sweep and measures --------------------------------------------------------
.control
let points = 13
let worst1 = 0
let worst2 = 0
let worst3 = 0
let k = 0
while k < points
  let x = k/(points - 1)
  alterparam fraction = $&x
  reset
  tran 1n 1.6u
  let d1 = v(a1) - v(b1)
  let d2 = v(a2) - v(b2)
  let d3 = v(a3) - v(b3)
  meas tran level1 find v(a1) at=1300n
  meas tran base1 find d1 at=1300n
  meas tran load1 find d1 at=1550n
  meas tran base2 find d2 at=1300n
  meas tran load2 find d2 at=1550n
  meas tran base3 find d3 at=1300n
  meas tran load3 find d3 at=1550n
  let r1 = (load1 - base1)/2e-6/1e3
  let r2 = (load2 - base2)/2e-6/1e3
  let r3 = (load3 - base3)/2e-6/1e3
  echo point $&k $&level1 $&r1 $&r2 $&r3
  if r1 > worst1
    let worst1 = r1
  end
  if r2 > worst2
    let worst2 = r2
  end
  if r3 > worst3
    let worst3 = r3
  end
  let k = k + 1
end
echo ron_max_kohm = $&worst1
echo ron_max_kohm = $&worst2
echo ron_max_kohm = $&worst3
.endc

.end

floor of the device stress measure: kit inverters at the bench's edges
*------------------------------------------------------------------------------
* floor.sp  -  kit inverter stages judged as the switch_stress row judges dsm
*------------------------------------------------------------------------------
* Both stages under xdut are judged. The first takes the modulator benches'
* clock source (50 Ohm, 2 ns edges, 1 MHz) and the second takes the first's
* output, as the clock generator's stages do; each drives a fan-out of four.
* tedge sets the edge of the source.
.param tedge=2n

.subckt stages vdd vss a y z
xfirst  y     a     vdd   vss   sg13g2_inv_1
xsecond z     y     vdd   vss   sg13g2_inv_1
.ends stages

*---- supply and clock ----------------------------------------------------------
vdd     vdd   0     {vdd}
vclk    clks  0     pulse(0 {vdd} 0 {tedge} {tedge} {500n - tedge} 1u)
rclk    clks  a     50

*---- device under test and its loads -------------------------------------------
xdut    vdd   0     a     y     z     stages
xly1    ly1   y     vdd   0     sg13g2_inv_1
xly2    ly2   y     vdd   0     sg13g2_inv_1
xly3    ly3   y     vdd   0     sg13g2_inv_1
xlz1    lz1   z     vdd   0     sg13g2_inv_1
xlz2    lz2   z     vdd   0     sg13g2_inv_1
xlz3    lz3   z     vdd   0     sg13g2_inv_1
xlz4    lz4   z     vdd   0     sg13g2_inv_1

.control
tran 10n 4u
write stress.raw
.endc
.end

dsm CPU time probe over 10 clock cycles
*------------------------------------------------------------------------------
* probe.sp  -  simulator cost of one clock cycle of the whole modulator
*------------------------------------------------------------------------------
* Not behind a locked row. Run at each corner with
*   make probe
* The post script divides the transient analysis time by the cycles simulated.
.include benches/modulator.inc

*---- clock and power-down ------------------------------------------------------
vclk    clks  0     pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk    clks  clk   50
vpd     pds   0     pwl(0 {vdd} 0.25u {vdd} 0.252u 0)
rpd     pds   pd    50

.control
tran 10n 10u
* Clock periods simulated, taken from the last time point.
let probe_cycles = time[length(time) - 1] / 1u
echo "probe_cycles = $&probe_cycles"
rusage trantime tranpoints
.endc
.end

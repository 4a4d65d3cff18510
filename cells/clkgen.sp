*------------------------------------------------------------------------------
* clkgen.sp  -  two-phase non-overlapping clock with power-down
*------------------------------------------------------------------------------
.subckt clkgen vdd vss clk pd q p1 p1b p1d p2 p2b p2d rp rn

*---- delayed clock -------------------------------------------------------------
* The delay resistor is a pair of long MOS with static gates. An rhigh resistor
* here, whose voltage steps away from zero at every clock edge, left ngspice
* with no Newton solution at some edges of whole-modulator runs.
xrdn    clk    vdd    cd     vss    sg13_lv_nmos  w=0.15u  l=0.33u  $ passes the fall
xrdp    clk    vss    cd     vdd    sg13_lv_pmos  w=0.3u   l=0.52u  $ passes the rise
xcdly   cd     vss                  cap_cmim      w=8.9u   l=8.9u   $ one 125 fF unit
xcdn    cdn    cd     vdd    vss                  sg13g2_inv_4
xclkb   clkb   clk    vdd    vss                  sg13g2_inv_1

*---- run latch -----------------------------------------------------------------
* run is set only while clk is high and cd still low, in the 2 ns after each
* rising edge, so the first phase after a release is a whole p1 whatever the
* clock level at the release. The set stack and the keeper NMOS return to pd
* instead of vss, so while pd is high neither can pull runb down and the keeper
* lifts runb as a source follower while xclear pulls run low. No gate then
* stacks pd with clk, whose edges kicked such stack nodes beyond the rails.
xrun    run    runb   vdd    vss                  sg13g2_inv_2
xcrun   run    vss                  cap_cmim      w=8.9u   l=8.9u   $ holds run as p1 and p2 rise
xkeepp  runb   run    vdd    vdd    sg13_lv_pmos  w=0.15u  l=0.5u   $ weak, the set stack overrides it
xkeepn  runb   run    pd     vss    sg13_lv_nmos  w=1u     l=0.13u  $ holds runb against the clk edges
xclear  run    pd     vss    vss    sg13_lv_nmos  w=1u     l=0.13u
xsetc   runb   clk    arm    vss    sg13_lv_nmos  w=0.3u   l=0.3u
xsetd   arm    cdn    pd     vss    sg13_lv_nmos  w=0.3u   l=0.3u  $ falls only while clk is high

*---- phase 1 -------------------------------------------------------------------
* Both phase gates take their supply from run. A stack node can then float only
* near a rail it has just left, never at vdd while the gate above it rises.
xp1u1   p1top  clkb   run    vdd    sg13_lv_pmos  w=3u     l=0.13u
xp1u2   p1     cdn    p1top  vdd    sg13_lv_pmos  w=1.5u   l=0.13u
xp1d1   p1     clkb   vss    vss    sg13_lv_nmos  w=1u     l=0.13u  $ sets the fall at clk low
xp1d2   p1     cdn    vss    vss    sg13_lv_nmos  w=1u     l=0.13u
xp1d3   p1     runb   vss    vss    sg13_lv_nmos  w=1u     l=0.13u
xp1bu   p1b    p1     vdd    vdd    sg13_lv_pmos  w=0.5u   l=0.13u  $ slow p1b edge, less overshoot on p1d
xp1bd   p1b    p1     vss    vss    sg13_lv_nmos  w=0.3u   l=0.13u
xp1du   p1d    p1b    vdd    vdd    sg13_lv_pmos  w=0.5u   l=0.13u  $ weak, 1.5 to 2 ns p1d edges
xp1dd   p1d    p1b    vss    vss    sg13_lv_nmos  w=0.3u   l=0.13u

* Whenever run is low p1top floats: the falling clkb and cdn edges kicked it
* 0.44 V below vss at every cycle of a running clock in power-down, and on the
* extracted layout 91 mV below at the first clock rise after the release,
* before run is set. It is held while runb is high.
xp1hold p1top  runb   vss    vss    sg13_lv_nmos  w=1u     l=0.13u  $ holds p1top within a few mV

*---- phase 2 -------------------------------------------------------------------
xp2u1   p2top  clk    run    vdd    sg13_lv_pmos  w=3u     l=0.13u
xp2u2   p2     cd     p2top  vdd    sg13_lv_pmos  w=1u     l=0.13u
xp2d1   p2     clk    vss    vss    sg13_lv_nmos  w=1.5u   l=0.13u  $ sets the fall at clk high
xp2d2   p2     cd     vss    vss    sg13_lv_nmos  w=1u     l=0.13u  $ holds p2 in the gap after clk falls
xp2d3   p2     runb   vss    vss    sg13_lv_nmos  w=1u     l=0.13u
xp2bu   p2b    p2     vdd    vdd    sg13_lv_pmos  w=0.5u   l=0.13u  $ slow p2b edge, less overshoot on p2d
xp2bd   p2b    p2     vss    vss    sg13_lv_nmos  w=0.3u   l=0.13u
xp2d    p2d    p2b    vdd    vss                  sg13g2_inv_2

*---- reference select ----------------------------------------------------------
* rp and rn are inverters of qn and q supplied from p2d, so they rise with p2d
* and are pulled down by p2b as p2d falls. rp takes its own inverter of q: gated
* by rn, it rose 0.2 V with p2d whenever q was low, because rn lags p2d.
xqn     qn     q      vdd    vss                  sg13g2_inv_1
xrnu    rn     q      p2d    vdd    sg13_lv_pmos  w=0.5u   l=0.13u
xrnd1   rn     q      vss    vss    sg13_lv_nmos  w=0.3u   l=0.13u
xrnd2   rn     p2b    vss    vss    sg13_lv_nmos  w=0.3u   l=0.13u  $ weak, slow rn fall
xrpu    rp     qn     p2d    vdd    sg13_lv_pmos  w=0.5u   l=0.13u
xrpd1   rp     qn     vss    vss    sg13_lv_nmos  w=0.3u   l=0.13u
xrpd2   rp     p2b    vss    vss    sg13_lv_nmos  w=0.3u   l=0.13u  $ weak, slow rp fall

.ends clkgen

*------------------------------------------------------------------------------
* clkgen.sp  -  two-phase non-overlapping clock with power-down
*------------------------------------------------------------------------------
.subckt clkgen vdd vss clk pd q p1 p1b p1d p2 p2b p2d rp rn

*---- restart latches -----------------------------------------------------------
* run1 can only rise while clk is low and run2 only while clk is high, so the
* first phase after pd falls is a whole p1 whatever the clock level at release.
* run1 keeps its own inverter. Closing the loop through clkn instead races clk
* against clkn at every rising edge and clears the latch.
xrun1   run1   run1n  clk    pd   vdd  vss        sg13g2_a21oi_1
xrun1n  run1n  run1   vdd    vss                  sg13g2_inv_1
xclkn   clkn   clk    run1   vdd  vss             sg13g2_nand2_1
xrun2   run2n  run2n  clkn   pd   vdd  vss        sg13g2_a21o_1

*---- non-overlap delay ---------------------------------------------------------
* The delay resistor is a pair of long MOS with static gates. An rhigh resistor
* here, whose voltage steps away from zero at every clock edge, left ngspice
* with no Newton solution at some edges of whole-modulator runs.
xrdn    clkn   vdd    slow   vss                  sg13_lv_nmos  w=0.15u l=0.4u   $ passes the fall
xrdp    clkn   vss    slow   vdd                  sg13_lv_pmos  w=0.3u  l=0.4u   $ passes the rise; with the cap, gaps near 2.5 ns at typ
xcdly   slow   vss                                cap_cmim      w=8.9u  l=8.9u   $ one 125 fF unit
xslowb  slowb  slow   vdd    vss                  sg13g2_inv_1

*---- phase 1 -------------------------------------------------------------------
xp1     p1     clkn   slow   vdd  vss             sg13g2_nor2_2
xp1b    p1b    p1     vdd    vss                  sg13g2_inv_2
xp1d    p1d    p1b    vdd    vss                  sg13g2_inv_2

*---- phase 2 -------------------------------------------------------------------
xp2     p2     clk    slowb  run2n vdd  vss       sg13g2_nor3_2
xp2b    p2b    p2     vdd    vss                  sg13g2_inv_2
xp2d    p2d    p2b    vdd    vss                  sg13g2_inv_2

*---- reference select ----------------------------------------------------------
* rp and rn are gated by p2b, so they switch with p2d, one gate after p2.
xqn     qn     q      vdd    vss                  sg13g2_inv_1
xrp     rp     p2b    qn     vdd  vss             sg13g2_nor2_1
xrn     rn     p2b    q      vdd  vss             sg13g2_nor2_1

*---- wire estimate -------------------------------------------------------------
cw1   clkn   vss  3f
cw2   run1   vss  2f
cw7   run1n  vss  2f
cw3   run2n  vss  2f
cw4   slow   vss  2f
cw5   slowb  vss  2f
cw6   qn     vss  2f

.ends clkgen

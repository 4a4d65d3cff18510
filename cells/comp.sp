*------------------------------------------------------------------------------
* comp.sp  -  StrongARM comparator with set-reset latch
*------------------------------------------------------------------------------
.subckt comp vdd vss clk inp inn q qb

*---- tail and input pair -------------------------------------------------------
xtail  tail  clk   vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ slow enough edges to keep coupling bumps small, resolves in 1.5 ns
xinp   dp    inp   tail  vss   sg13_lv_nmos  w=4u    l=0.5u   ng=2   $ 2 um2 each for a few mV of offset
xinn   dn    inn   tail  vss   sg13_lv_nmos  w=4u    l=0.5u   ng=2

* The capacitors on the pair drains, the latch outputs and q and qb slow the
* reset and the output edges, whose overshoot beyond the rails at the bench's
* 2 ns clock reached 14 to 25 mV in the buffers, the set-reset latch and the
* clock generator's inverter of q. A decision at 1 mV takes 4.3 ns at typ and
* 6.6 ns at slow instead of 1.5 and 2.0 ns, well inside the half cycle.
xcdp   dp    vss   cap_cmim      w=4u    l=4u             $ 25 fF
xcdn   dn    vss   cap_cmim      w=4u    l=4u

*---- cross-coupled latch -------------------------------------------------------
xlnm   outm  outp  dp    vss   sg13_lv_nmos  w=1u    l=0.26u  ng=1   $ longer than minimum for matching
xlnp   outp  outm  dn    vss   sg13_lv_nmos  w=1u    l=0.26u  ng=1
xlpm   outm  outp  vdd   vdd   sg13_lv_pmos  w=1u    l=0.26u  ng=1
xlpp   outp  outm  vdd   vdd   sg13_lv_pmos  w=1u    l=0.26u  ng=1

*---- reset ---------------------------------------------------------------------
* The pair drains are reset as well, so no charge from the last decision is
* left to bias the next one.
xrom   outm  clk   vdd   vdd   sg13_lv_pmos  w=0.3u  l=0.13u  ng=1   $ small, to limit clock feedthrough above vdd
xrop   outp  clk   vdd   vdd   sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
xrdm   dp    clk   vdd   vdd   sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
xrdp   dn    clk   vdd   vdd   sg13_lv_pmos  w=0.3u  l=0.13u  ng=1

* The low output rises fast at reset and couples the high one 60 mV above vdd
* through the latch gates. The equaliser shares that charge between the two.
xeq    outm  clk   outp  vdd   sg13_lv_pmos  w=0.2u  l=0.13u  ng=1
xcom   outm  vss   cap_cmim      w=6u    l=6u             $ 57 fF, clock feedthrough of the reset devices under 10 mV
xcop   outp  vss   cap_cmim      w=6u    l=6u

*---- output buffers ------------------------------------------------------------
* Inverters isolate outm and outp from the latch gates. Driven straight from the
* latch, their input capacitance followed the stored state and gave several mV
* of hysteresis toward the last decision.
xbm    setq  outm  vdd   vss                 sg13g2_inv_1
xbp    setqb outp  vdd   vss                 sg13g2_inv_1

*---- set-reset latch -----------------------------------------------------------
* Written as transistors with no series stack. In a kit NOR or NAND latch the
* node between the series devices floats while the output-side device is off,
* and an edge on the other input lifts it 0.15 to 0.2 V beyond the rail.
* Each set signal pulls one side down and the other up at once. With the pull
* down alone, the low side floated while the keeper flipped and dipped 40 mV
* below vss.
xsq    qb    setq  vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ about twice the keeper PMOS
xsqb   q     setqb vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xuq    vdd   setq  q     vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1   $ follower, lifts the low side to about vdd - vt
xuqb   vdd   setqb qb    vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

*---- keeper --------------------------------------------------------------------
xkpq   q     qb    vdd   vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xknq   q     qb    vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ holds the low side against the reset edge of the set signals
xkpqb  qb    q     vdd   vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xknqb  qb    q     vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xcq    q     vss   cap_cmim      w=6u    l=6u             $ 57 fF, q edges of about 1 ns
xcqb   qb    vss   cap_cmim      w=6u    l=6u

.ends comp

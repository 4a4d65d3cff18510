*------------------------------------------------------------------------------
* comp.sp  -  StrongARM comparator with NAND set-reset latch
*------------------------------------------------------------------------------
.subckt comp vdd vss clk inp inn q qb

*---- tail and input pair -------------------------------------------------------
xtail  tail  clk   vss   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1
xinp   dp    inp   tail  vss   sg13_lv_nmos  w=4u    l=0.5u   ng=2   $ 2 um2 each for a few mV of offset
xinn   dn    inn   tail  vss   sg13_lv_nmos  w=4u    l=0.5u   ng=2

*---- cross-coupled latch -------------------------------------------------------
xlnm   outm  outp  dp    vss   sg13_lv_nmos  w=1u    l=0.26u  ng=1   $ longer than minimum for matching
xlnp   outp  outm  dn    vss   sg13_lv_nmos  w=1u    l=0.26u  ng=1
xlpm   outm  outp  vdd   vdd   sg13_lv_pmos  w=1u    l=0.26u  ng=1
xlpp   outp  outm  vdd   vdd   sg13_lv_pmos  w=1u    l=0.26u  ng=1

*---- reset ---------------------------------------------------------------------
* The pair drains are reset as well, so no charge from the last decision is
* left to bias the next one.
xrom   outm  clk   vdd   vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xrop   outp  clk   vdd   vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xrdm   dp    clk   vdd   vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xrdp   dn    clk   vdd   vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

*---- output buffers ------------------------------------------------------------
* Inverters isolate outm and outp from the latch gates. Driven straight from the
* latch, their input capacitance followed the stored state and gave several mV
* of hysteresis toward the last decision.
xbm    setq  outm  vdd   vss                 sg13g2_inv_1
xbp    setqb outp  vdd   vss                 sg13g2_inv_1

*---- set-reset latch -----------------------------------------------------------
* outm falls when inp is above inn, which sets q. The set inputs go to pin B,
* whose PMOS sits at the output end of the stack: on pin A, a set pulse that
* repeated the last decision lifted the floating stack node 0.2 V above vdd.
* On pin B the node still rises, 0.15 to 0.18 V, when the feedback input rises.
xsq    qb    q     setq  vdd   vss           sg13g2_nor2_1
xsqb   q     qb    setqb vdd   vss           sg13g2_nor2_1

*---- wire estimate -------------------------------------------------------------
cw1   tail  vss  2f
cw2   dp    vss  2f
cw3   dn    vss  2f
cw4   outm  vss  3f
cw5   outp  vss  3f
cw6   setq  vss  2f
cw7   setqb vss  2f
cw8   q     vss  3f
cw9   qb    vss  3f

.ends comp

dsm wake-up from power-down with the clock running
*------------------------------------------------------------------------------
* wake.sp  -  bias settling and ones-density after pd release
*------------------------------------------------------------------------------
.include benches/modulator.inc

*---- clock and power-down ------------------------------------------------------
* pd falls in the middle of a high clock phase, where a runt p1 would start.
* The run ends 105 us after the release: the 100 bits of the density record
* follow the settling of the bias, which is judged at the clock rises, so a
* settling of up to 4.75 us is judged in full, and a later one leaves too few
* bits before the last clock fall at 105.5 us, which fails the bench.
.param trel=1.25u
vclk    clks  0     pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk    clks  clk   50
vpd     pds   0     pwl(0 {vdd} {trel} {vdd} {trel + 2n} 0)
rpd     pds   pd    50

*---- start from a worst power-down state ---------------------------------------
* Sampling plates and CMFB refresh capacitors float in power-down, so they start
* at opposite rails here rather than at a convenient operating point. The
* modulator is simulated from its extracted layout, whose inner nets and devices
* carry their schematic paths joined by underscores.
.ic v(xdut.xint1_cpl)={vdd} v(xdut.xint1_cnl)=0 v(xdut.xint2_cpl)=0 v(xdut.xint2_cnl)={vdd}
+   v(xdut.xint1_xota_rtp)={vdd} v(xdut.xint1_xota_rtn)=0 v(xdut.xint1_xota_rb)={vdd}
+   v(xdut.xint2_xota_rtp)=0 v(xdut.xint2_xota_rtn)={vdd} v(xdut.xint2_xota_rb)=0

.save v(clk) v(pd) v(bs) v(vdd) v(xinp) v(xinn) v(vrp) v(vrn)
.save @n.xdut.xiref_xmout1.nsg13_lv_nmos[ids] @n.xdut.xiref_xmout2.nsg13_lv_nmos[ids]
.save @n.xdut.xint1_xota_xmtail.nsg13_lv_pmos[ids] @n.xdut.xint2_xota_xmtail.nsg13_lv_pmos[ids]
.save @n.xdut.xint1_xota_xmfoldp.nsg13_lv_nmos[ids] @n.xdut.xint1_xota_xmfoldn.nsg13_lv_nmos[ids]
.save @n.xdut.xint2_xota_xmfoldp.nsg13_lv_nmos[ids] @n.xdut.xint2_xota_xmfoldn.nsg13_lv_nmos[ids]
.save @n.xdut.xint1_xota_xmloadp.nsg13_lv_pmos[ids] @n.xdut.xint1_xota_xmloadn.nsg13_lv_pmos[ids]
.save @n.xdut.xint2_xota_xmloadp.nsg13_lv_pmos[ids] @n.xdut.xint2_xota_xmloadn.nsg13_lv_pmos[ids]
.save @n.xdut.xint1_xota_xmtopp.nsg13_lv_pmos[ids] @n.xdut.xint1_xota_xmtopn.nsg13_lv_pmos[ids]
.save @n.xdut.xint2_xota_xmtopp.nsg13_lv_pmos[ids] @n.xdut.xint2_xota_xmtopn.nsg13_lv_pmos[ids]

.control
tran 10n 106.25u
let clk = v(clk)
let pd = v(pd)
let bs = v(bs)
let vdd = v(vdd)
let xinp = v(xinp)
let xinn = v(xinn)
let vrp = v(vrp)
let vrn = v(vrn)
let i_iref1 = @n.xdut.xiref_xmout1.nsg13_lv_nmos[ids]
let i_iref2 = @n.xdut.xiref_xmout2.nsg13_lv_nmos[ids]
let i_tail1 = @n.xdut.xint1_xota_xmtail.nsg13_lv_pmos[ids]
let i_foldp1 = @n.xdut.xint1_xota_xmfoldp.nsg13_lv_nmos[ids]
let i_foldn1 = @n.xdut.xint1_xota_xmfoldn.nsg13_lv_nmos[ids]
let i_loadp1 = @n.xdut.xint1_xota_xmloadp.nsg13_lv_pmos[ids]
let i_loadn1 = @n.xdut.xint1_xota_xmloadn.nsg13_lv_pmos[ids]
let i_topp1 = @n.xdut.xint1_xota_xmtopp.nsg13_lv_pmos[ids]
let i_topn1 = @n.xdut.xint1_xota_xmtopn.nsg13_lv_pmos[ids]
let i_tail2 = @n.xdut.xint2_xota_xmtail.nsg13_lv_pmos[ids]
let i_foldp2 = @n.xdut.xint2_xota_xmfoldp.nsg13_lv_nmos[ids]
let i_foldn2 = @n.xdut.xint2_xota_xmfoldn.nsg13_lv_nmos[ids]
let i_loadp2 = @n.xdut.xint2_xota_xmloadp.nsg13_lv_pmos[ids]
let i_loadn2 = @n.xdut.xint2_xota_xmloadn.nsg13_lv_pmos[ids]
let i_topp2 = @n.xdut.xint2_xota_xmtopp.nsg13_lv_pmos[ids]
let i_topn2 = @n.xdut.xint2_xota_xmtopn.nsg13_lv_pmos[ids]
set wr_singlescale
set wr_vecnames
wrdata wake.dat clk pd bs vdd xinp xinn vrp vrn i_iref1 i_iref2 i_tail1 i_foldp1 i_foldn1 i_loadp1 i_loadn1 i_topp1 i_topn1 i_tail2 i_foldp2 i_foldn2 i_loadp2 i_loadn2 i_topp2 i_topn2
.endc
.end

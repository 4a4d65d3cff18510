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
* at opposite rails here rather than at a convenient operating point.
.ic v(xdut.xint1.cpl)={vdd} v(xdut.xint1.cnl)=0 v(xdut.xint2.cpl)=0 v(xdut.xint2.cnl)={vdd}
+   v(xdut.xint1.xota_rtp)={vdd} v(xdut.xint1.xota_rtn)=0 v(xdut.xint1.xota_rb)={vdd}
+   v(xdut.xint2.xota.rtp)=0 v(xdut.xint2.xota.rtn)={vdd} v(xdut.xint2.xota.rb)=0

.save v(clk) v(pd) v(bs) v(vdd) v(xinp) v(xinn) v(vrp) v(vrn)
.save @n.xdut.xiref.xmout1.nsg13_lv_nmos[ids] @n.xdut.xiref.xmout2.nsg13_lv_nmos[ids]
.save @n.xdut.xint2.xota.xmtail.nsg13_lv_pmos[ids]
.save @n.xdut.xint2.xota.xmfoldp.nsg13_lv_nmos[ids] @n.xdut.xint2.xota.xmfoldn.nsg13_lv_nmos[ids]
.save @n.xdut.xint2.xota.xmloadp.nsg13_lv_pmos[ids] @n.xdut.xint2.xota.xmloadn.nsg13_lv_pmos[ids]
.save @n.xdut.xint2.xota.xmtopp.nsg13_lv_pmos[ids] @n.xdut.xint2.xota.xmtopn.nsg13_lv_pmos[ids]

* The first integrator is simulated from its extracted layout, whose devices
* have no schematic names, so its branches are followed by the voltages that
* set them: the mirror gates ib1, vbn and vtp and the switched source vdds. Each
* is weighed by gm/Id of the same device in the second integrator's opamp,
* which has the same sizes and bias. Inner nets of the extracted integ1 take
* the extracted names (xota_vbn for xota.vbn).
.save v(xdut.ib1) v(xdut.xint1.xota_vdds) v(xdut.xint1.xota_vbn) v(xdut.xint1.xota_vtp)
.save @n.xdut.xint2.xota.xmtail.nsg13_lv_pmos[gm] @n.xdut.xint2.xota.xmfoldp.nsg13_lv_nmos[gm]
.save @n.xdut.xint2.xota.xmtopp.nsg13_lv_pmos[gm]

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
let i_iref1 = @n.xdut.xiref.xmout1.nsg13_lv_nmos[ids]
let i_iref2 = @n.xdut.xiref.xmout2.nsg13_lv_nmos[ids]
let v_ib1 = v(xdut.ib1) - v(vdd)
let v_vdds1 = v(xdut.xint1.xota_vdds) - v(vdd)
let v_vbn1 = v(xdut.xint1.xota_vbn)
let v_vtp1 = v(xdut.xint1.xota_vtp) - v(vdd)
let k_ib1 = abs(@n.xdut.xint2.xota.xmtail.nsg13_lv_pmos[gm] / @n.xdut.xint2.xota.xmtail.nsg13_lv_pmos[ids])
let k_vdds1 = k_ib1
let k_vbn1 = abs(@n.xdut.xint2.xota.xmfoldp.nsg13_lv_nmos[gm] / @n.xdut.xint2.xota.xmfoldp.nsg13_lv_nmos[ids])
let k_vtp1 = abs(@n.xdut.xint2.xota.xmtopp.nsg13_lv_pmos[gm] / @n.xdut.xint2.xota.xmtopp.nsg13_lv_pmos[ids])
let i_tail2 = @n.xdut.xint2.xota.xmtail.nsg13_lv_pmos[ids]
let i_foldp2 = @n.xdut.xint2.xota.xmfoldp.nsg13_lv_nmos[ids]
let i_foldn2 = @n.xdut.xint2.xota.xmfoldn.nsg13_lv_nmos[ids]
let i_loadp2 = @n.xdut.xint2.xota.xmloadp.nsg13_lv_pmos[ids]
let i_loadn2 = @n.xdut.xint2.xota.xmloadn.nsg13_lv_pmos[ids]
let i_topp2 = @n.xdut.xint2.xota.xmtopp.nsg13_lv_pmos[ids]
let i_topn2 = @n.xdut.xint2.xota.xmtopn.nsg13_lv_pmos[ids]
set wr_singlescale
set wr_vecnames
wrdata wake.dat clk pd bs vdd xinp xinn vrp vrn i_iref1 i_iref2 v_ib1 v_vdds1 v_vbn1 v_vtp1 k_ib1 k_vdds1 k_vbn1 k_vtp1 i_tail2 i_foldp2 i_foldn2 i_loadp2 i_loadn2 i_topp2 i_topn2
.endc
.end

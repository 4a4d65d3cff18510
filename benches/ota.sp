Open-loop DC gain of ota and ota2 at the loads of their integrators
*------------------------------------------------------------------------------
* ota.sp  -  opamp open-loop differential DC gain
*------------------------------------------------------------------------------
* The first instance, ota, carries the first-integrator load with p2 high, the
* second, ota2, the second-integrator load with p1 high. The gain is read at
* 1 Hz, well below the dominant pole, with the DC servos behind large inductors
* and the test signal coupled in through a large capacitor.

*---- comparator input device ------------------------------------------------------
.subckt comparator vss out
xmin     drain out  tail  vss   sg13_lv_nmos  w=2u  l=0.5u
vdrain   drain vss  0.6
vtail    tail  vss  0.15
cwout    out   vss  10f
.ends comparator

*---- each opamp under test with servos ------------------------------------------------
.subckt bench vdd vss vicm vocm ib outp outn p1 p1b p2 p2b
xdut     vdd vss vss ib inp inn outp outn vocm p1 p1b p2 p2b  ota

* The differential servo nulls the output offset. The common-mode one stands for
* the settled charge of the CMFB capacitors, which have no DC path of their own.
esp      servop  vicm  vol='-0.5*(v(outp)-v(outn))'
esn      servon  vicm  vol='0.5*(v(outp)-v(outn))'
lsp      servop  inp   1e9
lsn      servon  inn   1e9
ecm      servoc  vss   vol='max(0.1, min(0.8, 0.5*(v(outp)+v(outn)) - v(vocm) + v(xdut.vbn)))'
lcm      servoc  xdut.ctrl  1e9

ctestp   test    inp   1
ctestn   testn   inn   1
vtestp   test    vss   dc 0 ac 0.5
vtestn   testn   vss   dc 0 ac -0.5
.ends bench

.subckt bench2 vdd vss vicm vocm ib outp outn p1 p1b p2 p2b
xdut     vdd vss vss ib inp inn outp outn vocm p1 p1b p2 p2b  ota2

esp      servop  vicm  vol='-0.5*(v(outp)-v(outn))'
esn      servon  vicm  vol='0.5*(v(outp)-v(outn))'
lsp      servop  inp   1e9
lsn      servon  inn   1e9
ecm      servoc  vss   vol='max(0.1, min(0.8, 0.5*(v(outp)+v(outn)) - v(vocm) + v(xdut.vbn)))'
lcm      servoc  xdut.ctrl  1e9

ctestp   test    inp   1
ctestn   testn   inn   1
vtestp   test    vss   dc 0 ac 0.5
vtestn   testn   vss   dc 0 ac -0.5
.ends bench2

*---- supplies and bias ----------------------------------------------------------------
vdd      vdd   0  {vdd}
vocm     vocm  0  {0.53*vdd}
vicm     vicm  0  {0.25*vdd}
vhi      hi    0  {vdd}
xref     vdd   0  0  ibfirst  ibsecond  refcm  refocm  iref

*---- first integrator, p2 high ---------------------------------------------------------
xfirst   vdd 0 vicm vocm ibfirst   o1p o1n  0  hi hi 0   bench
xload1p  o1p   0  cap_cmim  w=27u     l=27u                  $ 1.1 pF
xload1n  o1n   0  cap_cmim  w=27u     l=27u

*---- second integrator, p1 high --------------------------------------------------------
xsecond  vdd 0 vicm vocm ibsecond  o2p o2n  hi 0  0  hi  bench2
xload2p  o2p   0  cap_cmim  w=15.1u   l=15.1u                $ Ci2 in series with Cs2 and Cp
xload2n  o2n   0  cap_cmim  w=15.1u   l=15.1u
xcomp2p  0  o2p  comparator
xcomp2n  0  o2n  comparator

*---- measures ---------------------------------------------------------------------------
.control
ac dec 5 0.1 10
let ib_first_ua = 1e6*abs(@n.xref.xmout1.nsg13_lv_nmos[ids])
let ib_second_ua = 1e6*abs(@n.xref.xmout2.nsg13_lv_nmos[ids])
echo "ib_first_ua = $&ib_first_ua"
echo "ib_second_ua = $&ib_second_ua"
let first = v(o1p) - v(o1n)
let second = v(o2p) - v(o2n)
meas ac gain_first find vdb(first) at=1
meas ac gain_second find vdb(second) at=1
echo "gain_db = $&gain_first"
echo "gain_db = $&gain_second"
.endc

.end

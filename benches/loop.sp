Loop-gain phase margin of both integrators, differential and common mode
*------------------------------------------------------------------------------
* loop.sp  -  opamp loop phase margin, both integrators and phases
*------------------------------------------------------------------------------
* Each integrator phase is a separate ota instance with its switches held static.
* The differential loop is broken at the ota outputs by Middlebrook's double
* injection (run 1 voltage, run 2 current). The CMFB loop lies wholly inside the
* cell, so its loop gain comes from Blackman's formula at the control node:
* T = Z(dead)/Z(alive) - 1, where the dead run shorts the CMFB mirror node vtp
* for AC. Symmetry keeps the two modes apart, so both share the same two runs.

*---- network of one side ------------------------------------------------------
* vg is the virtual ground, feedback the far end of Ci. The bottom plate of Cs
* sits behind a bootstrapped switch, modelled by its on-resistance.
.subckt side vdd vss vicm vref vg feedback sample hold  wci=31.6u wcs=18.2u
xci      feedback vg     cap_cmim      w={wci}  l={wci}
xmreset  feedback vss vg  vss   sg13_lv_nmos  w=1u   l=0.13u
xmsum    vg    sample  top   vss  sg13_lv_nmos  w=1u   l=0.13u
xmvicm   top   hold    vicm  vss  sg13_lv_nmos  w=1u   l=0.13u
xcs      top   bottom  cap_cmim      w={wcs}  l={wcs}
rboot    bottom  vref  3k
cwvg     vg    vss  5f
cwtop    top   vss  3f
.ends side

*---- next-stage loads --------------------------------------------------------------
* Sampling capacitor of the second integrator behind its bootstrapped switch
.subckt nextcs vss vicm out
rboot    out   mid   3k
xcs      mid   vicm  cap_cmim      w=12.85u  l=12.85u
.ends nextcs

* Input device of the StrongARM comparator
.subckt comparator vss out
xmin     drain out  tail  vss   sg13_lv_nmos  w=2u  l=0.5u
vdrain   drain vss  0.6
vtail    tail  vss  0.15
cwout    out   vss  10f
.ends comparator

*---- one integrator phase ------------------------------------------------------------
* sample and hold are the gate levels of the Cs switches (p2 and p1). phase holds
* the first integrator's ota, phase2 the second's ota2, with the same network.
.subckt phase vdd vss ib vicm vocm vref outp outn bop bon p1 p1b p2 p2b
+ wci=31.6u wcs=18.2u wload=15.76u
xdut     vdd vss vss ib inp inn outp outn vocm p1 p1b p2 p2b  ota
xsidep   vdd vss vicm vref inp bon p2 p1  side  wci={wci} wcs={wcs}
xsiden   vdd vss vicm vref inn bop p2 p1  side  wci={wci} wcs={wcs}
xloadp   bop   vss   cap_cmim  w={wload}  l={wload}
xloadn   bon   vss   cap_cmim  w={wload}  l={wload}

* DC servos behind large inductors, open at the measured frequencies. The
* differential one nulls the output offset, the common-mode one stands for the
* settled charge of the CMFB capacitors.
esp      servop  vicm  vol='-0.5*(v(bop)-v(bon))'
esn      servon  vicm  vol='0.5*(v(bop)-v(bon))'
lsp      servop  inp   1e9
lsn      servon  inn   1e9
ecm      servoc  vss   vol='max(0.1, min(0.8, 0.5*(v(outp)+v(outn)) - v(vocm) + v(xdut.vbn)))'
lcm      servoc  xdut.ctrl  1e9
.ends phase

.subckt phase2 vdd vss ib vicm vocm vref outp outn bop bon p1 p1b p2 p2b
+ wci=31.6u wcs=18.2u wload=15.76u
xdut     vdd vss vss ib inp inn outp outn vocm p1 p1b p2 p2b  ota2
xsidep   vdd vss vicm vref inp bon p2 p1  side  wci={wci} wcs={wcs}
xsiden   vdd vss vicm vref inn bop p2 p1  side  wci={wci} wcs={wcs}
xloadp   bop   vss   cap_cmim  w={wload}  l={wload}
xloadn   bon   vss   cap_cmim  w={wload}  l={wload}

esp      servop  vicm  vol='-0.5*(v(bop)-v(bon))'
esn      servon  vicm  vol='0.5*(v(bop)-v(bon))'
lsp      servop  inp   1e9
lsn      servon  inn   1e9
ecm      servoc  vss   vol='max(0.1, min(0.8, 0.5*(v(outp)+v(outn)) - v(vocm) + v(xdut.vbn)))'
lcm      servoc  xdut.ctrl  1e9
.ends phase2

*---- supplies and bias -----------------------------------------------------------
.param vz=1 iz=0 icm=0 cdead=1e-18
vdd      vdd   0  {vdd}
vocm     vocm  0  {0.53*vdd}
vicm     vicm  0  {0.25*vdd}
vrefp    vrefp 0  {vrefp}
vhi      hi    0  {vdd}

* Two references, as the modulator's one feeds one ota and one ota2: the first
* biases both phases of the first opamp, the second both of ota2.
xrefa    vdd   0  0  iba  ibb  icma  ocma  iref
xrefc    vdd   0  0  ibc  ibd  icmc  ocmc  iref

*---- integrator phases -------------------------------------------------------------
* a: first integrator, p2      b: first integrator, p1
* c: second integrator, p2     d: second integrator, p1
xa  vdd 0 iba vicm vocm vrefp oap oan nap nan  0  hi hi 0   phase  wci=31.6u  wcs=18.2u   wload=15.76u
xb  vdd 0 ibb vicm vocm vrefp obp obn nbp nbn  hi 0  0  hi  phase  wci=31.6u  wcs=18.2u   wload=15.76u
xc  vdd 0 ibc vicm vocm vrefp ocp ocn ncp ncn  0  hi hi 0   phase2 wci=25.77u wcs=12.85u  wload=1u
xd  vdd 0 ibd vicm vocm vrefp odp odn ndp ndn  hi 0  0  hi  phase2 wci=25.77u wcs=12.85u  wload=1u

xnextp   0 vicm nbp  nextcs
xnextn   0 vicm nbn  nextcs
xcompcp  0 ncp  comparator
xcompcn  0 ncn  comparator
xcompdp  0 ndp  comparator
xcompdn  0 ndn  comparator

*---- injection -----------------------------------------------------------------------
vinjap   bap  oap  dc 0 ac {vz/2}
vinjan   ban  oan  dc 0 ac {-vz/2}
vinjbp   bbp  obp  dc 0 ac {vz/2}
vinjbn   bbn  obn  dc 0 ac {-vz/2}
vinjcp   bcp  ocp  dc 0 ac {vz/2}
vinjcn   bcn  ocn  dc 0 ac {-vz/2}
vinjdp   bdp  odp  dc 0 ac {vz/2}
vinjdn   bdn  odn  dc 0 ac {-vz/2}
iinjap   0  bap  dc 0 ac {iz/2}
iinjan   0  ban  dc 0 ac {-iz/2}
iinjbp   0  bbp  dc 0 ac {iz/2}
iinjbn   0  bbn  dc 0 ac {-iz/2}
iinjcp   0  bcp  dc 0 ac {iz/2}
iinjcn   0  bcn  dc 0 ac {-iz/2}
iinjdp   0  bdp  dc 0 ac {iz/2}
iinjdn   0  bdn  dc 0 ac {-iz/2}

vsensap   bap  nap  0
vsensan   ban  nan  0
vsensbp   bbp  nbp  0
vsensbn   bbn  nbn  0
vsenscp   bcp  ncp  0
vsenscn   bcn  ncn  0
vsensdp   bdp  ndp  0
vsensdn   bdn  ndn  0

icma     0  xa.xdut.ctrl  dc 0 ac {icm}
icmb     0  xb.xdut.ctrl  dc 0 ac {icm}
icmc     0  xc.xdut.ctrl  dc 0 ac {icm}
icmd     0  xd.xdut.ctrl  dc 0 ac {icm}
cdeada   xa.xdut.vtp  vdd  {cdead}
cdeadb   xb.xdut.vtp  vdd  {cdead}
cdeadc   xc.xdut.vtp  vdd  {cdead}
cdeadd   xd.xdut.vtp  vdd  {cdead}

*---- measures ------------------------------------------------------------------------
.control
ac dec 40 1e4 1e9
set voltage = $curplot

alterparam vz=0
alterparam iz=1
reset
ac dec 40 1e4 1e9
set current = $curplot

alterparam iz=0
alterparam icm=1
reset
ac dec 40 1e4 1e9
set alive = $curplot

alterparam cdead=1u
reset
ac dec 40 1e4 1e9
set dead = $curplot

foreach k a b c d
  let tv = -({$voltage}.v(o{$k}p)-{$voltage}.v(o{$k}n))/({$voltage}.v(b{$k}p)-{$voltage}.v(b{$k}n))
  let ti = ({$current}.i(vinj{$k}p) - {$current}.i(vinj{$k}n))/({$current}.i(vsens{$k}p) - {$current}.i(vsens{$k}n))
  let t_dm_{$k} = (tv*ti - 1)/(tv + ti + 2)
  let t_cm_{$k} = {$dead}.v(x{$k}.xdut.ctrl)/{$alive}.v(x{$k}.xdut.ctrl) - 1
  let mag_dm = db(t_dm_{$k})
  let phase_dm = cph(t_dm_{$k})*180/pi
  let mag_cm = db(t_cm_{$k})
  let phase_cm = cph(t_cm_{$k})*180/pi
  let differential = 1
  foreach mode dm cm
    unlet margin
    let mag = mag_{$mode}
    let phase = phase_{$mode}
    let index = 1
    while index < length(mag)
      if mag[index-1] > 0 & mag[index] <= 0
        let step = mag[index-1]/(mag[index-1] - mag[index])
        let margin = 180 + phase[index-1] + step*(phase[index] - phase[index-1])
        break
      end
      let index = index + 1
    end
    if differential
      echo "pm_deg = $&margin"
    else
      echo "cm_pm_deg = $&margin"
    end
    let differential = 0
  end
end
.endc

.end

*------------------------------------------------------------------------------
* modulator.inc  -  supply, reference, input and load of dsm
*------------------------------------------------------------------------------
.include cells/dsm.sp

.param xin=0.25
.param tswap=1 tswapw=1 tswapp=2
.param vcm={(vrefp + vrefn) / 2}
.param vhalf={xin * (vrefp - vrefn) / 2}

*---- supply and reference ------------------------------------------------------
vdd     vdd   0     {vdd}
vrp     vrp   0     {vrefp}
rrp     vrp   vrefp 50
vrn     vrn   0     {vrefn}
rrn     vrn   vrefn 50

*---- input ---------------------------------------------------------------------
* A DC input unless a deck sets tswap, the first time the input changes sign.
vinp    xinp  0     pulse({vcm + vhalf} {vcm - vhalf} {tswap} 2n 2n {tswapw} {tswapp})
rinp    xinp  inp   50
vinn    xinn  0     pulse({vcm - vhalf} {vcm + vhalf} {tswap} 2n 2n {tswapw} {tswapp})
rinn    xinn  inn   50

*---- device under test ---------------------------------------------------------
xdut    vdd   0     inp   inn   vrefp vrefn clk   pd    bs    dsm
xload   bsl   bs    vdd   0     sg13g2_inv_1

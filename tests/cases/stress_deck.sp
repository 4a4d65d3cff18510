stress test deck
*------------------------------------------------------------------------------
* stress_deck.sp  -  two switches under xdut for the stress script tests
*------------------------------------------------------------------------------
.subckt pair vdd vss a b g
xm1     a     g     b     vss   sg13_lv_nmos  w=1u  l=0.13u
+       ng=1
xm2     b     g     vss   vss   sg13_lv_nmos  w=1u  l=0.13u  $ second device
.ends pair
.subckt top vdd vss a b g h
xp      vdd   vss   a     b     g     pair
xq      vdd   vss   b     a     h     pair
.ends top
xdut    vdd   0     na    nb    ng    nh    top
xload   nx    nb    vdd   0     sg13_lv_pmos  w=1u  l=0.13u
.control
tran 1n 1u
.endc
.end

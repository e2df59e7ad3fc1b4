seeds case: blocks at the top level of a deck

vsup sup 0 dc 1
xbias sup 0 pg pc ng vr ennor_bias
cw ng 0 1f

.control
xnot 1 2 3 sg13_lv_nmos
.endc
.end

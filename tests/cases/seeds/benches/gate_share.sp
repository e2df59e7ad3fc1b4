seeds case: every block of the top level in a deck

vsup sup 0 dc 1
rsup sup vcc 1k
xbias vcc 0 pg pc ng ennor_bias
xa vcc 0 ng out leaf
cload out 0 1p

.control
xnot 1 2 3 sg13_lv_nmos
.endc
.end

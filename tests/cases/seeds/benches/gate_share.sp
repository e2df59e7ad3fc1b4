seeds case: a deck that takes the blocks of the top level from its include

vsup sup 0 dc 1
rsup sup vcc 1k
cload out 0 1p

.control
xnot 1 2 3 sg13_lv_nmos
.endc
.end

ENNOR start-up from the dead state with the supply steady

.include cells/ennor.spice

vsup sup 0 dc {vdd}
rsup sup vcc 1k
xdut vcc 0 out ennor

* load: 2 pF and one comparator input gate
cload out 0 2p
xcmp 0 out 0 0 sg13_lv_nmos w=2u l=1u

* dead state
* the operating point holds the lines off with the supply already up, and the transient
* starts from it without uic, so the start-up sees no supply edge
.ic v(xdut.pg)={vdd} v(xdut.pc)={vdd} v(xdut.ng)=0 v(xdut.xstart.su)=0

.control
save out vcc vsup#branch
tran 2u 10m
let vref = v(out)
let idd = -i(vsup)
let vdd = v(vcc)
set wr_singlescale
set wr_vecnames
wrdata dead_start.dat vref idd vdd
.endc
.end

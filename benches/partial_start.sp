ENNOR start-up from a held, partly alive state with the supply steady

.include cells/ennor.spice

.param ng_level=0.1

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vcc 1k
xdut vcc 0 out alive fast slope0 slope1 slope2 slope3 curv0 curv1 curv2 ennor
.include benches/normal_mode.inc

* load: 2 pF and one comparator input gate
cload out 0 2p
xcmp 0 out 0 0 sg13_lv_nmos w=2u l=1u

* partly alive state
* the dead-state hold of dead_start with NG at ng_level instead of VSS: PG, PC and VREF
* at their rails, NG at its level and the start-up node at VSS, each through 1 kohm of
* its own, until 3 ms, then let go over 10 us with the supply steady
vlevel level 0 {ng_level}
vhold hold 0 pwl(0 1 3m 1 3.01m 0)
bpg vcc xdut.pg i = v(vcc, xdut.pg) * v(hold) * 1m
bpc vcc xdut.pc i = v(vcc, xdut.pc) * v(hold) * 1m
bng xdut.ng level i = v(xdut.ng, level) * v(hold) * 1m
bsu xdut.xstart.su 0 i = v(xdut.xstart.su) * v(hold) * 1m
bout out 0 i = v(out) * v(hold) * 1m

.control
save out vcc vsup#branch hold level xdut.ng alive
tran 2u 10m uic
let vref = v(out)
let idd = -i(vsup)
let vdd = v(vcc)
let hold = v(hold)
let ng = v(xdut.ng)
let level = v(level)
let alive = v(alive)
set wr_singlescale
set wr_vecnames
wrdata partial_start.dat vref idd vdd hold ng level alive
.endc
.end

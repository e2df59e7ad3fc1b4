ENNOR start-up from a held dead state with the supply steady

.include cells/ennor.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vcc 1k
xdut vcc 0 out alive fast slope0 slope1 slope2 slope3 curv0 curv1 curv2 ennor
.include benches/normal_mode.inc

* load: 2 pF and one comparator input gate
cload out 0 2p
xcmp 0 out 0 0 sg13_lv_nmos w=2u l=1u

* dead state
* each line is held through 1 kohm of its own through the supply ramp and 3 ms beyond,
* then let go over 10 us with the supply steady. an .ic would not hold, because a failed
* operating point falls back to a transient one that drops it
vhold hold 0 pwl(0 1 3m 1 3.01m 0)
bpg vcc xdut.pg i = v(vcc, xdut.pg) * v(hold) * 1m
bpc vcc xdut.pc i = v(vcc, xdut.pc) * v(hold) * 1m
bng xdut.ng 0 i = v(xdut.ng) * v(hold) * 1m
bsu xdut.xstart.su 0 i = v(xdut.xstart.su) * v(hold) * 1m
* VREF too, because at sf, 1.32 V and 70 C the leakage of the output stage alone lifts
* it above the dead level while the bias is held
bout out 0 i = v(out) * v(hold) * 1m

.control
save out vcc vsup#branch hold xdut.ng
tran 2u 10m uic
let vref = v(out)
let idd = -i(vsup)
let vdd = v(vcc)
let hold = v(hold)
let ng = v(xdut.ng)
set wr_singlescale
set wr_vecnames
wrdata dead_start.dat vref idd vdd hold ng
.endc
.end

ENNOR restart with the supply steady after the bias is forced to collapse

.include cells/ennor.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vcc 1k
xdut vcc 0 out alive fast slope0 slope1 slope2 slope3 curv0 curv1 curv2 ennor
.include benches/normal_mode.inc

* load: 2 pF and one comparator input gate
cload out 0 2p
xcmp 0 out 0 0 sg13_lv_nmos w=2u l=1u

* collapse: NG is shorted to VSS from 2 ms to 2.1 ms, long enough for the loop to
* die, short against the time the pull-up needs to charge the start-up node
vclamp clamp 0 pwl(0 0 2m 0 2.001m 1 2.1m 1 2.101m 0)
sclamp xdut.ng 0 clamp 0 short
.model short sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
save out clamp vsup#branch
tran 2u 12m
let vref = v(out)
let idd = -i(vsup)
let clamp = v(clamp)
set wr_singlescale
set wr_vecnames
wrdata restart.dat vref idd clamp
.endc
.end

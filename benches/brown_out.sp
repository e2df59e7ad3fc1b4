ENNOR restart after a supply dip to 0.5 V for 100 us

.include cells/ennor.spice

vsup sup 0 pwl(0 0 10u {vdd} 3m {vdd} 3.01m 0.5 3.11m 0.5 3.12m {vdd})
rsup sup vcc 1k
xdut vcc 0 out alive fast slope0 slope1 slope2 slope3 curv0 curv1 curv2 ennor
.include benches/normal_mode.inc

* load: 2 pF and one comparator input gate
cload out 0 2p
xcmp 0 out 0 0 sg13_lv_nmos w=2u l=1u

.control
save out vcc vsup#branch
tran 2u 8m
let vref = v(out)
let idd = -i(vsup)
let vdd = v(vcc)
set wr_singlescale
set wr_vecnames
wrdata brown_out.dat vref idd vdd
.endc
.end

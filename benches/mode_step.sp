ENNOR output level in the fast mode and in the normal mode, one mismatch sample

.include cells/ennor.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vcc 1k
xdut vcc 0 out alive fast slope0 slope1 slope2 slope3 curv0 curv1 curv2 ennor

* fast mode from the ramp to 4 ms, as the controller starts the reference, then normal mode
vfast fast_drive 0 pwl(0 0 10u {vdd} 4m {vdd} 4.0001m 0)
rfast fast_drive fast 10k
rslope0 slope0 0 10k
rslope1 slope1 0 10k
rslope2 slope2 0 10k
rslope3 slope3 0 10k
rcurv0 curv0 0 10k
rcurv1 curv1 0 10k
rcurv2 curv2 0 10k
calive alive 0 5f

* load: 2 pF and one comparator input gate
cload out 0 2p
xcmp 0 out 0 0 sg13_lv_nmos w=2u l=1u

.control
save out fast vsup#branch
tran 2u 8m
let vref = v(out)
let idd = -i(vsup)
let fast = v(fast)
set wr_singlescale
set wr_vecnames
wrdata mode_step.dat vref idd fast
.endc
.end

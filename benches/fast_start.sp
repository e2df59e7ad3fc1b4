ENNOR power-up from a 10 us supply ramp with ennor_ctrl in the run

.include cells/ennor.spice

.param period=30.5176u

* reference sequenced by the controller
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vcc 1k
xdut vcc 0 out alive fast slope0 slope1 slope2 slope3 curv0 curv1 curv2 ennor
cload out 0 2p
xcmp 0 out 0 0 sg13_lv_nmos w=2u l=1u

* controller
* the clock runs from the start, and the power-on reset holds rst_n low until 50 us after
* the ramp
vclk clk_drive 0 pulse(0 {vdd} 10u 100n 100n {period/2-100n} {period})
rclk clk_drive clk 1k
cclk clk 0 5f
vrst rst_drive 0 pwl(0 0 60u 0 60.1u {vdd})
rrst rst_drive rst_n 1k
vload load 0 0
vcode6 code6 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
.include benches/ctrl.inc
cready ready 0 5f

* second reference held in the fast mode by the bench
vhold hold_sup 0 pwl(0 0 10u {vdd})
rhold hold_sup hcc 1k
xhold hcc 0 hout halive hfast hslope0 hslope1 hslope2 hslope3 hcurv0 hcurv1 hcurv2 ennor
rhfast hfast hcc 10k
rhslope0 hslope0 0 10k
rhslope1 hslope1 0 10k
rhslope2 hslope2 0 10k
rhslope3 hslope3 0 10k
rhcurv0 hcurv0 0 10k
rhcurv1 hcurv1 0 10k
rhcurv2 hcurv2 0 10k
chalive halive 0 5f
chload hout 0 2p
xhcmp 0 hout 0 0 sg13_lv_nmos w=2u l=1u

.control
save out fast ready vsup#branch hout vhold#branch
tran 2u 6m
let vref = v(out)
let idd = -i(vsup)
let fast = v(fast)
let ready = v(ready)
let vref_hold = v(hout)
let idd_hold = -i(vhold)
set wr_singlescale
set wr_vecnames
wrdata fast_start.dat vref idd fast ready vref_hold idd_hold
.endc
.end

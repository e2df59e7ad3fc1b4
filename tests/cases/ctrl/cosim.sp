ennor_ctrl through d_cosim: reset, start, restart and load
.param vdd=1.2
.param period=30.5176u
vsupply vdd 0 {vdd}

* clock
vclk clk_drive 0 pulse(0 {vdd} 10u 100n 100n {period/2-100n} {period})
rclk clk_drive clk 1k
cclk clk 0 5f

* reset released at 50 us
vrst rst_drive 0 pwl(0 0 50u 0 50.1u {vdd})
rrst rst_drive rst_n 1k

* alive from 100 us, low from 500 to 560 us
valive alive_drive 0 pwl(0 0 100u 0 100.1u {vdd} 500u {vdd} 500.1u 0 560u 0 560.1u {vdd})
ralive alive_drive alive 1k

* load of code 1011010 at 800 us
vload load_drive 0 pwl(0 0 800u 0 800.1u {vdd} 870u {vdd} 870.1u 0)
rload load_drive load 1k
vcode6 code6 0 {vdd}
vcode5 code5 0 0
vcode4 code4 0 {vdd}
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 {vdd}
vcode0 code0 0 0

.include ctrl.inc

cfast fast 0 5f
cslope3 slope3 0 5f
cslope2 slope2 0 5f
cslope1 slope1 0 5f
cslope0 slope0 0 5f
ccurv2 curv2 0 5f
ccurv1 curv1 0 5f
ccurv0 curv0 0 5f
cready ready 0 5f

.control
tran 100n 1m
wrdata cosim.dat v(clk) v(fast) v(slope3) v(slope2) v(slope1) v(slope0) v(curv2) v(curv1) v(curv0) v(ready)
.endc
.end

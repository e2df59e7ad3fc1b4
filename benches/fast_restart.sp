ENNOR restart with the supply steady and ennor_ctrl in the run, after the bias is forced to collapse

.include cells/ennor.spice

.param period=30.5176u

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vcc 1k
xdut vcc 0 out alive fast slope0 slope1 slope2 slope3 curv0 curv1 curv2 ennor
cload out 0 2p
xcmp 0 out 0 0 sg13_lv_nmos w=2u l=1u

* controller, settled long before the collapse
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

* collapse: NG is shorted to VSS from 2 ms to 2.1 ms, as in the restart bench
vclamp clamp 0 pwl(0 0 2m 0 2.001m 1 2.1m 1 2.101m 0)
sclamp xdut.ng 0 clamp 0 short
.model short sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
save out clamp fast ready vsup#branch
tran 2u 6m
let vref = v(out)
let idd = -i(vsup)
let clamp = v(clamp)
let fast = v(fast)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata fast_restart.dat vref idd clamp fast ready
.endc
.end

bias_start: current reference start-up from a 10 us supply ramp

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1k

xbias vdd 0 pg pc ng ennor_bias

* start-up, with meters on its own supply and on the current it pulls from PG and PC
vstart vdd vdds 0
vipg pg pgs 0
vipc pc pcs 0
xstart vdds 0 pgs pcs ng ennor_start

* mirror loads, 4.5 I_U of cascoded sources with the first branch measured
xlps1 ls1 pg vdd vdd sg13_lv_pmos w=10u l=25u
xlpc1 ld1 pc ls1 vdd sg13_lv_pmos w=10u l=2u
vibias ld1 ln1 0
xlnd1 ln1 ln1 0 0 sg13_lv_nmos w=2u l=2u
xlps2 ls2 pg vdd vdd sg13_lv_pmos w=10u l=25u
xlpc2 ld2 pc ls2 vdd sg13_lv_pmos w=10u l=2u
xlnd2 ld2 ld2 0 0 sg13_lv_nmos w=2u l=2u
xlps3 ls3 pg vdd vdd sg13_lv_pmos w=10u l=25u
xlpc3 ld3 pc ls3 vdd sg13_lv_pmos w=10u l=2u
xlnd3 ld3 ld3 0 0 sg13_lv_nmos w=2u l=2u
xlps4 ls4 pg vdd vdd sg13_lv_pmos w=10u l=25u
xlpc4 ld4 pc ls4 vdd sg13_lv_pmos w=10u l=2u
xlnd4 ld4 ld4 0 0 sg13_lv_nmos w=2u l=2u
xlps5 ls5 pg vdd vdd sg13_lv_pmos w=5u l=25u
xlpc5 ld5 pc ls5 vdd sg13_lv_pmos w=5u l=2u
xlnd5 ld5 ld5 0 0 sg13_lv_nmos w=1u l=2u

* NG sinks as five 50 um segments, 1750 um2 in all
xlns1 lk ng lk1 0 sg13_lv_nmos w=7u l=50u ng=14
xlns2 lk1 ng lk2 0 sg13_lv_nmos w=7u l=50u ng=14
xlns3 lk2 ng lk3 0 sg13_lv_nmos w=7u l=50u ng=14
xlns4 lk3 ng lk4 0 sg13_lv_nmos w=7u l=50u ng=14
xlns5 lk4 ng 0 0 sg13_lv_nmos w=7u l=50u ng=14
xlpd lk lk vdd vdd sg13_lv_pmos w=10u l=2u

* pull-up probe
* a second start-up on a steady supply, its node held at VSS through a high NG. NG
* stays at 0.6 V because at full supply the pull-down's own gate current lifts the node
vpsup psup 0 {vdd}
vpng png 0 0.6
vprobe psup pvdd 0
xprobe pvdd 0 psup psup png ennor_start

* tighter truncation-error control, because the reference's inner nodes move fast while
* the injector is on and the default control stops some corners on a timestep error
.options trtol=1

.control
save i(vibias) i(vipg) i(vipc) i(vstart) i(vprobe)
tran 1u 2m

let ibias = i(vibias)
let iinj = i(vipg) + i(vipc)
let idd = i(vstart)
set wr_singlescale
set wr_vecnames
wrdata bias_start.dat ibias iinj idd

let last = length(time) - 1
let ipu_last = i(vprobe)[last]
set ipu_value = "$&ipu_last"
setplot new
let index = 0
setscale index
let ipu = $ipu_value
wrdata bias_start_pullup.dat ipu
.endc

.end

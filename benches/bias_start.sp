bias_start: current reference start-up from a 10 us supply ramp

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1k

xbias vdd 0 pg pc ng ennor_bias

* start-up, with a meter on the current that it drives into NG and on its own supply
vstart vdd vdds 0
vinj ngs ng 0
xstart vdds 0 pg pc ngs ennor_start

* mirror loads, 4.5 I_U of cascoded sources with the first branch measured
xlps1 ls1 pg vdd vdd sg13_lv_pmos w=10u l=25u
xlpc1 ld1 pc ls1 vdd sg13_lv_pmos w=10u l=2u
xlnd1 ld1 ld1 lm 0 sg13_lv_nmos w=2u l=2u
vibias lm 0 0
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

* restart probe
* a second start-up on a steady supply with PG, PC and NG held where a dead loop leaves
* them. it reads the current that the start-up drives into NG once it has fired
vrsup rsup 0 {vdd}
vrng rng 0 0
xprobe rsup 0 rsup rsup rng ennor_start

.control
save i(vibias) i(vinj) i(vstart) i(vrng)
tran 2u 15m

let ibias = i(vibias)
let iinj = i(vinj)
let idd = i(vstart)
set wr_singlescale
set wr_vecnames
wrdata bias_start.dat ibias iinj idd

let last = length(time) - 1
let restart_last = i(vrng)[last]
setplot new
let index = 0
setscale index
let irestart = tran1.restart_last
wrdata bias_start_restart.dat irestart
.endc

.end

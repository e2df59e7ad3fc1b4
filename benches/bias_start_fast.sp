bias_start_fast: current reference start-up from a 10 us supply ramp in the fast mode

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1k

* fast mode held by the bench, with FAST_ON at VDD and FAST_OFF at VSS
xbias vdd 0 pg pc ng vr vdd 0 ennor_bias

* start-up, with a meter on the current that it drives into NG and on its own supply
vstart vdd vdds 0
vinj ngs ng 0
xstart vdds 0 pg pc ngs vr alive ennor_start

* mirror loads
* the five cascoded I_U sources of the reference, with the first branch measured
xlps1 ls1 pg vdd vdd sg13_lv_pmos w=4u l=10u
xlpc1 ld1 pc ls1 vdd sg13_lv_pmos w=2u l=1u
xlnd1 ld1 ld1 lm 0 sg13_lv_nmos w=2u l=2u
vibias lm 0 0
xlps2 ls2 pg vdd vdd sg13_lv_pmos w=4u l=10u
xlpc2 ld2 pc ls2 vdd sg13_lv_pmos w=2u l=1u
xlnd2 ld2 ld2 0 0 sg13_lv_nmos w=2u l=2u
xlps3 ls3 pg vdd vdd sg13_lv_pmos w=4u l=10u
xlpc3 ld3 pc ls3 vdd sg13_lv_pmos w=2u l=1u
xlnd3 ld3 ld3 0 0 sg13_lv_nmos w=2u l=2u
xlps4 ls4 pg vdd vdd sg13_lv_pmos w=4u l=10u
xlpc4 ld4 pc ls4 vdd sg13_lv_pmos w=2u l=1u
xlnd4 ld4 ld4 0 0 sg13_lv_nmos w=2u l=2u
xlps5 ls5 pg vdd vdd sg13_lv_pmos w=4u l=10u
xlpc5 ld5 pc ls5 vdd sg13_lv_pmos w=2u l=1u
xlnd5 ld5 ld5 0 0 sg13_lv_nmos w=2u l=2u

* the NG sinks of the reference: three stage sinks, the output stage tail and the follower tail
xlns1 lk ng lk1 0 sg13_lv_nmos w=0.35u l=87.5u
xlns1b lk1 ng 0 0 sg13_lv_nmos w=0.35u l=87.5u
xlns2 lk ng lk2 0 sg13_lv_nmos w=0.35u l=87.5u
xlns2b lk2 ng 0 0 sg13_lv_nmos w=0.35u l=87.5u
xlns3 lk ng lk3 0 sg13_lv_nmos w=0.35u l=87.5u
xlns3b lk3 ng 0 0 sg13_lv_nmos w=0.35u l=87.5u
xlnt lk ng 0 0 sg13_lv_nmos w=0.7u l=87.5u ng=2
xlnf lk ng 0 0 sg13_lv_nmos w=0.35u l=29.2u
xlpd lk lk vdd vdd sg13_lv_pmos w=10u l=2u

.control
save i(vibias) i(vinj) i(vstart)
tran 1u 5m

let ibias = i(vibias)
let iinj = i(vinj)
let idd = i(vstart)
set wr_singlescale
set wr_vecnames
wrdata bias_start_fast.dat ibias iinj idd
.endc

.end

ENNOR output level over temperature, 0 to 70 C

.include cells/ennor.spice
.include benches/seeds.inc

vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup sup vcc 1k
xdut vcc 0 out alive fast slope0 slope1 slope2 slope3 curv0 curv1 curv2 ennor
.include benches/normal_mode.inc

* load: 2 pF and one comparator input gate
cload out 0 2p
xcmp 0 out 0 0 sg13_lv_nmos w=2u l=1u

.control
* seed the operating point from a settled ramp at this corner
tran 2u 3m uic
let last = length(v(out)) - 1
let vref = v(out)[last]
let idd = -i(vsup)[last]
echo "vref idd" > tempco_seed.dat
echo "$&vref $&idd" >> tempco_seed.dat
let index = 0
foreach net $seed_nets
  let seed = v($net)[last]
  alterparam s$&index = $&seed
  let index = index + 1
end
reset

op
dc temp 0 70 5
let temp = "temp-sweep"
let vref = v(out)
let idd = -i(vsup)
let hr_ctat = v(vcc) - v(xdut.vbe)
let hr_s1_tail = v(vcc) - v(xdut.xs1.s)
let hr_s2_tail = v(vcc) - v(xdut.xs2.s)
let hr_s3_tail = v(vcc) - v(xdut.xs3.s)
let hr_s4_tail = v(xdut.xs4.s)
let hr_s1_sink = v(xdut.o1)
let hr_s2_sink = v(xdut.o2)
let hr_s3_sink = v(xdut.o3)
let hr_s4_feed = v(vcc) - v(out)
set wr_singlescale
set wr_vecnames
wrdata tempco.dat temp vref idd hr_ctat hr_s1_tail hr_s2_tail hr_s3_tail hr_s4_tail hr_s1_sink hr_s2_sink hr_s3_sink hr_s4_feed
.endc
.end

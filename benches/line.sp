ENNOR line regulation, 1.08 to 1.32 V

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
echo "vref idd" > line_seed.dat
echo "$&vref $&idd" >> line_seed.dat
let index = 0
foreach net $seed_nets
  let seed = v($net)[last]
  alterparam s$&index = $&seed
  let index = index + 1
end
reset

op
dc vsup 1.08 1.32 0.02
let vdd = v(vcc)
let vref = v(out)
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata line.dat vdd vref idd
.endc
.end

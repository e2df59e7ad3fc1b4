ENNOR follower loop gain with its divider and first-stage load

.include benches/buffer_loop_seeds.inc

* the dc value holds the supply for the operating point, the ramp drives the seed run
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup sup vcc 1k

xbias vcc 0 pg pc ng vr 0 vcc ennor_bias
xstart vcc 0 pg pc ng vr alive ennor_start
xctat vcc 0 pg pc vbe ennor_ctat

* loop probe at the inverting input
* vbreak and iinj give the two-port admittances across the break, and
* T = (Yxy + Yyx) / (Yxx + Yyy) keeps the gate load of the feedback side
vbreak fb top dc 0 ac 0
iinj 0 top dc 0 ac 0
vtail tail_return 0 dc 0
xbuf vcc tail_return ng vbe fb top ennor_buffer
vdiv top top_in dc 0
xdiv top_in mid 0 ennor_divider
* curvature code at 0
xs1 vcc 0 pg pc ng mid o1 0 0 0 ennor_ptat_p


.control
save $seed_nets vsup#branch vdiv#branch vtail#branch vbreak#branch

* seed the operating point from a settled ramp at this corner
tran 1u 5m
let last = length(v(vbe)) - 1
let seed_vbe = v(vbe)[last]
let seed_idd = -i(vsup)[last]
echo "vbe idd" > buffer_loop_seed.dat
echo "$&seed_vbe $&seed_idd" >> buffer_loop_seed.dat
let index = 0
foreach net $seed_nets
  let seed = v($net)[last]
  alterparam s$&index = $&seed
  let index = index + 1
end
reset

op
let op_vbe = v(vbe)
let op_top = v(top)
let op_mid = v(mid)
let op_idiv = i(vdiv)
let op_itail = i(vtail)
echo "vbe top mid idiv itail" > buffer_loop_op.dat
echo "$&op_vbe $&op_top $&op_mid $&op_idiv $&op_itail" >> buffer_loop_op.dat

alter vbreak acmag=1
ac dec 20 1 100meg
let v_vs = v(top)
let i_vs = i(vbreak)
alter vbreak acmag=0
alter iinj acmag=1
ac dec 20 1 100meg
let v_is = v(top)
let i_is = i(vbreak)
let sum_x = (i_is + 1) / v_is
let sum_y = -i_is / v_is
let yxy = ac1.i_vs - sum_x * ac1.v_vs
let yyy = -ac1.i_vs - sum_y * ac1.v_vs
let loop = (sum_x + sum_y) / (sum_x - yxy + yyy) - 1
let tre = real(loop)
let tim = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata buffer_loop.dat tre tim
.endc
.end

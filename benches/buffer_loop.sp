ENNOR follower loop gain with its divider and first-stage load

.param s_vcc=0 s_pg=0 s_pc=0 s_ng=0 s_vbe=0 s_top=0 s_mid=0 s_o1=0
.param s_bias_b=0 s_bias_vr=0 s_bias_x=0 s_bias_p3=0 s_bias_p4=0 s_bias_p5=0 s_bias_s=0 s_bias_qc=0
.param s_bias_qf=0 s_bias_m1_1=0 s_bias_m2d=0
.param s_buf_tail=0 s_buf_mirror=0
.param s_buf_inp_1=0 s_buf_inp_2=0 s_buf_inp_3=0 s_buf_inp_4=0 s_buf_inp_5=0 s_buf_inp_6=0
.param s_buf_inp_7=0 s_buf_inn_1=0 s_buf_inn_2=0 s_buf_inn_3=0 s_buf_inn_4=0 s_buf_inn_5=0
.param s_buf_inn_6=0 s_buf_inn_7=0
.param s_div_upper_1=0 s_div_upper_2=0 s_div_upper_3=0 s_div_lower_1=0 s_div_lower_2=0 s_div_lower_3=0

.nodeset v(vcc)={s_vcc} v(pg)={s_pg} v(pc)={s_pc} v(ng)={s_ng} v(vbe)={s_vbe}
.nodeset v(top)={s_top} v(fb)={s_top} v(top_in)={s_top} v(mid)={s_mid} v(o1)={s_o1}
.nodeset v(xbias.b)={s_bias_b} v(xbias.vr)={s_bias_vr} v(xbias.x)={s_bias_x} v(xbias.s)={s_bias_s}
.nodeset v(xbias.p3)={s_bias_p3} v(xbias.p4)={s_bias_p4} v(xbias.p5)={s_bias_p5} v(xbias.qc)={s_bias_qc}
.nodeset v(xbias.qf)={s_bias_qf} v(xbias.m1_1)={s_bias_m1_1} v(xbias.m2d)={s_bias_m2d}
.nodeset v(xbuf.tail)={s_buf_tail} v(xbuf.mirror)={s_buf_mirror}
.nodeset v(xbuf.inp_1)={s_buf_inp_1} v(xbuf.inp_2)={s_buf_inp_2} v(xbuf.inp_3)={s_buf_inp_3}
.nodeset v(xbuf.inp_4)={s_buf_inp_4} v(xbuf.inp_5)={s_buf_inp_5} v(xbuf.inp_6)={s_buf_inp_6}
.nodeset v(xbuf.inp_7)={s_buf_inp_7} v(xbuf.inn_1)={s_buf_inn_1} v(xbuf.inn_2)={s_buf_inn_2}
.nodeset v(xbuf.inn_3)={s_buf_inn_3} v(xbuf.inn_4)={s_buf_inn_4} v(xbuf.inn_5)={s_buf_inn_5}
.nodeset v(xbuf.inn_6)={s_buf_inn_6} v(xbuf.inn_7)={s_buf_inn_7}
.nodeset v(xdiv.upper_1)={s_div_upper_1} v(xdiv.upper_2)={s_div_upper_2} v(xdiv.upper_3)={s_div_upper_3}
.nodeset v(xdiv.lower_1)={s_div_lower_1} v(xdiv.lower_2)={s_div_lower_2} v(xdiv.lower_3)={s_div_lower_3}

* the dc value holds the supply for the operating point, the ramp drives the seed run
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup sup vcc 1k

xbias vcc 0 pg pc ng ennor_bias
xstart vcc 0 pg pc ng ennor_start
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
xs1 vcc 0 pg pc ng mid o1 ennor_ptat_p

* estimated wire loads, as in the top level
cw_vbe vbe 0 5f
cw_top top 0 5f
cw_mid mid 0 5f
cw_o1 o1 0 5f

.control
save vsup#branch vdiv#branch vtail#branch vcc vbe fb top vbreak#branch mid pg pc ng o1
save xbias.b xbias.vr xbias.x xbias.p3 xbias.p4 xbias.p5 xbias.s xbias.qc xbias.qf xbias.m1_1 xbias.m2d
save xbuf.tail xbuf.mirror
save xbuf.inp_1 xbuf.inp_2 xbuf.inp_3 xbuf.inp_4 xbuf.inp_5 xbuf.inp_6 xbuf.inp_7
save xbuf.inn_1 xbuf.inn_2 xbuf.inn_3 xbuf.inn_4 xbuf.inn_5 xbuf.inn_6 xbuf.inn_7
save xdiv.upper_1 xdiv.upper_2 xdiv.upper_3 xdiv.lower_1 xdiv.lower_2 xdiv.lower_3

* seed the operating point from a settled ramp at this corner
tran 1u 5m
let last = length(v(vbe)) - 1
let seed_vbe = v(vbe)[last]
let seed_idd = -i(vsup)[last]
echo "vbe idd" > buffer_loop_seed.dat
echo "$&seed_vbe $&seed_idd" >> buffer_loop_seed.dat
foreach node vcc pg pc ng vbe top mid o1
  let seed = v($node)[last]
  alterparam s_$node = $&seed
end
foreach node b vr x p3 p4 p5 s qc qf m1_1 m2d
  let seed = v(xbias.$node)[last]
  alterparam s_bias_$node = $&seed
end
foreach node tail mirror inp_1 inp_2 inp_3 inp_4 inp_5 inp_6 inp_7 inn_1 inn_2 inn_3 inn_4 inn_5 inn_6 inn_7
  let seed = v(xbuf.$node)[last]
  alterparam s_buf_$node = $&seed
end
foreach node upper_1 upper_2 upper_3 lower_1 lower_2 lower_3
  let seed = v(xdiv.$node)[last]
  alterparam s_div_$node = $&seed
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

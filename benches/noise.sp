ENNOR output noise, 0.1 to 10 Hz

.include cells/ennor.spice

.param s_pg=0 s_pc=0 s_ng=0 s_vbe=0 s_top=0 s_mid=0 s_o1=0 s_o2=0 s_o3=0 s_out=0
.param s_bias_b=0 s_bias_b1=0 s_bias_vr=0 s_bias_x=0 s_start_su=0
.nodeset v(xdut.pg)={s_pg} v(xdut.pc)={s_pc} v(xdut.ng)={s_ng} v(xdut.vbe)={s_vbe}
.nodeset v(xdut.top)={s_top} v(xdut.mid)={s_mid} v(xdut.o1)={s_o1} v(xdut.o2)={s_o2}
.nodeset v(xdut.o3)={s_o3} v(out)={s_out} v(xdut.xbias.b)={s_bias_b}
.nodeset v(xdut.xbias.b1)={s_bias_b1} v(xdut.xbias.vr)={s_bias_vr} v(xdut.xbias.x)={s_bias_x}
.nodeset v(xdut.xstart.su)={s_start_su}

vsup sup 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
rsup sup vcc 1k
xdut vcc 0 out ennor

* load: 2 pF and one comparator input gate
cload out 0 2p
xcmp 0 out 0 0 sg13_lv_nmos w=2u l=1u

.control
* seed the operating point from a settled ramp at this corner
tran 2u 3m
let last = length(v(out)) - 1
let vref = v(out)[last]
let idd = -i(vsup)[last]
echo "vref idd" > noise_seed.dat
echo "$&vref $&idd" >> noise_seed.dat
foreach node pg pc ng vbe top mid o1 o2 o3
  let seed = v(xdut.$node)[last]
  alterparam s_$node = $&seed
end
foreach node b b1 vr x
  let seed = v(xdut.xbias.$node)[last]
  alterparam s_bias_$node = $&seed
end
let seed = v(xdut.xstart.su)[last]
alterparam s_start_su = $&seed
let seed = v(out)[last]
alterparam s_out = $&seed
reset

op
let vref = v(out)
let idd = -i(vsup)
echo "vref idd" > noise_op.dat
echo "$&vref $&idd" >> noise_op.dat
noise v(out) vsup dec 20 0.05 20
setplot noise1
let onoise = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise
.endc
.end

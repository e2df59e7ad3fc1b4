ENNOR output noise, 0.1 to 10 Hz

.include cells/ennor.spice

* operating-point seeds, written by benches/seeds.py
.param s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0
.param s8=0 s9=0 s10=0 s11=0 s12=0 s13=0 s14=0 s15=0
.param s16=0 s17=0 s18=0 s19=0 s20=0 s21=0 s22=0 s23=0
.param s24=0 s25=0 s26=0 s27=0 s28=0 s29=0 s30=0 s31=0
.param s32=0 s33=0 s34=0 s35=0 s36=0 s37=0 s38=0 s39=0
.param s40=0 s41=0 s42=0 s43=0 s44=0 s45=0 s46=0 s47=0
.param s48=0 s49=0 s50=0 s51=0 s52=0 s53=0 s54=0 s55=0
.param s56=0 s57=0 s58=0 s59=0 s60=0 s61=0 s62=0
.nodeset v(vcc)={s0} v(out)={s1} v(xdut.pg)={s2} v(xdut.pc)={s3}
.nodeset v(xdut.ng)={s4} v(xdut.xbias.p3)={s5} v(xdut.xbias.p4)={s6} v(xdut.xbias.m1_1)={s7}
.nodeset v(xdut.xbias.vr)={s8} v(xdut.xbias.m2d)={s9} v(xdut.xbias.x)={s10} v(xdut.xbias.p5)={s11}
.nodeset v(xdut.xbias.b)={s12} v(xdut.xbias.s)={s13} v(xdut.xbias.qc)={s14} v(xdut.xbias.qf)={s15}
.nodeset v(xdut.xstart.su)={s16} v(xdut.xstart.sb)={s17} v(xdut.xstart.da)={s18} v(xdut.xstart.g)={s19}
.nodeset v(xdut.xstart.dd)={s20} v(xdut.xstart.inj)={s21} v(xdut.vbe)={s22} v(xdut.xctat.pq)={s23}
.nodeset v(xdut.top)={s24} v(xdut.xbuf.tail)={s25} v(xdut.xbuf.mirror)={s26} v(xdut.xbuf.inp_1)={s27}
.nodeset v(xdut.xbuf.inp_2)={s28} v(xdut.xbuf.inp_3)={s29} v(xdut.xbuf.inp_4)={s30} v(xdut.xbuf.inp_5)={s31}
.nodeset v(xdut.xbuf.inp_6)={s32} v(xdut.xbuf.inp_7)={s33} v(xdut.xbuf.inn_1)={s34} v(xdut.xbuf.inn_2)={s35}
.nodeset v(xdut.xbuf.inn_3)={s36} v(xdut.xbuf.inn_4)={s37} v(xdut.xbuf.inn_5)={s38} v(xdut.xbuf.inn_6)={s39}
.nodeset v(xdut.xbuf.inn_7)={s40} v(xdut.mid)={s41} v(xdut.xdiv.upper_1)={s42} v(xdut.xdiv.upper_2)={s43}
.nodeset v(xdut.xdiv.upper_3)={s44} v(xdut.xdiv.lower_1)={s45} v(xdut.xdiv.lower_2)={s46} v(xdut.xdiv.lower_3)={s47}
.nodeset v(xdut.o1)={s48} v(xdut.xs1.pt)={s49} v(xdut.xs1.s)={s50} v(xdut.xs1.ns_1)={s51}
.nodeset v(xdut.o2)={s52} v(xdut.xs2.pt)={s53} v(xdut.xs2.s)={s54} v(xdut.xs2.ns_1)={s55}
.nodeset v(xdut.o3)={s56} v(xdut.xs3.pt)={s57} v(xdut.xs3.s)={s58} v(xdut.xs3.ns_1)={s59}
.nodeset v(xdut.xs4.s)={s60} v(xdut.xs4.ic)={s61} v(xdut.xs4.pf)={s62}
* end of seeds

vsup sup 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
rsup sup vcc 1k
xdut vcc 0 out ennor

* load: 2 pF and one comparator input gate
cload out 0 2p
xcmp 0 out 0 0 sg13_lv_nmos w=2u l=1u

.control
* seed the operating point from a settled ramp at this corner
tran 2u 3m uic
let last = length(v(out)) - 1
let vref = v(out)[last]
let idd = -i(vsup)[last]
echo "vref idd" > noise_seed.dat
echo "$&vref $&idd" >> noise_seed.dat
* operating-point seeds, written by benches/seeds.py
let seed = v(vcc)[last]
alterparam s0 = $&seed
let seed = v(out)[last]
alterparam s1 = $&seed
let seed = v(xdut.pg)[last]
alterparam s2 = $&seed
let seed = v(xdut.pc)[last]
alterparam s3 = $&seed
let seed = v(xdut.ng)[last]
alterparam s4 = $&seed
let seed = v(xdut.xbias.p3)[last]
alterparam s5 = $&seed
let seed = v(xdut.xbias.p4)[last]
alterparam s6 = $&seed
let seed = v(xdut.xbias.m1_1)[last]
alterparam s7 = $&seed
let seed = v(xdut.xbias.vr)[last]
alterparam s8 = $&seed
let seed = v(xdut.xbias.m2d)[last]
alterparam s9 = $&seed
let seed = v(xdut.xbias.x)[last]
alterparam s10 = $&seed
let seed = v(xdut.xbias.p5)[last]
alterparam s11 = $&seed
let seed = v(xdut.xbias.b)[last]
alterparam s12 = $&seed
let seed = v(xdut.xbias.s)[last]
alterparam s13 = $&seed
let seed = v(xdut.xbias.qc)[last]
alterparam s14 = $&seed
let seed = v(xdut.xbias.qf)[last]
alterparam s15 = $&seed
let seed = v(xdut.xstart.su)[last]
alterparam s16 = $&seed
let seed = v(xdut.xstart.sb)[last]
alterparam s17 = $&seed
let seed = v(xdut.xstart.da)[last]
alterparam s18 = $&seed
let seed = v(xdut.xstart.g)[last]
alterparam s19 = $&seed
let seed = v(xdut.xstart.dd)[last]
alterparam s20 = $&seed
let seed = v(xdut.xstart.inj)[last]
alterparam s21 = $&seed
let seed = v(xdut.vbe)[last]
alterparam s22 = $&seed
let seed = v(xdut.xctat.pq)[last]
alterparam s23 = $&seed
let seed = v(xdut.top)[last]
alterparam s24 = $&seed
let seed = v(xdut.xbuf.tail)[last]
alterparam s25 = $&seed
let seed = v(xdut.xbuf.mirror)[last]
alterparam s26 = $&seed
let seed = v(xdut.xbuf.inp_1)[last]
alterparam s27 = $&seed
let seed = v(xdut.xbuf.inp_2)[last]
alterparam s28 = $&seed
let seed = v(xdut.xbuf.inp_3)[last]
alterparam s29 = $&seed
let seed = v(xdut.xbuf.inp_4)[last]
alterparam s30 = $&seed
let seed = v(xdut.xbuf.inp_5)[last]
alterparam s31 = $&seed
let seed = v(xdut.xbuf.inp_6)[last]
alterparam s32 = $&seed
let seed = v(xdut.xbuf.inp_7)[last]
alterparam s33 = $&seed
let seed = v(xdut.xbuf.inn_1)[last]
alterparam s34 = $&seed
let seed = v(xdut.xbuf.inn_2)[last]
alterparam s35 = $&seed
let seed = v(xdut.xbuf.inn_3)[last]
alterparam s36 = $&seed
let seed = v(xdut.xbuf.inn_4)[last]
alterparam s37 = $&seed
let seed = v(xdut.xbuf.inn_5)[last]
alterparam s38 = $&seed
let seed = v(xdut.xbuf.inn_6)[last]
alterparam s39 = $&seed
let seed = v(xdut.xbuf.inn_7)[last]
alterparam s40 = $&seed
let seed = v(xdut.mid)[last]
alterparam s41 = $&seed
let seed = v(xdut.xdiv.upper_1)[last]
alterparam s42 = $&seed
let seed = v(xdut.xdiv.upper_2)[last]
alterparam s43 = $&seed
let seed = v(xdut.xdiv.upper_3)[last]
alterparam s44 = $&seed
let seed = v(xdut.xdiv.lower_1)[last]
alterparam s45 = $&seed
let seed = v(xdut.xdiv.lower_2)[last]
alterparam s46 = $&seed
let seed = v(xdut.xdiv.lower_3)[last]
alterparam s47 = $&seed
let seed = v(xdut.o1)[last]
alterparam s48 = $&seed
let seed = v(xdut.xs1.pt)[last]
alterparam s49 = $&seed
let seed = v(xdut.xs1.s)[last]
alterparam s50 = $&seed
let seed = v(xdut.xs1.ns_1)[last]
alterparam s51 = $&seed
let seed = v(xdut.o2)[last]
alterparam s52 = $&seed
let seed = v(xdut.xs2.pt)[last]
alterparam s53 = $&seed
let seed = v(xdut.xs2.s)[last]
alterparam s54 = $&seed
let seed = v(xdut.xs2.ns_1)[last]
alterparam s55 = $&seed
let seed = v(xdut.o3)[last]
alterparam s56 = $&seed
let seed = v(xdut.xs3.pt)[last]
alterparam s57 = $&seed
let seed = v(xdut.xs3.s)[last]
alterparam s58 = $&seed
let seed = v(xdut.xs3.ns_1)[last]
alterparam s59 = $&seed
let seed = v(xdut.xs4.s)[last]
alterparam s60 = $&seed
let seed = v(xdut.xs4.ic)[last]
alterparam s61 = $&seed
let seed = v(xdut.xs4.pf)[last]
alterparam s62 = $&seed
* end of seeds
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

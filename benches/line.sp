ENNOR line regulation, 1.08 to 1.32 V

.include cells/ennor.spice

* operating-point seeds, written by benches/seeds.py
.param s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0
.param s8=0 s9=0 s10=0 s11=0 s12=0 s13=0 s14=0 s15=0
.param s16=0 s17=0 s18=0 s19=0 s20=0 s21=0 s22=0 s23=0
.param s24=0 s25=0 s26=0 s27=0 s28=0 s29=0 s30=0 s31=0
.param s32=0 s33=0 s34=0 s35=0 s36=0 s37=0 s38=0 s39=0
.param s40=0 s41=0 s42=0 s43=0 s44=0 s45=0 s46=0 s47=0
.param s48=0 s49=0 s50=0 s51=0 s52=0 s53=0 s54=0 s55=0
.param s56=0 s57=0 s58=0 s59=0 s60=0 s61=0 s62=0 s63=0
.param s64=0 s65=0 s66=0 s67=0 s68=0 s69=0 s70=0 s71=0
.param s72=0 s73=0 s74=0 s75=0 s76=0 s77=0 s78=0 s79=0
.param s80=0 s81=0 s82=0 s83=0 s84=0 s85=0 s86=0 s87=0
.param s88=0 s89=0 s90=0 s91=0 s92=0 s93=0 s94=0 s95=0
.param s96=0 s97=0 s98=0 s99=0 s100=0 s101=0 s102=0
.nodeset v(vcc)={s0} v(out)={s1} v(xdut.pg)={s2} v(xdut.pc)={s3}
.nodeset v(xdut.ng)={s4} v(xdut.xbias.p3)={s5} v(xdut.xbias.p4)={s6} v(xdut.xbias.m1_1)={s7}
.nodeset v(xdut.xbias.m1_2)={s8} v(xdut.xbias.m1_3)={s9} v(xdut.xbias.m1_4)={s10} v(xdut.xbias.m2_1)={s11}
.nodeset v(xdut.xbias.m2_2)={s12} v(xdut.xbias.m2_3)={s13} v(xdut.xbias.m2_4)={s14} v(xdut.xbias.x)={s15}
.nodeset v(xdut.xbias.vr)={s16} v(xdut.xbias.mr_1)={s17} v(xdut.xbias.p5)={s18} v(xdut.xbias.b)={s19}
.nodeset v(xdut.xbias.s1)={s20} v(xdut.xbias.q1t_1)={s21} v(xdut.xbias.q1t_2)={s22} v(xdut.xbias.q1t_3)={s23}
.nodeset v(xdut.xbias.q1t_4)={s24} v(xdut.xbias.q1c)={s25} v(xdut.xbias.b1)={s26} v(xdut.xbias.q1f)={s27}
.nodeset v(xdut.xbias.s2)={s28} v(xdut.xbias.q2t_1)={s29} v(xdut.xbias.q2t_2)={s30} v(xdut.xbias.q2t_3)={s31}
.nodeset v(xdut.xbias.q2t_4)={s32} v(xdut.xbias.q2c)={s33} v(xdut.xbias.q2f)={s34} v(xdut.xbias.nb_1)={s35}
.nodeset v(xdut.xbias.nb_2)={s36} v(xdut.xbias.nb_3)={s37} v(xdut.xbias.nb_4)={s38} v(xdut.xstart.su)={s39}
.nodeset v(xdut.xstart.sb)={s40} v(xdut.xstart.da)={s41} v(xdut.xstart.g)={s42} v(xdut.xstart.dd)={s43}
.nodeset v(xdut.xstart.inj)={s44} v(xdut.vbe)={s45} v(xdut.xctat.pq)={s46} v(xdut.top)={s47}
.nodeset v(xdut.xbuf.tail)={s48} v(xdut.xbuf.tail_1)={s49} v(xdut.xbuf.tail_2)={s50} v(xdut.xbuf.tail_3)={s51}
.nodeset v(xdut.xbuf.tail_4)={s52} v(xdut.xbuf.mirror)={s53} v(xdut.xbuf.inp_1)={s54} v(xdut.xbuf.inp_2)={s55}
.nodeset v(xdut.xbuf.inp_3)={s56} v(xdut.xbuf.inp_4)={s57} v(xdut.xbuf.inp_5)={s58} v(xdut.xbuf.inp_6)={s59}
.nodeset v(xdut.xbuf.inp_7)={s60} v(xdut.xbuf.inn_1)={s61} v(xdut.xbuf.inn_2)={s62} v(xdut.xbuf.inn_3)={s63}
.nodeset v(xdut.xbuf.inn_4)={s64} v(xdut.xbuf.inn_5)={s65} v(xdut.xbuf.inn_6)={s66} v(xdut.xbuf.inn_7)={s67}
.nodeset v(xdut.mid)={s68} v(xdut.xdiv.upper_1)={s69} v(xdut.xdiv.upper_2)={s70} v(xdut.xdiv.upper_3)={s71}
.nodeset v(xdut.xdiv.lower_1)={s72} v(xdut.xdiv.lower_2)={s73} v(xdut.xdiv.lower_3)={s74} v(xdut.o1)={s75}
.nodeset v(xdut.xs1.pt)={s76} v(xdut.xs1.s)={s77} v(xdut.xs1.ns_1)={s78} v(xdut.xs1.ns_2)={s79}
.nodeset v(xdut.xs1.ns_3)={s80} v(xdut.xs1.ns_4)={s81} v(xdut.o2)={s82} v(xdut.xs2.pt)={s83}
.nodeset v(xdut.xs2.s)={s84} v(xdut.xs2.ns_1)={s85} v(xdut.xs2.ns_2)={s86} v(xdut.xs2.ns_3)={s87}
.nodeset v(xdut.xs2.ns_4)={s88} v(xdut.o3)={s89} v(xdut.xs3.pt)={s90} v(xdut.xs3.s)={s91}
.nodeset v(xdut.xs3.ns_1)={s92} v(xdut.xs3.ns_2)={s93} v(xdut.xs3.ns_3)={s94} v(xdut.xs3.ns_4)={s95}
.nodeset v(xdut.xs4.s)={s96} v(xdut.xs4.nt_1)={s97} v(xdut.xs4.nt_2)={s98} v(xdut.xs4.nt_3)={s99}
.nodeset v(xdut.xs4.nt_4)={s100} v(xdut.xs4.ic)={s101} v(xdut.xs4.pf)={s102}
* end of seeds

vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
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
echo "vref idd" > line_seed.dat
echo "$&vref $&idd" >> line_seed.dat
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
let seed = v(xdut.xbias.m1_2)[last]
alterparam s8 = $&seed
let seed = v(xdut.xbias.m1_3)[last]
alterparam s9 = $&seed
let seed = v(xdut.xbias.m1_4)[last]
alterparam s10 = $&seed
let seed = v(xdut.xbias.m2_1)[last]
alterparam s11 = $&seed
let seed = v(xdut.xbias.m2_2)[last]
alterparam s12 = $&seed
let seed = v(xdut.xbias.m2_3)[last]
alterparam s13 = $&seed
let seed = v(xdut.xbias.m2_4)[last]
alterparam s14 = $&seed
let seed = v(xdut.xbias.x)[last]
alterparam s15 = $&seed
let seed = v(xdut.xbias.vr)[last]
alterparam s16 = $&seed
let seed = v(xdut.xbias.mr_1)[last]
alterparam s17 = $&seed
let seed = v(xdut.xbias.p5)[last]
alterparam s18 = $&seed
let seed = v(xdut.xbias.b)[last]
alterparam s19 = $&seed
let seed = v(xdut.xbias.s1)[last]
alterparam s20 = $&seed
let seed = v(xdut.xbias.q1t_1)[last]
alterparam s21 = $&seed
let seed = v(xdut.xbias.q1t_2)[last]
alterparam s22 = $&seed
let seed = v(xdut.xbias.q1t_3)[last]
alterparam s23 = $&seed
let seed = v(xdut.xbias.q1t_4)[last]
alterparam s24 = $&seed
let seed = v(xdut.xbias.q1c)[last]
alterparam s25 = $&seed
let seed = v(xdut.xbias.b1)[last]
alterparam s26 = $&seed
let seed = v(xdut.xbias.q1f)[last]
alterparam s27 = $&seed
let seed = v(xdut.xbias.s2)[last]
alterparam s28 = $&seed
let seed = v(xdut.xbias.q2t_1)[last]
alterparam s29 = $&seed
let seed = v(xdut.xbias.q2t_2)[last]
alterparam s30 = $&seed
let seed = v(xdut.xbias.q2t_3)[last]
alterparam s31 = $&seed
let seed = v(xdut.xbias.q2t_4)[last]
alterparam s32 = $&seed
let seed = v(xdut.xbias.q2c)[last]
alterparam s33 = $&seed
let seed = v(xdut.xbias.q2f)[last]
alterparam s34 = $&seed
let seed = v(xdut.xbias.nb_1)[last]
alterparam s35 = $&seed
let seed = v(xdut.xbias.nb_2)[last]
alterparam s36 = $&seed
let seed = v(xdut.xbias.nb_3)[last]
alterparam s37 = $&seed
let seed = v(xdut.xbias.nb_4)[last]
alterparam s38 = $&seed
let seed = v(xdut.xstart.su)[last]
alterparam s39 = $&seed
let seed = v(xdut.xstart.sb)[last]
alterparam s40 = $&seed
let seed = v(xdut.xstart.da)[last]
alterparam s41 = $&seed
let seed = v(xdut.xstart.g)[last]
alterparam s42 = $&seed
let seed = v(xdut.xstart.dd)[last]
alterparam s43 = $&seed
let seed = v(xdut.xstart.inj)[last]
alterparam s44 = $&seed
let seed = v(xdut.vbe)[last]
alterparam s45 = $&seed
let seed = v(xdut.xctat.pq)[last]
alterparam s46 = $&seed
let seed = v(xdut.top)[last]
alterparam s47 = $&seed
let seed = v(xdut.xbuf.tail)[last]
alterparam s48 = $&seed
let seed = v(xdut.xbuf.tail_1)[last]
alterparam s49 = $&seed
let seed = v(xdut.xbuf.tail_2)[last]
alterparam s50 = $&seed
let seed = v(xdut.xbuf.tail_3)[last]
alterparam s51 = $&seed
let seed = v(xdut.xbuf.tail_4)[last]
alterparam s52 = $&seed
let seed = v(xdut.xbuf.mirror)[last]
alterparam s53 = $&seed
let seed = v(xdut.xbuf.inp_1)[last]
alterparam s54 = $&seed
let seed = v(xdut.xbuf.inp_2)[last]
alterparam s55 = $&seed
let seed = v(xdut.xbuf.inp_3)[last]
alterparam s56 = $&seed
let seed = v(xdut.xbuf.inp_4)[last]
alterparam s57 = $&seed
let seed = v(xdut.xbuf.inp_5)[last]
alterparam s58 = $&seed
let seed = v(xdut.xbuf.inp_6)[last]
alterparam s59 = $&seed
let seed = v(xdut.xbuf.inp_7)[last]
alterparam s60 = $&seed
let seed = v(xdut.xbuf.inn_1)[last]
alterparam s61 = $&seed
let seed = v(xdut.xbuf.inn_2)[last]
alterparam s62 = $&seed
let seed = v(xdut.xbuf.inn_3)[last]
alterparam s63 = $&seed
let seed = v(xdut.xbuf.inn_4)[last]
alterparam s64 = $&seed
let seed = v(xdut.xbuf.inn_5)[last]
alterparam s65 = $&seed
let seed = v(xdut.xbuf.inn_6)[last]
alterparam s66 = $&seed
let seed = v(xdut.xbuf.inn_7)[last]
alterparam s67 = $&seed
let seed = v(xdut.mid)[last]
alterparam s68 = $&seed
let seed = v(xdut.xdiv.upper_1)[last]
alterparam s69 = $&seed
let seed = v(xdut.xdiv.upper_2)[last]
alterparam s70 = $&seed
let seed = v(xdut.xdiv.upper_3)[last]
alterparam s71 = $&seed
let seed = v(xdut.xdiv.lower_1)[last]
alterparam s72 = $&seed
let seed = v(xdut.xdiv.lower_2)[last]
alterparam s73 = $&seed
let seed = v(xdut.xdiv.lower_3)[last]
alterparam s74 = $&seed
let seed = v(xdut.o1)[last]
alterparam s75 = $&seed
let seed = v(xdut.xs1.pt)[last]
alterparam s76 = $&seed
let seed = v(xdut.xs1.s)[last]
alterparam s77 = $&seed
let seed = v(xdut.xs1.ns_1)[last]
alterparam s78 = $&seed
let seed = v(xdut.xs1.ns_2)[last]
alterparam s79 = $&seed
let seed = v(xdut.xs1.ns_3)[last]
alterparam s80 = $&seed
let seed = v(xdut.xs1.ns_4)[last]
alterparam s81 = $&seed
let seed = v(xdut.o2)[last]
alterparam s82 = $&seed
let seed = v(xdut.xs2.pt)[last]
alterparam s83 = $&seed
let seed = v(xdut.xs2.s)[last]
alterparam s84 = $&seed
let seed = v(xdut.xs2.ns_1)[last]
alterparam s85 = $&seed
let seed = v(xdut.xs2.ns_2)[last]
alterparam s86 = $&seed
let seed = v(xdut.xs2.ns_3)[last]
alterparam s87 = $&seed
let seed = v(xdut.xs2.ns_4)[last]
alterparam s88 = $&seed
let seed = v(xdut.o3)[last]
alterparam s89 = $&seed
let seed = v(xdut.xs3.pt)[last]
alterparam s90 = $&seed
let seed = v(xdut.xs3.s)[last]
alterparam s91 = $&seed
let seed = v(xdut.xs3.ns_1)[last]
alterparam s92 = $&seed
let seed = v(xdut.xs3.ns_2)[last]
alterparam s93 = $&seed
let seed = v(xdut.xs3.ns_3)[last]
alterparam s94 = $&seed
let seed = v(xdut.xs3.ns_4)[last]
alterparam s95 = $&seed
let seed = v(xdut.xs4.s)[last]
alterparam s96 = $&seed
let seed = v(xdut.xs4.nt_1)[last]
alterparam s97 = $&seed
let seed = v(xdut.xs4.nt_2)[last]
alterparam s98 = $&seed
let seed = v(xdut.xs4.nt_3)[last]
alterparam s99 = $&seed
let seed = v(xdut.xs4.nt_4)[last]
alterparam s100 = $&seed
let seed = v(xdut.xs4.ic)[last]
alterparam s101 = $&seed
let seed = v(xdut.xs4.pf)[last]
alterparam s102 = $&seed
* end of seeds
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

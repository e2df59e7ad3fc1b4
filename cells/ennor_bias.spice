.subckt ennor_bias VDD VSS PG PC NG VR FAST_ON FAST_OFF

* loop mirror
* 4u/10u is the pmos density of I_U in every source of the reference. larger devices
* slowed the loop more than they helped the mismatch
xp3 p3 PG VDD VDD sg13_lv_pmos w=4u l=10u
xp3c PG PC p3 VDD sg13_lv_pmos w=2u l=1u
xp4 p4 PG VDD VDD sg13_lv_pmos w=4u l=10u
xp4c NG PC p4 VDD sg13_lv_pmos w=2u l=1u

* core
* every nmos copy of I_U on NG has 0.35 um fingers, because narrower fingers shift
* the threshold and the copies would no longer track. m1 is two devices of three
* 131 um fingers in series, long against the gate tunnelling at the channel edges
xm1a NG NG m1_1 VSS sg13_lv_nmos w=1.05u l=131.25u ng=3
xm1b m1_1 NG VSS VSS sg13_lv_nmos w=1.05u l=131.25u ng=3
* m2 is four times m1, so the triode device sees n VT ln 4, about 47 mV. a ratio of 2
* left the loop gain near 0.8 and the loop took over 1 ms to settle
xm2c PG VR m2d VSS sg13_lv_nmos w=1u l=1u
xm2 m2d NG x VSS sg13_lv_nmos w=2.1u l=131.25u ng=6

* deep-triode resistor
* minimum width, because its gate runs in strong inversion and tunnels 4 to 10 pA/um2
* at ff and 70 C
xmr x VR VSS VSS sg13_lv_nmos w=0.15u l=110u

* triode gate
* VR is the VGS of an nmos diode plus one step of density ratio 30, so the triode
* overdrive tracks the nmos threshold and rises with temperature. the step is an nmos
* pair, because a pmos pair collapses to VSS while the start-up overdrives NG
xp5 p5 PG VDD VDD sg13_lv_pmos w=2u l=10u
xp5c b PC p5 VDD sg13_lv_pmos w=2u l=1u
xmd b b VSS VSS sg13_lv_nmos w=0.15u l=75u

xqt s NG VSS VSS sg13_lv_nmos w=0.35u l=43.75u
xqi qc b s VSS sg13_lv_nmos w=3u l=12u ng=15
* cascode gated from VR against drain-induced barrier lowering
xqs VDD VR qc VSS sg13_lv_nmos w=3u l=1.2u ng=15
xqd VR VR s VSS sg13_lv_nmos w=0.2u l=24u
* the diode feed is a full I_U, so the gate current of xmr stays a small share of it
xqf qf PG VDD VDD sg13_lv_pmos w=4u l=10u
xqfc VR PC qf VDD sg13_lv_pmos w=2u l=1u

* cascode bias
* the 0.3u/15u diode leaves 90 to 120 mV across every main pmos, about 4 VT
xpb PC PC VDD VDD sg13_lv_pmos w=0.3u l=15u
xnb PC NG VSS VSS sg13_lv_nmos w=0.15u l=75u

.ends ennor_bias

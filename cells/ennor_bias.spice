.subckt ennor_bias VDD VSS PG PC NG

* loop mirror
* 4u/10u sets the pmos density of I_U, 40 um2 on the two devices that set NG against PG
xp3 p3 PG VDD VDD sg13_lv_pmos w=4u l=10u
xp3c PG PC p3 VDD sg13_lv_pmos w=2u l=1u
xp4 p4 PG VDD VDD sg13_lv_pmos w=4u l=10u
xp4c NG PC p4 VDD sg13_lv_pmos w=2u l=1u

* core
* m1 is two 62.5 um segments of two 0.25 um fingers, the nmos density of I_U. every
* um2 on NG tunnels about 0.25 pA at ff and 70 C, so the line carries 270 um2 in all
xm1a NG NG m1_1 VSS sg13_lv_nmos w=1.05u l=131.25u ng=3
xm1b m1_1 NG VSS VSS sg13_lv_nmos w=1.05u l=131.25u ng=3
* m2 is twice m1, so the triode device sees n VT ln 2, about 25 mV
xm2c PG vr m2d VSS sg13_lv_nmos w=1u l=1u
xm2 m2d NG x VSS sg13_lv_nmos w=2.1u l=131.25u ng=6

* deep-triode resistor
* minimum width, because its gate runs in strong inversion and tunnels 4 to 10 pA/um2
* at ff and 70 C
xmr x vr VSS VSS sg13_lv_nmos w=0.15u l=110u

* triode gate
* vr is the VGS of an nmos diode at the density of m1 plus one ptat step of density
* ratio 30, so the triode overdrive tracks the nmos threshold and rises with
* temperature. the step is an nmos pair, because a pmos pair collapses to VSS while the
* start-up overdrives NG, and it is fed by I_U so that the triode gate current stays a
* small share of its feed
xp5 p5 PG VDD VDD sg13_lv_pmos w=2u l=10u
xp5c b PC p5 VDD sg13_lv_pmos w=2u l=1u
xmd b b VSS VSS sg13_lv_nmos w=0.15u l=75u

xqt s NG VSS VSS sg13_lv_nmos w=0.35u l=43.75u
xqi qc b s VSS sg13_lv_nmos w=3u l=12u ng=15
* cascode gated from vr against drain-induced barrier lowering
xqs VDD vr qc VSS sg13_lv_nmos w=3u l=1.2u ng=15
xqd vr vr s VSS sg13_lv_nmos w=0.2u l=24u
xqf qf PG VDD VDD sg13_lv_pmos w=4u l=10u
xqfc vr PC qf VDD sg13_lv_pmos w=2u l=1u

* cascode bias
* the 0.3u/15u diode at I_P leaves about 150 mV across every main pmos
xpb PC PC VDD VDD sg13_lv_pmos w=0.3u l=15u
xnb PC NG VSS VSS sg13_lv_nmos w=0.15u l=75u

.ends ennor_bias

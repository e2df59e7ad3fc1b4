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
* fast-mode copies
* the copy gates have lines of their own, fast_pg and fast_ng, held at VDD and VSS in the
* normal mode, where a dead loop leaves PG and NG, so a rising FAST moves no charge onto
* them then. held on NG, the copy gates tunnelled 130 pA at tt and slowed the normal loop
* every switch that faces a line in the normal mode has its far side held at the other
* rail, so its gate sits beyond its source. at ff and 70 C an nmos at zero gate voltage
* passes 4% of what it carries at the level of NG

* PG to fast_pg
xfpa PG FAST_OFF fast_pm VDD sg13_lv_pmos w=0.15u l=0.5u
xfpb fast_pm FAST_OFF fast_pg VDD sg13_lv_pmos w=0.15u l=1u
xfpd fast_pm FAST_ON VSS VDD sg13_lv_pmos w=0.15u l=0.13u
xfpu fast_pg FAST_ON VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* diode copy on fast_pg, one I_U
xp3f fast_p3 fast_pg VDD VDD sg13_lv_pmos w=4u l=10u
xp3fc fast_pg PC fast_p3 VDD sg13_lv_pmos w=2u l=1u

* m2 copy with its cascode and triode, one I_U
xsp fast_pg FAST_OFF fast_m2c VDD sg13_lv_pmos w=0.15u l=0.5u
xm2fc fast_m2c VR fast_m2 VSS sg13_lv_nmos w=1u l=1u
xm2f fast_m2 fast_ng fast_x VSS sg13_lv_nmos w=2.1u l=131.25u ng=6
xmrf fast_x fast_vr VSS VSS sg13_lv_nmos w=0.15u l=110u

* VR to the triode copy gate
xsva VR FAST_ON fast_sv1 VSS sg13_lv_nmos w=0.15u l=0.13u
xsvb fast_sv1 FAST_ON fast_sv2 VSS sg13_lv_nmos w=0.15u l=0.13u
xsvc fast_sv2 FAST_ON fast_sv3 VSS sg13_lv_nmos w=0.15u l=0.13u
xsvd fast_sv3 FAST_ON fast_vm VSS sg13_lv_nmos w=0.15u l=0.13u
xsvk VDD FAST_OFF fast_vm VSS sg13_lv_nmos w=0.15u l=0.13u
xswa fast_vm FAST_ON fast_sw1 VSS sg13_lv_nmos w=0.15u l=0.13u
xswb fast_sw1 FAST_ON fast_sw2 VSS sg13_lv_nmos w=0.15u l=0.13u
xswc fast_sw2 FAST_ON fast_sw3 VSS sg13_lv_nmos w=0.15u l=0.13u
xswd fast_sw3 FAST_ON fast_sw4 VSS sg13_lv_nmos w=0.15u l=0.13u
xswe fast_sw4 FAST_ON fast_sw5 VSS sg13_lv_nmos w=0.15u l=0.13u
xswf fast_sw5 FAST_ON fast_sw6 VSS sg13_lv_nmos w=0.15u l=0.13u
xswg fast_sw6 FAST_ON fast_sw7 VSS sg13_lv_nmos w=0.15u l=0.13u
xswh fast_sw7 FAST_ON fast_vr VSS sg13_lv_nmos w=0.15u l=0.13u
* three in series, because one leaks 0.13 nA of the line in the fast mode at ff
xsvoa fast_vr FAST_OFF fast_so1 VSS sg13_lv_nmos w=0.15u l=0.13u
xsvob fast_so1 FAST_OFF fast_so2 VSS sg13_lv_nmos w=0.15u l=0.13u
xsvoc fast_so2 FAST_OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* feed copy into NG, six I_U
* p4's 4 um fingers at 5 um hold its density within 0.6% over the corners
xp4f fast_p4 fast_pg VDD VDD sg13_lv_pmos w=12u l=5u ng=3
xp4fc fast_m PC fast_p4 VDD sg13_lv_pmos w=12u l=1u ng=6
xsna fast_m FAST_ON fast_sn1 VSS sg13_lv_nmos w=0.15u l=0.13u
xsnb fast_sn1 FAST_ON fast_sn2 VSS sg13_lv_nmos w=0.15u l=0.13u
xsnc fast_sn2 FAST_ON fast_sn3 VSS sg13_lv_nmos w=0.15u l=0.13u
xsnd fast_sn3 FAST_ON NG VSS sg13_lv_nmos w=0.15u l=0.13u

* m1 copy, six I_U
* nine of m1's 0.35 um by 131.25 um segments, because shorter segments carry 6 to 19% less
* than m1 at its density and move with the corner
xsda fast_m FAST_ON fast_sd1 VSS sg13_lv_nmos w=0.15u l=0.13u
xsdb fast_sd1 FAST_ON fast_sd2 VSS sg13_lv_nmos w=0.15u l=0.13u
xsdc fast_sd2 FAST_ON fast_sd3 VSS sg13_lv_nmos w=0.15u l=0.13u
xsdd fast_sd3 FAST_ON fast_sd4 VSS sg13_lv_nmos w=0.15u l=0.13u
xsde fast_sd4 FAST_ON fast_sd5 VSS sg13_lv_nmos w=0.15u l=0.13u
xsdf fast_sd5 FAST_ON fast_sd6 VSS sg13_lv_nmos w=0.15u l=0.13u
xsdg fast_sd6 FAST_ON fast_sd7 VSS sg13_lv_nmos w=0.15u l=0.13u
xsdh fast_sd7 FAST_ON fast_m1 VSS sg13_lv_nmos w=0.15u l=0.13u
xm1f fast_m1 fast_ng VSS VSS sg13_lv_nmos w=3.15u l=131.25u ng=9

* fast_m to fast_ng
* eight minimum devices leak 17 pA at ff and 70 C, one 0.15 um by 1 um 3.7 nA
xsga fast_m FAST_ON fast_sg1 VSS sg13_lv_nmos w=0.15u l=0.13u
xsgb fast_sg1 FAST_ON fast_sg2 VSS sg13_lv_nmos w=0.15u l=0.13u
xsgc fast_sg2 FAST_ON fast_sg3 VSS sg13_lv_nmos w=0.15u l=0.13u
xsgd fast_sg3 FAST_ON fast_sg4 VSS sg13_lv_nmos w=0.15u l=0.13u
xsge fast_sg4 FAST_ON fast_sg5 VSS sg13_lv_nmos w=0.15u l=0.13u
xsgf fast_sg5 FAST_ON fast_sg6 VSS sg13_lv_nmos w=0.15u l=0.13u
xsgg fast_sg6 FAST_ON fast_sg7 VSS sg13_lv_nmos w=0.15u l=0.13u
xsgh fast_sg7 FAST_ON fast_ng VSS sg13_lv_nmos w=0.15u l=0.13u
* minimum devices, because an nmos gate at VDD tunnels 1.1 nA per 0.15 um by 1 um at ff
xsgoa fast_ng FAST_OFF fast_go1 VSS sg13_lv_nmos w=0.15u l=0.13u
xsgob fast_go1 FAST_OFF fast_go2 VSS sg13_lv_nmos w=0.15u l=0.13u
xsgoc fast_go2 FAST_OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u

.ends ennor_bias

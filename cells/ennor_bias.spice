.subckt ennor_bias VDD VSS PG PC NG

* loop mirror
* 10u/25u at 5 nA is the 250 um2 floor on the devices that set NG against PG
xp3 p3 PG VDD VDD sg13_lv_pmos w=10u l=25u
xp3c PG PC p3 VDD sg13_lv_pmos w=10u l=2u
xp4 p4 PG VDD VDD sg13_lv_pmos w=10u l=25u
xp4c NG PC p4 VDD sg13_lv_pmos w=10u l=2u

* core
* every nmos on NG is a chain of five 50 um segments with 0.5 um of width per finger
* and I_P, so VGS = VDS of the diode stays above 5 VT at ff and 70 C
xm1a NG NG m1_1 VSS sg13_lv_nmos w=1u l=50u ng=2
xm1b m1_1 NG m1_2 VSS sg13_lv_nmos w=1u l=50u ng=2
xm1c m1_2 NG m1_3 VSS sg13_lv_nmos w=1u l=50u ng=2
xm1d m1_3 NG m1_4 VSS sg13_lv_nmos w=1u l=50u ng=2
xm1e m1_4 NG VSS VSS sg13_lv_nmos w=1u l=50u ng=2
* m2 is twice m1, so the triode device sees n VT ln 2, about 27 mV
xm2a PG NG m2_1 VSS sg13_lv_nmos w=2u l=50u ng=4
xm2b m2_1 NG m2_2 VSS sg13_lv_nmos w=2u l=50u ng=4
xm2c m2_2 NG m2_3 VSS sg13_lv_nmos w=2u l=50u ng=4
xm2d m2_3 NG m2_4 VSS sg13_lv_nmos w=2u l=50u ng=4
xm2e m2_4 NG x VSS sg13_lv_nmos w=2u l=50u ng=4

* deep-triode resistor
* two 100 um segments, about 6 Mohm at 0.3 V overdrive
xmra x vr mr_1 VSS sg13_lv_nmos w=0.3u l=100u
xmrb mr_1 vr VSS VSS sg13_lv_nmos w=0.3u l=100u

* triode gate
* vr is the VSG of a pmos diode in its own well plus two 15:1 ptat steps. the
* overdrive then falls slightly with temperature, and I_U with it by about 20% over
* 0 to 70 C, which lifts the zero-slope level of VREF into its window.
* the steps are nmos pairs because a pmos pair collapses to VSS while the start-up
* overdrives NG, which turns the triode device off and stalls the loop. each input
* has a cascode gated from its pair's output against drain-induced barrier lowering
xp5 p5 PG VDD VDD sg13_lv_pmos w=5u l=25u
xp5c b PC p5 VDD sg13_lv_pmos w=5u l=2u
xmb VSS VSS b b sg13_lv_pmos w=1u l=20u

xq1ta s1 NG q1t_1 VSS sg13_lv_nmos w=1u l=50u ng=2
xq1tb q1t_1 NG q1t_2 VSS sg13_lv_nmos w=1u l=50u ng=2
xq1tc q1t_2 NG q1t_3 VSS sg13_lv_nmos w=1u l=50u ng=2
xq1td q1t_3 NG q1t_4 VSS sg13_lv_nmos w=1u l=50u ng=2
xq1te q1t_4 NG VSS VSS sg13_lv_nmos w=1u l=50u ng=2
xq1i q1c b s1 VSS sg13_lv_nmos w=7.5u l=60u ng=15
xq1s VDD b1 q1c VSS sg13_lv_nmos w=7.5u l=6u ng=15
xq1d b1 b1 s1 VSS sg13_lv_nmos w=0.5u l=60u
xq1f q1f PG VDD VDD sg13_lv_pmos w=5u l=25u
xq1c b1 PC q1f VDD sg13_lv_pmos w=5u l=2u

xq2ta s2 NG q2t_1 VSS sg13_lv_nmos w=1u l=50u ng=2
xq2tb q2t_1 NG q2t_2 VSS sg13_lv_nmos w=1u l=50u ng=2
xq2tc q2t_2 NG q2t_3 VSS sg13_lv_nmos w=1u l=50u ng=2
xq2td q2t_3 NG q2t_4 VSS sg13_lv_nmos w=1u l=50u ng=2
xq2te q2t_4 NG VSS VSS sg13_lv_nmos w=1u l=50u ng=2
xq2i q2c b1 s2 VSS sg13_lv_nmos w=7.5u l=60u ng=15
xq2s VDD vr q2c VSS sg13_lv_nmos w=7.5u l=6u ng=15
xq2d vr vr s2 VSS sg13_lv_nmos w=0.5u l=60u
xq2f q2f PG VDD VDD sg13_lv_pmos w=5u l=25u
xq2c vr PC q2f VDD sg13_lv_pmos w=5u l=2u

* cascode bias
* 1/125 of the cascode w/l leaves 110 to 150 mV across every main pmos
xpb PC PC VDD VDD sg13_lv_pmos w=0.5u l=25u
xnba PC NG nb_1 VSS sg13_lv_nmos w=0.5u l=50u
xnbb nb_1 NG nb_2 VSS sg13_lv_nmos w=0.5u l=50u
xnbc nb_2 NG nb_3 VSS sg13_lv_nmos w=0.5u l=50u
xnbd nb_3 NG nb_4 VSS sg13_lv_nmos w=0.5u l=50u
xnbe nb_4 NG VSS VSS sg13_lv_nmos w=0.5u l=50u

.ends ennor_bias

.subckt ennor_bias VDD VSS PG PC NG VR
xp3 p3 PG VDD VDD sg13_lv_pmos w=1u l=1u
xp3c PG PC p3 VDD sg13_lv_pmos w=1u l=1u
xpb PC PC VDD VDD sg13_lv_pmos w=1u l=1u
xm1 NG NG VSS VSS sg13_lv_nmos w=1u l=1u
* the triode gate
xmr x VR VSS VSS sg13_lv_nmos w=1u
+ l=10u
xq VR PC VDD VDD sg13_lv_pmos w=1u l=1u ; feed
.ends ennor_bias

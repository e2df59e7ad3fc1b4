.subckt ennor_ptat_n VDD VSS PG PC NG IN OUT SLOPE0_ON SLOPE0_OFF SLOPE1_ON SLOPE1_OFF SLOPE2_ON SLOPE2_OFF SLOPE3_ON k=1

* tail 2 I_P, scaled by k for the output stage
xnt s NG VSS VSS sg13_lv_nmos w={0.35u*k} l=87.5u ng={k}

* pair
* the input is six diode-sized fingers, a density ratio of 6 at equal currents
* the narrow diode holds its vds = vgs above 0.15 V, where a wide one would leave the
* weak-inversion law below 4 VT
xin ic IN s VSS sg13_lv_nmos w=3u l=60u ng=6
* cascode gated from OUT, a step above IN, holds the input's drain 0.09 to 0.14 V
* above s, so the supply no longer reaches the input through drain-induced lowering
xic VDD OUT ic VSS sg13_lv_nmos w=3u l=6u ng=6
xdi OUT OUT s VSS sg13_lv_nmos w=0.5u l=60u

* diode feed I_P, scaled by k
xpf pf PG VDD VDD sg13_lv_pmos w={2u*k} l=10u
xpfc OUT PC pf VDD sg13_lv_pmos w={2u*k} l=1u

* slope bank
* each bit draws a copy of about half the feed only while it is on and splits it over sixteen
* identical cascode fingers, of which 1, 2 or 4 pass to OUT and the rest go to VSS, so a unit
* tracks the feed at every corner. a unit raises the current ratio by about 7%, 15 ppm/C
xswitch0 copy0 SLOPE0_OFF VDD VDD sg13_lv_pmos w=0.5u l=1u
xcopy0 split0 PG copy0 VDD sg13_lv_pmos w={1u*k} l=8.5u
xsteer0 steer0 PC split0 VDD sg13_lv_pmos w=0.15u l={2.4u/k}
xdump0 VSS PC split0 VDD sg13_lv_pmos w=2.25u l={2.4u/k} ng=15
xswitch1 copy1 SLOPE1_OFF VDD VDD sg13_lv_pmos w=0.5u l=1u
xcopy1 split1 PG copy1 VDD sg13_lv_pmos w={1u*k} l=8.5u
xsteer1 steer1 PC split1 VDD sg13_lv_pmos w=0.3u l={2.4u/k} ng=2
xdump1 VSS PC split1 VDD sg13_lv_pmos w=2.1u l={2.4u/k} ng=14
xswitch2 copy2 SLOPE2_OFF VDD VDD sg13_lv_pmos w=0.5u l=1u
xcopy2 split2 PG copy2 VDD sg13_lv_pmos w={1u*k} l=8.5u
xsteer2 steer2 PC split2 VDD sg13_lv_pmos w=0.6u l={2.4u/k} ng=4
xdump2 VSS PC split2 VDD sg13_lv_pmos w=1.8u l={2.4u/k} ng=12
* nmos passes, so that OUT faces a gate at VSS while a bit is off
xpass0 steer0 SLOPE0_ON OUT VSS sg13_lv_nmos w=0.15u l=0.13u
xpass1 steer1 SLOPE1_ON OUT VSS sg13_lv_nmos w=0.15u l=0.13u
xpass2 steer2 SLOPE2_ON OUT VSS sg13_lv_nmos w=0.15u l=0.13u
* the sign bit adds a finger of about half the diode's density beside it, which lowers the
* density ratio by about as much as eight units raise the current ratio
xsign OUT OUT sign VSS sg13_lv_nmos w=0.3u l=66u
xsignpass sign SLOPE3_ON s VSS sg13_lv_nmos w=0.15u l=0.13u

.ends ennor_ptat_n

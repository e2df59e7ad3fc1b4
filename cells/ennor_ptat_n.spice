.subckt ennor_ptat_n VDD VSS PG PC NG IN OUT k=1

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

.ends ennor_ptat_n

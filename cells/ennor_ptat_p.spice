.subckt ennor_ptat_p VDD VSS PG PC NG IN OUT CURV0 CURV1 CURV2

* tail 2 I_P
xpt pt PG VDD VDD sg13_lv_pmos w=4u l=10u
xptc s PC pt VDD sg13_lv_pmos w=2u l=1u

* pair in one n-well tied to s
* the diode is ten input-sized fingers, a density ratio of 10 at equal currents
* l=12u keeps the diode's vsd at 3.5 VT or more, the least at ff and 70 C
xin VSS IN s s sg13_lv_pmos w=1.25u l=12u
xdi OUT OUT s s sg13_lv_pmos w=12.5u l=12u ng=10

* diode sink I_P
xnsa OUT NG ns_1 VSS sg13_lv_nmos w=0.35u l=87.5u
xnsb ns_1 NG VSS VSS sg13_lv_nmos w=0.35u l=87.5u

* curvature bank
* off pmos units leak about 1.5 times more every 10 C into OUT, which takes their
* current from the diode and raises the current ratio at the hot end
xleak0 leak0 VDD VDD VDD sg13_lv_pmos w=0.15u l=4u
xleak1 leak1 VDD VDD VDD sg13_lv_pmos w=0.3u l=4u ng=2
xleak2 leak2 VDD VDD VDD sg13_lv_pmos w=0.6u l=4u ng=4
* the pass devices are nmos, so that no gate at VDD faces OUT while a bit is off.
* minimum size, because an on gate tunnels about 1.7 pA into OUT at ff and 70 C
xpass0 leak0 CURV0 OUT VSS sg13_lv_nmos w=0.15u l=0.13u
xpass1 leak1 CURV1 OUT VSS sg13_lv_nmos w=0.15u l=0.13u
xpass2 leak2 CURV2 OUT VSS sg13_lv_nmos w=0.15u l=0.13u

.ends ennor_ptat_p

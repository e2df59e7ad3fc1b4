.subckt ennor_ptat_p VDD VSS PG PC NG IN OUT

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

.ends ennor_ptat_p

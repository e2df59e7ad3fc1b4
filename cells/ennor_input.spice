.subckt ennor_input VDD VSS IN ON OFF

* first inverter
* IN is low in the normal mode. eight minimum nmos in series leak 20 pA at ff and 70 C,
* where two of 0.15 um by 1 um leaked 1.6 nA
xp1 OFF IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xn1a OFF IN n1 VSS sg13_lv_nmos w=0.15u l=0.13u
xn1b n1 IN n2 VSS sg13_lv_nmos w=0.15u l=0.13u
xn1c n2 IN n3 VSS sg13_lv_nmos w=0.15u l=0.13u
xn1d n3 IN n4 VSS sg13_lv_nmos w=0.15u l=0.13u
xn1e n4 IN n5 VSS sg13_lv_nmos w=0.15u l=0.13u
xn1f n5 IN n6 VSS sg13_lv_nmos w=0.15u l=0.13u
xn1g n6 IN n7 VSS sg13_lv_nmos w=0.15u l=0.13u
xn1h n7 IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* second inverter
* OFF is high in the normal mode, so the nmos is minimal against gate tunnelling and the
* pmos long against leakage
xp2 ON OFF VDD VDD sg13_lv_pmos w=0.15u l=10u
xn2 ON OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u

.ends ennor_input

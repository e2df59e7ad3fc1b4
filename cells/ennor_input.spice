.subckt ennor_input VDD VSS IN ON OFF

* first inverter
* IN is low in the normal mode, so the nmos is a two-device stack against its leakage
xp1 OFF IN VDD VDD sg13_lv_pmos w=0.15u l=1u
xn1a OFF IN n1 VSS sg13_lv_nmos w=0.15u l=1u
xn1b n1 IN VSS VSS sg13_lv_nmos w=0.15u l=1u

* second inverter
* OFF is high in the normal mode, so the nmos is minimal against gate tunnelling
xp2 ON OFF VDD VDD sg13_lv_pmos w=0.15u l=1u
xn2 ON OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u

.ends ennor_input

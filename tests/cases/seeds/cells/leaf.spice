.subckt leaf VDD VSS BIAS OUT
xn OUT BIAS VSS VSS sg13_lv_nmos w=1u l=1u
xp OUT OUT VDD VDD sg13_lv_pmos w=1u l=1u
.ends leaf

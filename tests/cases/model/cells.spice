* two levels, a continuation line and a trailing comment
.subckt leafpair VDD VSS IN OUT
xin VSS IN s s sg13_lv_pmos w=1.25u
+ l=12u
xdi OUT OUT s s sg13_lv_pmos w=12.5u l=12u ng=10
xq OUT OUT VSS VSS npn13G2 Nx=1 ; one emitter
.ends leafpair

* flat, as the extraction writes it
.subckt ennor VDD VSS VREF
X0 VDD VREF net_a VSS sg13_lv_nmos w=0.5u l=6u
Cw0 net_a VSS 1.5e-15
.ends ennor

* a second definition, which ngspice ignores
.subckt leafpair A B C D
xother A B C D sg13_lv_nmos w=1u l=1u
.ends leafpair

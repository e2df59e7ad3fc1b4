.subckt ennor_ctat VDD VSS PG PC VBE

* i_q source
xpq pq PG VDD VDD sg13_lv_pmos w=4u l=10u
xpqc VBE PC pq VDD sg13_lv_pmos w=2u l=1u

* four repeated npn13G2 average their 10% area spread
* self-heating stays at the kit's default, as in the extracted netlist, which gives each
* npn13G2 its size and nothing else. at nanoamps it warms the device by microkelvin
xq1 VBE VBE VSS VSS npn13G2 Nx=1
xq2 VBE VBE VSS VSS npn13G2 Nx=1
xq3 VBE VBE VSS VSS npn13G2 Nx=1
xq4 VBE VBE VSS VSS npn13G2 Nx=1

.ends ennor_ctat

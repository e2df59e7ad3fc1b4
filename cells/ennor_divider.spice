.subckt ennor_divider TOP MID VSS

* each half is a 2u/100u diode in four 25 um segments, sized for 25 pA at ss and
* 0 C. wide devices spread least between the ss and ff corners

* upper half, n-well at TOP
xupper1 upper_1 MID TOP TOP sg13_lv_pmos w=2u l=25u
xupper2 upper_2 MID upper_1 TOP sg13_lv_pmos w=2u l=25u
xupper3 upper_3 MID upper_2 TOP sg13_lv_pmos w=2u l=25u
xupper4 MID MID upper_3 TOP sg13_lv_pmos w=2u l=25u

* lower half, n-well at MID
xlower1 lower_1 VSS MID MID sg13_lv_pmos w=2u l=25u
xlower2 lower_2 VSS lower_1 MID sg13_lv_pmos w=2u l=25u
xlower3 lower_3 VSS lower_2 MID sg13_lv_pmos w=2u l=25u
xlower4 VSS VSS lower_3 MID sg13_lv_pmos w=2u l=25u

.ends ennor_divider

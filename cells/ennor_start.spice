.subckt ennor_start VDD VSS PG PC NG

* pull-up
* gate tunnelling of a narrow 10 um pmos, from about 20 pA at ss 0 C to 0.4 nA at ff 70 C
xpu VDD su VDD VDD sg13_lv_pmos w=0.15u l=10u

* kick
* plus on VDD: with the plates the other way round the ramp stops on a timestep error
xkick VDD su cap_cmim w=5u l=5u

* injector
* sources return to NG, so once the loop runs every gate sits an NG level below its source
xipg PG su inj VSS sg13_lv_nmos w=0.15u l=0.13u
xipc PC su inj VSS sg13_lv_nmos w=0.15u l=0.13u
xinj inj su NG VSS sg13_lv_nmos w=0.15u l=0.13u

* pull-down
* five 50 um segments like the NG sinks at half the I_U width; it then sinks I_U/2,
* about 2.6 times the pull-up at ff 70 C, and releases a restart as late as that allows
xpd1 su NG pd1 VSS sg13_lv_nmos w=0.5u l=50u
xpd2 pd1 NG pd2 VSS sg13_lv_nmos w=0.5u l=50u
xpd3 pd2 NG pd3 VSS sg13_lv_nmos w=0.5u l=50u
xpd4 pd3 NG pd4 VSS sg13_lv_nmos w=0.5u l=50u
xpd5 pd4 NG VSS VSS sg13_lv_nmos w=0.5u l=50u

.ends ennor_start

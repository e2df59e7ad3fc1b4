.subckt ennor_start VDD VSS PG PC NG VR ALIVE

* pull-up
* gate tunnelling of a narrow 10 um pmos, 22 pA at ss 0 C to 0.4 nA at ff 70 C with su at VSS
xpu VDD su VDD VDD sg13_lv_pmos w=0.15u l=10u

* kick
* small, because the kick capacitance is also what the pull-up must charge for a restart
* with VDD steady
xkick VDD su cap_cmim w=2u l=2u

* detector
* the stack sinks 0.13 nA at su = 0.15 V at ss 0 C and leaks 0.4 nA at ff 70 C with su at
* VSS. the pmos copies I_U from PG, about 2 nA at ff 70 C, and nothing while the loop is dead
xda1 sb su da VSS sg13_lv_nmos w=0.3u l=10u
xda2 da su VSS VSS sg13_lv_nmos w=0.3u l=10u
xdb sb PG VDD VDD sg13_lv_pmos w=4u l=10u

* loop current
* c compares a pmos copy of half of what m2 sinks with a copy of m1 at one and a half
* times its density. while the triode drop is small, m2 carries up to four times what m1
* does, so c rises and pulls sb down. once the loop runs the copy of m1 wins and c sits
* near VSS. nothing here is on VR, because gate current on VR moves the triode overdrive
xcp c PG VDD VDD sg13_lv_pmos w=2u l=10u
xcn c NG VSS VSS sg13_lv_nmos w=0.15u l=25u
* long, because c rests about 17 mV above VSS and a 0.3u/10u device leaked 1.9 nA from
* sb there at ff 70 C
xcs sb c VSS VSS sg13_lv_nmos w=0.3u l=30u

* driver
* g is pulled down by an NG sink, not by an nmos on sb, because an nmos gate held at
* VDD tunnels about 2 nA at ff 70 C. one 50 um pmos, because the middle node of a
* two-device stack is held only by leakage and stalled the operating point at sf and 70 C
xdd g sb VDD VDD sg13_lv_pmos w=0.15u l=50u
xdc g NG VSS VSS sg13_lv_nmos w=0.15u l=50u
* hold-up
* about 75 fF keeps g up for a few hundred microseconds once the detector lets go, so
* the injector carries a partly alive loop past a few percent of I_U. from there the
* loop with 7 pF on NG grew on its own for over a millisecond at ss and 0 C
xgh g VSS cap_cmim w=7u l=7u

* injector
* sources return to NG, so once the loop runs every gate sits an NG level below its source
xipg PG g inj VSS sg13_lv_nmos w=0.15u l=2u
xipc PC g inj VSS sg13_lv_nmos w=0.15u l=2u
xinj inj g NG VSS sg13_lv_nmos w=0.15u l=2u

* pull-down
* about 0.6 I_U, 2.5 nA at ff 70 C, which holds su near VSS against the 0.4 nA pull-up
* there. 9 um2 of gate, because every um2 on NG leaks at ff 70 C
xpd su NG pv VSS sg13_lv_nmos w=0.15u l=60u
* the pull-down passes only while VR is up. with NG up and VR near VSS, m2 and the loop
* current copy are off and sb reads alive, so su must be let rise. at ss and 0 C that
* state held the injector off for over 1 ms
xpv pv VR VSS VSS sg13_lv_nmos w=0.15u l=10u

* alive
* sb sits high in normal operation, so the first nmos is minimal against gate tunnelling,
* and the long first pmos keeps the draw in nanoamps while sb crosses mid-rail
xan1 alive_n sb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xap1 alive_n sb VDD VDD sg13_lv_pmos w=0.15u l=20u
xan2a ALIVE alive_n alive_1 VSS sg13_lv_nmos w=0.15u l=1u
xan2b alive_1 alive_n VSS VSS sg13_lv_nmos w=0.15u l=1u
xap2 ALIVE alive_n VDD VDD sg13_lv_pmos w=0.15u l=1u

.ends ennor_start

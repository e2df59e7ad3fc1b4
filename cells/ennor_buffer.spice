.subckt ennor_buffer VDD VSS NG VBE FB TOP

* tail 3 I_U
* one 0.35 um finger at three times the density of the NG diode
xtail tail NG VSS VSS sg13_lv_nmos w=0.35u l=29.2u

* input pair
* the feedback side runs at VDS = VGS and the vbe side near the mirror level, so
* each device is a chain of eight 12 um segments, which holds the drain-voltage
* offset under 0.7 mV. w/l = 1.2/96 keeps VGS near 5 VT at ff and 70 C and the
* tail above 4 VT at ss and 70 C
xinp1 mirror VBE inp_1 VSS sg13_lv_nmos w=1.2u l=12u
xinp2 inp_1 VBE inp_2 VSS sg13_lv_nmos w=1.2u l=12u
xinp3 inp_2 VBE inp_3 VSS sg13_lv_nmos w=1.2u l=12u
xinp4 inp_3 VBE inp_4 VSS sg13_lv_nmos w=1.2u l=12u
xinp5 inp_4 VBE inp_5 VSS sg13_lv_nmos w=1.2u l=12u
xinp6 inp_5 VBE inp_6 VSS sg13_lv_nmos w=1.2u l=12u
xinp7 inp_6 VBE inp_7 VSS sg13_lv_nmos w=1.2u l=12u
xinp8 inp_7 VBE tail VSS sg13_lv_nmos w=1.2u l=12u
xinn1 TOP FB inn_1 VSS sg13_lv_nmos w=1.2u l=12u
xinn2 inn_1 FB inn_2 VSS sg13_lv_nmos w=1.2u l=12u
xinn3 inn_2 FB inn_3 VSS sg13_lv_nmos w=1.2u l=12u
xinn4 inn_3 FB inn_4 VSS sg13_lv_nmos w=1.2u l=12u
xinn5 inn_4 FB inn_5 VSS sg13_lv_nmos w=1.2u l=12u
xinn6 inn_5 FB inn_6 VSS sg13_lv_nmos w=1.2u l=12u
xinn7 inn_6 FB inn_7 VSS sg13_lv_nmos w=1.2u l=12u
xinn8 inn_7 FB tail VSS sg13_lv_nmos w=1.2u l=12u

* mirror
* the long diode lifts VSG to about 0.4 V, which lowers the vds of the vbe side
xmd mirror mirror VDD VDD sg13_lv_pmos w=1u l=40u
xmo TOP mirror VDD VDD sg13_lv_pmos w=1u l=40u

* compensation
* 1.2 pF puts the unity-gain frequency well below the pair transit frequency
xcc TOP VSS cap_cmim w=28u l=28u

.ends ennor_buffer

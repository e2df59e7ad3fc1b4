.subckt ennor VDD VSS VREF ALIVE FAST SLOPE0 SLOPE1 SLOPE2 SLOPE3 CURV0 CURV1 CURV2

* mode inputs
xfast VDD VSS FAST fast_on fast_off ennor_input
xslope0 VDD VSS SLOPE0 slope0_on slope0_off ennor_input
xslope1 VDD VSS SLOPE1 slope1_on slope1_off ennor_input
xslope2 VDD VSS SLOPE2 slope2_on slope2_off ennor_input
xslope3 VDD VSS SLOPE3 slope3_on slope3_off ennor_input
xcurv0 VDD VSS CURV0 curv0_on curv0_off ennor_input
xcurv1 VDD VSS CURV1 curv1_on curv1_off ennor_input
xcurv2 VDD VSS CURV2 curv2_on curv2_off ennor_input

* bias and start-up
xbias VDD VSS PG PC NG VR fast_on fast_off ennor_bias
xstart VDD VSS PG PC NG VR ALIVE ennor_start

* halved vbe
xctat VDD VSS PG PC VBE ennor_ctat
* the follower input FB is its own port, so the loop can be opened in its bench
xbuf VDD VSS NG VBE TOP TOP ennor_buffer
xdiv TOP MID VSS ennor_divider

* ptat steps
xs1 VDD VSS PG PC NG MID O1 curv0_on curv1_on curv2_on ennor_ptat_p
xs2 VDD VSS PG PC NG O1 O2 curv0_on curv1_on curv2_on ennor_ptat_p
xs3 VDD VSS PG PC NG O2 O3 curv0_on curv1_on curv2_on ennor_ptat_p
* the output stage runs at 4 I_P, because it alone charges the load at start-up
xs4 VDD VSS PG PC NG O3 VREF slope0_on slope0_off slope1_on slope1_off slope2_on slope2_off slope3_on ennor_ptat_n k=2

.ends ennor

.subckt ennor VDD VSS VREF

* bias and start-up
xbias VDD VSS PG PC NG ennor_bias
xstart VDD VSS PG PC NG ennor_start

* halved vbe
xctat VDD VSS PG PC VBE ennor_ctat
* the follower input FB is its own port, so the loop can be opened in its bench
xbuf VDD VSS NG VBE TOP TOP ennor_buffer
xdiv TOP MID VSS ennor_divider

* ptat steps
xs1 VDD VSS PG PC NG MID O1 ennor_ptat_p
xs2 VDD VSS PG PC NG O1 O2 ennor_ptat_p
xs3 VDD VSS PG PC NG O2 O3 ennor_ptat_p
* the output stage runs at 4 I_P, because it alone charges the load at start-up
xs4 VDD VSS PG PC NG O3 VREF ennor_ptat_n k=2

.ends ennor

.subckt ennor VDD VSS VREF
xbias VDD VSS PG PC NG VR ennor_bias
xa VDD VSS NG VREF leaf
cw_pg PG VSS 20f
.ends ennor

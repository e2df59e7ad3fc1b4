* ennor_ctrl as its RTL in Icarus Verilog, through d_cosim
* needs the compiled wrapper from make logic and the parameter vdd

* inputs
* one threshold at half the supply, so a slow input edge never reads as unknown
.model ctrl_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
actrl_in [clk rst_n alive load code6 code5 code4 code3 code2 code1 code0]
+ [ctrl_clk_d ctrl_rst_n_d ctrl_alive_d ctrl_load_d ctrl_code6_d ctrl_code5_d ctrl_code4_d
+ ctrl_code3_d ctrl_code2_d ctrl_code1_d ctrl_code0_d] ctrl_input

* logic
* an output delay of 10 ns instead of the default 1 ns keeps the outputs that follow the reset
* at time zero from being scheduled behind the first time step
.model ctrl_logic d_cosim simulation="ivlng" delay=10n
+ sim_args=["$ROOT/build/logic/ennor_ctrl_cosim.vvp"]
actrl [ctrl_clk_d ctrl_rst_n_d ctrl_alive_d ctrl_load_d ctrl_code6_d ctrl_code5_d ctrl_code4_d
+ ctrl_code3_d ctrl_code2_d ctrl_code1_d ctrl_code0_d]
+ [ctrl_fast_n_d ctrl_slope3_d ctrl_slope2_d ctrl_slope1_d ctrl_slope0_d ctrl_curv2_d ctrl_curv1_d
+ ctrl_curv0_d ctrl_ready_d] ctrl_logic

* fast comes out of the logic inverted, so that it is 1 at the operating point
.model ctrl_invert d_inverter(rise_delay=1n fall_delay=1n)
actrl_fast ctrl_fast_n_d ctrl_fast_d ctrl_invert

* outputs
* the bridges switch in 100 ns rather than their default 1 ns and drive through 10 kohm,
* so the inverters behind them see the edges and source resistance of a real driver
.model ctrl_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100n t_fall=100n)
actrl_out [ctrl_fast_d ctrl_slope3_d ctrl_slope2_d ctrl_slope1_d ctrl_slope0_d ctrl_curv2_d
+ ctrl_curv1_d ctrl_curv0_d ctrl_ready_d]
+ [ctrl_fast_a ctrl_slope3_a ctrl_slope2_a ctrl_slope1_a ctrl_slope0_a ctrl_curv2_a ctrl_curv1_a
+ ctrl_curv0_a ctrl_ready_a] ctrl_output
rctrl_fast ctrl_fast_a fast 10k
rctrl_slope3 ctrl_slope3_a slope3 10k
rctrl_slope2 ctrl_slope2_a slope2 10k
rctrl_slope1 ctrl_slope1_a slope1 10k
rctrl_slope0 ctrl_slope0_a slope0 10k
rctrl_curv2 ctrl_curv2_a curv2 10k
rctrl_curv1 ctrl_curv1_a curv1 10k
rctrl_curv0 ctrl_curv0_a curv0 10k
rctrl_ready ctrl_ready_a ready 10k

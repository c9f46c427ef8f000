* pa_seq RTL run by Icarus inside ngspice through d_cosim
* The deck must define the parameter vdd. $ROOT is replaced by the bench runner.
* The image's top, pa_seq_cosim, applies a reset held low from time zero at 1 ps, so no
* clock edge is needed.

.subckt pa_seq_rtl clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on

* Inputs
Ainputs [clk rst_n en lp] [clk_d rst_n_d en_d lp_d] pa_seq_rtl_adc
.model pa_seq_rtl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Sequencer
* ivlng takes the top module's input ports in declaration order, then its outputs.
Asequencer [clk_d rst_n_d en_d lp_d] [drv_on_q rf_on_q clamp_q bias_on_q fast_q ready_q lp_on_q] pa_seq_rtl_vvp
.model pa_seq_rtl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pa_seq_cosim.vvp"] delay=1p

* Outputs as the routed netlist drives them: a flip-flop behind the clock tree, then the
* output cell below on every port, into the pin loads of flow/pa_seq/constraint.sdc. Cells,
* delays and edges come from flow/pa_seq/output_edges.tcl on the routed result at the
* typical Liberty (1.2 V, 25 C) without derate. Each ramp is the 20 % to 80 % transition
* divided by 0.6, since the bridge ramps linearly over the whole swing, and each buffer
* delay is the clk to port delay (50 % to 50 %) less half the ramp and 2 ps of bridges.
*   port     cell           clk to port, rise/fall   transition, rise/fall
*   drv_on   sg13g2_buf_1   633/595 ps               151/116 ps
*   rf_on    sg13g2_buf_1   606/574 ps               74/59 ps
*   clamp    sg13g2_buf_1   639/647 ps               95/75 ps
*   bias_on  sg13g2_buf_1   698/647 ps               169/130 ps
*   fast     sg13g2_buf_2   829/758 ps               377/290 ps
*   ready    sg13g2_buf_1   549/525 ps               58/46 ps
*   lp_on    sg13g2_buf_1   536/517 ps               70/56 ps
Adrv_on drv_on_q drv_on_d pa_seq_rtl_drv_on
.model pa_seq_rtl_drv_on d_buffer rise_delay=505p fall_delay=496p
Arf_on rf_on_q rf_on_d pa_seq_rtl_rf_on
.model pa_seq_rtl_rf_on d_buffer rise_delay=542p fall_delay=523p
Aclamp clamp_q clamp_d pa_seq_rtl_clamp
.model pa_seq_rtl_clamp d_buffer rise_delay=558p fall_delay=583p
Abias_on bias_on_q bias_on_d pa_seq_rtl_bias_on
.model pa_seq_rtl_bias_on d_buffer rise_delay=555p fall_delay=537p
Afast fast_q fast_d pa_seq_rtl_fast
.model pa_seq_rtl_fast d_buffer rise_delay=513p fall_delay=514p
Aready ready_q ready_d pa_seq_rtl_ready
.model pa_seq_rtl_ready d_buffer rise_delay=499p fall_delay=485p
Alp_on lp_on_q lp_on_d pa_seq_rtl_lp_on
.model pa_seq_rtl_lp_on d_buffer rise_delay=476p fall_delay=468p

Adrv_on_out [drv_on_d] [drv_on] pa_seq_rtl_drv_on_dac
.model pa_seq_rtl_drv_on_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=252p t_fall=193p
Arf_on_out [rf_on_d] [rf_on] pa_seq_rtl_rf_on_dac
.model pa_seq_rtl_rf_on_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=123p t_fall=98p
Aclamp_out [clamp_d] [clamp] pa_seq_rtl_clamp_dac
.model pa_seq_rtl_clamp_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=158p t_fall=125p
Abias_on_out [bias_on_d] [bias_on] pa_seq_rtl_bias_on_dac
.model pa_seq_rtl_bias_on_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=282p t_fall=217p
Afast_out [fast_d] [fast] pa_seq_rtl_fast_dac
.model pa_seq_rtl_fast_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=628p t_fall=483p
Aready_out [ready_d] [ready] pa_seq_rtl_ready_dac
.model pa_seq_rtl_ready_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=97p t_fall=77p
Alp_on_out [lp_on_d] [lp_on] pa_seq_rtl_lp_on_dac
.model pa_seq_rtl_lp_on_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=117p t_fall=93p

.ends pa_seq_rtl

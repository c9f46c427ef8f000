* pa_seq RTL run by Icarus inside ngspice through d_cosim
* The deck must define the parameter vdd. $ROOT is replaced by the bench runner.
* The image's top, pa_seq_cosim, applies a reset held low from time zero at 1 ps, so no
* clock edge is needed.

.subckt pa_seq_rtl clk rst_n en drv_on rf_on clamp bias_on fast ready

* Inputs
Ainputs [clk rst_n en] [clk_d rst_n_d en_d] pa_seq_rtl_adc
.model pa_seq_rtl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Sequencer
* ivlng takes the top module's input ports in declaration order, then its outputs.
Asequencer [clk_d rst_n_d en_d] [drv_on_q rf_on_q clamp_q bias_on_q fast_q ready_q] pa_seq_rtl_vvp
.model pa_seq_rtl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pa_seq_cosim.vvp"] delay=1p

* Outputs as the routed netlist drives them: a flip-flop behind the clock tree, then a
* sg13g2_buf_1 on every port, into the pin loads of flow/pa_seq/constraint.sdc. Delays
* and edges come from flow/pa_seq/output_edges.tcl on the routed result at the typical
* Liberty (1.2 V, 25 C) without derate. Each ramp is the 20 % to 80 % transition
* divided by 0.6, since the bridge ramps linearly over the whole swing, and each buffer
* delay is the clk to port delay (50 % to 50 %) less half the ramp and 2 ps of bridges.
*   port     clk to port, rise/fall   transition, rise/fall
*   drv_on   604/572 ps               164/126 ps
*   rf_on    572/544 ps               51/41 ps
*   clamp    561/576 ps               46/37 ps
*   bias_on  626/589 ps               117/90 ps
*   fast     961/855 ps               541/412 ps
*   ready    565/541 ps               63/50 ps
Adrv_on drv_on_q drv_on_d pa_seq_rtl_drv_on
.model pa_seq_rtl_drv_on d_buffer rise_delay=465p fall_delay=465p
Arf_on rf_on_q rf_on_d pa_seq_rtl_rf_on
.model pa_seq_rtl_rf_on d_buffer rise_delay=528p fall_delay=508p
Aclamp clamp_q clamp_d pa_seq_rtl_clamp
.model pa_seq_rtl_clamp d_buffer rise_delay=521p fall_delay=543p
Abias_on bias_on_q bias_on_d pa_seq_rtl_bias_on
.model pa_seq_rtl_bias_on d_buffer rise_delay=527p fall_delay=512p
Afast fast_q fast_d pa_seq_rtl_fast
.model pa_seq_rtl_fast d_buffer rise_delay=509p fall_delay=509p
Aready ready_q ready_d pa_seq_rtl_ready
.model pa_seq_rtl_ready d_buffer rise_delay=510p fall_delay=497p

Adrv_on_out [drv_on_d] [drv_on] pa_seq_rtl_drv_on_dac
.model pa_seq_rtl_drv_on_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=273p t_fall=210p
Arf_on_out [rf_on_d] [rf_on] pa_seq_rtl_rf_on_dac
.model pa_seq_rtl_rf_on_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=85p t_fall=68p
Aclamp_out [clamp_d] [clamp] pa_seq_rtl_clamp_dac
.model pa_seq_rtl_clamp_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=76p t_fall=62p
Abias_on_out [bias_on_d] [bias_on] pa_seq_rtl_bias_on_dac
.model pa_seq_rtl_bias_on_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=195p t_fall=151p
Afast_out [fast_d] [fast] pa_seq_rtl_fast_dac
.model pa_seq_rtl_fast_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=901p t_fall=687p
Aready_out [ready_d] [ready] pa_seq_rtl_ready_dac
.model pa_seq_rtl_ready_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=106p t_fall=84p

.ends pa_seq_rtl

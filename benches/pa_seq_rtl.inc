* pa_seq RTL run by Icarus inside ngspice through d_cosim
* The deck must define the parameter vdd. $ROOT is replaced by the bench runner.
* Icarus applies reset only on an edge, so hold rst_n low over a clock edge. Until
* then the outputs read low, clamp included.

.subckt pa_seq_rtl clk rst_n en drv_on rf_on clamp bias_on fast ready

* Inputs
Ainputs [clk rst_n en] [clk_d rst_n_d en_d] pa_seq_rtl_adc
.model pa_seq_rtl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Sequencer
* ivlng takes the top module's input ports in declaration order, then its outputs.
* The output delay is the CLK to Q delay of sg13g2_dfrbp_1 into 10 fF (0.19 ns to
* 0.21 ns, typical Liberty, cell_rise and cell_fall of pin Q).
Asequencer [clk_d rst_n_d en_d] [drv_on_d rf_on_d clamp_d bias_on_d fast_d ready_d] pa_seq_rtl_vvp
.model pa_seq_rtl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pa_seq.vvp"] delay=200p

* Outputs
* Edges follow sg13g2_dfrbp_1 pin Q into 10 fF in sg13g2_stdcell_typ_1p20V_25C.lib,
* tables rise_transition and fall_transition against CLK (53.5 ps and 41.3 ps at an
* 18.6 ps clock slew). The Liberty slews are 20 % to 80 %, and the bridge ramps
* linearly over the whole swing, so we divide them by 0.6.
Aoutputs [drv_on_d rf_on_d clamp_d bias_on_d fast_d ready_d] [drv_on rf_on clamp bias_on fast ready] pa_seq_rtl_dac
.model pa_seq_rtl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=89p t_fall=69p

.ends pa_seq_rtl

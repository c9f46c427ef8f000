* silepa: Class-E transmit amplifier, top level
.subckt silepa VDD VDRAIN VSS rf_in rf_out clk rst_n en lp ready
Xseq clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on VDD VSS pa_seq
Xpwrdn drv_on rf_on clamp bias_on fast lp_on VDD VDDG gate gate_lp rf_en rf_en_lp
+ bias_n fast_n fast_p fast_top_n bias_n_lp fast_n_lp fast_p_lp fast_top_n_lp VSS pa_pwrdn
Xdriver rf_in rf_en rf_en_lp drive drive_lp VDDG VSS pa_driver
Xcore drive core_gate core_drain drv_out VDDG core_vss pa_core
Xcore_lp drive_lp gate_lp core_lp_drain drv_out_lp VDDG core_lp_vss pa_core_lp
Xbias bias_n fast_n fast_p fast_top_n gate drv_out
+ bias_n_lp fast_n_lp fast_p_lp fast_top_n_lp gate_lp drv_out_lp VDD VSS pa_bias
Xload drain rf_out VDRAIN VSS pa_load

* core wiring, computed from the drawn metal and vias by layout/pa_core.tcl; the gate's
* feed sits inside the extracted core, between Cc and the switch's fingers
Rcore_drain core_drain drain {r_core_drain_typical} tc1={r_core_drain_tc1} scale={r_core_drain_scale}
Rcore_source core_vss VSS {r_core_source_typical} tc1={r_core_source_tc1} scale={r_core_source_scale}

* small core's wiring until it is drawn: straps for its own 0.8 mA to 1.2 mA a finger, about 3 % of
* its on-resistance each side
Rcore_lp_drain core_lp_drain drain 0.05
Rcore_lp_source core_lp_vss VSS 0.05

* gate current probe, which also keeps core_gate for the model bench
Vcore_gate gate core_gate 0
.ends silepa

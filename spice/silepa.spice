* silepa: Class-E transmit amplifier, top level
.subckt silepa VDD VDRAIN VSS rf_in rf_out clk rst_n en ready
Xseq clk rst_n en drv_on rf_on clamp bias_on fast ready VDD VSS pa_seq
Xpwrdn drv_on rf_on clamp bias_on fast VDD VDDG gate rf_en bias_n fast_n fast_p fast_top_n VSS pa_pwrdn
Xdriver rf_in rf_en drive VDDG VSS pa_driver
Xcore drive core_gate core_drain drv_out VDDG core_vss pa_core
Xbias bias_n fast_n fast_p fast_top_n gate drv_out VDD VSS pa_bias
Xload drain rf_out VDRAIN VSS pa_load

* core wiring, computed from the drawn metal and vias by layout/pa_core.tcl; the gate's
* feed sits inside the extracted core, between Cc and the switch's fingers
Rcore_drain core_drain drain {r_core_drain_typical} tc1={r_core_drain_tc1} scale={r_core_drain_scale}
Rcore_source core_vss VSS {r_core_source_typical} tc1={r_core_source_tc1} scale={r_core_source_scale}

* gate current probe, which also keeps core_gate for the model bench
Vcore_gate gate core_gate 0
.ends silepa

* silepa top level for the model bench's netlist reader
.subckt silepa VDD VDRAIN VSS rf_in rf_out clk rst_n en ready
Xdriver rf_in rf_en drive VDDG VSS pa_driver
Xcore drive sw_gate sw_drain drv_out VDDG core_vss pa_core
Xbias bias_n fast_n fast_p fast_top_n sw_gate drv_out VDD VSS pa_bias
Xload drain rf_out VDRAIN VSS pa_load
Rcore_drain sw_drain drain {r_core_drain}
Rcore_source core_vss VSS {r_core_source}
.ends silepa

* silepa top level with the small core, for the model bench's netlist reader
.subckt silepa VDD VDRAIN VSS rf_in rf_out clk rst_n en lp ready
Xdriver rf_in rf_en rf_en_lp drive drive_lp VDDG VSS pa_driver
Xcore drive sw_gate sw_drain drv_out VDDG core_vss pa_core
Xcore_lp drive_lp gate_lp lp_drain drv_out_lp VDDG lp_vss pa_core_lp
Xload drain rf_out VDRAIN VSS pa_load
Rcore_drain sw_drain drain {r_core_drain}
Rcore_source core_vss VSS {r_core_source}
Rcore_lp_drain lp_drain drain 0.05
Rcore_lp_source lp_vss VSS 0.05
.ends silepa

* small top level with the amplifier's ports
.subckt silepa VDD VDRAIN VSS rf_in rf_out clk rst_n en lp ready
Xseq clk rst_n en lp a b c d e ready f VDD VSS pa_seq
Xinv rf_in drive VDD VSS inv
Xcore drive rf_out VDRAIN VSS core
.ends silepa

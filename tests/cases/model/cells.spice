* cells for the model bench's netlist reader, with ind_q12 given twice as signoff writes it
.subckt pa_core drive gate drain out VDDG VSS
XM2 drain gate_f VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 m=250
Rgate gate gate_f 0.6
.ends pa_core

.subckt ind_q12 p n l=1n
Lmain p n {l}
.ends ind_q12

.subckt ind_q12 p n l=1n
Lmain p n {l}
.ends ind_q12

.subckt pa_load drain rf_out VDRAIN VSS
Xfeed VDRAIN drain ind_q12 l=0.4n
.ends pa_load

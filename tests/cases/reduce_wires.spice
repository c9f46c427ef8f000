.param r_core_drain=0.02
.param r_core_gate_typical=0.6

* linear cores for the model bench's small-core tables
.subckt pa_core drive gate drain out VDDG VSS
Gswitch drain VSS gate VSS 1
Cgate gate VSS 3p
Cmiller drain gate 1p
Cdrain drain VSS 2p
Ccouple gate out 40p
.ends pa_core

.subckt pa_core_lp drive gate drain out VDDG VSS
Gswitch drain VSS gate VSS 0.1
Cgate gate VSS 0.4p
Cmiller drain gate 0.1p
Cdrain drain VSS 0.3p
Ccouple gate out 5p
.ends pa_core_lp

.subckt pa_load drain rf_out VDRAIN VSS
Rfeed VDRAIN drain 1
.ends pa_load

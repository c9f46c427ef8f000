* extracted core: the gate reaches the fingers through a net of its own, and the thick-oxide device is not counted
.subckt core drive drain vdrain vss
X0 drain gate_fingers vss vss sg13_lv_nmos w=10u l=0.13u ng=2
X1 vdrain drive vss vss sg13_hv_nmos w=1u l=0.45u
C0 drive gate_fingers 1f
R0 drive gate_fingers 1
.ends core

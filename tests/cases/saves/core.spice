* schematic core
.subckt core drive drain vdrain vss
XMsw drain drive vss vss sg13_lv_nmos w=10u l=0.13u ng=2
.ends core

* inverter
.subckt inv in out vdd vss
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
XMn out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends inv

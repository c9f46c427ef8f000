* silepa cells for the two-level test deck
.subckt core vdd vdrain gate drain vss params: w=1u
XM1 drain gate vss vss sg13_lv_nmos w={w} l=0.13u ng=4
xm2 drain gate mid vss sg13_hv_nmos w=1u l=0.45u
rsh mid vss 10
xr1 drain vdrain rsil w=0.5u l=2u
xc1 drain vss cap_cmim w=10u l=10u
.ends core

.subckt driver vdd in en out vss
xm3 out in vss vss sg13_lv_nmos w=1u l=0.13u
xm4 out in
+ vdd vdd
* a comment between continuation lines
+ sg13_lv_pmos w=2u
+ l=0.13u
xm5 net1 en vdd vdd sg13_lv_pmos w = 1u l = 0.13u
.ends

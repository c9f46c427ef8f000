* one MIM square over MIM.g
.subckt oversize a b
Xbig a b cap_cmim w=100u l=100u
.ends oversize

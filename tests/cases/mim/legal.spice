* two MIM units, one at the generator's largest and one at MIM.g's limit
.subckt legal a b
Xsmall a b cap_cmim w=30u l=30u
Xlarge a
+ b cap_cmim w=75u l=75u
Xrf a b cap_rfcmim w=10e-6 l=10e-6
.ends legal

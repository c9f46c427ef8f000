* pa_bias: switched rsil dividers that set the switch gate's mean level
.subckt pa_bias bias_n fast_n fast_p gate VDD VSS

* main divider, ratio 0.55 and about 590 ohm Thevenin, 0.5 mA while on
* the cut switch (about 50 ohm) is counted in the top leg
XMbp top bias_n VDD VDD sg13_lv_pmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XRtop top gate VSS rsil w=1u l=147.4u
XRbot gate VSS VSS rsil w=1u l=189.2u

* fast-charge divider, same ratio at one fifth of the resistance
* both legs are cut, because its 250 ohm bottom leg would otherwise load the gate swing
XMfp ftop fast_n VDD VDD sg13_lv_pmos w=100u l=0.13u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
XRftop ftop gate VSS rsil w=2u l=55u
XRfbot gate fbot VSS rsil w=2u l=70.2u
XMfn fbot fast_p VSS VSS sg13_lv_nmos w=50u l=0.13u ng=6 ad=9.5p as=12p pd=52.28u ps=69.55u
.ends pa_bias

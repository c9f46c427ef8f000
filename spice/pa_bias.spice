* pa_bias: switched rsil dividers from VDD to the last stage's output, tapped at the switch gate
.subckt pa_bias bias_n fast_n fast_p fast_top_n gate drv_out
+ bias_n_lp fast_n_lp fast_p_lp fast_top_n_lp gate_lp drv_out_lp VDD VSS

* The bottom legs return to the last stage's output, not to VSS. Cc holds the gate at
* k times that output plus the divider's level, so the gate's low level sits near
* 0.09 VDD whether or not the drive toggles. A still drive then leaves the switch off,
* and the first pulse after it cannot lift the gate above its normal high level.

* main divider, ratio 0.09 and about 200 ohm Thevenin; the cut switch (about 50 ohm)
* is counted in the top leg
XMbp top bias_n VDD VDD sg13_lv_pmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XRtop top gate VSS rsil w=1u l=312u
XRbot gate drv_out VSS rsil w=2u l=61.7u

* fast-charge divider, same ratio at one third of the resistance; both legs are cut,
* the bottom one by a transmission gate because the last stage's output swings rail to rail
XMfp ftop fast_top_n VDD VDD sg13_lv_pmos w=100u l=0.13u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
XRftop ftop gate VSS rsil w=2u l=204.4u
XRfbot gate fbot VSS rsil w=4u l=32.4u
XMfn fbot fast_p drv_out VSS sg13_lv_nmos w=30u l=0.13u ng=4 ad=5.7p as=7.95p pd=31.52u ps=47.12u
XMftp fbot fast_n drv_out VDD sg13_lv_pmos w=60u l=0.13u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u

* small core's pair, the same ratios at 16/3 of the resistance, since its Cc and gate are
* 3/16 of the main ones; the switches are 3/16 too, so they keep their share of the top legs
XMbp_lp top_lp bias_n_lp VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u
XRtop_lp top_lp gate_lp VSS rsil w=1u l=1663.896u
XRbot_lp gate_lp drv_out_lp VSS rsil w=2u l=329.0461u
XMfp_lp ftop_lp fast_top_n_lp VDD VDD sg13_lv_pmos w=18.75u l=0.13u ng=2 ad=3.5625p as=6.375p pd=19.51u ps=38.86u
XRftop_lp ftop_lp gate_lp VSS rsil w=2u l=1090.0652u
XRfbot_lp gate_lp fbot_lp VSS rsil w=4u l=172.7892u
XMfn_lp fbot_lp fast_p_lp drv_out_lp VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMftp_lp fbot_lp fast_n_lp drv_out_lp VDD sg13_lv_pmos w=11.25u l=0.13u ng=2 ad=2.1375p as=3.825p pd=12.01u ps=23.86u
.ends pa_bias


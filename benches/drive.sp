* silepa drive bench: rf_in held still through wake-up and paused while awake
.include $ROOT/benches/silepa_rtl.inc

.param tper={1/2.44e9}

* one request from 10 ns to 140 ns
Ven en_src 0 pwl(0 0 9.95n 0 10.05n {vdd} 139.95n {vdd} 140.05n 0)
Ren en_src en 50
Vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
Rrst rst_src rst_n 50

* full mode
Rlp 0 lp 50

* clock at carrier/8
Vclk clk_src 0 pulse(0 {vdd} {tper/4} 50p 50p {4*tper-50p} {8*tper})
Rclk clk_src clk 50

* Carrier, still and low from the start until ready has risen (about 70 ns), and again
* for 10 ns while awake. Gate edges sit in the carrier's low half, so no runt pulse
* reaches rf_in.
Vrf_run rf_run 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
Vrf_gate rf_gate 0 pwl(0 0 70.38n 0 70.39n 1 99.89n 1 99.90n 0 110.14n 0 110.15n 1)
Brf rf_src 0 v=v(rf_run)*v(rf_gate)
Rrf rf_src rf_in 50

.control
set filetype=binary
tran 4p 170n
write drive.raw
.endc
.end

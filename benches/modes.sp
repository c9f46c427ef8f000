* silepa modes bench: short requests, requests that end during wake-up, reset while transmitting, and sleep entry with the drive and clock stopping
.include $ROOT/benches/silepa_rtl.inc

.param tper={1/2.44e9}

* Requests: a one-clock pulse at 8 ns, which raises drv_on for one cycle; one at 25 ns
* that ends one cycle after rf_on rose; one at 50 ns that ends while the fast divider is
* on; and a long one from 95 ns. Once it is awake and driving, rst_n is low from 165 ns
* to 170 ns, and the request, still high, wakes the amplifier again. Its sleep entry at
* 280 ns is followed by eight clock edges and then a stopped clock.
Ven en_src 0 pwl(0 0 7.95n 0 8.05n {vdd} 11.23n {vdd} 11.33n 0
+ 24.95n 0 25.05n {vdd} 33.15n {vdd} 33.25n 0
+ 49.95n 0 50.05n {vdd} 72.95n {vdd} 73.05n 0
+ 94.95n 0 95.05n {vdd} 279.95n {vdd} 280.05n 0)
Ren en_src en 50
Vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd} 165n {vdd} 165.1n 0 170n 0 170.1n {vdd})
Rrst rst_src rst_n 50

* Clock at carrier/8, gated off in its low phase after the eighth edge past the last request.
Vclk_run clk_run 0 pulse(0 {vdd} {tper/4} 50p 50p {4*tper-50p} {8*tper})
Vclk_gate clk_gate 0 pwl(0 1 307.5n 1 307.6n 0)
Bclk clk_src 0 v=v(clk_run)*v(clk_gate)
Rclk clk_src clk 50

* Carrier, stopped low together with the last request. The gate edge sits in the
* carrier's low half, so no runt pulse reaches rf_in.
Vrf_run rf_run 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
Vrf_gate rf_gate 0 pwl(0 1 279.89n 1 279.90n 0)
Brf rf_src 0 v=v(rf_run)*v(rf_gate)
Rrf rf_src rf_in 50

.control
set filetype=binary
tran 4p 385n
write modes.raw
.endc
.end

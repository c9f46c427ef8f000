* silepa modes bench: short requests, requests that end during wake-up, reset while transmitting, both cores on both rails, and sleep entry with the drive and clock stopping
.include $ROOT/benches/silepa_cells.inc
.include $ROOT/benches/pa_seq_rtl.inc

.param tper={1/2.44e9}

* sequencer view: the RTL through d_cosim
.subckt pa_seq clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on VDD VSS
Xrtl clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on pa_seq_rtl
.ends pa_seq

* Supplies, each through 0.2 nH of routing. The drain rail steps down to a low-power rail
* of 0.25 V from 300 ns to 320 ns and back up from 520 ns to 540 ns, while asleep.
Vvdd vdd_src 0 {vdd}
Lvdd vdd_src vdd_pin 0.2n
Vvdrain vdrain_src 0 pwl(0 {vdrain} 300n {vdrain} 320n 0.25 520n 0.25 540n {vdrain})
Lvdrain vdrain_src vdrain_pin 0.2n

Rload rf_out 0 50
.include $ROOT/benches/silepa_rtl_dut.inc
.save v(xdut.core_lp_drain)

* Requests, full mode on the full rail first: a one-clock pulse at 8 ns, which raises
* drv_on for one cycle; one at 25 ns that ends one cycle after rf_on rose; one at 50 ns
* that ends while the fast divider is on; and a long one from 95 ns. Once it is awake and
* driving, rst_n is low from 165 ns to 170 ns, and the request, still high, wakes the
* amplifier again until 280 ns.
* Then four 80 ns bursts: 330 ns, the small core on the low rail, with lp falling during
* the burst at 380 ns; 430 ns, the main core on the low rail; 550 ns, the small core on
* the full rail; 660 ns, the main core on the full rail. The last sleep entry at 740 ns
* is followed by eight clock edges and then a stopped clock.
Ven en_src 0 pwl(0 0 7.95n 0 8.05n {vdd} 11.23n {vdd} 11.33n 0
+ 24.95n 0 25.05n {vdd} 33.15n {vdd} 33.25n 0
+ 49.95n 0 50.05n {vdd} 72.95n {vdd} 73.05n 0
+ 94.95n 0 95.05n {vdd} 279.95n {vdd} 280.05n 0
+ 329.95n 0 330.05n {vdd} 409.95n {vdd} 410.05n 0
+ 429.95n 0 430.05n {vdd} 509.95n {vdd} 510.05n 0
+ 549.95n 0 550.05n {vdd} 629.95n {vdd} 630.05n 0
+ 659.95n 0 660.05n {vdd} 739.95n {vdd} 740.05n 0)
Ren en_src en 50
Vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd} 165n {vdd} 165.1n 0 170n 0 170.1n {vdd})
Rrst rst_src rst_n 50
Vlp lp_src 0 pwl(0 0 299.95n 0 300.05n {vdd} 379.95n {vdd} 380.05n 0
+ 519.95n 0 520.05n {vdd} 639.95n {vdd} 640.05n 0)
Rlp lp_src lp 50

* Clock at carrier/8, gated off in its low phase after the eighth edge past the last request.
Vclk_run clk_run 0 pulse(0 {vdd} {tper/4} 50p 50p {4*tper-50p} {8*tper})
Vclk_gate clk_gate 0 pwl(0 1 766.5n 1 766.6n 0)
Bclk clk_src 0 v=v(clk_run)*v(clk_gate)
Rclk clk_src clk 50

* Carrier, stopped low together with the last request. The gate edge sits in the
* carrier's low half, so no runt pulse reaches rf_in.
Vrf_run rf_run 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
Vrf_gate rf_gate 0 pwl(0 1 740.13n 1 740.14n 0)
Brf rf_src 0 v=v(rf_run)*v(rf_gate)
Rrf rf_src rf_in 50

.control
set filetype=binary
tran 4p 850n
write modes.raw
.endc
.end

* silepa drive bench: rf_in held still through wake-up and paused while awake
.include $ROOT/spice/ind_q12.spice
.include $ROOT/spice/pa_load.spice
.include $ROOT/spice/pa_core.spice
.include $ROOT/spice/pa_driver.spice
.include $ROOT/spice/pa_bias.spice
.include $ROOT/spice/pa_pwrdn.spice
.include $ROOT/spice/silepa.spice
.include $ROOT/benches/pa_seq_rtl.inc

* sequencer view for this bench: the RTL through d_cosim
.subckt pa_seq clk rst_n en drv_on rf_on clamp bias_on fast ready VDD VSS
Xrtl clk rst_n en drv_on rf_on clamp bias_on fast ready pa_seq_rtl
.ends pa_seq

.param tper={1/2.44e9}

* supplies, each through 0.2 nH of routing
Vvdd vdd_src 0 {vdd}
Lvdd vdd_src vdd_pin 0.2n
Vvdrain vdrain_src 0 {vdrain}
Lvdrain vdrain_src vdrain_pin 0.2n

* one request from 10 ns to 140 ns
Ven en_src 0 pwl(0 0 9.95n 0 10.05n {vdd} 139.95n {vdd} 140.05n 0)
Ren en_src en 50
Vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
Rrst rst_src rst_n 50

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

Rload rf_out 0 50
Cready ready 0 10f

Xdut vdd_pin vdrain_pin 0 rf_in rf_out clk rst_n en ready silepa

* figures' vectors, then every terminal net of the thin-oxide devices
.save v(rf_out) v(en) v(vdd_src) i(vvdd) v(vdrain_src) i(vvdrain) v(rf_src) v(rf_in)
.save v(vdd_pin) v(vdrain_pin) v(clk) v(rst_n) v(ready)
.save v(xdut.drv_on) v(xdut.rf_on) v(xdut.clamp) v(xdut.bias_on) v(xdut.fast)
.save v(xdut.vddg) v(xdut.gate) v(xdut.drain) v(xdut.drive) v(xdut.rf_en)
.save v(xdut.bias_n) v(xdut.fast_n) v(xdut.fast_p) v(xdut.fast_top_n)
.save v(xdut.xpwrdn.hdr_g) v(xdut.xpwrdn.rf_on_b) v(xdut.xpwrdn.clamp_b) v(xdut.xpwrdn.clamp_g)
.save v(xdut.xdriver.nand_out) v(xdut.xdriver.nand_mid) v(xdut.xdriver.stage1)
.save v(xdut.drv_out) v(xdut.xbias.top) v(xdut.xbias.ftop) v(xdut.xbias.fbot)

.control
set filetype=binary
tran 4p 170n
write drive.raw
.endc
.end

* silepa itself after the bench's load: ready's load, the amplifier and the saved nets
Cready ready 0 10f

Xdut vdd_pin vdrain_pin 0 rf_in rf_out clk rst_n en lp ready silepa

* figures' vectors, then every terminal net of the thin-oxide devices, listed at build time
.save v(rf_out) v(en) v(vdd_src) i(vvdd) v(vdrain_src) i(vvdrain) v(rf_src) v(rf_in)
.save v(vdd_pin) v(vdrain_pin) v(clk) v(rst_n) v(ready)
.save v(xdut.drv_on) v(xdut.rf_on) v(xdut.clamp) v(xdut.bias_on) v(xdut.fast)
.save v(xdut.vddg) v(xdut.gate) v(xdut.drain)
.save v(lp) v(xdut.lp_on) v(xdut.gate_lp)
.include $ROOT/build/benches/saves.inc

* silepa with its sequencer as RTL, supplies through 0.2 nH, the 50 ohm load and the saved nets
.include $ROOT/benches/silepa_cells.inc
.include $ROOT/benches/pa_seq_rtl.inc

* sequencer view: the RTL through d_cosim
.subckt pa_seq clk rst_n en drv_on rf_on clamp bias_on fast ready VDD VSS
Xrtl clk rst_n en drv_on rf_on clamp bias_on fast ready pa_seq_rtl
.ends pa_seq

* supplies, each through 0.2 nH of routing
Vvdd vdd_src 0 {vdd}
Lvdd vdd_src vdd_pin 0.2n
Vvdrain vdrain_src 0 {vdrain}
Lvdrain vdrain_src vdrain_pin 0.2n

Rload rf_out 0 50
Cready ready 0 10f

Xdut vdd_pin vdrain_pin 0 rf_in rf_out clk rst_n en ready silepa

* figures' vectors, then every terminal net of the thin-oxide devices, listed at build time
.save v(rf_out) v(en) v(vdd_src) i(vvdd) v(vdrain_src) i(vvdrain) v(rf_src) v(rf_in)
.save v(vdd_pin) v(vdrain_pin) v(clk) v(rst_n) v(ready)
.save v(xdut.drv_on) v(xdut.rf_on) v(xdut.clamp) v(xdut.bias_on) v(xdut.fast)
.save v(xdut.vddg) v(xdut.gate) v(xdut.drain)
.include $ROOT/build/benches/saves.inc

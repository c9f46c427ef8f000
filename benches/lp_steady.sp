* silepa low-power steady state: the small core on the drain supply rail, rf_in at lp_duty and lp_edge, into 50 ohms
.include $ROOT/benches/silepa_cells.inc

.param tper={1/2.44e9}

* sequencer replaced by its awake levels with the small core selected, each through 50 ohms;
* fast held for the first 25 ns, then down in 50 ps
.subckt pa_seq clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on VDD VSS
Vhigh high VSS {vdd}
Vlow low VSS 0
Bfast fast_src VSS V={vdd}*min(1, max(0, (25.05n - time)/50p))
Rdrv_on high drv_on 50
Rrf_on high rf_on 50
Rbias_on high bias_on 50
Rready high ready 50
Rclamp low clamp 50
Rlp_on high lp_on 50
Rfast fast_src fast 50
.ends pa_seq

* carrier as in the load-pull bench, a function of time so that it sets no breakpoints
Brf rf_src 0 V={vdd}*max(0, min(1, min((time - {tper}*floor(time/{tper}))/{lp_edge},
+ 1 - (time - {tper}*floor(time/{tper}) - {tper*lp_duty/100})/{lp_edge})))
Rrf rf_src rf_in 50
Vhold hold 0 {vdd}
Rclk 0 clk 50
Rrst hold rst_n 50
Ren hold en 50
Rlp hold lp 50

* supplies, each through 0.2 nH of routing; the drain rail is the trim's
Vvdd vdd_src 0 {vdd}
Lvdd vdd_src vdd_pin 0.2n
Vvdrain vdrain_src 0 {rail}
Lvdrain vdrain_src vdrain_pin 0.2n

* 50 ohm load, in the load-pull bench's form so that its post reads it
Lseries rf_out load_mid 1e-15
Cseries load_mid load_r 1
Rload load_r 0 50
Cready ready 0 10f

Xdut vdd_pin vdrain_pin 0 rf_in rf_out clk rst_n en lp ready silepa

.save v(rf_out) v(load_r) i(lseries) v(vdd_src) i(vvdd) v(vdrain_src) i(vvdrain) v(rf_src) v(rf_in)
.save v(vdd_pin) v(vdrain_pin) v(xdut.gate) v(xdut.gate_lp) v(xdut.drain)
.include $ROOT/build/benches/saves.inc

.control
set filetype=binary
tran 4p 80n
write loadpull.raw
.endc
.end

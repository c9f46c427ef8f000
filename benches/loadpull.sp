* silepa load-pull bench: steady state into a load at a given VSWR and phase, rf_in at a given duty and edge
.include $ROOT/benches/silepa_cells.inc

.param tper={1/2.44e9}
.param rad={3.141592653589793/180}
.param omega={360*rad*2.44e9}

* Load: 50 ohm times (1 + g)/(1 - g), g of magnitude (vswr - 1)/(vswr + 1) at angle phase,
* as a resistor behind one series reactance. The unused element is left as a short.
.param gmag={(vswr-1)/(vswr+1)}
.param gre={gmag*cos(phase*rad)}
.param gim={gmag*sin(phase*rad)}
.param gden={(1-gre)*(1-gre)+gim*gim}
.param rload={50*(1-gre*gre-gim*gim)/gden}
.param xload={50*2*gim/gden}
.param lseries={xload > 0 ? xload/omega : 1e-15}
.param cseries={xload < 0 ? -1/(omega*xload) : 1}

* The two timed sources are written as functions of time, not as pulse and pwl sources, so
* that ngspice sets no breakpoints at their corners: a time step that ends just short of a
* corner left a step of under 1e-15 s to it, and the steps after it fell below the minimum.

* sequencer replaced by its awake levels, each through 50 ohms; fast held for the first 25 ns,
* then down in 50 ps
.subckt pa_seq clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on VDD VSS
Vhigh high VSS {vdd}
Vlow low VSS 0
Bfast fast_src VSS V={vdd}*min(1, max(0, (25.05n - time)/50p))
Rdrv_on high drv_on 50
Rrf_on high rf_on 50
Rbias_on high bias_on 50
Rready high ready 50
Rclamp low clamp 50
Rlp_on low lp_on 50
Rfast fast_src fast 50
.ends pa_seq

* carrier from 50 ohms, duty (percent) at the 50 % crossings and edge (s) from rail to rail;
* clock, reset and enable held
* the pulse (0 {vdd} 0 {edge} {edge} {tper*duty/100-edge} {tper}), from the time into its period
Brf rf_src 0 V={vdd}*max(0, min(1, min((time - {tper}*floor(time/{tper}))/{edge},
+ 1 - (time - {tper}*floor(time/{tper}) - {tper*duty/100})/{edge})))
Rrf rf_src rf_in 50
Vhold hold 0 {vdd}
Rclk 0 clk 50
Rrst hold rst_n 50
Ren hold en 50
Rlp 0 lp 50

* supplies, each through 0.2 nH of routing
Vvdd vdd_src 0 {vdd}
Lvdd vdd_src vdd_pin 0.2n
Vvdrain vdrain_src 0 {vdrain}
Lvdrain vdrain_src vdrain_pin 0.2n

Lseries rf_out load_mid {lseries}
Cseries load_mid load_r {cseries}
Rload load_r 0 {rload}
Cready ready 0 10f

Xdut vdd_pin vdrain_pin 0 rf_in rf_out clk rst_n en lp ready silepa

.save v(rf_out) v(load_r) i(lseries) v(vdd_src) i(vvdd) v(vdrain_src) i(vvdrain) v(rf_src) v(rf_in)
.save v(vdd_pin) v(vdrain_pin) v(clk) v(rst_n) v(ready) v(xdut.gate) v(xdut.drain)
.include $ROOT/build/benches/saves.inc

.control
set filetype=binary
tran 4p 60n
write loadpull.raw
.endc
.end

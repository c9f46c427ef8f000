* silepa burst load-pull bench: one burst from sleep, wake-up and sleep entry included, into a load at a given VSWR and phase, rf_in at a given duty and edge
.include $ROOT/benches/silepa_cells.inc
.include $ROOT/benches/silepa_rtl_top.inc

.param tper={1/2.44e9}
.param rad={3.141592653589793/180}
.param omega={360*rad*2.44e9}

* Load as in the load-pull bench: 50 ohm times (1 + g)/(1 - g), g of magnitude
* (vswr - 1)/(vswr + 1) at angle phase, as a resistor behind one series reactance. The
* unused element is left as a short.
.param gmag={(vswr-1)/(vswr+1)}
.param gre={gmag*cos(phase*rad)}
.param gim={gmag*sin(phase*rad)}
.param gden={(1-gre)*(1-gre)+gim*gim}
.param rload={50*(1-gre*gre-gim*gim)/gden}
.param xload={50*2*gim/gden}
.param lseries={xload > 0 ? xload/omega : 1e-15}
.param cseries={xload < 0 ? -1/(omega*xload) : 1}
Lseries rf_out load_mid {lseries}
Cseries load_mid load_r {cseries}
Rload load_r 0 {rload}

.include $ROOT/benches/silepa_rtl_dut.inc

* carrier from 50 ohms, duty (percent) at the 50 % crossings and edge (s) from rail to rail,
* written as a function of time as in the load-pull bench, so that it sets no breakpoints
Brf rf_src 0 V={vdd}*max(0, min(1, min((time - {tper}*floor(time/{tper}))/{edge},
+ 1 - (time - {tper}*floor(time/{tper}) - {tper*duty/100})/{edge})))
Rrf rf_src rf_in 50

* clock at carrier/8, enable and reset as in the pa bench, each from 50 ohms; one request
* from 10 ns to 80 ns, then 30 ns asleep
Vclk clk_src 0 pulse(0 {vdd} {tper/4} 50p 50p {4*tper-50p} {8*tper})
Rclk clk_src clk 50
Ven en_src 0 pwl(0 0 9.95n 0 10.05n {vdd} 79.95n {vdd} 80.05n 0)
Ren en_src en 50
Vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
Rrst rst_src rst_n 50
Rlp 0 lp 50

.control
set filetype=binary
tran 4p 110n
write burst_loadpull.raw
.endc
.end

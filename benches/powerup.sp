* silepa power-up bench: supplies ramp from 0 with rst_n low and clk still, then one burst
.include $ROOT/benches/silepa_cells.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/flow/pa_seq_routed.spice

* sequencer view: the routed netlist from make flow at transistor level, so its
* flip-flops come up from the ramp on their own
.subckt pa_seq clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on VDD VSS
Xcells clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on VDD VSS pa_seq_routed
.ends pa_seq

.param tper={1/2.44e9}

* VDD and VDRAIN ramp together from 0 over 100 ns, each through 0.2 nH
Vvdd vdd_src 0 pwl(0 0 100n {vdd})
Lvdd vdd_src vdd_pin 0.2n
Vvdrain vdrain_src 0 pwl(0 0 100n {vdrain})
Lvdrain vdrain_src vdrain_pin 0.2n

* rst_n low from the start and released at 260 ns, after the supply current has been
* read from 200 ns to 250 ns
Vrst rst_src 0 pwl(0 0 260n 0 260.1n {vdd})
Rrst rst_src rst_n 50

* Clock still until 270 ns, then 33 cycles at carrier/8, which stop in the low phase
* nine edges after en falls
Vclk clk_src 0 pulse(0 {vdd} {270n+tper/4} 50p 50p {4*tper-50p} {8*tper} 33)
Rclk clk_src clk 50

* One request from 275 ns to 348.5 ns
Ven en_src 0 pwl(0 0 274.95n 0 275.05n {vdd} 348.45n {vdd} 348.55n 0)
Ren en_src en 50

* full mode
Rlp 0 lp 50

* Carrier, low through wake-up (ready rises near 336 ns) and running for 20 periods from
* 340 ns, so it stops low as en falls
Vrf rf_src 0 pulse(0 {vdd} 340n 50p 50p {tper/2-50p} {tper} 20)
Rrf rf_src rf_in 50

Rload rf_out 0 50
Cready ready 0 10f

Xdut vdd_pin vdrain_pin 0 rf_in rf_out clk rst_n en lp ready silepa

* Time step. The step control alone sets it, under 0.5 ns, except while the carrier
* runs. There this source puts a breakpoint every 4 ps, which holds the step to 4 ps as
* in the other benches.
Vstep step 0 pulse(0 1 339.5n 4p 4p 0 8p 1190)
Rstep step 0 1k

* figures' vectors, then every terminal net of the thin-oxide devices, listed at build time
.save v(rf_out) v(en) v(vdd_src) i(vvdd) v(vdrain_src) i(vvdrain) v(rf_src) v(rf_in)
.save v(vdd_pin) v(vdrain_pin) v(clk) v(rst_n) v(ready)
.save v(xdut.drv_on) v(xdut.rf_on) v(xdut.clamp) v(xdut.bias_on) v(xdut.fast)
.save v(xdut.vddg) v(xdut.gate) v(xdut.drain)
.include $ROOT/build/benches/saves.inc

* KLU instead of ngspice's default sparse solver. With the sequencer's cells at ss and
* -40 C the default solver spent 87 s of the first 130 s factoring and 17.6 min on the
* whole run. KLU keeps every corner under 9 min, though it is slower at the others.
.option klu

.control
set filetype=binary
tran 100p 380n 0 0.5n
write powerup.raw
.endc
.end

* silepa low-power burst: wake-up, steady state and sleep entry with lp high, on the drain supply rail
.include $ROOT/benches/silepa_cells.inc
.include $ROOT/benches/pa_seq_rtl.inc

* sequencer as RTL through d_cosim
.subckt pa_seq clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on VDD VSS
Xrtl clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on pa_seq_rtl
.ends pa_seq

* supplies, each through 0.2 nH of routing; the drain rail is the trim's
Vvdd vdd_src 0 {vdd}
Lvdd vdd_src vdd_pin 0.2n
Vvdrain vdrain_src 0 {rail}
Lvdrain vdrain_src vdrain_pin 0.2n
Rload rf_out 0 50
.include $ROOT/benches/silepa_rtl_dut.inc

.param tper={1/2.44e9}

* the pa bench's carrier, clock, enable and reset, with lp high from the start
Vrf rf_src 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
Rrf rf_src rf_in 50
Vclk clk_src 0 pulse(0 {vdd} {tper/4} 50p 50p {4*tper-50p} {8*tper})
Rclk clk_src clk 50
Ven en_src 0 pwl(0 0 9.95n 0 10.05n {vdd} 139.95n {vdd} 140.05n 0)
Ren en_src en 50
Vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
Rrst rst_src rst_n 50
Vlp lp_src 0 {vdd}
Rlp lp_src lp 50

.control
set filetype=binary
tran 4p 170n
write pa.raw
.endc
.end

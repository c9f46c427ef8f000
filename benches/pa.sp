* silepa pa bench: wake-up, 2.44 GHz steady state and sleep entry
.include $ROOT/benches/silepa_rtl.inc

.param tper={1/2.44e9}

* carrier, clock at carrier/8, enable and reset, each from 50 ohms
Vrf rf_src 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
Rrf rf_src rf_in 50
Vclk clk_src 0 pulse(0 {vdd} {tper/4} 50p 50p {4*tper-50p} {8*tper})
Rclk clk_src clk 50
Ven en_src 0 pwl(0 0 9.95n 0 10.05n {vdd} 139.95n {vdd} 140.05n 0)
Ren en_src en 50
Vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
Rrst rst_src rst_n 50

* full mode
Rlp 0 lp 50

.control
set filetype=binary
tran 4p 170n
write pa.raw
.endc
.end

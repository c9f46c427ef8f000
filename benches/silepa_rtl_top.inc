* silepa's sequencer as RTL and the supplies through 0.2 nH, ahead of the bench's load.
* The deck includes benches/silepa_cells.inc first, then this, then its load on rf_out,
* then benches/silepa_rtl_dut.inc.
.include $ROOT/benches/pa_seq_rtl.inc

* sequencer view: the RTL through d_cosim
.subckt pa_seq clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on VDD VSS
Xrtl clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on pa_seq_rtl
.ends pa_seq

* supplies, each through 0.2 nH of routing
Vvdd vdd_src 0 {vdd}
Lvdd vdd_src vdd_pin 0.2n
Vvdrain vdrain_src 0 {vdrain}
Lvdrain vdrain_src vdrain_pin 0.2n


* silepa sleep bench: power-down current with the sequencer as kit cells at transistor level
.include $ROOT/benches/silepa_cells.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/flow/pa_seq_routed.spice

* sequencer view for this bench: the routed netlist from make flow, fill cells included
.subckt pa_seq clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on VDD VSS
Xcells clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on VDD VSS pa_seq_routed
.ends pa_seq

* supplies, each through 0.2 nH of routing
Vvdd vdd_src 0 {vdd}
Lvdd vdd_src vdd_pin 0.2n
Vvdrain vdrain_src 0 {vdrain}
Lvdrain vdrain_src vdrain_pin 0.2n

* reset held low through the operating point and released at 10 ns; clock, enable and
* drive still and low, each from 50 ohms
Vrst rst_src 0 pwl(0 0 10n 0 10.1n {vdd})
Rrst rst_src rst_n 50
Vclk clk_src 0 0
Rclk clk_src clk 50
Ven en_src 0 0
Ren en_src en 50
Rlp 0 lp 50
Vrf rf_src 0 0
Rrf rf_src rf_in 50

Rload rf_out 0 50
Cready ready 0 10f

Xdut vdd_pin vdrain_pin 0 rf_in rf_out clk rst_n en lp ready silepa

.save i(vvdd) i(vvdrain) v(xdut.gate) v(xdut.gate_lp) v(xdut.vddg)

.control
tran 100p 200n
meas tran ivdd avg i(vvdd) from=150n to=200n
meas tran ivdrain avg i(vvdrain) from=150n to=200n
let i_vdd_ua = -ivdd*1e6
let i_vdrain_ua = -ivdrain*1e6
let i_pd_ua = i_vdd_ua + i_vdrain_ua
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_vdrain_ua = $&i_vdrain_ua"
echo "i_pd_ua = $&i_pd_ua"
.endc
.end

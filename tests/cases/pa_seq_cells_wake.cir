pa_seq standard cells through a wake and a sleep at tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/rtl/pa_seq_cells.spice
.param vdd=1.2
.temp 27
.option method=gear

* Supplies and sources
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk clk 0 pulse(0 {vdd} 1.64n 50p 50p 1.59n 3.28n)
Vrst rst_n 0 pwl(0 0 5n 0 5.05n {vdd})
Ven en 0 pwl(0 0 5.5n 0 5.55n {vdd} 70n {vdd} 70.05n 0)
* lp falls partway through the burst, which must keep the low-power core
Vlp lp 0 pwl(0 0 3n 0 3.05n {vdd} 40n {vdd} 40.05n 0)

Xsequencer clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on VDD VSS pa_seq_cells

* Loads
Cdrv_on drv_on 0 10f
Crf_on rf_on 0 10f
Cclamp clamp 0 10f
Cbias_on bias_on 0 10f
Cfast fast 0 10f
Cready ready 0 10f
Clp_on lp_on 0 10f

.control
set wr_singlescale
set wr_vecnames
tran 200p 86n
wrdata pa_seq_cells_wake.txt v(clk) v(rst_n) v(en) v(lp) v(drv_on) v(rf_on) v(clamp) v(bias_on) v(fast) v(ready) v(lp_on)
.endc
.end

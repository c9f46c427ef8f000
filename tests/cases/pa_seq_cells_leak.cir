pa_seq standard cells asleep at ff, 85 C and 1.32 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/rtl/pa_seq_cells.spice
.param vdd=1.32
.temp 85
* Trapezoidal integration rings in the supply current here, gear does not.
.option method=gear

* Supplies and still inputs
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk clk 0 0
Vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
Ven en 0 0
Vlp lp 0 0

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
tran 1n 100n
meas tran idd_sleep avg i(Vdd) from=90n to=100n
meas tran clamp_sleep find v(clamp) at=100n
meas tran drv_on_sleep find v(drv_on) at=100n
meas tran lp_on_sleep find v(lp_on) at=100n
echo "sleep supply current $&idd_sleep A"
.endc
.end

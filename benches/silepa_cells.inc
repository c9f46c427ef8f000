* silepa's cells, its top level and the core's wiring resistances
.include $ROOT/spice/ind_q12.spice
.include $ROOT/spice/pa_load.spice
.include $ROOT/spice/pa_core.spice
.include $ROOT/spice/pa_core_lp.spice
.include $ROOT/spice/pa_driver.spice
.include $ROOT/spice/pa_bias.spice
.include $ROOT/spice/pa_pwrdn.spice
.include $ROOT/spice/silepa.spice
.include $ROOT/build/layout/pa_core_wires.spice

* silepa with its sequencer as RTL, supplies through 0.2 nH, the 50 ohm load and the saved nets
.include $ROOT/benches/silepa_cells.inc
.include $ROOT/benches/silepa_rtl_top.inc
Rload rf_out 0 50
.include $ROOT/benches/silepa_rtl_dut.inc

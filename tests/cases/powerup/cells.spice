* silepa cells for the power-up test deck, with a sequencer of kit cells
.subckt silepa_pa vdd vdrain en rf_out clk rst_n ready vss
xm1 rf_out gate vss vss sg13_lv_nmos w=1u l=0.13u
xm2 gate en vdd vdd sg13_lv_pmos w=1u l=0.13u
xseq clk rst_n en ready vdd vss seq_cells
.ends silepa_pa

.subckt seq_cells clk rst_n en ready vdd vss
xm9 inner clk vss vss sg13_lv_nmos w=1u l=0.13u
xm10 ready inner vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends seq_cells

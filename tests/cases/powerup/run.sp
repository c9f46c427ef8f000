silepa power-up test deck
.lib /nonexistent/kit/cornerMOSlv.lib mos_tt
.include cells.spice

vvdd vdd_src 0 pwl(0 0 100n 1.2)
vvdrain vdrain_src 0 pwl(0 0 100n 0.33)
Xdut vdd_src vdrain_src en rf_out clk rst_n ready 0 silepa_pa
rload rf_out 0 50

.control
tran 100p 400n
.endc
.end

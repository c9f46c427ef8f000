silepa two-level test deck
.lib /nonexistent/kit/cornerMOSlv.lib mos_tt
.include cells.spice
.param vdrain=0.33
.option savecurrents

vvdd vdd_src 0 1.2
vvdrain vdrain_src 0 {vdrain}
Xdut vdd_src vdrain_src rf_in rf_out en 0 silepa_pa   $ amplifier under test
rload rf_out gnd 50
vrf rf_src 0 sin(0 0.2 2.44g)
rsrc rf_src rf_in 50

.subckt silepa_pa vdd vdrain rf_in rf_out en vss
XCORE vdd vdrain gate rf_out vss core w=2u   ; switch and tank
xdrv vdd rf_in en gate vss driver
xinv1 en en_b vdd vss sg13g2_inv_1
.ends silepa_pa

.control
tran 1p 170n
xbogus a b nowhere
.endc
.end

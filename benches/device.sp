* silepa device bench: switch and header figures per micron
.include corner.inc
.param wtest=10u

* switch on-resistance at the gate's high level
Vgon gon 0 {vg_high}
Vdon13 don13 0 50m
Xon13 don13 gon 0 0 sg13_lv_nmos w={wtest} l=0.13u ng=10 ad=1.9e-12 as=2.08e-12 pd=13.8e-6 ps=16.04e-6
Vdon15 don15 0 50m
Xon15 don15 gon 0 0 sg13_lv_nmos w={wtest} l=0.15u ng=10 ad=1.9e-12 as=2.08e-12 pd=13.8e-6 ps=16.04e-6

* switch off current, gate at 0
Vdoff13 doff13 0 {vds_off}
Xoff13 doff13 0 0 0 sg13_lv_nmos w={wtest} l=0.13u ng=10 ad=1.9e-12 as=2.08e-12 pd=13.8e-6 ps=16.04e-6
Vdoff15 doff15 0 {vds_off}
Xoff15 doff15 0 0 0 sg13_lv_nmos w={wtest} l=0.15u ng=10 ad=1.9e-12 as=2.08e-12 pd=13.8e-6 ps=16.04e-6

* header candidates off, source and bulk at vdd_off
Vhdr hdr 0 {vdd_off}
Vlvp_d lvp_d 0 0
Xlvp lvp_d hdr hdr hdr sg13_lv_pmos w={wtest} l=0.13u ng=10 ad=1.9e-12 as=2.08e-12 pd=13.8e-6 ps=16.04e-6
Vhvp_d hvp_d 0 0
Xhvp hvp_d hdr hdr hdr sg13_hv_pmos w={wtest} l=0.4u ng=10 ad=1.9e-12 as=2.08e-12 pd=13.8e-6 ps=16.04e-6

* header candidates on, 50 mV across
Vhon hon 0 {vdd_on}
Vlvp_on lvp_on 0 {vdd_on-0.05}
Xlvpon lvp_on 0 hon hon sg13_lv_pmos w={wtest} l=0.13u ng=10 ad=1.9e-12 as=2.08e-12 pd=13.8e-6 ps=16.04e-6
Vhvp_on hvp_on 0 {vdd_on-0.05}
Xhvpon hvp_on 0 hon hon sg13_hv_pmos w={wtest} l=0.4u ng=10 ad=1.9e-12 as=2.08e-12 pd=13.8e-6 ps=16.04e-6

* Gate and drain charge against a 0 to 1.2 V ramp, on one 10 um finger with the switch's
* drawn junctions. With ng the kit's card keeps only 1/ng of a finger's outer fringe.
Vgq gq 0 pwl(0 0 1n 1.2)
Xcg 0 gq 0 0 sg13_lv_nmos w={wtest} l=0.13u ng=1 ad=1.96e-12 as=1.96e-12 pd=10.79e-6 ps=10.79e-6
Vdq dq 0 pwl(0 0 1n 1.2)
Xcd dq 0 0 0 sg13_lv_nmos w={wtest} l=0.13u ng=1 ad=1.96e-12 as=1.96e-12 pd=10.79e-6 ps=10.79e-6

.control
set num_threads=1
op
let um = 10
let ron13 = 0.05/(-i(vdon13))*um
let ron15 = 0.05/(-i(vdon15))*um
let ioff13 = -i(vdoff13)/um*1e9
let ioff15 = -i(vdoff15)/um*1e9
let ioff_lvp = i(vlvp_d)/um*1e9
let ioff_hvp = i(vhvp_d)/um*1e9
let ron_lvp = 0.05/i(vlvp_on)*um
let ron_hvp = 0.05/i(vhvp_on)*um
echo "ron13_ohm_um = $&ron13"
echo "ron15_ohm_um = $&ron15"
echo "ioff13_na_um = $&ioff13"
echo "ioff15_na_um = $&ioff15"
echo "ioff_lvp_na_um = $&ioff_lvp"
echo "ioff_hvp_na_um = $&ioff_hvp"
echo "ron_lvp_ohm_um = $&ron_lvp"
echo "ron_hvp_ohm_um = $&ron_hvp"
tran 1p 1n
meas tran qg integ i(vgq) from=0 to=1n
meas tran qd integ i(vdq) from=0 to=1n
let cg = -qg/1.2/10*1e15
let cd = -qd/1.2/10*1e15
echo "cg_ff_um = $&cg"
echo "cd_ff_um = $&cd"
.endc
.end

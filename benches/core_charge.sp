* silepa core charge bench: drain and switch gate charge of pa_core over 0 to 1.2 V ramps
.include $ROOT/spice/pa_core.spice
.include $ROOT/build/layout/pa_core_wires.spice

* drain ramp, every other port at 0 V, so the charge counts the junction, the overlap and the wiring
Vdrain drain 0 pwl(0 0 1n 1.2)
Vgate gate 0 0
Vdrive drive 0 0
Vout out 0 0
Vvddg vddg 0 0
Xdut drive gate drain out vddg 0 pa_core

* Gate ramp with Cc's bottom plate ramped alongside, so Cc holds no charge and the gate
* port's charge is the switch's own with its wiring
Vgate_g gate_g 0 pwl(0 0 1n 1.2)
Vout_g out_g 0 pwl(0 0 1n 1.2)
Vdrain_g drain_g 0 0
Vdrive_g drive_g 0 0
Vvddg_g vddg_g 0 0
Xgate drive_g gate_g drain_g out_g vddg_g 0 pa_core

.save i(vdrain) i(vgate_g)

.control
tran 1p 1n
meas tran q_drain integ i(vdrain) from=0 to=1n
meas tran q_gate integ i(vgate_g) from=0 to=1n
let q_drain_pc = -q_drain*1e12
let c_drain_pf = q_drain_pc/1.2
let q_gate_pc = -q_gate*1e12
echo "q_drain_pc = $&q_drain_pc"
echo "c_drain_pf = $&c_drain_pf"
echo "q_gate_pc = $&q_gate_pc"
.endc
.end

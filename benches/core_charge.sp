* silepa core charge bench: drain charge of pa_core over a 0 to 1.2 V ramp
.include $ROOT/spice/pa_core.spice

* every other port held at 0 V, so the charge counts the junction, the overlap and the wiring
Vdrain drain 0 pwl(0 0 1n 1.2)
Vgate gate 0 0
Vdrive drive 0 0
Vout out 0 0
Vvddg vddg 0 0

Xdut drive gate drain out vddg 0 pa_core

.save i(vdrain)

.control
tran 1p 1n
meas tran q_drain integ i(vdrain) from=0 to=1n
let q_drain_pc = -q_drain*1e12
let c_drain_pf = q_drain_pc/1.2
echo "q_drain_pc = $&q_drain_pc"
echo "c_drain_pf = $&c_drain_pf"
.endc
.end

* silepa core bench: switch gate swing of pa_core alone under 2.44 GHz drive
.include $ROOT/spice/pa_core.spice
.include $ROOT/build/layout/pa_core_wires.spice

.param tper={1/2.44e9}

* The second driver stage (80 um nmos, 200 um pmos) has about 9.4 and 9.9 ohm at tt from
* the device figures, so the drive comes through 10 ohm. It rests high, which leaves the
* last stage's output low as in the amplifier, and starts toggling at 1 ns.
Vdrv drv_src 0 pulse({vdd} 0 1n 40p 40p {tper/2-40p} {tper})
Rdrv drv_src drive 10

Vvddg vddg 0 {vdd}

* main divider of pa_bias without its cut switch: top leg from VDD, bottom leg to the
* last stage's output; about 200 ohm with Cc and the gate, so 9 ns a time constant
XRtop vddg gate 0 rsil w=1u l=312u
XRbot gate out 0 rsil w=2u l=61.7u

* drain on its design load of 6.5 ohm from the drain rail
Vvdrain vdrain 0 {vdrain}
Rload vdrain drain 6.5

Xdut drive gate drain out vddg 0 pa_core

.save v(gate) v(drain)

.control
tran 2p 60n
meas tran gate_high max v(gate) from=57.95n to=60n
meas tran gate_low min v(gate) from=57.95n to=60n
let gate_swing_v = gate_high - gate_low
echo "gate_high_v = $&gate_high"
echo "gate_low_v = $&gate_low"
echo "gate_swing_v = $&gate_swing_v"
.endc
.end

* silepa pin-load bench: charge that each sequencer output moves into pa_pwrdn's gates
.include corner.inc

* pa_pwrdn alone on VDD, with both gate nodes held low and VDDG on its own decoupling
Vvdd vdd 0 {vdd}
Vgate gate 0 0
Vgate_lp gate_lp 0 0
Cvddg vddg 0 93p
Xpwrdn drv_on rf_on clamp bias_on fast lp_on vdd vddg gate gate_lp rf_en rf_en_lp
+ bias_n fast_n fast_p fast_top_n bias_n_lp fast_n_lp fast_p_lp fast_top_n_lp 0 pa_pwrdn

* Each control toggles on its own from its sleep level and back, with 0.2 ns edges, so
* every source's charge over one edge is that input's load.
.param edge=0.2n
Vdrv_on drv_on 0 pwl(0 0 10n 0 {10n+edge} {vdd} 30n {vdd} {30n+edge} 0)
Vrf_on rf_on 0 pwl(0 0 50n 0 {50n+edge} {vdd} 70n {vdd} {70n+edge} 0)
Vclamp clamp 0 pwl(0 {vdd} 90n {vdd} {90n+edge} 0 110n 0 {110n+edge} {vdd})
Vbias_on bias_on 0 pwl(0 0 130n 0 {130n+edge} {vdd} 150n {vdd} {150n+edge} 0)
Vfast fast 0 pwl(0 0 170n 0 {170n+edge} {vdd} 190n {vdd} {190n+edge} 0)
Vlp_on lp_on 0 pwl(0 0 210n 0 {210n+edge} {vdd} 230n {vdd} {230n+edge} 0)

.control
set num_threads=1
tran 5p 240n
meas tran q_drv_on_rise integ i(vdrv_on) from=10n to=20n
meas tran q_drv_on_fall integ i(vdrv_on) from=30n to=40n
meas tran q_rf_on_rise integ i(vrf_on) from=50n to=60n
meas tran q_rf_on_fall integ i(vrf_on) from=70n to=80n
meas tran q_clamp_fall integ i(vclamp) from=90n to=100n
meas tran q_clamp_rise integ i(vclamp) from=110n to=120n
meas tran q_bias_on_rise integ i(vbias_on) from=130n to=140n
meas tran q_bias_on_fall integ i(vbias_on) from=150n to=160n
meas tran q_fast_rise integ i(vfast) from=170n to=180n
meas tran q_fast_fall integ i(vfast) from=190n to=200n
meas tran q_lp_on_rise integ i(vlp_on) from=210n to=220n
meas tran q_lp_on_fall integ i(vlp_on) from=230n to=240n

* The current of a source flows into its positive node, so a rising input reads negative.
meas tran supply find v(vdd) at=1n
let drv_on_ff = (q_drv_on_fall - q_drv_on_rise) / (2 * supply) * 1e15
let rf_on_ff = (q_rf_on_fall - q_rf_on_rise) / (2 * supply) * 1e15
let clamp_ff = (q_clamp_fall - q_clamp_rise) / (2 * supply) * 1e15
let bias_on_ff = (q_bias_on_fall - q_bias_on_rise) / (2 * supply) * 1e15
let fast_ff = (q_fast_fall - q_fast_rise) / (2 * supply) * 1e15
let lp_on_ff = (q_lp_on_fall - q_lp_on_rise) / (2 * supply) * 1e15
echo "load_drv_on_ff = $&drv_on_ff"
echo "load_rf_on_ff = $&rf_on_ff"
echo "load_clamp_ff = $&clamp_ff"
echo "load_bias_on_ff = $&bias_on_ff"
echo "load_fast_ff = $&fast_ff"
echo "load_lp_on_ff = $&lp_on_ff"
.endc
.end

* pa_pwrdn: driver supply header, switch-gate clamp and control buffers on VDD
.subckt pa_pwrdn drv_on rf_on clamp bias_on fast VDD VDDG gate rf_en bias_n fast_n fast_p fast_top_n VSS

* header gate. The pull-down is weak on purpose: at 16 um it charged VDDG in 1.5 ns at ff
* and rang the VDD pin up to 1.40 V through its 0.2 nH. At 8 um VDDG still reaches two
* thirds of the rail by rf_on at ss and -40 C, early enough for the wake-up.
XMhgp hdr_g drv_on VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMhgn hdr_g drv_on VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* header, thick oxide for 0.02 nA/um off at ff and 85 C, 12 mm for about 1.9 ohm at ss
XMhdr VDDG hdr_g VDD VDD sg13_hv_pmos w=12000u l=0.4u ng=1200 ad=2280p as=2283p pd=12460u ps=12480u
Cwire_vddg VDDG VSS 0.2p

* drive enable buffer
XMra_p rf_on_b rf_on VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMra_n rf_on_b rf_on VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrb_p rf_en rf_on_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMrb_n rf_en rf_on_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* About 1 pF slows rf_en. A fast rise in step with an rf_in edge kicked the NAND output
* 0.12 V above VDDG, and a fast fall kicks the stack's middle node below ground.
XCrf_en rf_en VSS cap_cmim w=26u l=26u

* clamp buffer and clamp; two stages against five in the drive path, so the clamp
* lets go before the first drive edge reaches the gate
XMca_p clamp_b clamp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMca_n clamp_b clamp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcb_p clamp_g clamp_b VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMcb_n clamp_g clamp_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMclamp gate clamp_g VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* divider switch drives; the switches' far ends follow the gate's and the last stage's
* swing while off, so these hold their gates against their overlap capacitance
XMba_p bias_n bias_on VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMba_n bias_n bias_on VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMfa_p fast_n fast VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMfa_n fast_n fast VSS VSS sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMfb_p fast_p fast_n VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
XMfb_n fast_p fast_n VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* While the transmission gate is on, its channel couples the last stage's swing into
* fast_n and fast_p, which went 0.13 V past the rails when their drivers switched.
XCfast_n fast_n VSS cap_cmim w=26u l=26u
XCfast_p fast_p VSS cap_cmim w=26u l=26u

* Slow turn-on edges for both top switches. The divider's top node rests near VSS while
* off, and a sharp edge kicked it below VSS through the switch's overlap capacitance.
XCbias_n bias_n VSS cap_cmim w=26u l=26u

* fast divider's top switch, its own drive with a weak pull-down for the same reason
XMft_p fast_top_n fast VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMft_n fast_top_n fast VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCfast_top_n fast_top_n VSS cap_cmim w=36u l=36u

* VDD decoupling, 13 x 8.4 pF in units of 75 um (MIM.g allows 5625 um2 a device),
* with a separate damping branch against the pin inductance
XCvdd1 VDD VSS cap_cmim w=75u l=75u
XCvdd2 VDD VSS cap_cmim w=75u l=75u
XCvdd3 VDD VSS cap_cmim w=75u l=75u
XCvdd4 VDD VSS cap_cmim w=75u l=75u
XCvdd5 VDD VSS cap_cmim w=75u l=75u
XCvdd6 VDD VSS cap_cmim w=75u l=75u
XCvdd7 VDD VSS cap_cmim w=75u l=75u
XCvdd8 VDD VSS cap_cmim w=75u l=75u
XCvdd9 VDD VSS cap_cmim w=75u l=75u
XCvdd10 VDD VSS cap_cmim w=75u l=75u
XCvdd11 VDD VSS cap_cmim w=75u l=75u
XCvdd12 VDD VSS cap_cmim w=75u l=75u
XCvdd13 VDD VSS cap_cmim w=75u l=75u
XRvdamp VDD vdamp VSS rsil w=20u l=1.4u
XCvdamp1 vdamp VSS cap_cmim w=75u l=75u
XCvdamp2 vdamp VSS cap_cmim w=75u l=75u
XCvdamp3 vdamp VSS cap_cmim w=75u l=75u
XCvdamp4 vdamp VSS cap_cmim w=75u l=75u
XCvdamp5 vdamp VSS cap_cmim w=75u l=75u
XCvdamp6 vdamp VSS cap_cmim w=75u l=75u
XCvdamp7 vdamp VSS cap_cmim w=75u l=75u
XCvdamp8 vdamp VSS cap_cmim w=75u l=75u
XCvdamp9 vdamp VSS cap_cmim w=75u l=75u
XCvdamp10 vdamp VSS cap_cmim w=75u l=75u
XCvdamp11 vdamp VSS cap_cmim w=75u l=75u
XCvdamp12 vdamp VSS cap_cmim w=75u l=75u
XCvdamp13 vdamp VSS cap_cmim w=75u l=75u
.ends pa_pwrdn

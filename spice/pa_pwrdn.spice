* pa_pwrdn: driver supply header, switch-gate clamp and control buffers on VDD
.subckt pa_pwrdn drv_on rf_on clamp bias_on fast VDD VDDG gate rf_en bias_n fast_n fast_p fast_top_n VSS

* header gate, pull-down sized so VDDG and its 150 pF settle within the two cycles
* before rf_on at ss, yet ramp over a few ns instead of pulling an amp from VDD
XMhgp hdr_g drv_on VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMhgn hdr_g drv_on VSS VSS sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* header, thick oxide for 0.02 nA/um off at ff and 85 C, 12 mm for about 1.9 ohm at ss
XMhdr VDDG hdr_g VDD VDD sg13_hv_pmos w=12000u l=0.4u ng=1200 ad=2280p as=2283p pd=12460u ps=12480u
Cwire_vddg VDDG VSS 0.2p

* drive enable buffer
XMra_p rf_on_b rf_on VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMra_n rf_on_b rf_on VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrb_p rf_en rf_on_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMrb_n rf_en rf_on_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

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

* fast divider's top switch, its own drive with a weak pull-down on purpose: a fast fall
* kicked the divider's top node below VSS through the switch, 1.48 V across it at ff
XMft_p fast_top_n fast VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMft_n fast_top_n fast VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* VDD decoupling, 14 x 15 pF, with a separate damping branch against the pin inductance
XCvdd1 VDD VSS cap_cmim w=100u l=100u
XCvdd2 VDD VSS cap_cmim w=100u l=100u
XCvdd3 VDD VSS cap_cmim w=100u l=100u
XCvdd4 VDD VSS cap_cmim w=100u l=100u
XCvdd5 VDD VSS cap_cmim w=100u l=100u
XCvdd6 VDD VSS cap_cmim w=100u l=100u
XCvdd7 VDD VSS cap_cmim w=100u l=100u
XCvdd8 VDD VSS cap_cmim w=100u l=100u
XCvdd9 VDD VSS cap_cmim w=100u l=100u
XCvdd10 VDD VSS cap_cmim w=100u l=100u
XCvdd11 VDD VSS cap_cmim w=100u l=100u
XCvdd12 VDD VSS cap_cmim w=100u l=100u
XCvdd13 VDD VSS cap_cmim w=100u l=100u
XCvdd14 VDD VSS cap_cmim w=100u l=100u
XRvdamp VDD vdamp VSS rsil w=20u l=1.4u
XCvdamp1 vdamp VSS cap_cmim w=100u l=100u
XCvdamp2 vdamp VSS cap_cmim w=100u l=100u
XCvdamp3 vdamp VSS cap_cmim w=100u l=100u
XCvdamp4 vdamp VSS cap_cmim w=100u l=100u
XCvdamp5 vdamp VSS cap_cmim w=100u l=100u
XCvdamp6 vdamp VSS cap_cmim w=100u l=100u
XCvdamp7 vdamp VSS cap_cmim w=100u l=100u
XCvdamp8 vdamp VSS cap_cmim w=100u l=100u
XCvdamp9 vdamp VSS cap_cmim w=100u l=100u
XCvdamp10 vdamp VSS cap_cmim w=100u l=100u
XCvdamp11 vdamp VSS cap_cmim w=100u l=100u
XCvdamp12 vdamp VSS cap_cmim w=100u l=100u
XCvdamp13 vdamp VSS cap_cmim w=100u l=100u
XCvdamp14 vdamp VSS cap_cmim w=100u l=100u
.ends pa_pwrdn

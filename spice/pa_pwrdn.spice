* pa_pwrdn: driver supply header, switch-gate clamp and control buffers on VDD
.subckt pa_pwrdn drv_on rf_on clamp bias_on fast lp_on VDD VDDG gate gate_lp rf_en rf_en_lp
+ bias_n fast_n fast_p fast_top_n bias_n_lp fast_n_lp fast_p_lp fast_top_n_lp VSS

* header gate. The pull-down is weak on purpose: at 16 um it charged VDDG in 1.5 ns at ff
* and rang the VDD pin up to 1.40 V through its 0.2 nH. At 8 um VDDG still reaches two
* thirds of the rail by rf_on at ss and -40 C, early enough for the wake-up.
XMhgp hdr_g drv_on VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMhgn hdr_g drv_on VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* header, thick oxide for 0.02 nA/um off at ff and 85 C, 12 mm for about 1.9 ohm at ss
XMhdr VDDG hdr_g VDD VDD sg13_hv_pmos w=12000u l=0.4u ng=1200 ad=2280p as=2283p pd=12460u ps=12480u
Cwire_vddg VDDG VSS 0.2p

* core select, held by the sequencer while any control is up. Every two-input gate below
* has a MIM on its stack's middle node, about 10 fF an um of the stack's width. A change
* of lp while asleep leaves that node floating between two devices that are off, and
* without the MIM the lp device's overlap kicked it 0.2 V beyond the rails (1.52 V across
* the other device at ff, -40 C).
XMla_p lp_b lp_on VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMla_n lp_b lp_on VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlb_p lp_t lp_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMlb_n lp_t lp_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* drive enables, one a core
XMra_p1 rf_on_b rf_on VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMra_p2 rf_on_b lp_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMra_n1 rf_on_b rf_on ra_mid VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMra_n2 ra_mid lp_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCra_mid ra_mid VSS cap_cmim w=4u l=4u
XMrb_p rf_en rf_on_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMrb_n rf_en rf_on_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrl_p1 rf_on_lp_b rf_on VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrl_p2 rf_on_lp_b lp_t VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrl_n1 rf_on_lp_b rf_on rl_mid VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrl_n2 rl_mid lp_t VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCrl_mid rl_mid VSS cap_cmim w=4u l=4u
XMrm_p rf_en_lp rf_on_lp_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMrm_n rf_en_lp rf_on_lp_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* About 1 pF slows rf_en. A fast rise in step with an rf_in edge kicked the NAND output
* 0.12 V above VDDG, and a fast fall kicks the stack's middle node below ground.
XCrf_en rf_en VSS cap_cmim w=26u l=26u
XCrf_en_lp rf_en_lp VSS cap_cmim w=26u l=26u

* clamp buffers and clamps; two stages against five in the drive path, so a clamp
* lets go before the first drive edge reaches its gate. The idle core's clamp stays on.
* In each NOR the mode input's device sits at VDD and clamp's at the output. The other way
* round, the stack's middle node floated in the mode that disables the gate, and clamp's
* rising edge kicked it to 1.51 V at ff, -40 C.
XMca_p1 ca_mid lp_t VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMca_p2 clamp_b clamp ca_mid VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCca_mid ca_mid VSS cap_cmim w=5u l=5u
XMca_n1 clamp_b clamp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMca_n2 clamp_b lp_t VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcb_p clamp_g clamp_b VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMcb_n clamp_g clamp_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMclamp gate clamp_g VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMcl_p1 cl_mid lp_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMcl_p2 clamp_lp_b clamp cl_mid VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCcl_mid cl_mid VSS cap_cmim w=5u l=5u
XMcl_n1 clamp_lp_b clamp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcl_n2 clamp_lp_b lp_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcm_p clamp_lp_g clamp_lp_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcm_n clamp_lp_g clamp_lp_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMclamp_lp gate_lp clamp_lp_g VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* divider switch drives, one set a core; the switches' far ends follow the gate's and the
* last stage's swing while off, so these hold their gates against their overlap capacitance
XMba_p1 bias_n bias_on VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMba_p2 bias_n lp_b VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMba_n1 bias_n bias_on ba_mid VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMba_n2 ba_mid lp_b VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XCba_mid ba_mid VSS cap_cmim w=7u l=7u
XMfa_p1 fast_n fast VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMfa_p2 fast_n lp_b VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMfa_n1 fast_n fast fa_mid VSS sg13_lv_nmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMfa_n2 fa_mid lp_b VSS VSS sg13_lv_nmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XCfa_mid fa_mid VSS cap_cmim w=14u l=14u
XMfb_p fast_p fast_n VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
XMfb_n fast_p fast_n VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* small core's set, at a quarter to an eighth of the width for its smaller switches
XMbl_p1 bias_n_lp bias_on VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbl_p2 bias_n_lp lp_t VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbl_n1 bias_n_lp bias_on bl_mid VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbl_n2 bl_mid lp_t VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCbl_mid bl_mid VSS cap_cmim w=4u l=4u
XMfl_p1 fast_n_lp fast VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMfl_p2 fast_n_lp lp_t VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMfl_n1 fast_n_lp fast fl_mid VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMfl_n2 fl_mid lp_t VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCfl_mid fl_mid VSS cap_cmim w=5u l=5u
XMfm_p fast_p_lp fast_n_lp VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMfm_n fast_p_lp fast_n_lp VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* While the transmission gate is on, its channel couples the last stage's swing into
* fast_n and fast_p, which went 0.13 V past the rails when their drivers switched.
XCfast_n fast_n VSS cap_cmim w=26u l=26u
XCfast_p fast_p VSS cap_cmim w=26u l=26u
XCfast_n_lp fast_n_lp VSS cap_cmim w=9u l=9u
XCfast_p_lp fast_p_lp VSS cap_cmim w=9u l=9u

* Slow turn-on edges for both top switches. The divider's top node rests near VSS while
* off, and a sharp edge kicked it below VSS through the switch's overlap capacitance.
XCbias_n bias_n VSS cap_cmim w=26u l=26u
XCbias_n_lp bias_n_lp VSS cap_cmim w=13u l=13u

* fast dividers' top switches, their own drives with weak pull-downs for the same reason
XMft_p1 fast_top_n fast VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMft_p2 fast_top_n lp_b VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMft_n1 fast_top_n fast ft_mid VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMft_n2 ft_mid lp_b VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XCft_mid ft_mid VSS cap_cmim w=7u l=7u
XMfu_p1 fast_top_n_lp fast VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfu_p2 fast_top_n_lp lp_t VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfu_n1 fast_top_n_lp fast fu_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfu_n2 fu_mid lp_t VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCfu_mid fu_mid VSS cap_cmim w=3u l=3u
XCfast_top_n fast_top_n VSS cap_cmim w=36u l=36u
XCfast_top_n_lp fast_top_n_lp VSS cap_cmim w=13u l=13u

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

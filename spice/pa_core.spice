* pa_core: last driver stage, coupling capacitor and Class-E switch
.subckt pa_core drive gate drain out VDDG VSS

* last stage, sized for about 40 ps edges into Cc in series with the switch gate
XMlp out drive VDDG VDDG sg13_lv_pmos w=480u l=0.13u ng=48 ad=91.2p as=94.2p pd=498.2u ps=518.8u
XMln out drive VSS VSS sg13_lv_nmos w=240u l=0.13u ng=24 ad=45.6p as=48.6p pd=249.1u ps=269.7u
Cwire_out out VSS 0.1p

* Cc about 7 Cg, so the gate swings by k = 0.87 of VDDG
XCc1 gate out cap_cmim w=82u l=82u
XCc2 gate out cap_cmim w=82u l=82u
XCc3 gate out cap_cmim w=82u l=82u
XCc4 gate out cap_cmim w=82u l=82u
Cwire_gate gate VSS 0.1p

* switch, 2.5 mm for 0.44 ohm at ss and 85 C against 2 uA off at ff and 85 C
XMsw drain gate VSS VSS sg13_lv_nmos w=2500u l=0.13u ng=250 ad=475p as=478p pd=2595u ps=2616u
.ends pa_core

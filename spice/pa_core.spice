* pa_core: last driver stage, coupling capacitor and Class-E switch
.subckt pa_core drive gate drain out VDDG VSS

* last stage, wide enough to swing its output close to both rails within a half period at
* ss, 85 C, with the switch's full overlap capacitance behind Cc
XMlp out drive VDDG VDDG sg13_lv_pmos w=720u l=0.13u ng=72 ad=142.8p as=136.8p pd=788.56u ps=747.36u
XMln out drive VSS VSS sg13_lv_nmos w=360u l=0.13u ng=72 ad=71.4p as=68.4p pd=408.56u ps=387.36u

* Cc about 7 Cg, so the gate swings by k = 0.87 of VDDG. Thirty 30 um units (40.5 pF),
* since Magic's cap_cmim generator stops at 30 um and MIM.g allows 5625 um2 a device
XCc1 gate out cap_cmim w=30u l=30u
XCc2 gate out cap_cmim w=30u l=30u
XCc3 gate out cap_cmim w=30u l=30u
XCc4 gate out cap_cmim w=30u l=30u
XCc5 gate out cap_cmim w=30u l=30u
XCc6 gate out cap_cmim w=30u l=30u
XCc7 gate out cap_cmim w=30u l=30u
XCc8 gate out cap_cmim w=30u l=30u
XCc9 gate out cap_cmim w=30u l=30u
XCc10 gate out cap_cmim w=30u l=30u
XCc11 gate out cap_cmim w=30u l=30u
XCc12 gate out cap_cmim w=30u l=30u
XCc13 gate out cap_cmim w=30u l=30u
XCc14 gate out cap_cmim w=30u l=30u
XCc15 gate out cap_cmim w=30u l=30u
XCc16 gate out cap_cmim w=30u l=30u
XCc17 gate out cap_cmim w=30u l=30u
XCc18 gate out cap_cmim w=30u l=30u
XCc19 gate out cap_cmim w=30u l=30u
XCc20 gate out cap_cmim w=30u l=30u
XCc21 gate out cap_cmim w=30u l=30u
XCc22 gate out cap_cmim w=30u l=30u
XCc23 gate out cap_cmim w=30u l=30u
XCc24 gate out cap_cmim w=30u l=30u
XCc25 gate out cap_cmim w=30u l=30u
XCc26 gate out cap_cmim w=30u l=30u
XCc27 gate out cap_cmim w=30u l=30u
XCc28 gate out cap_cmim w=30u l=30u
XCc29 gate out cap_cmim w=30u l=30u
XCc30 gate out cap_cmim w=30u l=30u

* switch, 2.5 mm for 0.44 ohm at ss and 85 C against 2 uA off at ff and 85 C
XMsw drain gate VSS VSS sg13_lv_nmos w=2500u l=0.13u ng=250 ad=475p as=478p pd=2595u ps=2616u
.ends pa_core

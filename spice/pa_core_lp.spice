* pa_core_lp: the small core's last driver stage, coupling capacitor and switch
.subckt pa_core_lp drive gate drain out VDDG VSS

* last stage, 3/16 of pa_core's, for 3/16 of its gate charge
XMlp out drive VDDG VDDG sg13_lv_pmos w=135u l=0.13u ng=14 ad=25.65p as=28.5429p pd=140.32u ps=160.21u
XMln out drive VSS VSS sg13_lv_nmos w=67.5u l=0.13u ng=14 ad=12.825p as=14.2714p pd=72.82u ps=83.06u

* Cc six 30 um units (8.1 pF), about 7 Cg, so the gate swings by the main core's k
XCc1 gate out cap_cmim w=30u l=30u
XCc2 gate out cap_cmim w=30u l=30u
XCc3 gate out cap_cmim w=30u l=30u
XCc4 gate out cap_cmim w=30u l=30u
XCc5 gate out cap_cmim w=30u l=30u
XCc6 gate out cap_cmim w=30u l=30u

* switch, 480 um in 48 fingers. An eighth (320 um) needed 0.39 V at ss, 85 C for 0 dBm,
* above the full rail, and a quarter cost more gate drive at tt than it saved.
XMsw drain gate VSS VSS sg13_lv_nmos w=480u l=0.13u ng=48 ad=91.2p as=94.2p pd=498.24u ps=518.84u
.ends pa_core_lp

* pa_driver: input gate and tapered chain on the gated rail VDDG
.subckt pa_driver rf_in rf_en rf_en_lp drive drive_lp VDDG VSS

* input gate, so the chain output (after the last stage in the core) follows rf_in AND rf_en
* and rests low whenever rf_in or rf_en rests low
XMgp1 nand_out rf_in VDDG VDDG sg13_lv_pmos w=24u l=0.13u ng=3 ad=4.56p as=6.96p pd=25.14u ps=41.74u
XMgp2 nand_out rf_en VDDG VDDG sg13_lv_pmos w=24u l=0.13u ng=3 ad=4.56p as=6.96p pd=25.14u ps=41.74u
XMgn1 nand_out rf_in nand_mid VSS sg13_lv_nmos w=24u l=0.13u ng=3 ad=4.56p as=6.96p pd=25.14u ps=41.74u
XMgn2 nand_mid rf_en VSS VSS sg13_lv_nmos w=24u l=0.13u ng=3 ad=4.56p as=6.96p pd=25.14u ps=41.74u
* With rf_in resting low the stack's middle node floats when rf_en falls, and the
* overlap of the lower device kicked it to -0.2 V, 1.52 V across the upper one at ff.
* About 70 fF here holds the kick to a few tens of millivolts.
XCmid nand_mid VSS cap_cmim w=7u l=7u
Cwire_in rf_in VSS 20f

* first inverter, taper 3.5, P/N 2.5 against the weaker hole mobility
XM1p stage1 nand_out VDDG VDDG sg13_lv_pmos w=75u l=0.13u ng=9 ad=14.25p as=16.75p pd=78.42u ps=95.69u
XM1n stage1 nand_out VSS VSS sg13_lv_nmos w=30u l=0.13u ng=3 ad=5.7p as=8.7p pd=31.14u ps=51.74u

* second inverter, taper 2.4 into the 720/360 um last stage in the core. The weak pull-down
* (P/N 5) lets drive rise early and fall late, which keeps the last stage's output low for
* close to half the period at ss, 85 C. At P/N 2.5 it stayed high for two thirds of it, and
* with the switch's full overlap the gate never fell below 0.64 V.
XM2p drive stage1 VDDG VDDG sg13_lv_pmos w=450u l=0.13u ng=45 ad=85.5p as=88.5p pd=467.1u ps=487.7u
XM2n drive stage1 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=9 ad=17.1p as=20.1p pd=93.42u ps=114u
Cwire_drive drive VSS 50f

* small core's branch, release 4's main chain at 3/16, into the 135/67.5 um last stage
* in pa_core_lp. It rests low while rf_en_lp is low.
XMgp1_lp nand_lp rf_in VDDG VDDG sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
XMgp2_lp nand_lp rf_en_lp VDDG VDDG sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
XMgn1_lp nand_lp rf_in nand_mid_lp VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
XMgn2_lp nand_mid_lp rf_en_lp VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
XCmid_lp nand_mid_lp VSS cap_cmim w=3u l=3u
XM1p_lp stage1_lp nand_lp VDDG VDDG sg13_lv_pmos w=14.1u l=0.13u ng=2 ad=2.679p as=4.794p pd=14.86u ps=29.56u
XM1n_lp stage1_lp nand_lp VSS VSS sg13_lv_nmos w=5.625u l=0.13u ng=1 ad=1.9125p as=1.9125p pd=11.93u ps=11.93u
XM2p_lp drive_lp stage1_lp VDDG VDDG sg13_lv_pmos w=84u l=0.13u ng=9 ad=17.36p as=17.36p pd=97.05u ps=97.05u
XM2n_lp drive_lp stage1_lp VSS VSS sg13_lv_nmos w=16.8u l=0.13u ng=2 ad=3.192p as=5.712p pd=17.56u ps=34.96u
Cwire_drive_lp drive_lp VSS 10f

* gated-rail decoupling, 11 x 8.4 pF, carries the last stage's edges
XCdg1 VDDG VSS cap_cmim w=75u l=75u
XCdg2 VDDG VSS cap_cmim w=75u l=75u
XCdg3 VDDG VSS cap_cmim w=75u l=75u
XCdg4 VDDG VSS cap_cmim w=75u l=75u
XCdg5 VDDG VSS cap_cmim w=75u l=75u
XCdg6 VDDG VSS cap_cmim w=75u l=75u
XCdg7 VDDG VSS cap_cmim w=75u l=75u
XCdg8 VDDG VSS cap_cmim w=75u l=75u
XCdg9 VDDG VSS cap_cmim w=75u l=75u
XCdg10 VDDG VSS cap_cmim w=75u l=75u
XCdg11 VDDG VSS cap_cmim w=75u l=75u
.ends pa_driver

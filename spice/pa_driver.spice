* pa_driver: input gate and tapered chain on the gated rail VDDG
.subckt pa_driver rf_in rf_en drive VDDG VSS

* input gate, so the chain output (after the last stage in the core) follows rf_in AND rf_en
* and rests low whenever rf_in or rf_en rests low
XMgp1 nand_out rf_in VDDG VDDG sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMgp2 nand_out rf_en VDDG VDDG sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMgn1 nand_out rf_in nand_mid VSS sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMgn2 nand_mid rf_en VSS VSS sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
* With rf_in resting low the stack's middle node floats when rf_en falls, and the
* overlap of the lower device kicked it to -0.2 V, 1.52 V across the upper one at ff.
* About 70 fF here holds the kick to a few tens of millivolts.
XCmid nand_mid VSS cap_cmim w=7u l=7u
Cwire_in rf_in VSS 20f

* first inverter, taper 3.5, P/N 2.5 against the weaker hole mobility
XM1p stage1 nand_out VDDG VDDG sg13_lv_pmos w=50u l=0.13u ng=6 ad=9.5p as=12p pd=52.28u ps=69.55u
XM1n stage1 nand_out VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* second inverter, taper 4, drives the last stage in the core; at 54/108 it left the
* last stage's input 0.2 V short of the rail at ss
XM2p drive stage1 VDDG VDDG sg13_lv_pmos w=200u l=0.13u ng=20 ad=38p as=41p pd=207.6u ps=228.2u
XM2n drive stage1 VSS VSS sg13_lv_nmos w=80u l=0.13u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
Cwire_drive drive VSS 50f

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

* pa_load: parallel-circuit Class-E load network and drain-rail decoupling
.subckt pa_load drain rf_out VDRAIN VSS

* rail bypass at the feed's supply end, 25 x 8.4 pF, no series resistance
Xbyp1 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp2 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp3 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp4 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp5 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp6 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp7 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp8 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp9 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp10 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp11 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp12 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp13 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp14 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp15 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp16 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp17 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp18 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp19 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp20 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp21 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp22 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp23 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp24 VDRAIN VSS cap_cmim w=75u l=75u
Xbyp25 VDRAIN VSS cap_cmim w=75u l=75u

* damping branch, about sqrt(0.2 nH / 211 pF) against the pin inductance
Xdamp_r VDRAIN vdamp VSS rsil w=20u l=1.4u
Xdamp1 vdamp VSS cap_cmim w=75u l=75u
Xdamp2 vdamp VSS cap_cmim w=75u l=75u
Xdamp3 vdamp VSS cap_cmim w=75u l=75u
Xdamp4 vdamp VSS cap_cmim w=75u l=75u
Xdamp5 vdamp VSS cap_cmim w=75u l=75u
Xdamp6 vdamp VSS cap_cmim w=75u l=75u
Xdamp7 vdamp VSS cap_cmim w=75u l=75u
Xdamp8 vdamp VSS cap_cmim w=75u l=75u
Xdamp9 vdamp VSS cap_cmim w=75u l=75u
Xdamp10 vdamp VSS cap_cmim w=75u l=75u
Xdamp11 vdamp VSS cap_cmim w=75u l=75u
Xdamp12 vdamp VSS cap_cmim w=75u l=75u
Xdamp13 vdamp VSS cap_cmim w=75u l=75u
Xdamp14 vdamp VSS cap_cmim w=75u l=75u
Xdamp15 vdamp VSS cap_cmim w=75u l=75u
Xdamp16 vdamp VSS cap_cmim w=75u l=75u
Xdamp17 vdamp VSS cap_cmim w=75u l=75u
Xdamp18 vdamp VSS cap_cmim w=75u l=75u
Xdamp19 vdamp VSS cap_cmim w=75u l=75u
Xdamp20 vdamp VSS cap_cmim w=75u l=75u
Xdamp21 vdamp VSS cap_cmim w=75u l=75u
Xdamp22 vdamp VSS cap_cmim w=75u l=75u
Xdamp23 vdamp VSS cap_cmim w=75u l=75u
Xdamp24 vdamp VSS cap_cmim w=75u l=75u
Xdamp25 vdamp VSS cap_cmim w=75u l=75u

* DC feed, resonant with the drain's 4.7 pF near 1.5 f0
Xfeed VDRAIN drain ind_q12 l=0.4n

* shunt capacitance, topped up from the switches' own drain capacitance; 1.35 pF less
* than the schematic-core value of 45 um for the extra drain charge of the drawn core, and
* 0.26 pF less again for the small core's switch (0.32 pC over 0 to 1.2 V, 3/2 of the
* 0.21 pC measured on a 320 um switch)
Xsh drain VSS cap_cmim w=30.84u l=30.84u

* series resonator at f0, loaded Q about 0.7
Xc0_1 drain mid0 cap_cmim w=68.6u l=68.6u
Xc0_2 drain mid0 cap_cmim w=68.6u l=68.6u
Xl0 mid0 mid1 ind_q12 l=0.297n

* L-match, 50 ohms down to about 4.8 ohms, Cm trimmed for the trap's 1.18 pF at f0
Xlm mid1 rf_out ind_q12 l=0.963n
Xcm rf_out VSS cap_cmim w=43.33u l=43.33u
Cwire_out rf_out VSS 0.05p

* second-harmonic trap, series resonant at 2 f0
Xtrap_l rf_out trap ind_q12 l=1.2n
Xtrap_c trap VSS cap_cmim w=24.26u l=24.26u
.ends pa_load

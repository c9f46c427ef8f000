* pa_load: parallel-circuit Class-E load network and drain-rail decoupling
.subckt pa_load drain rf_out VDRAIN VSS

* rail bypass at the feed's supply end, 14 x 15 pF, no series resistance
Xbyp1 VDRAIN VSS cap_cmim w=100u l=100u
Xbyp2 VDRAIN VSS cap_cmim w=100u l=100u
Xbyp3 VDRAIN VSS cap_cmim w=100u l=100u
Xbyp4 VDRAIN VSS cap_cmim w=100u l=100u
Xbyp5 VDRAIN VSS cap_cmim w=100u l=100u
Xbyp6 VDRAIN VSS cap_cmim w=100u l=100u
Xbyp7 VDRAIN VSS cap_cmim w=100u l=100u
Xbyp8 VDRAIN VSS cap_cmim w=100u l=100u
Xbyp9 VDRAIN VSS cap_cmim w=100u l=100u
Xbyp10 VDRAIN VSS cap_cmim w=100u l=100u
Xbyp11 VDRAIN VSS cap_cmim w=100u l=100u
Xbyp12 VDRAIN VSS cap_cmim w=100u l=100u
Xbyp13 VDRAIN VSS cap_cmim w=100u l=100u
Xbyp14 VDRAIN VSS cap_cmim w=100u l=100u

* damping branch, about sqrt(0.2 nH / 210 pF) against the pin inductance
Xdamp_r VDRAIN vdamp VSS rsil w=20u l=1.4u
Xdamp1 vdamp VSS cap_cmim w=100u l=100u
Xdamp2 vdamp VSS cap_cmim w=100u l=100u
Xdamp3 vdamp VSS cap_cmim w=100u l=100u
Xdamp4 vdamp VSS cap_cmim w=100u l=100u
Xdamp5 vdamp VSS cap_cmim w=100u l=100u
Xdamp6 vdamp VSS cap_cmim w=100u l=100u
Xdamp7 vdamp VSS cap_cmim w=100u l=100u
Xdamp8 vdamp VSS cap_cmim w=100u l=100u
Xdamp9 vdamp VSS cap_cmim w=100u l=100u
Xdamp10 vdamp VSS cap_cmim w=100u l=100u
Xdamp11 vdamp VSS cap_cmim w=100u l=100u
Xdamp12 vdamp VSS cap_cmim w=100u l=100u
Xdamp13 vdamp VSS cap_cmim w=100u l=100u
Xdamp14 vdamp VSS cap_cmim w=100u l=100u

* DC feed, 0.732 R / w at R = 6.4 ohm
Xfeed VDRAIN drain ind_q12 l=0.306n

* shunt capacitance, topped up from the switch's own drain capacitance
Xsh drain VSS cap_cmim w=59u l=59u
Cwire_drain drain VSS 0.2p

* series resonator at f0, loaded Q about 0.7
Xc0 drain mid0 cap_cmim w=97u l=97u
Xl0 mid0 mid1 ind_q12 l=0.297n

* L-match, 50 ohms down to about 4.8 ohms
Xlm mid1 rf_out ind_q12 l=0.963n
Xcm rf_out VSS cap_cmim w=51.6u l=51.6u
Cwire_out rf_out VSS 0.05p
.ends pa_load

Design notes
============

These notes keep the numbers behind the sizes in ``spice/`` and every design failure
met on the way, with its cause and fix. Figures come from the schematic unless a note
says otherwise; the run that made each one is named beside it.

Device figures
--------------

The switch width trades output power at ss, 85 C and 0.31 V against the sleep current
at ff, 85 C. We measured the kit's devices per micron with ``make device``
(``benches/device.sp``, 10 um devices of 1 um fingers, kit defaults for the junctions).
On-resistance is taken at 50 mV across the device with the gate at the corner's
expected high level (1.18 V at tt, 1.06 V at ss, 1.30 V at ff). Off current is taken
with the gate at 0 V, 0.33 V, 0.31 V or 0.35 V on the drain for the switch, and the
corner's VDD across the header candidates. Gate and drain charge are integrated over a
0 to 1.2 V ramp with the other terminals grounded.

================================  =========  ==========  ==========  ==========  ==========
Figure                            tt, 27 C   ss, 85 C    ff, 85 C    ss, -40 C   ff, -40 C
================================  =========  ==========  ==========  ==========  ==========
lv nmos Ron, L 0.13 (ohm um)      753        1104        724         971         578
lv nmos Ron, L 0.15 (ohm um)      793        1170        787         961         598
lv nmos Ioff, L 0.13 (nA/um)      0.011      0.013       0.80        4e-6        0.002
lv nmos Ioff, L 0.15 (nA/um)      0.015      0.024       1.18        6e-6        0.002
lv pmos Ioff (nA/um)              0.046      0.056       4.26        1e-4        0.023
hv pmos Ioff, L 0.4 (nA/um)       8e-5       0.0012      0.020       1e-7        1e-6
lv pmos Ron (ohm um)              1978       2855        1499        2537        1307
hv pmos Ron, L 0.4 (ohm um)       13830      22320       10510       22660       8640
lv nmos gate charge (fF/um)       1.33       1.26        1.40        1.27        1.42
lv nmos drain charge (fF/um)      0.58       0.59        0.58        0.58        0.58
================================  =========  ==========  ==========  ==========  ==========

Two things in this table drove the choices. The longer channel leaks more, not less,
at ff and 85 C, so the switch stays at the minimum length of 0.13 um. And the thin-oxide
PMOS leaks 200 times more than the thick-oxide one, so a thin-oxide header wide enough
for the driver's 20 mA would take most of the sleep budget by itself.

Chosen sizes
------------

=====================  ================================  ============================================
Device                 Size                              Reason
=====================  ================================  ============================================
Switch                 2.5 mm / 0.13 um, 250 fingers     0.44 ohm at ss, 85 C; 2.0 uA off at ff, 85 C
Header                 hv PMOS 12 mm / 0.4 um            1.9 ohm at ss, 85 C; 0.24 uA off at ff, 85 C
Last driver stage      240 / 480 um                      about 40 ps edges into Cc and the gate
Coupling capacitor Cc  4 x 82 um x 82 um cap_cmim        40 pF, about 7 times the gate
Gate clamp             20 um nmos                        small next to the gate's 3.3 pF
Main bias divider      rsil 2150 + 218 ohm, 40 um cut    ratio 0.09 to the last stage's output, 9 ns
Fast-charge divider    rsil 713 + 59 ohm, cut both legs  one third of the main's resistance
=====================  ================================  ============================================

The gate's charge of 1.3 fF/um at zero drain bias is half the 2.5 fF/um assumed in the
plan. In the circuit the drain swings against the overlap capacitance, so the effective
load is higher, and the 40 pF coupling capacitor gives a gate swing of 0.88 of VDD at tt
(0.009 V to 1.18 V in a pa run at tt with the first bias network).

The sleep current at ff, 85 C comes out at 5.5 uA in the sleep bench (``signoff run``,
bench ``sleep`` at ff_hot, schematic): 3.95 uA from VDRAIN, which is the switch and its
drain junction, and 1.58 uA from VDD. The VDD share is the header (about 0.25 uA from the
device figures), the sequencer's 88 cells (0.71 uA in the cell test at ff, 85 C, slightly
over the 0.7 uA the plan gave the logic; the test holds it under 1 uA), and the control
buffers and divider switches.

Driver polarity
---------------

The plan's input gate followed by three inverters gives an output that follows the
inverse of rf_in, so an rf_in that stops high would leave the switch off but one that
stops low would turn it fully on. We use a NAND followed by two inverters instead, so
the last stage's output is rf_in AND rf_en. It rests low whenever rf_in rests low or
rf_en is low. The taper is then 3.5 to 4 per stage over three stages instead of four.

Design failures
---------------

Driver too weak at ss
   The first chain (54/108 um second stage) left the last stage's input 0.2 V short of
   the rail at ss, 85 C, so the last stage never pulled its output below 0.35 V. The
   switch gate swung only 0.18 V to 0.85 V and the output was 8.0 dBm at ss_hot and
   7.9 dBm at ss_cold. Cause: a taper of 4.5 with a P/N ratio of 2, too slow for a
   205 ps half period at ss. Fix: stages of 16/16, 20/50 and 80/200 um (taper 3.5 to 4,
   P/N 2.5). The output at ss_hot is now 8.9 dBm.

Header ramp too slow at ss
   With a 6 um pull-down on the header gate, VDDG took 11 ns to rise at ss, 85 C, so
   rf_on arrived with the rail at 0.35 V. The last stage's output then followed the
   rising rail, and the switch gate sat near 0.86 V for several nanoseconds with the
   switch half on. Fix: a 16 um pull-down, which brings VDDG up within the two clock
   cycles before rf_on.

Divider switch gates kicked by the gate swing
   While the fast divider is off, the far ends of its resistors follow the switch gate's
   full swing, and the overlap capacitance of the 50 um and 100 um switches pulled their
   gates 0.19 V past the rails. That put 1.39 V across a control inverter at tt, which
   would pass 1.5 V at ff. Fix: the inverters that drive the divider switches were made
   three times stronger, and the peak at tt fell to 1.30 V.

Drive held still through wake-up
   The drive bench holds rf_in low from en's rise until ready, and pauses it for 10 ns
   while awake. With the first bias network, an rsil divider from VDD to VSS, the
   divider charged the still gate to its DC level (0.66 V at tt), and the first drive
   pulse lifted the gate to that level plus k VDD: 1.72 V at tt and 1.88 V at ff_hot,
   across the gate clamp. The 10 ns pause gave 1.55 V at tt. Cause: a divider to VSS
   sets the gate's mean, which only holds the swing in place while the drive toggles.
   Fix: both dividers now return to the last stage's output instead of VSS, at a ratio
   of 0.09. The gate then sits at k times that output plus 0.09 VDD less a small share
   of the output's mean, so its low level stays near 0.1 V whether or not the drive
   toggles, and a still drive leaves the switch off. The fast divider's bottom leg is cut
   by a transmission gate, since the output swings rail to rail. The worst peak in the
   drive bench is now 1.46 V at ff_cold, and the output at ss_hot rose from 8.9 dBm to
   9.4 dBm because the low level moved up from about 0 V to 0.1 V.

NAND stack kicked below ground at sleep entry
   With rf_in resting low, the NAND's lower device turns off when rf_en falls, and its
   overlap capacitance kicked the floating middle node of the stack to -0.2 V. That put
   1.52 V across the upper device at ff_cold (modes bench, at the sleep entry). Fix: a
   70 fF cap_cmim on the middle node. The modes bench peak fell to 1.44 V.

Fast divider switch kicked at turn-on
   The new transmission gate put more overlap capacitance on the fast divider's control
   nets, and the first stronger drivers sharpened the edge that turns the top switch on.
   Its drain then dipped below VSS, 1.48 V across the switch at ff_cold, and a weak
   pull-down on the shared net let the transmission gate kick it 0.18 V below ground,
   1.50 V across its driver. Fix: the top switch gets its own driver with a 4 um
   pull-down, and the transmission gate keeps a strong one. The peaks are now 1.45 V to
   1.46 V at ff_cold. The margin at ff_cold is thin and is worth a look when the core
   is drawn.

Peak-voltage netlist reader refused the kit's include
   The bench runner inlines the kit's bond-pad model with ``.include``, which the reader
   first rejected. It now skips any include from the kit's model folder, as it already
   skipped ``.lib`` lines, and still fails on any other include.

Waveform file of 360 MB
   With ngspice's default of saving every node, one pa run wrote 364 MB, most of it the
   PSP models' internal nodes. The benches now save only the figures' vectors and the
   terminal nets of the thin-oxide devices, and the post fails if any terminal of any
   such device in the simulated netlist is missing, so a device added later cannot be
   skipped silently.

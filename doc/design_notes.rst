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

==========================  ===============================  ======================================
Device                      Size                             Reason
==========================  ===============================  ======================================
Switch                      2.5 mm / 0.13 um, 250 fingers    0.44 ohm at ss, 85 C; 2.0 uA off at ff, 85 C
Header                      hv PMOS 12 mm / 0.4 um           1.9 ohm at ss, 85 C; 0.24 uA off at ff, 85 C
Last driver stage           240 / 480 um                     about 40 ps edges into Cc and the gate
Coupling capacitor Cc       4 x 82 um x 82 um cap_cmim       40 pF, about 7 times the gate
Gate clamp                  20 um nmos                       small next to the gate's 3.3 pF
==========================  ===============================  ======================================

The gate's charge of 1.3 fF/um at zero drain bias is half the 2.5 fF/um assumed in the
plan. In the circuit the drain swings against the overlap capacitance, so the effective
load is higher, and the 40 pF coupling capacitor gives a gate swing of 0.88 of VDD at tt
(0.009 V to 1.18 V in run ``pa`` at tt).

The sleep current at ff, 85 C comes out at 5.4 uA in the sleep bench (run ``sleep`` at
ff_hot, schematic): 3.95 uA from VDRAIN, which is the switch and its drain junction, and
1.49 uA from VDD, which is the header (about 0.25 uA), the sequencer's 88 cells (about
0.7 uA, from the cell test in ``tests/test_cells.py``), and the control buffers and
divider switches.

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
   The modes bench holds rf_in low from en's rise until ready. The bias divider then
   charges the gate to its DC level (0.66 V at tt) with no swing about it, and the first
   drive pulse after ready lifts the gate to that level plus k VDD: 1.72 V at tt and
   1.88 V at ff_hot, across the gate clamp. A 10 ns pause while awake lifts the gate's
   high level to about 1.34 V by the same mechanism. Cause: the gate's mean is set by a
   DC divider behind an AC coupling capacitor, which only holds the swing in place while
   the drive toggles. This is not fixed yet. The ports table asks the radio to keep
   rf_in toggling from en's rise until eight clock cycles after en falls, and the case
   stays in the modes bench, where the row is listed as missed. A gate bias that
   restores the low level (a clamp to the low level in place of the mean-setting divider)
   is the circuit fix we intend to try.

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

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

Load network and turn-on
------------------------

In release 1 the switch turned on with its drain still well above zero, 0.16 V at tt
and 0.37 V at ss, 85 C. The cause is the gate rather than the network. The gate's
edges take 80 ps at tt and about 150 ps at ss, and it sits above the switch's threshold
for 61 % of the period at tt and 71 % at ss, 85 C, so the switch turns on before the
drain has come down. We re-centred the load network for the gate we have and left the
driver as it was. The values are below (capacitances at the typical cap corner). The
trap and the smaller Cm belong to the second harmonic and are described there.

=================  =================================  =================================
Part               Release 1                          Now
=================  =================================  =================================
Csh, MIM part      one 59 um square, 5.23 pF          one 45 um square, 3.05 pF
Lfeed              0.306 nH                           0.40 nH
C0                 one 97 um square, 14.1 pF          two 68.6 um squares, 14.1 pF
L0                 0.297 nH                           0.297 nH
L-match            0.963 nH, 51.6 um square (4.0 pF)  0.963 nH, 43.33 um square (2.82 pF)
2 f0 trap          none                               1.2 nH, 24.26 um square (0.89 pF)
Driver, P/N        50/20 um and 200/80 um             50/20 um and 200/80 um
=================  =================================  =================================

The drain node now holds about 4.7 pF at tt (the MIM, the 0.2 pF wire load and about
1.5 pF of switch), which resonates with Lfeed near 1.5 f0. Cwire_drain stays in place,
so when the drawn core arrives its measured difference in drain charge is taken off the
45 um square.

The loss split comes from ``make switch-loss``, which runs ``scripts/switch_loss.py``.
The script writes a copy of the pa bench with zero-volt sources in the switch's drain
and in the gated rail to the driver and the last stage, runs it through ``signoff sim``
at each corner, and reads the waveforms with ``silepa.loss``. The pa bench's post runs
on the same run, so its figures come with the split. Two replica devices sit in the
deck. A 10 um switch device with its gate ramped at 50 mV drain gives the threshold at
100 nA per square, and a copy of the switch with its drain ramped to 0.8 V gives the
energy its own capacitance holds against drain voltage. The columns are:

* v_on, the drain voltage when the gate rises through the threshold, averaged over the
  40 periods before en falls.
* Conduction, the mean of the switch's drain current times the drain voltage while the
  gate is above the threshold. It includes the turn-off edge, which is most of the
  switch loss at ss because the gate falls slowly while the drain rises, and the part of
  the turn-on dump that flows from the MIM through the channel.
* Turn-on, f times the energy the drain node holds at v_on less what it holds at the
  lowest drain voltage that follows, that is 1/2 C V² f for the MIM and wire plus the
  switch's own charge energy from the replica. We count half of C V² because the network
  charges the drain without loss, so only the discharge is spent in the switch.
* Switch, the mean of drain current times drain voltage over whole periods, which is
  the switch's real dissipation. Because conduction already holds part of the dump, the
  three switch columns add up only near zero-voltage turn-on.
* Gate drive, the power from VDDG into the driver chain and the last stage.

The remaining columns are the pa bench's own figures. Each corner has three rows:
release 1 (R1), the re-centred network before the trap, and the network as committed,
with the trap. Every figure comes from the schematic, in the runs ``signoff sim
build/switch_loss/switch_loss.toml switch_loss`` at each corner. The release 1 row at
ss, 85 C gives the peak voltage of the pa bench itself (``signoff sim
signoff/silepa.toml pa --corner ss_hot``), because the first version of the replicas
ramped to 1.2 V and set that figure.

=======  ========  =====  =====  =====  =====  =====  =====  =====  =====  =====  ======  =====
Corner   Network   v_on   Cond.  Turn-  Sw.    Gate   Pout   Eff.   PAE    Total  h2      Vpeak
                   (V)    (mW)   on     (mW)   (mW)   (dBm)  (%)    (%)    (mW)   (dBc)   (V)
                                 (mW)
=======  ========  =====  =====  =====  =====  =====  =====  =====  =====  =====  ======  =====
tt       R1        0.157  3.35   0.21   3.69   22.3   10.49  47.1   23.8   46.8   -23.8   1.311
tt       centred   0.140  3.07   0.11   3.52   22.1   10.46  48.1   24.1   46.0   -23.0   1.312
tt       trap      0.145  2.97   0.12   3.42   22.1   10.35  47.6   23.6   45.7   -39.2   1.312
ss_hot   R1        0.372  5.51   1.26   5.68   15.6   9.42   39.1   22.6   38.5   -24.6   1.184
ss_hot   centred   0.223  5.01   0.31   5.09   15.7   9.43   40.6   23.0   37.9   -23.9   1.184
ss_hot   trap      0.238  4.93   0.35   5.02   15.7   9.26   39.5   22.3   37.6   -29.2   1.184
ss_cold  R1        0.211  4.50   0.41   4.65   16.0   9.63   41.7   23.7   38.7   -24.9   1.223
ss_cold  centred   0.105  4.19   0.06   4.49   16.1   9.62   42.3   23.8   38.4   -23.9   1.223
ss_cold  trap      0.112  4.12   0.07   4.41   16.1   9.46   41.3   23.0   38.1   -29.4   1.222
ff_hot   R1        0.163  2.90   0.21   3.26   28.3   10.72  49.3   22.1   53.1   -21.7   1.425
ff_hot   centred   0.157  2.53   0.13   2.98   28.0   10.70  51.2   22.6   51.8   -21.2   1.425
ff_hot   trap      0.165  2.42   0.15   2.85   28.1   10.59  51.1   22.2   51.3   -31.6   1.425
ff_cold  R1        0.130  2.20   0.13   2.52   28.1   10.90  51.2   23.1   53.1   -21.7   1.452
ff_cold  centred   0.163  1.98   0.14   2.37   27.8   10.86  53.0   23.4   51.8   -21.2   1.451
ff_cold  trap      0.166  1.88   0.15   2.25   27.9   10.75  52.9   23.0   51.3   -31.5   1.451
=======  ========  =====  =====  =====  =====  =====  =====  =====  =====  =====  ======  =====

Re-centring raised the drain efficiency by 0.6 to 1.9 points at every corner, and the
switch loss fell by 0.15 to 0.6 mW. Output power moved by 0.04 dB or less. The drain
voltage at turn-on fell at tt and at both ss corners, most at ss, 85 C, and rose slightly
at ff, -40 C. With the trap as well, the switch loses 0.24 to 0.66 mW less than in
release 1, and the drain efficiency is higher at every corner except ss, -40 C, where it
is 0.4 points lower.

The switch still does not turn on at zero volts anywhere. With this gate, a network that
brings v_on to zero needs a larger RF current in the feed. We chose the values with
``scripts/network_sweep.py``, which simulates the switch and pa_load alone under one
period of the gate recorded in a switch loss run, about 3 s a point. On the release 1
gate waveforms at tt and ss, 85 C it gives 47.5 % and 40.2 % for the chosen values, and
for 42 um of Csh, 0.36 nH of feed and 0.33 nH of L0, which reaches v_on of 0.00 V at tt
and 0.05 V at ss, 85 C, it gives 43.3 % and 36.6 %. Going further needs a shorter,
sharper gate pulse, which is the last stage's job and is not in pa_load or pa_driver
(see the failures below). Before the trap the second harmonic was 0.5 to 1 dB worse than
in release 1, because the smaller Csh filters less.

The drain's own peak rose from 1.26 V to 1.33 V at ff, -40 C (from the same runs), and
the switch's worst pair from 1.30 V to 1.33 V. The peak-voltage figure is still set by
control devices in pa_pwrdn and the driver's input gate, 1.45 V at ff, -40 C, unchanged
within 2 mV.

MIM devices and decoupling
--------------------------

Every cap_cmim in pa_load is now at most 75 um square, inside the kit's 5625 um² per
device (MIM.g), and repeated as instances rather than multiplied. The rail bypass and
the damping bank each went from 14 squares of 100 um to 25 squares of 75 um (211 pF,
against 210 pF before), and C0 from one 97 um square to two of 68.6 um. The damping
resistor is unchanged.

=================  ================  ================
MIM in pa_load     Release 1 (um²)   Now (um²)
=================  ================  ================
Rail bypass        140,000           140,625
Damping bank       140,000           140,625
Csh                3,481             2,025
C0                 9,409             9,412
Cm                 2,663             1,877
2 f0 trap          none              589
Total              295,553           295,153
=================  ================  ================

We tried a smaller rail decoupling once: 12 units in each bank (101 pF each, 149,100 um²
of MIM in pa_load), with the damping resistor lengthened from 1.4 um to 2.0 um to keep it
near the square root of 0.2 nH over the bank. On the network above, before the trap, it
cost 2.2 to 2.5 points of drain efficiency at every corner (48.1 % to 45.9 % at tt,
40.6 % to 38.7 % at ss, 85 C) and 0.8 mW of total power at tt, with output power down by
up to 0.08 dB (``signoff sim build/switch_loss/switch_loss.toml switch_loss`` at all five
corners, schematic). Every row still passed, but the efficiency margins shrank, so we
kept the full banks. The feed carries RF current, and with half the bypass its supply
end is no longer a good RF ground.

Second harmonic
---------------

Release 1 gave -23.8 dBc at tt and -21.7 dBc at ff, and the re-centred network is 0.5 to
1 dB worse. Tuning the network moves the second harmonic by a dB or two at best, so we
added filtering: a series trap from rf_out to VSS, 1.2 nH of ind_q12 with a 24.26 um
cap_cmim (0.89 pF), resonant at 2 f0. At f0 the trap looks like 1.18 pF, so Cm was cut
from 51.6 um to 43.33 um to keep the match.

The trap sits at the 50 ohm output, where its own series resistance (1.53 ohm, the
same at every frequency in ind_q12) is small against the load, and where its 2 f0 impedance only
has to beat Cm's 12 ohm. Its width is the main choice. The MIM moves by 10 % between the
slow and fast cap corners, which detunes any fixed trap by about 5 %. With 2 nH or 3 nH
the detuned trap met Cm in a parallel resonance near 2 f0 at ss, 85 C and gave -24 dBc
or worse in the quick sweep of the switch and network. At 1.2 nH the trap's reactance
slope is low enough that the corners stay below -29 dBc. The figures are in the table of
the load network above, from the switch loss runs at all five corners (schematic), and
the plain pa bench at all five corners gave the same figures (the peak voltage within
1 mV).

==========  ============  ============
Corner      Before trap   With trap
==========  ============  ============
tt          -23.0 dBc     -39.2 dBc
ss_hot      -23.9 dBc     -29.2 dBc
ss_cold     -23.9 dBc     -29.4 dBc
ff_hot      -21.2 dBc     -31.6 dBc
ff_cold     -21.2 dBc     -31.5 dBc
==========  ============  ============

The trap costs 0.11 dB of output power at tt and ff and 0.17 dB at ss, and 0.1 to 1.0
points of drain efficiency. Every binding row still passes at every corner, and the
smallest margin is still output power at ss, 85 C, now 9.26 dBm against 8 dBm (9.42 dBm
in release 1). We kept the trap on that basis.

The committed network was checked with
``signoff sim signoff/silepa.toml pa modes drive --corner tt,ss_hot,ss_cold,ff_hot,ff_cold
--samples 0`` (schematic). Every row of those benches is met at every corner. The peak
voltages are 1.452 V in the pa bench, 1.452 V in the modes bench and 1.460 V in the
drive bench, all at ff, -40 C, and the sleep-entry current is 4.67 uA at ff, 85 C.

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

Shorter gate pulse from the driver's ratios
   To bring the switch's turn-on after the drain's return to zero we skewed the chain so
   that drive rises early and falls late (pa bench with probes at tt and ss, 85 C,
   schematic, release 1 network). Stages of 40/30 um and 240/60 um (P/N) left the gate's
   high level at 0.9 V at ss, 85 C and the output at 3.9 dBm, because the 60 um pull-down
   could not bring drive down within a half period. Stages of 50/30 and 260/80 um brought
   v_on at ss, 85 C from 0.37 V to 0.13 V, but the output fell to 8.4 dBm and the drain
   efficiency to 36.9 %. Part of that loss is the gate's level, which the bias divider
   takes from the mean of the last stage's output, so it fell by about 0.1 V with the
   shorter pulse. A milder 50/26 and 240/80 um reached 0.09 V at ss, 85 C and 0.11 V at
   tt, with 8.8 dBm and 38.1 % at ss, 85 C, and a sweep of Csh, Lfeed, L0 and Cm on its
   gate waveform could not lift ss, 85 C above 8.9 dBm. Scaling both stages by 1.3 at the
   old ratios made v_on at ss, 85 C worse (0.56 V), since a stronger chain keeps the gate
   up longer. Fix: the driver keeps its release 1 sizes, and the network was re-centred
   for the existing gate instead.

Switch loss replicas set the peak voltage
   The loss bench's replica devices first ramped to 1.2 V, which became the bench's peak
   voltage at ss, 85 C. Fix: both ramps now stop at 0.8 V, above any drain voltage at
   turn-on and below every peak the bench reports.

MIM devices over MIM.g
   The 100 um decoupling squares and the 97 um C0 were over the kit's 5625 um² per MIM
   device and could not be drawn. Fix: units of at most 75 um, repeated.

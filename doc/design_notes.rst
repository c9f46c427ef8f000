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
0 to 1.2 V ramp with the other terminals grounded, on one 10 um finger with the switch's
drawn junctions, at the kit's default ``pre_layout=1``. Release 3 took them on a device
of ten 1 um fingers with ng = 10, whose card keeps a tenth of each finger's outer fringe
(cfrw = 2e-16/ng), and gave 1.33 and 0.58 fF/um at tt, too low by a fifth and a quarter.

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
lv nmos gate charge (fF/um)       1.69       1.62        1.76        1.63        1.78
lv nmos drain charge (fF/um)      0.76       0.76        0.75        0.76        0.75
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
Last driver stage      360 / 720 um                      swings near both rails at ss, 85 C (margin view)
Coupling capacitor Cc  30 x 30 um x 30 um cap_cmim        40.5 pF, about 7 times the gate
Gate clamp             20 um nmos                        small next to the gate's 3.3 pF
Main bias divider      rsil 2150 + 218 ohm, 40 um cut    ratio 0.09 to the last stage's output, 9 ns
Fast-charge divider    rsil 713 + 59 ohm, cut both legs  one third of the main's resistance
=====================  ================================  ============================================

The gate's charge of 1.7 fF/um at zero drain bias is two thirds of the 2.5 fF/um assumed
in the plan. Extracted devices run at ``pre_layout=0``, which takes about 0.4 fF/um of
overlap off that (the charge bench's 4.38 pC for the extracted switch, less its 0.56 pC of
wiring, is 1.27 fF/um). In the circuit the drain swings against the overlap capacitance, so the effective
load is higher, and the 40 pF coupling capacitor gives a gate swing of 0.88 of VDD at tt
(0.009 V to 1.18 V in a pa run at tt with the first bias network).

With the synthesised sequencer, the sleep current at ff, 85 C came out at 5.51 uA in the
sleep bench (``signoff run signoff/silepa.toml`` of release 2, bench ``sleep`` at ff_hot,
extracted core): 3.95 uA from VDRAIN,
which is the switch and its drain junction, and 1.56 uA from VDD. Release 1 gave 5.5 uA
on the schematic, with 1.58 uA from VDD. The VDD share is the header (about 0.25 uA from the
device figures), the sequencer's 88 cells (0.71 uA in the cell test at ff, 85 C, slightly
over the 0.7 uA the plan gave the logic; the test holds it under 1 uA), and the control
buffers and divider switches. With the routed sequencer in the bench the total is
5.71 uA (see Sequencer).

Driver polarity
---------------

The plan's input gate followed by three inverters gives an output that follows the
inverse of rf_in, so an rf_in that stops high would leave the switch off but one that
stops low would turn it fully on. We use a NAND followed by two inverters instead, so
the last stage's output is rf_in AND rf_en. It rests low whenever rf_in rests low or
rf_en is low. The taper is then 3.5 to 4 per stage over three stages instead of four.

Drawn core
----------

The drawn cell is pa_core: the last driver stage, the coupling capacitor Cc and the
switch, with the schematic's ports. ``make layout`` runs ``layout/pa_core.tcl`` in Magic,
which places the kit's generated devices (``sg13g2::sg13_lv_nmos``, ``sg13_lv_pmos`` and
``cap_cmim``) and draws the straps, buses and vias. The same run writes the GDS, the
interconnect resistances (``build/layout/pa_core_wires.spice``), Magic's
capacitance-only extraction and the drawn finger geometry
(``build/layout/pa_core.geometry``), and ``scripts/reduce_extracted.py`` then merges the
fingers into ``build/layout/pa_core.reduced.spice``, the cell's extracted netlist. ``make
layout-png`` draws ``doc/pa_core_layout.png``. Figures below are from the extracted
layout unless a line says schematic.

Placement
~~~~~~~~~

From west to east the cell holds the last stage, Cc and the switch. The drain bus is on
the east edge, where the load network attaches.

==============  =============================================  ==============================================
Part            Placement                                      Reason
==============  =============================================  ==============================================
Switch          10 rows of 25 fingers of 10 um, each row in    short rows keep the lateral resistance of the
                its own guard ring; drain and source on         bars low, and every row sees the same path
                alternate Metal1 and Metal2 stripes
Drain path      Metal3 to TopMetal1 bars over the north half   Via2 lands only where a stripe meets its own
                of each row, into a 30 um bus from Metal3 to   bar; the bus is on the load side
                TopMetal2 on the east
Source path     the same bars over the south half, into a      mirror of the drain, so both see the same
                30 um VSS bus on the west                      resistance
Gate            poly contacted at both ends of every finger,   every finger sees the same gate path; the
                Metal1 and Metal2 bars, each under a 1.23 um   straps carry the row's RF gate current
                Metal2 strap along the row, a 10 um spine
                under the VSS bus fed at its centre
Cc              5 by 6 array of 30 um cap_cmim, columns        the bottom plate's substrate capacitance loads
                joined on both plates, top plate to the gate   the last stage, not the gate
                through one TopVia1 drop beside the array
Last stage      two PMOS rows of 36 fingers of 10 um and two   short connection to Cc's bottom plate, rails on
                NMOS rows of 36 fingers of 5 um west of Cc;    the stage's own side; a stripe carries at most
                drain bars of Metal3 to TopMetal1 over both    0.31 of its current past a bar's edge, and the
                ends of each row into a 13 um out bus, source  NMOS's 5 um fingers halve a stripe's current
                bars over the middle into the VDDG and VSS
                rails; the NMOS rows share their inner drain
                bar
==============  =============================================  ==============================================

The last stage's VSS rail joins the switch's VSS bus by a TopMetal2 strap below the
array. The cell is 301.88 um by 198.40 um, 59,894 um², as ``signoff run
signoff/pa_core.toml`` reports it (pa_core.area_um2). Cc alone takes 27,000 um² of MIM.

The switch's bars reach from 0.15 um off the row's centre line to 4.96 um, as close as
Metal3's spacing and the Metal2 stripe's end allow, so each stripe takes 11 Via2 cuts
(10 in release 3). TopMetal1 lies on each bar, 4.14 um wide and 1.64 um clear of the
other net's bar and bus, with TopVia1 along it.

Interconnect resistance
~~~~~~~~~~~~~~~~~~~~~~~

The layout script computes the resistances from the geometry that it draws, once for
each set of sheet and via values of the kit's Magic extraction tech
(``ihp-sg13g2-extract.tech``, variants typical, ``hrhc`` and ``lrhc``), at 27 C and at
85 C. Cut counts follow the array rules that Magic uses when it writes the GDS. Each
corner picks its set through the locked parameter metal: the high-end values at ss_hot
and ss_cold (metal = 1), the low-end values at ff_hot and ff_cold (-1), typical at tt (0).

===========================  =======================  ==========================  ===========
Layer                        Sheet, typ / high / low  Cut, typ / high / low       TC1
                             (mohm/sq)                (ohm)                       (ppm/K)
===========================  =======================  ==========================  ===========
Metal1                       110 / 135 / 85           Cont 17 (not counted)       3400
Metal2 to Metal5             88 / 103 / 73            Via1 to Via4, 9 / 20 / 5    3500
TopMetal1                    18 / 21 / 15             TopVia1, 2.2 / 4 / 1        3700
TopMetal2                    11 / 15 / 7              TopVia2, 1.1 / 2.2 / 0.5    3800
===========================  =======================  ==========================  ===========

The sheet coefficients are those of the SG13G2 Process Specification (Rev. 1.2, section
2.13). The specification gives none for contacts and vias (section 2.14), and neither do
the kit's extraction tech or its ITF file, so each via level takes the coefficient of the
metal above it. We write each path as its value at 27 C with a coefficient from the
27 C and 85 C results, which is exact at both temperatures and extrapolates to -40 C.
The paths are sums and parallel combinations of the layers, so that is close to linear.

``build/layout/pa_core_wires.spice`` gives each path as its typical value at 27 C
(``r_core_drain_typical`` and the others), a scale for the corner's metal and a tc1 about
ngspice's tnom of 27 C, and under the plain names ``r_core_drain``, ``r_core_source`` and
``r_core_gate`` the whole value with its temperature term, for resistors at a deck's top
level (the model bench uses the first two). The top level writes its drain and source
resistors with the scale and tc1, because ngspice does not accept a ``temper`` term in a
resistor inside a subcircuit ("Undefined parameter").

==========  ==========  ===============  ================  ===============  ===========
Corner      Metal       Drain (ohm)      Source (ohm)      Drain + source   Gate (ohm)
==========  ==========  ===============  ================  ===============  ===========
tt, 27 C    typical     0.0161           0.0161            0.0323           0.297
ss, 85 C    high        0.0374           0.0374            0.0749           0.506
ss, -40 C   high        0.0237           0.0237            0.0474           0.322
ff, 85 C    low         0.0118           0.0118            0.0235           0.266
ff, -40 C   low         0.0074           0.0074            0.0149           0.170
==========  ==========  ===============  ================  ===============  ===========

The budget for drain and source together is 0.05 ohm, and it is missed at ss, 85 C by
half (0.0749 ohm). At the high-end values and 27 C the drain splits into 0.0220 ohm of
stripes, 0.0014 ohm of bars and 0.0077 ohm of bus. A stripe is 2.86 ohm there, of which
20/24 ohm is Via1 and 20/11 ohm Via2, so the stripes alone are 0.0265 ohm at 85 C. Via2
can only land where a stripe meets its own net's bar, about half the stripe's length,
and a 0.2 um stripe at 0.51 um pitch holds one column of cuts, so more Via2 cuts were
worth 10 % of that term (10 to 11 cuts). Without Via2 the drain would be 0.021 ohm at
85 C, so the budget leaves Via2 about 0.004 ohm, some 40 cuts a stripe, four times what
half a stripe holds in one column. A second column of Via1 and Via2 in every stripe
needs wider source and drain regions (the generator's ``ccols 2``), and by our estimate
still leaves the pair near 0.051 ohm unless the bus's resistance comes down as well. That is a redraw of the switch that this release does not make. The TopMetal1
on the bars took the bars from 0.0038 to 0.0014 ohm at the high-end values. Run at
ss_hot with the high-end values, the pa bench gives 8.74 dBm and 32.6 % drain
efficiency (see Extraction and the reduced netlist), so every row still holds.

The gate path is judged by its delay. We take an Elmore delay from Cc's top plate to the
poly contact of the farthest finger, with every row loaded by 2.5 fF per um of width
(the plan's figure, which counts the Miller share), 6.25 pF in all. At typical values
the feed from the array through the TopVia1 drop to the spine's centre, 19 um wide for
its current (Electromigration), is 0.143 ohm and costs 0.89 ps, the 10 um spine 0.50 ps
and a row's strapped bars 0.47 ps, so the farthest finger is reached after 1.86 ps
against the budget of 5 ps, and after 3.2 ps at the high-end values and 85 C. The gate
resistance is that delay over the load, 0.297 ohm at typical values (0.402 ohm with the
16 um feed, 8 um spine and unstrapped bars of the first release 4 layout, 0.604 ohm in
release 3). Each finger's own poly (538 ohm end to end, contacted at both ends) adds 1.7 ps to
the middle of the finger, which belongs to the device and is the same for every finger.

The gate's resistance carries the gate's RF current, which flows from Cc's top plate
into the fingers. It therefore sits inside the reduced netlist, as ``Rgate_feed`` from
the gate port, which is Cc's top plate and where the bias divider connects, to an inner
net ``gate_fingers`` that holds the gates of the switch's fingers and their coupling
capacitance to drain and VSS. The top level keeps only the drain and source resistors,
and a zero-volt source from the divider's net to the core's gate port, which keeps the
net ``core_gate`` that the model bench reads. signoff's pex check reads the value of
every resistor in the extracted netlist. It refused ``{r_core_gate}`` ("cannot read the
value") and a model name in the value's place, and accepted a number with instance
parameters after it, so the reduced netlist gives 0.29682 ohm with
``tc1={r_core_gate_tc1} scale={r_core_gate_scale}``, and pex reports it as one resistor of
wiring. LVS matches Magic's own extraction and is not affected.

Electromigration
~~~~~~~~~~~~~~~~

We hold the metal to the maximum current densities of the SG13G2 Process Specification,
section 2.15 (11 years at 105 C): 0.36 mA for a Metal1 line of 0.16 to 0.36 um, 0.6 mA
for a Metal2 line of 0.2 to 0.3 um, 2 mA/um for wider Metal2 to Metal5, 15 and 16 mA/um
for TopMetal1 and TopMetal2, 0.3 mA a contact, and 0.4, 1.4 and 10 mA a cut for Via1 to
Via4, TopVia1 and TopVia2. The currents come from a pa run at ff, -40 C (the highest
currents of the five corners), in which ``scripts/core_em.py`` puts a zero-volt source
in series with the drain, source and gate of each merged device of the reduced core, in
the gate feed and in the core's drain and VSS ports, and takes RMS, mean and peak over
the 40 periods before en falls. The specification's limits are for DC, and we hold the
RMS current to them, as the earlier estimate did. A stripe's Metal1 and Metal2 share its
current by their conductance (0.51 in Metal1), and a stripe is worst where it meets its
own bar, past which 0.53 of its current flows in the switch, 0.28 in the PMOS and 0.31
in the NMOS.

The figures below are from the committed layout, extracted and merged (``signoff sim
signoff/silepa.toml pa --corner ff_cold --samples 0``, then ``python
scripts/core_em.py`` on its run folder). They are the em_current table of
``layout/pa_core.tcl``.

==================  =========  =========  =========  ==========  ==========  ===========
Path                RMS (mA)   Mean (mA)  Peak (mA)  Stripes     Rows        Bar's edge
==================  =========  =========  =========  ==========  ==========  ===========
Switch drain        85.8       60.6       131        13 a row    10          0.53
Switch source       90.5       60.6       243        13 a row    10          0.53
Stage NMOS drain    50.2       18.0       178        19 a row    2           0.31
Stage NMOS source   54.2       18.0       189        18 a row    2           0.28
Stage PMOS drain    39.0       17.5       134        19 a row    2           0.28
Stage PMOS source   44.4       17.5       146        18 a row    2           0.28
Drain port          88.2       60.6       131
VSS port            109.2      78.6       212
Cc and out bus      58.8       0.4        165
Gate feed           47.3       0.0        132
Stage NMOS gate     6.7        0.0        16.6
Stage PMOS gate     9.6        0.0        26.6
==================  =========  =========  =========  ==========  ==========  ===========

An inner stripe takes the current of two fingers, and each gate bar half of its row's
gate current. The table gives each part's current and its share of the limit, by RMS
and by mean (``make layout`` writes every part to ``build/layout/pa_core_wires.txt``;
contacts and Via1 are at most 0.36 of their limits and are left out here).

====================================  ==========  ==========  =========  ==========
Part                                  Limit (mA)  RMS (mA)    RMS share  Mean share
====================================  ==========  ==========  =========  ==========
Switch stripe, Metal1                 0.36        0.194       0.54       0.36
Switch stripe, Metal2                 0.6         0.187       0.31       0.21
Switch stripe, Via2                   0.4         0.066       0.16       0.11
Switch bar, Metal3 to TopMetal1       91          9.05        0.10       0.07
Stage NMOS stripe, Metal1             0.36        0.238       0.66       0.22
Stage NMOS stripe, Metal2             0.6         0.229       0.38       0.13
Stage NMOS drain stripe, Via2         0.4         0.348       0.87       0.31
Stage NMOS source stripe, Via2        0.4         0.301       0.75       0.25
Stage NMOS source bar                 38.4        27.1        0.71       0.23
Stage NMOS drain bar, outer           42.1        12.5        0.30       0.11
Stage NMOS drain bar, shared          67.0        25.1        0.37       0.13
Stage PMOS stripe, Metal1             0.36        0.176       0.49       0.19
Stage PMOS stripe, Metal2             0.6         0.169       0.28       0.11
Stage PMOS stripe, Via2               0.4         0.112       0.28       0.11
Stage PMOS source bar                 75          22.2        0.30       0.12
Stage PMOS drain bar, each end        39.4        9.75        0.25       0.11
Drain and VSS buses                   1110        109         0.10       0.07
Out bus, Metal3 to Metal5             78          58.8        0.75       0.01
Gate feed, Metal1 and Metal2          57          47.3        0.83       0.00
Gate spine, each half                 30          23.7        0.79       0.00
Switch gate bar, each                 2.82        2.37        0.84       0.00
Stage gate bar, PMOS row, each        2.82        2.40        0.85       0.00
Stage gate bar, NMOS row, outer       2.82        1.67        0.59       0.00
Stage gate bar, NMOS rows, shared     5.24        3.34        0.64       0.00
====================================  ==========  ==========  =========  ==========

Every part is under its limit by RMS, and the highest share is 0.87, in the Via2 of the
NMOS drain stripes. The NMOS is drawn as two rows of 36 fingers of 5 um, 360 um as
before, so a stripe carries half the current of a 10 um finger, and its Metal1 went from
1.19 to 0.66 of the limit. The generator's stripe is 0.26 um of Metal1 and 0.2 um of
Metal2 at 0.51 um pitch, so it cannot be widened, and shorter fingers were the way to cut
its current. In a 5 um row the source bar (Metal3 to Metal5 over 2.25 um with 1.66 um of
TopMetal1) sits over the middle, and the drain bars reach past the guard ring to 4.16 um
off the row's centre, so that each carries TopMetal1 at its spacing from the source's,
and each keeps 0.24 um of Metal3 to Metal5 from the source bar (the kit's space beside a
line wider than 0.39 um, Mn.e). The rows are 7.5 um apart, and their inner drain bars
merge into one. A drain stripe then holds 4 Via2 cuts and a source stripe 5, and moving
the bars' shared edge trades one against the other. The rows sit where the single NMOS
row was, so the cell grew only by the 3 um added to the out bus.

The gate feed went from 16 um to 19 um and the spine from 8 um to 10 um, and the out bus
from 10 um to 13 um. The generator's gate bars along each row are 0.2 um of Metal1 and
Metal2 (0.96 mA together), against 2.37 mA in each of the switch's bars and 2.40 mA in
each PMOS bar of the last stage. A 1.23 um Metal2 strap now lies over every gate bar,
over the guard ring, for the row's whole length. The drive spine of the last stage
(8 um of Metal1 and Metal2, 24 mA) carries at most the sum of the two gate currents,
16.3 mA. The gate's and Cc's currents are purely capacitive, with a mean of zero, and
are held by RMS too. The specification gives no RMS limit for heating.

With this layout every row of the pa bench holds at tt and ss_hot, and so do the margin
view's rows at ss_hot (at least 8 dBm, 30 % drain efficiency and 15 % PAE). The table
compares the layout before the change, with one NMOS row of 10 um fingers, 16 um feed,
8 um spine, 10 um out bus and bare gate bars, to the committed one. The extracted rows
come from ``signoff sim signoff/silepa.toml pa --corner CORNER --samples 0`` and the
margin rows from ``signoff sim signoff/margin.toml pa --corner ss_hot``.

=========  ======  ===========  ===========  ===========  ===========  ===========
View       Corner  Layout       Pout (dBm)   Drain eff.   PAE          Total (mW)
=========  ======  ===========  ===========  ===========  ===========  ===========
Extracted  tt      before       9.67         44.3 %       18.1 %       50.8
Extracted  tt      committed    9.69         44.2 %       17.9 %       51.7
Extracted  ss_hot  before       8.47         35.4 %       16.3 %       42.7
Extracted  ss_hot  committed    8.55         35.4 %       16.5 %       43.1
Margin     ss_hot  before       8.38         34.3 %       15.6 %       43.6
Margin     ss_hot  committed    8.35         32.4 %       15.4 %       44.0
=========  ======  ===========  ===========  ===========  ===========  ===========

The margin view lost 1.8 points of drain efficiency and 0.25 point of PAE, and its PAE
is now 0.4 point over the row. Three trial layouts, run in the margin view at ss_hot
and not kept, place the loss in the NMOS's finger width. With every other change but
the NMOS kept in one row of 10 um fingers, the view gave 34.0 % and 15.6 %. With 5 um
fingers and no gate straps it gave 32.7 % and 15.5 %, so the straps cost 0.3 point of
drain efficiency. Two rows of 30 fingers of 6 um gave 33.0 % and 15.5 %. The 6 um rows
would also hold the NMOS stripes (about 0.76 of the limit by our estimate), but they
were not drawn clean in this release, because their outer drain bar comes within
TopMetal1's spacing of the VSS rail's stack. In the extracted view the committed layout
costs 0.2 point of PAE and 0.9 mW at tt, and at ss_hot it gains 0.08 dB and 0.2 point
of PAE at the same drain efficiency. We have not split those changes between the NMOS,
the straps and the lower gate resistance.

Extraction and the reduced netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts 394 MOS fingers and the 30 MIM units. The reduced netlist merges the
fingers that share all four nets and their width into one finger with m (250 of 10 um
for the switch, 72 of 10 um for the last stage's PMOS and 72 of 5 um for its NMOS), and
keeps every capacitor. A device with ng would not do: the kit's sg13_lv cards set the
outer fringe to cfrw = 2e-16/ng, so one device with ng keeps 1/ng of the fringe that its
fingers have apart, while m multiplies the whole finger, fringe and mismatch alike.
Magic's drain and source names vary from finger to finger, so the side on the bulk's
net is taken as the source. Every merged device gets ``pre_layout=0``, as signoff gives
Magic's own devices, because the wiring's capacitance is now in the netlist. The margin
view (``--pre-layout 1``) is the same merge at ``pre_layout=1``.

Junction areas and perimeters come from the drawing, not from Magic's extraction of
pa_core. Magic's hierarchical extraction gives the first row of each device cell its
exact areas and lumps the other rows onto one finger (in release 3, 382 um² of switch
drain against 490 um² drawn), with zero areas and perimeters on the other fingers. After extraction the layout script reads Magic's
extraction of each generated device cell on its own, where every finger has its exact
share of its two stripes, adds the shares into whole stripes and writes
``build/layout/pa_core.geometry``: each row with its model, w, l, gate and bulk, and its
stripes west to east with their net, area and perimeter. The reducer gives each finger
half of a stripe between two fingers and the whole of an end stripe, checks that every
set of nets has exactly as many fingers drawn as extracted, and sets each merged
device's areas to the drawn sums over m. It then reads the netlist it wrote back and
fails if any device kind's junction area or perimeter on any net differs from the sum
of its drawn stripes by more than 1 %. The per-finger view takes each finger's own
shares from the same geometry, so no finger has a zero perimeter.

=====================  ===============  ==================  ==================  ==================
Side                   Drawn (um², um)  Merged device       Release 3 merge     Schematic
=====================  ===============  ==================  ==================  ==================
Switch drain           490, 2698        1.96p, 10.79u x250  382 um²             475 um², 2595 um
Switch source          490, 2698        1.96p, 10.79u x250                      478 um², 2616 um
Stage output, PMOS     142.8, 788.6     1.98p, 10.95u x72   148.6 um²           142.8 um², 788.6 um
Stage output, NMOS     71.4, 408.6      0.99p, 5.67u x72                        71.4 um², 408.6 um
=====================  ===============  ==================  ==================  ==================

The wiring capacitance is 2610 fF (pa_core.wiring_fF of ``signoff run
signoff/pa_core.toml`` on the committed layout). Against the first release 4 layout,
the out net gained most, from the second NMOS row, the wider out bus and the shared
drain bar, and the gate nets gained the Metal2 straps over the guard rings.

=================  ==============
Nets               Wiring (fF)
=================  ==============
drain, VSS         1033
gate, VSS          457
out, VSS           439
out, VDDG          290
gate, out          135
drive, VSS         74
drive, VDDG        67
gate, drain        66
drive, out         41
VDDG, VSS          9
=================  ==============

Most of the drain's wiring capacitance is the interleaved drain and source stripes of
the switch. The gate's capacitance to drain and VSS sits on ``gate_fingers``, inside the
gate feed, and its capacitance to out on Cc's side.

Release 3 compared three views of the same core once at tt, each with the core's port
resistances in the top level and the release 1 load network (``signoff sim
signoff/silepa.toml pa --corner tt --samples 0``, with ``--schematic`` for the first and
``-D core_view=per_finger`` for the second). CPU time is ngspice's user time for one run.

=====================  ========  ==========  ======  ========  ========  =========
Core netlist           Pout      Drain eff.  PAE     Total     h2        CPU
=====================  ========  ==========  ======  ========  ========  =========
Schematic              10.36     46.4 %      23.6 %  45.8 mW   -23.8     2 min 24 s
Extracted, per finger  9.94      46.5 %      20.6 %  47.6 mW   -26.3     19 min 33 s
Extracted, ng merge    10.28     47.5 %      24.6 %  43.1 mW   -24.5     2 min 28 s
=====================  ========  ==========  ======  ========  ========  =========

We read the per-finger view's 0.35 dB and 4 points of PAE as the kit model's treatment
of separate fingers, and took the merged view as the reference. That was the wrong way
round. The merged view was the outlier: one device with ng = 250 keeps 1/250 of the
outer fringe (cfrw = 2e-16/ng in the kit's card), so the switch lacked about 0.5 pF on
its gate and 0.5 pF on its drain, and each last-stage device about 47 fF. The review of
release 3's core measured, on small device decks at tt, 0.268 pC of gate charge over 0
to 1.2 V for 250 um as one device with ng = 25, 0.383 pC as 25 fingers (apart, or one
finger with m = 25) and 0.392 pC as the schematic's ng = 25 at ``pre_layout=1``. The per-finger view was also hurt by Magic's junction areas, with nine
of ten switch rows on fingers of zero area and perimeter.

The merge with m and the drawn junctions must give the per-finger view's figures within
0.01 dB of output power, 0.1 point of PAE, 0.1 mW of total power and 1 % of the charge
bench's gate and drain charge. Both views below are the committed core, netlist and
network (``signoff sim signoff/silepa.toml pa --corner CORNER --samples 0``, with ``-D
core_view=per_finger`` for the per-finger rows; charges from ``signoff sim
signoff/pa_core.toml charge --corner tt`` with and without the same option). CPU time is
the user time of the whole ``signoff sim`` command under ``/usr/bin/time``, with other
runs sharing the machine.

=============  ========  ============  ==========  =========  ==========  ========  ===========
View           Corner    Pout (dBm)    Drain eff.  PAE        Total (mW)  Vpeak     CPU
=============  ========  ============  ==========  =========  ==========  ========  ===========
Merged, m      tt        10.0778       44.988 %    20.889 %   48.471      1.3069    63 s
Per finger     tt        10.0777       44.989 %    20.889 %   48.471      1.3070    9 min 5 s
Merged, m      ss_hot    8.7439        32.591 %    18.882 %   39.436      1.2010    55 s
Per finger     ss_hot    8.7409        32.590 %    18.873 %   39.427      1.2011    7 min 10 s
=============  ========  ============  ==========  =========  ==========  ========  ===========

=============  ========  ===============  ===============
View           Corner    Drain (pC)       Gate (pC)
=============  ========  ===============  ===============
Merged, m      tt        3.27240          4.37912
Per finger     tt        3.27243          4.37926
Merged, m      ss_hot    3.30496          4.23142
Per finger     ss_hot    3.30496          4.23142
=============  ========  ===============  ===============

Every target holds. At tt the two views agree to 0.0001 dB, 0.001 point of drain
efficiency and 0.0001 mW, and at ss_hot to 0.003 dB, 0.009 point of PAE and 0.010 mW.
The charges agree within 0.004 %. We have not traced the 0.003 dB at ss_hot, which is
well inside the target. The merged view keeps a pa run at about an eighth of the
per-finger view's CPU time. At ss_hot release 3 gave 9.20 dBm, 39.0 % and 22.4 % with the
ng merge and 8.82 dBm, 33.7 % and 19.4 % per finger. Both views now give figures near
that per-finger view, but the core now also carries the high-end wiring at ss_hot, the
re-centred Csh and the new straps, so the figures do not compare one for one.

The pa bench on the committed core at the five corners (``signoff sim
signoff/silepa.toml pa --corner CORNER --samples 0``, merged view, other blocks
schematic):

=======  ========  ======  ======  ========  ======  =======  =======  =======
Corner   Pout      DE      PAE     Total     h2      Vpeak    Wake     Bias
         (dBm)     (%)     (%)     (mW)      (dBc)   (V)      (ns)     (ns)
=======  ========  ======  ======  ========  ======  =======  =======  =======
tt       10.08     44.99   20.89   48.47     -39.4   1.307    19.3     45.3
ss_hot   8.74      32.59   18.88   39.44     -28.9   1.201    20.9     53.5
ss_cold  9.24      38.22   21.46   38.95     -29.1   1.186    21.0     53.3
ff_hot   10.42     49.14   20.16   54.31     -31.8   1.408    18.6     44.2
ff_cold  10.62     51.49   21.26   53.97     -31.6   1.398    18.6     44.2
=======  ========  ======  ======  ========  ======  =======  =======  =======

Every row of the pa bench holds. Against release 3's sign-off on the ng merge, the
output is 0.27 dB lower at tt and 0.46 dB lower at ss_hot, PAE is 4.0 and 3.5 points
lower, and the total power at tt is 5.1 mW higher. The drain efficiency's stretch row at
tt (45 %) is now missed at 44.99 %. The peak at ff_hot, 1.408 V across the fast divider's
transmission gate from source to bulk, is 8 mV over our own 0.1 V margin, though well
under 1.5 V.


Sign-off of the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/pa_core.toml`` passes DRC (the kit's KLayout deck, no violation),
LVS (33 devices and 6 ports), pex (2603 fF and the gate feed's resistor), the core row at
tt, ss_hot and ff_cold, and the planted layout fault (a missing TopVia1 array in the gate
feed, which LVS refuses). The kit's deck checks the space beside a wide line (M1.e, M1.f,
Mn.e and Mn.f on Metal2 to Metal5) as a separation from the metal's own wide part, under
KLayout's default shielding, which hides every gap between two wide lines: it reports
none for a 0.21 um gap between two 2.25 um bars. ``scripts/wide_metal_space.py`` runs the
same separation without shielding, with the values of the kit's rule table, and
``tests/test_layout.py`` requires no violation of these rules in the drawn core (none
now, in all ten rules) and a report of each planted gap in a drawn case. The whole run
takes about two minutes on the shared machine, and ``make layout`` about 10 s from a
clean build. The configuration's corners carry the metal parameter of the locked corners
(0 at tt, 1 at ss_hot, -1 at ff_cold), and ``-D core_view=per_finger`` runs its benches
on Magic's fingers kept apart.

The core bench (``benches/core.sp``) drives pa_core from a 10 ohm source, the estimate of
the second driver stage (9.4 ohm for its 80 um NMOS and 9.9 ohm for its 200 um PMOS at tt
from the device figures). The main divider is written in as pa_bias's rsil legs without
the cut switch, and the drain sits on 6.5 ohm from the drain rail. The drive rests high,
which leaves the last stage's output low, starts at 1 ns and runs to 60 ns, more than
five divider time constants of about 9 ns. The row holds the gate's swing over the last
five periods to at least 1.02 V. The bench reads the gate port, which is Cc's top plate,
so the fingers see the swing less the gate feed's drop.

==========  ==============  ==============  ==============
Corner      Gate low (V)    Gate high (V)   Swing (V)
==========  ==============  ==============  ==============
tt          0.083           1.231           1.148
ss_hot      0.054           1.121           1.067
ff_cold     0.112           1.336           1.224
==========  ==============  ==============  ==============

The figures are from the ``signoff run signoff/pa_core.toml`` above, extracted core. The
margin at ss_hot is 47 mV, with the switch's gate holding its fingers' whole outer fringe,
about 0.5 pF more against Cc than one device with ng would hold. On the schematic at tt
the swing is 1.175 V (``signoff sim signoff/pa_core.toml core --corner tt --schematic``).
With only 10 of the 30 Cc units, a schematic copy gives 1.012 V at tt (the same command
on the copy), below the limit, so the row catches a broken array.

Drain charge for Csh
~~~~~~~~~~~~~~~~~~~~

The drain charge over a 0 to 1.2 V ramp, with every other port at 0 V, comes from
``benches/core_charge.sp`` (``signoff sim signoff/pa_core.toml charge --corner tt``, with
and without ``--schematic``). The same bench gives the switch's gate charge over a 0 to
1.2 V ramp of the gate port, with Cc's bottom plate ramped alongside so that Cc holds no
charge. We re-centre Csh by charge rather than by adding capacitances, because the
schematic already counts the junction through ad and pd. The MIM part of Csh is cut or
grown by the difference between the extracted and the schematic core, so that the drain
node keeps the schematic design's charge.

=============================  ==========  ==========  ==========  ============  ==========
Netlist, tt                    Drain (pC)  Drain (pF)  Csh square  Csh MIM (pF)  Gate (pC)
=============================  ==========  ==========  ==========  ============  ==========
Schematic                      1.652       1.377       45 um       3.04          3.875
Extracted, release 3           2.487       2.073       39.5 um     2.35
Extracted, m and drawn areas   3.272       2.727       33.56 um    1.69          4.379
=============================  ==========  ==========  ==========  ============  ==========

Against release 3 the extracted drain holds 0.785 pC more: the fingers' full outer
fringe, the drawn junctions (490 um² against 382 um²) and the TopMetal1 on the bars. The
difference from the schematic is now 1.620 pC, 1.350 pF, so the MIM part of Csh went
from a 39.5 um to a 33.56 um square of cap_cmim (2.35 pF to 1.69 pF at typical, by the
kit's 1.5 fF/um² and 0.04 fF/um). The switch's gate charge is 4.379 pC with its wiring,
13 % over the schematic's 3.875 pC, of which the gate's 0.46 pF of wiring to drain and
VSS holds about 0.56 pC. The drain's 0.2 pF wire load in pa_load stays removed, since
the extraction carries the bus.

Layout failures
~~~~~~~~~~~~~~~

First strap plan over budget
   The first plan took the drain of each row up to TopMetal1 and through TopVia2 into a
   TopMetal2 plate over the switch, with the source on TopMetal1 bars beside it. A
   TopMetal1 bar of 3.7 um holds one row of TopVia2 cuts, so the drain alone came to
   about 0.048 ohm in the hand calculation, with the plate's own lateral resistance on
   top. Fix: both nets leave each row sideways on Metal3 to Metal5 bars into full-stack
   buses beside the switch, 30 um wide, and the gate spine moved under the VSS bus.

Planted label fault refused by the build
   The first planted fault put the VDDG label on the VSS rail. The reduction script
   refused the extraction because a port was missing, so the fault's build failed before
   LVS could see it, which signoff counts as no catch. Fix: the planted fault is now a
   missing TopVia1 array in the gate feed, which leaves every port in place and which LVS
   refuses.

Merged switch written the wrong way round
   Magic names drain and source per finger, and the first reduction took the orientation
   of the majority, 130 fingers against 120, which put the switch's drain on VSS. It was
   the same device electrically, but the drain junction then sat on the source. Fix: the
   side on the bulk's net is the source.

Last stage's bars over their current limit
   The last stage's rows had the switch's bars, Metal3 to Metal5 over half a row, 25 mA
   for the NMOS row against about 44 mA RMS at ff, -40 C. Their stripes carried 0.53 of a
   stripe's current past the bar's edge, 2.7 times Metal1's limit. Fix: TopMetal1 on the
   bars, and the drain's bars over both ends of each row with the source's over its
   middle. The bars held, but the NMOS stripes' Metal1 was still over, 1.19 of its
   limit by RMS with the release 4 driver. Fix: the NMOS in two rows of 5 um fingers,
   which halves a stripe's current (Electromigration).

Partly overlapping via fields broke the cut grid
   The first quartered stage rows had Metal3 over each stripe with Via3 only where it met
   its own bar, under a Via4 field over the whole bar, and then Via3 and Via4 fields that
   reached into the out bus's own fields. Magic cuts each piece of a partly overlapping
   via field on its own grid, and KLayout found 4400 Via3 and Via4 spacing errors (V3.b,
   V4.b) at the row's centre. Fix: the stage's bars are built as the switch's are, with
   the via fields inside the row, and the bars' metal alone reaching into the bus and
   rails.

Gate feed over its current limit
   The gate's RF current, 43 mA RMS at ff, -40 C from Cc into the fingers, ran through
   an 8 um feed of Metal1 and Metal2 (24 mA) and 0.88 um Metal2 feeds into each row
   (1.76 mA against 2.2 mA). Fix: a 16 um feed and 1.23 um row feeds, which also took the
   gate's resistance from 0.60 to 0.40 ohm at typical values. With the release 4 driver
   the feed and the spine reached 0.99 of their limits, and they are now 19 um and 10 um
   wide.

Gate bars along the rows left out of the check
   The check followed the gate's current into each row's feed and stopped there. The
   generator's gate bars that carry it along the row are 0.2 um of Metal1 and Metal2,
   0.96 mA together, against 2.37 mA in each bar of the switch and 2.40 mA in each PMOS
   bar of the last stage at ff, -40 C, about 2.5 times the limit. The last stage's gate
   currents were not measured at all. Fix: a 1.23 um Metal2 strap over every gate bar
   for the row's whole length, the last stage's gate currents probed by
   ``scripts/core_em.py``, and the bars in the table. At typical values the wider feed
   and spine took the gate's resistance from 0.402 to 0.353 ohm, and the straps to
   0.297 ohm.

Gate resistance outside the gate's RF path
   Release 3 put the gate's 0.6 ohm in the top level between the bias divider and the
   core's gate port, where only the divider's current flows. Fix: the resistor is in the
   reduced netlist between Cc's top plate and the switch's fingers (Interconnect
   resistance).

Stress margin
-------------

Every sg13_lv device must stay under 1.5 V across any terminal pair, and we keep
0.1 V of that as margin, so vpeak_v is held to 1.40 V in the pa, modes and drive
benches. The table gives the figures right after these fixes at the five main corners,
on the schematic core with the release 1 load network, from ``signoff sim
signoff/silepa.toml`` runs of the named benches (pa, modes, drive at each corner, sleep
at ff_hot). The committed design, with the extracted core and the re-centred network,
reads 1.39 V at worst over the same benches (README, Results). The sleep-entry current is
i_sleep_ua of the modes bench. The power-down current was 5.51 uA at ff_hot in the
sleep bench with the synthesised sequencer, where release 1 gave 5.5 uA.

=======  ========  ======  ======  =======  =======  =======  =======  =======  ========
Corner   Pout dBm  DE %    PAE %   pa V     modes V  drive V  wake ns  bias ns  sleep uA
=======  ========  ======  ======  =======  =======  =======  =======  =======  ========
tt       10.50     47.1    23.8    1.293    1.293    1.295    19.3     45.3     0.076
ss_hot   9.45      38.6    22.6    1.194    1.187    1.194    20.7     51.4     0.094
ss_cold  9.69      41.7    24.0    1.196    1.223    1.178    20.8     51.3     0.000
ff_hot   10.72     49.3    22.1    1.397    1.397    1.399    18.6     43.6     4.651
ff_cold  10.91     51.2    23.0    1.394    1.397    1.398    18.6     44.2     0.028
=======  ========  ======  ======  =======  =======  =======  =======  =======  ========

In release 1 the same benches gave 1.460 V (drive) and 1.451 V (modes) at ff_cold,
and 9.42 dBm, 39.1 % and 22.6 % PAE at ss_hot. Total power at tt is 46.9 mW. The
design failures below say how the peaks came down. Two crossings still exceed 1.40 V,
as Corner crossings shows.

MIM area and decoupling
-----------------------

Every cap_cmim in pa_pwrdn, pa_driver and pa_bias is now at most 5625 um2, the kit's
MIM.g limit for one device. The decoupling is written as repeated 75 um squares of
8.4 pF each. Note that Magic's generator stops at 30 um, so the drawn decoupling will
need smaller units or hand-drawn plates of the same area.

The release 1 decoupling was sized without a run that showed it was needed, so we
tried less of it. VDD went from 14 + 14 units of 15 pF (direct and damped) to 13 + 13
units of 8.4 pF, and VDDG from 150 pF to 93 pF. MOS capacitors on VDDG were not
tried. The smaller VDDG was needed anyway for the header's slower turn-on (see the
design failures below), and halving the VDD decoupling cost little. The VDD pin's
ripple while driving widened from 24 mV to 36 mV peak to peak (drive bench, ff_cold),
and every row keeps its margin in the stress margin runs above, so the smaller
decoupling is kept.

===========  ==================  ==================  ============================
Block        MIM, release 1      MIM now             Devices now
===========  ==================  ==================  ============================
pa_pwrdn     280,000 um2         150,250 um2         26 decoupling, 5 control nets
pa_driver    100,049 um2         61,924 um2          11 decoupling, 1 NAND node
pa_bias      0                   0
Total        380,049 um2         212,174 um2
===========  ==================  ==================  ============================

Driver margin
-------------

Extracted devices run at pre_layout=0, which takes about 1 pF of gate and 0.28 pF of gate
to drain off the switch, while Magic's capacitance extraction gives back only 55 fF of
gate to drain for the whole core. The true core therefore lies somewhere between the
extracted view and the same fingers at pre_layout=1, which keeps the kit's full overlap
on top of Magic's wiring (about 30 % over the schematic device). We call the second one
the margin view. It is the merged netlist written with ``--pre-layout 1``
(``build/layout/pa_core.margin.spice``), and ``signoff/margin.toml`` runs the pa bench on
it at ss_hot and ss_cold, with the specification's binding limits on the pa bench's
figures as its rows. CI runs it after the drawn core and before the whole amplifier.

With release 3's chain the margin view collapsed at ss_hot: 6.14 dBm, 9.4 % drain
efficiency, 6.9 % PAE and 58.9 mW (``signoff sim signoff/margin.toml pa --corner ss_hot``,
fingers merged with m, Magic's junction sums, typical wiring). The switch never turned
off. The gate stayed between 0.64 V and 1.06 V, because the last stage's output only fell
to 0.58 V. The reason was the chain's duty cycle, not the second stage's swing alone. At
ss, 85 C every stage's edges take 120 ps to 160 ps of the 205 ps half period, and each
stage shifted the duty (fraction of the period above VDDG/2 over the final window, from
the same run and, for the chosen chain, from the margin run at ss_hot below):

=====================  =================  ==============
Node                   Release 3 chain    Chosen chain
=====================  =================  ==============
rf_in                  51 %               51 %
NAND output            44 %               44 %
First stage            60 %               61 %
Second stage (drive)   36 %               41 %
Last stage (out)       100 %              59 %
Switch gate above 0.5  100 %              65 %
=====================  =================  ==============

The last stage then had only 35 % of the period to pull its output down, which it could
not do against Cc in series with the heavier gate. Even the extracted view at ss_hot had
the switch gate high for three quarters of the period.

A larger second stage alone made it worse. At 1.5 times its size the extra load slowed the
first stage, drive's duty fell to 33 %, and the output fell to 3.0 dBm. Balancing every
stage to 50 % (a wider NAND pull-up, P/N 3 in the first stage) gave 6.2 dBm with the gate
between 0.03 V and 0.90 V, because the bias divider takes the gate's level from the mean of
the last stage's output, and the last stage itself could not swing to the rail. What
worked was a wider last stage, 720/360 um instead of 480/240 um (36 fingers a row in
place of 24), with the chain before it scaled by 1.5 and a second stage with a weak
pull-down (P/N 5), so that drive rises early and falls late. The second stage's ratio
holds the last stage's output high for 59 % of the period at ss, 85 C, near where the
network was centred, and the gate now swings from 0.28 V to 1.04 V there.

The chosen chain is a NAND of 24/24 um, a first stage of 75/30 um and a second stage of
450/90 um. The second stage's size was then swept in the margin view at ss_hot, with its
ratio held (``signoff sim signoff/margin.toml pa --corner ss_hot`` on copies of the tree,
extracted core with drawn junctions and wiring at the high-end metal values, before the
last stage's NMOS became two rows of 5 um fingers for electromigration):

============================  ==========  ==========  ======  ==========
Second stage P/N (um)         Pout (dBm)  Drain eff.  PAE     Total (mW)
============================  ==========  ==========  ======  ==========
225/45 (0.5)                  -3.73       11.3 %      1.8 %   20.0
337.5/67.5 (0.75)             6.51        29.7 %      11.4 %  38.9
450/90 (1.0, chosen)          8.35        34.2 %      15.6 %  43.5
562.5/112.5 (1.25)            7.69        19.4 %      11.4 %  51.1
675/135 (1.5)                 3.64        4.1 %       3.1 %   73.4
============================  ==========  ==========  ======  ==========

At 0.75 of the chosen size the output and PAE already miss their limits, and at 0.5 the
switch hardly turns on. At 1.25 the first stage slows, drive's duty falls and the gate
stays high for longer, so the drain efficiency drops to 19 %. The chosen size sits on a
ridge narrower than a quarter of its size either way. That is the main reason the margin
configuration runs in CI, where a change to any stage of the chain shows at once. The
chain and the wider last stage cost about 6 mW at tt.

The NMOS rows of 5 um fingers cost the margin view 1.8 points of drain efficiency at
ss_hot. On the committed core ``signoff run signoff/margin.toml`` gives 8.35 dBm, 32.4 %
and 15.4 % at ss_hot, and 8.81 dBm, 35.2 % and 17.2 % at ss_cold, with the peak device
voltage at 1.20 V. PAE at ss_hot is the thinnest margin of the design, 0.4 point.

Driver over rf_in's duty
------------------------

The bias dividers return to drv_out, so the switch's on-time is drv_out's duty and its off
level is drv_out's low level. The steady-state bench (the load-pull bench at VSWR 1, with
rf_in's duty and edge as parameters) shows how far that holds. All figures in this section
are from ``signoff sim CONFIG loadpull --at vswr=1 --at phase=0 --at duty=D --at edge=E``
on copies of the tree, extracted core or margin view as named, the other blocks
schematic, at ss_hot unless stated. None of the candidates below is committed; the
committed driver is still release 4's.

Release 4's chain in the margin view gives 8.34 dBm, 32.2 % and 15.4 % PAE at 50 %, while
at 45 % the output does not settle and at 55 % it falls to -0.2 dBm with the switch never
off. Its stages do not swing to their rails at ss, 85 C, and a stage whose output stops
short of a rail passes its input's mean on to the next threshold, so every such stage
multiplies a duty error. Release 4's skew puts drv_out at 60 % for a 50 % input, and at
55 % its low level stays above 0.7 V.

Power at tt, 50 % input, from 0 V sense sources in each stage's supply on a copy of the
tree (extracted core): the input NAND 0.75 mW, the first inverter 3.15 mW, the second
7.36 mW, and the core's VDDG pin (the last stage and, through Cc, the switch's gate)
18.17 mW, out of 30.62 mW from VDD; the bias and the power-down buffers take the rest.
About 11 mW of the core's share is the switch's gate (3.8 pC a cycle at 1.2 V).

What the network wants was measured with an ideal inverter in place of the driver (a
behavioural source at the last stage's input, exploration only): even a perfect
one-for-one drive gives 5.25 dBm at 45 % and 7.44 dBm at 55 % in the margin view (6.19
and 8.18 dBm on the extracted core), because the last stage's 720 um PMOS shortens
drv_out's high time by about 6 points and the switch needs its gate above 0.45 V for
65 % to 75 % of the period at ss, 85 C. At 60 % and 65 % input the same ideal drive gives
8.74 dBm and 9.03 dBm with a last stage of twice the PMOS. A chain that passes the duty
one for one must therefore add about 10 points and still swing to both rails at 65 %.

==============================================  =========== =========== =========== ===============
Candidate (margin view unless stated)           45 %        50 %        55 %        Power at tt
==============================================  =========== =========== =========== ===============
Release 4 chain                                 no settle   8.34 dBm    -0.18 dBm   30.6 mW VDD
Balanced, NAND and 4 inverters, taper 3, P/N 3  no settle   8.31 dBm    -4.57 dBm
Balanced, 2 inverters, P/N 3 (24/16, 90/30,     4.81 dBm    8.32 dBm    -0.86 dBm
360/120)
Gate level 0.30 of VDD, ideal drive             7.37 dBm                8.45 dBm
Csh 45 um, ideal drive, extracted core          6.85 dBm                8.23 dBm
Fixed stretch, extracted core (best of six)     8.16 dBm                8.77 dBm    about 34 mW VDD
                                                15.0 %                  29.7 % DE
Servo stretch, extracted core                   8.34 dBm                8.79 dBm    52.9 mW total
                                                15.7 % PAE              39.0 % DE
Servo stretch, margin view                      8.26 dBm    8.52 dBm    8.15 dBm
                                                14.8 % PAE  35.9 % DE   24.5 % DE
Gate-sensing pump servo, margin view            8.35 dBm    8.46 dBm    8.51 dBm    52.7 mW total
(50 %: the pa bench)                            15.2 % PAE  15.5 % PAE  15.5 % PAE  33.2 mW VDD
Gate-sensing pump servo, extracted core         8.43 dBm                8.62 dBm
                                                16.1 % PAE              16.7 % PAE
==============================================  =========== =========== =========== ===============

The balanced chains (no deliberate skew, each stage's pull-up and pull-down near the
mobility ratio at ss, 85 C) cure nothing on their own. Each stage still stops short of its
rails within the 184 ps of the shorter half period, and the 1x last stage shortens the
high time, so a 45 % input collapses the output and 55 % leaves the switch on.

The gate level alone (the divider's ratio raised from 0.09 to 0.30, so the gate's low
level sits near 0.28 V at ff, -40 C and its high level near 1.43 V) lengthens the
on-time but not enough: 7.37 dBm at 45 % with the ideal drive, and the high level at
ff_cold leaves no room under the 1.40 V we hold ourselves to. A larger Csh (45 um instead
of 33.56 um) raises the drain efficiency by about 4 points at ss, 85 C at the same output
power, which helps PAE but not the duty range.

The stretch is an OR of rf_in with a copy delayed on its falling edge only (an inverter
with a starved pull-up into a NAND with rf_b), ahead of the rf_en NAND, so the chain still
rests low whenever rf_in or rf_en rests low. A fixed stretch gives the 45 % end its
on-time, but the chain after it expands the 55 % end (stretch 62 %, drv_out 72 % with its
low level at 0.3 V). The servo sets the stretch from drive's mean through 22 kohm and
0.22 pF (about 5 ns): a longer on-time lowers drive's mean, which strengthens the starving
PMOS and shortens the stretch. Its range is bounded by a 2.6 um PMOS in parallel (the
most stretch, with the servo node at VDDG, as during a still drive) and by the stretch
falling to zero. A coordinate search over its sizes (servo PMOS, input NAND, first and
second inverter, Csh), judged on the extracted core at 45 % and 55 % at ss_hot, the
margin view at 50 % and the total power at tt, ended at a 78 um servo pair, a 60/30 um
NAND, a first inverter of 91.8/56.2 um, a second of 340/110 um and Csh of 45 um. On the
extracted core it holds both ends at ss_hot (8.34 dBm, 38.8 %, 15.7 % at 45 %; 8.79 dBm,
39.0 %, 17.3 % at 55 %) with 52.9 mW in total at tt. In the margin view it misses 55 %
(8.15 dBm, 24.5 %, 12.8 %) and 45 % PAE (14.8 %), and in a whole-configuration run of the
margin view its pa bench at ss_cold never settled within 1 dB (still outside the band at
123.6 ns), a row that release 4 meets. It was not kept.

The fourth attempt closes the loop on what the switch sees. The same stretch front end
(the rf_in-gated PMOS moved to VDDG and the servo-gated one to late_b, so that rf_in's edges
kick the inner node and not late_b, and the late_b NMOS on top in the stretch NAND; these two
swaps took the ff, -40 C peak from 1.49 V to 1.38 V) is set by a charge pump on a 0.2 pF
node: about 10 uA from 50 kohm of rhigh, mirrored as a constant 1.95 units up and 3 units
down, the down leg switched by a 2 um lv NMOS whose gate is the switch's gate. The pump
settles where the gate is above an lv NMOS threshold, the switch's own, for 1.95/3 = 65 %
of the period, at every corner and duty. The up leg is gated by rf_en and by a detector
that rf_in has been high within about 2 ns, so the servo holds when rf_in rests low; while
rf_en is low ctl is held at the reference, mid-range. Its sizes were found by hand on
copies of the tree, steady-state bench and pa bench, in this order:

* sensing drv_out instead of the gate held the duty rows but not the gate's low level; the
  gate is the better sense, since the switch's own threshold tracks the corners;
* a target of 2/3 failed the margin view's pa bench at ss, -40 C (never settled within
  1 dB; the gate stayed near 0.45 V through the off half), 0.6 missed PAE at 45 % at
  ss_hot in the margin view (14.65 %), 0.633 and 0.65 held both;
* with the pump's output at 0 V before rf_en rose, rf_in's edges coupled through the 78 um
  starving device swung ctl by about 0.2 V either way, and at ff, -40 C its gate stood
  1.66 V from its well; holding ctl at the reference instead left 1.44 V as the worst
  peak there, elsewhere in the stretch gate;
* the stretch's bound by a 2.6 um PMOS let the first periods after wake-up at ss, -40 C go
  without an off time (the drain then rose to 1.54 V); 4 um held it there;
* wider, quieter servo nodes (0.4 pF to 2.7 pF, or mirrors with four times the width) took
  away the ripple on ctl and let it go below about 0.35 V, and the margin view then fell
  to 24 % to 28 % drain efficiency at 55 %: with the loop exact, the sensed share is not
  the network's optimum, and neither target tried (0.633, 0.667) held both ends there.

With a 65 % target, 4 um bound and the reference reset, signoff run signoff/margin.toml
in a working tree with this driver and Csh at 45 um passed every row: 8.458 dBm, 37.30 %,
15.50 % PAE and 1.428 V on the pa bench, and at 45 % and 55 % at ss_hot 8.35 dBm, 36.2 %,
15.17 % PAE at worst. signoff run signoff/silepa.toml in the same tree met the duty rows
at ss_hot, ss_cold and ff_cold at both ends (8.43 dBm and 16.1 % PAE at ss_hot, 45 %), the
slow edge rows (8.53 dBm, 16.5 %), both mismatch rows at ss_hot (8.17 dBm and 15.25 % PAE,
mean less three sigma over 16 samples), both VSWR 2:1 stretch rows (1.388 V steady, 1.441 V
over the burst), the total power at tt (52.7 mW) and the planted faults. It failed the
specification's peak voltage with rf_in still: 2.12 V at ss, -40 C and 1.68 V at tt, on
the drain, in the periods after the 10 ns pause. The hold is too slow: the detector takes
about 2 ns to let go, and the up leg wound ctl from 0.54 V to 0.97 V over the pause, the
4 um bound alone was then left, and the first period after the pause had no off time. It
also gave no figure at 55 % at tt (0.046 dB between the window's halves), on the model
bench at tt (the gate's mean still moving with the drive still), on the burst load-pull
at ss_hot (time step too small at the supply pin) and on the modes bench at ss, -40 C
(ngspice stopped with a time reversal in the digital co-simulation). A faster detector
(14 kohm) held the pause at tt, ss, -40 C and ff, -40 C (1.48 V at most) but cost 0.7 dB
at 45 % in the margin view; with a stronger charging device as well it left the margin
view's pa bench at ss, -40 C at 1.55 V during wake-up. The missed periods there coincide
with VDDG's dip as the chain starts, and with the servo's node referred to VDDG instead
of VSS the drive bench at ss, -40 C went to 1.76 V instead. A fixed bound in the stretch
gate (rf_in OR (late AND rf_in delayed by two small inverters)) was worse on every bench
tried. It was not kept: a row the specification
locks may not be traded for rows of our own.

The four recorded attempts are therefore the balanced chains, the fixed stretch, the
servo stretch with its search, and the gate-sensing pump servo. The duty rows stand in
the open items with release 4's figures. The slow edge rows and the slow-corner mismatch
rows are met in this release's clean-clone sign-off run (17.8 % and 15.62 % PAE). What
the fourth attempt leaves to build is a bound on the stretch that does not depend on a
starved device (a stretch that ends at a fixed fraction of the period, or a
delay line whose maximum is set by a replica) and a hold that lets go within one period,
with the last stage's PMOS stronger so that less stretch is needed at ss, 85 C. Every
candidate that held the duty range cost 1.6 mW to 3.3 mW more from VDD at tt than release
4 (52.7 mW to 54.6 mW in total against 51.7 mW). Neither the stage sweep from 0.75 to
1.25 nor a whole burst at 45 % and 55 % was run on a candidate, since none was kept.

Release 4's chain, the one kept, was swept stage by stage in the margin view at ss_hot:
each stage's widths (NAND, first and second inverter, and the last stage through the
margin view's finger count) at 0.75 and 1.25 of their size, with the others as drawn, on
the steady-state bench (``signoff sim signoff/margin.toml loadpull --corner ss_hot --at
vswr=1 --at phase=0 --at duty=45,50,55 --at edge=5e-11`` on copies of the tree whose
driver was written by a generator with its own junction areas, so the base row differs
slightly from the committed netlist's run). At 45 % and 55 % no size holds (the base
does not either). At 50 %:

================  ==============================  ==============================
Stage             0.75                            1.25
================  ==============================  ==============================
as drawn (1.0)    8.31 dBm, 30.7 %, 15.07 % PAE   8.31 dBm, 30.7 %, 15.07 % PAE
NAND 24/24 um     3.54 dBm, 4.0 %                 7.98 dBm, 14.3 % PAE
first, 75/30 um   7.51 dBm, 19.2 %                8.22 dBm, 26.4 %
second, 450/90    7.70 dBm, 14.0 % PAE            6.94 dBm, 13.7 %
last, 720/360     8.13 dBm, 31.6 %, 15.35 % PAE   8.15 dBm, 26.1 %
================  ==============================  ==============================

Only the last stage at 0.75 holds every binding limit at 50 %; every other step of a
quarter misses one. Release 4's chain has no ridge to speak of, which is what the duty
rows show from the other side.

PAE with VDD high and the drain rail low
----------------------------------------

The driver supply and the drain rail have separate ranges, so VDD at 1.32 V can meet
VDRAIN at 0.31 V. The output follows VDRAIN, while the driver's power grows with the
square of VDD, and PAE then falls under the specification's 15 % at 85 C. The rows
pout, drain_efficiency, pae, peak_voltage, wake_up and bias_startup are repeated in
signoff/silepa.toml as rows of our own at ss_hot and ff_hot with ``at = { vdd = 1.32,
vdrain = 0.31 }``, so CI runs the pa bench there. The passives and the wiring stay at the
corner's own values (wcs and the high-end metal at ss_hot, bcs and the low-end metal at
ff_hot). All figures in this section are from ``signoff sim signoff/silepa.toml pa --corner
C --at vdd=V --at vdrain=0.31``, extracted core, the other blocks schematic, on the
committed design unless a candidate is named.

==========  ========  ========  ========  ========  ========  ========
VDD (V)     1.08      1.10      1.14      1.20      1.26      1.32
==========  ========  ========  ========  ========  ========  ========
ss, 85 C    16.51 %   15.60 %   14.94 %   14.65 %   14.52 %   14.27 %
ff, 85 C                        16.73 %   16.04 %   15.32 %   14.58 %
==========  ========  ========  ========  ========  ========  ========

At ss, 85 C the row is missed from about 1.12 V up. The step between 1.08 V and 1.10 V
comes from the chain's skew. At 1.08 V the gate is above 0.45 V for 64 % of the period,
near what the network wants at ss, and at 1.32 V for 56 %, so the output gains only
0.6 dB (8.56 dBm to 9.19 dBm) for 13.5 mW more from VDD. At 1.32 V and 0.31 V, tt gives
15.62 %, ss, -40 C 15.31 % and ff, -40 C 15.16 %, so every corner is thin there.

We split VDD's charge per carrier period at ss, 85 C with 0 V sense sources in each
stage's supply and in series with Cc, on a copy of the tree:

=================================  ===========  ===========
Charge a period (pC)               VDD 1.08 V   VDD 1.32 V
=================================  ===========  ===========
Input NAND                         0.21         0.28
First inverter                     0.71         1.15
Second inverter                    1.77         2.78
Last stage                         5.89         6.91
Last stage, through Cc to gate     4.37         5.74
Bias and power-down                0.07         0.09
VDD in all                         8.65         11.22
=================================  ===========  ===========

Half of VDD's charge at 1.32 V goes into the switch's gate, and a third into the chain
that drives the last stage. Both move C times VDD, and the energy is that charge times
VDD. Four attempts were made on copies of the tree, each judged first on the pa bench at
ss_hot with 1.32 V and 0.31 V and on the margin view's pa bench at ss_hot, where the
driver has the least margin (8.35 dBm, 32.2 % and 15.4 % PAE for the committed design in
the sign-off run):

==============================================  ==========================  ===================  ==========================
Candidate                                       ss, 85 C, 1.32 V, 0.31 V    ff, 85 C, same       Margin view, ss_hot
==============================================  ==========================  ===================  ==========================
Committed                                       9.19 dBm, 38.8 %, 14.28 %   9.13 dBm, 14.58 %    8.35 dBm, 32.2 %, 15.4 %
Last stage at 0.75                              9.11 dBm, 38.1 %, 14.47 %   9.14 dBm, 15.18 %    8.09 dBm, 32.1 %, 15.30 %
Every stage at 0.75                             8.99 dBm, 37.7 %, 14.65 %   9.08 dBm, 15.57 %    7.85 dBm, 29.4 %, 15.06 %
Every stage at 0.6                              8.77 dBm, 36.5 %, 14.66 %   9.02 dBm, 16.12 %    not run
Every stage at 0.5                              8.51 dBm, 35.3 %, 14.47 %   8.95 dBm, 16.37 %    not run
VDDG held at 1.20 V (exploration)               9.03 dBm, 37.8 %, 14.52 %   not run              not run
Divider ratio 0.13                              9.29 dBm, 39.2 %, 14.50 %   not run              8.37 dBm, 31.4 %, 15.20 %
Divider ratio 0.20                              9.44 dBm, 39.7 %, 14.78 %   9.24 dBm, 14.62 %    8.35 dBm, 29.4 %, 14.69 %
Ratio 0.13, last stage at 0.75                  9.21 dBm, 38.5 %, 14.68 %   not run              8.16 dBm, 31.7 %, 15.34 %
Ratio 0.16, last stage at 0.75                  9.28 dBm, 38.7 %, 14.81 %   not run              8.20 dBm, 31.2 %, 15.28 %
Ratio 0.13, last stage at 0.85                  9.26 dBm, 38.9 %, 14.66 %   not run              8.28 dBm, 32.0 %, 15.40 %
Csh 40 um                                       9.06 dBm, 41.8 %, 14.22 %   8.96 dBm, 14.19 %    8.36 dBm, 34.1 %, 15.82 %
Cc at 24 units (32.4 pF)                        9.18 dBm, 38.8 %, 14.33 %   not run              8.31 dBm, 32.0 %, 15.27 %
Cc at 20 units (27.0 pF)                        9.17 dBm, 38.8 %, 14.39 %   not run              8.27 dBm, 31.8 %, 15.19 %
Cc 20, ratio 0.13                               9.28 dBm, 39.1 %, 14.62 %   not run              8.30 dBm, 31.0 %, 15.04 %
Cc 16, ratio 0.16                               9.34 dBm, 39.3 %, 14.84 %   not run              8.25 dBm, 30.0 %, 14.74 %
Cc 12, ratio 0.20                               9.39 dBm, 39.3 %, 15.06 %   not run              8.16 dBm, 28.3 %, 14.21 %
Cc 24, ratio 0.13, last stage at 0.75           9.21 dBm, 38.5 %, 14.76 %   not run              8.13 dBm, 31.6 %, 15.26 %
Cc 20, ratio 0.16, last stage at 0.75           9.27 dBm, 38.6 %, 14.95 %   9.16 dBm, 15.20 %    8.13 dBm, 30.9 %, 15.12 %
Cc 16, ratio 0.17, last stage at 0.75           9.28 dBm, 38.6 %, 15.07 %   not run              8.09 dBm, 30.4 %, 14.97 %
Cc 18, ratio 0.17, last stage at 0.65           9.21 dBm, 38.1 %, 14.96 %   not run              7.95 dBm, 29.7 %, 14.85 %
==============================================  ==========================  ===================  ==========================

The first attempt made the driver smaller. A scaled stage kept its finger width, and
the drawn core's last stage was scaled in its merged fingers only, not redrawn. At
1.32 V the chain is fast enough to lose width, and ff, 85 C passes from 0.75 of the last
stage. At ss, 85 C, though, the output and the drain efficiency fall with the power, so
PAE peaks near 14.7 % between 0.6 and 0.75 of every stage. The whole chain at 0.75
already puts the margin view under 8 dBm at 1.08 V. A driver that is switched to a
smaller size only at high VDD would need a VDD detector with its threshold between
1.08 V and 1.12 V at every corner, and it still could not pass 14.7 %.

The second attempt held the driver's supply below VDD, as a regulator in the header's
place would. An ideal source at 1.20 V fed the header (an exploration, not a circuit),
and its current was counted at VDD's 1.32 V. PAE rose only to 14.52 %, because a linear
regulator still draws the chain's and the gate's charge from VDD. Held at 1.08 V, the
chain lost its duty with rf_in still swinging to 1.32 V (drv_out never fell below
0.47 V, 7.80 dBm).

The third attempt raised the gate's level with the divider's ratio, which lengthens the
on-time and lifts the gate's high level for no extra charge. It reached 14.81 % with a
ratio of 0.16 and the last stage at 0.75, but the margin view's drain
efficiency fell with every step of the ratio, to 29.4 % at 0.20, under the
specification's 30 %. A larger Csh raised the drain efficiency by about 3 points at
every corner and lowered the output by the same share, so PAE did not move.

The fourth attempt cut Cc, so that less of VDD's charge goes into the gate, and raised
the divider's ratio to win back the gate's high level, with and without a smaller last
stage. Cc's units were dropped from the extracted views, not redrawn. Cc alone barely
moves PAE (14.39 % at 20 units). The gate's charge grows faster than VDD, as the MOS
gate's charge follows VDD less its threshold, so a smaller swing saves less than its
share. With the ratio and a smaller last stage, the figure at the crossing and the margin
view's PAE trade almost point for point: 14.95 % against 15.12 % (Cc at 20 units, ratio
0.16, last stage 0.75, which also gives 8.44 dBm at ss_hot's own supplies, 0.12 dB under
the committed design), and 15.07 % against 14.97 % (Cc at 16 units, ratio 0.17). No
candidate holds both at 15 %, and the ones closest to it leave the margin view at
30.4 % to 30.9 % drain efficiency and 8.1 dBm.

None of the four is kept, and the rows pae_vdd_high_drain_low stand in the open items
with the committed design's figures. The best candidate that still holds the margin view
gives 14.95 % at ss, 85 C. The switch's gate charge through Cc sets the floor, and what is
left needs a driver whose own charge is well under the gate's, which release 4's chain on
its narrow ridge is not (Driver over rf_in's duty), or a supply for it that does not come
through a linear element from VDD.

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

On the schematic core the drain node holds about 4.7 pF at tt (the MIM, the 0.2 pF wire
load and about 1.5 pF of switch), which resonates with Lfeed near 1.5 f0. With the drawn
core the Csh square was cut by the extra drain charge of the extraction, to 39.5 um in
release 3 and to 33.56 um now, and the wire load was removed (Drain charge for Csh).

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

The same bench on release 3's extracted core, with Csh cut to 39.5 um and the drain's wire
load removed, gave the table below (``make switch-loss`` on the committed design). The pa
figures agree with the sign-off run to the digits shown. The drain now comes down
further before turn-on at every corner, and the turn-on loss is under 0.1 mW. Most of
the switch's loss is conduction, which includes the slow turn-off at ss.

=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  ======  =====
Corner   v_on   Cond.  Turn-  Sw.    Gate   Pout   Eff.   PAE    Total  h2      Vpeak
         (V)    (mW)   on     (mW)   (mW)   (dBm)  (%)    (%)    (mW)   (dBc)   (V)
                       (mW)
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  ======  =====
tt       0.095  3.38   0.04   3.64   19.6   10.35  46.9   24.9   43.4   -38.7   1.275
ss_hot   0.050  5.19   0.01   5.18   15.2   9.20   39.0   22.4   37.1   -28.7   1.182
ss_cold  0.023  4.51   0.00   4.76   15.4   9.43   40.3   23.1   37.8   -28.7   1.208
ff_hot   0.115  2.74   0.06   2.99   24.8   10.56  50.7   23.6   48.0   -31.2   1.383
ff_cold  0.138  2.20   0.08   2.48   24.6   10.71  52.2   24.4   48.0   -31.2   1.389
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  ======  =====

On release 4's extracted core and driver, with Csh at 33.56 um (``make switch-loss`` on the
committed design, rerun in release 5; the pa figures match the sign-off run's), the drain
comes down less far before turn-on than on release 3's at every corner (the cause was not
isolated), though the turn-on loss stays at 0.25 mW or less:

=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  ======  =====
Corner   v_on   Cond.  Turn-  Sw.    Gate   Pout   Eff.   PAE    Total  h2      Vpeak
         (V)    (mW)   on     (mW)   (mW)   (dBm)  (%)    (%)    (mW)   (dBc)   (V)
                       (mW)
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  ======  =====
tt       0.237  3.67   0.21   4.41   29.4   9.69   44.2   17.9   51.7   -38.8   1.275
ss_hot   0.091  5.86   0.02   6.28   21.8   8.55   35.4   16.5   43.1   -29.3   1.198
ss_cold  0.096  5.20   0.03   5.78   21.5   8.93   37.2   17.8   43.7   -29.1   1.241
ff_hot   0.199  2.79   0.14   3.43   37.7   10.19  49.2   17.2   60.2   -31.6   1.387
ff_cold  0.259  2.27   0.25   2.87   37.4   10.34  51.0   17.9   60.0   -31.5   1.392
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  ======  =====

The switch still does not turn on at exactly zero volts anywhere. With this gate, a network that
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

Drain-rail MIM and decoupling
-----------------------------

Every cap_cmim in pa_load is now at most 75 um square, inside the kit's 5625 um² per
device (MIM.g), and repeated as instances rather than multiplied. Csh in the table is
the 33.56 um square cut for the drawn core (``make mim`` gives the areas). The rail bypass and
the damping bank each went from 14 squares of 100 um to 25 squares of 75 um (211 pF,
against 210 pF before), and C0 from one 97 um square to two of 68.6 um. The damping
resistor is unchanged.

=================  ================  ================
MIM in pa_load     Release 1 (um²)   Now (um²)
=================  ================  ================
Rail bypass        140,000           140,625
Damping bank       140,000           140,625
Csh                3,481             1,126
C0                 9,409             9,412
Cm                 2,663             1,877
2 f0 trap          none              589
Total              295,553           294,254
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

Model
-----

The model in ``silepa/model.py`` solves the periodic steady state of the switch's gate and
drain together over one carrier period. The gate is driven by the last stage and Cc, seen
from the switch's gate as a Thevenin source with its impedance at the first five
harmonics. The switch is its drain current and its two terminal charges, each against gate and drain
voltage. The load network enters through its two-port parameters from drain to rf_out,
held as a scikit-rf Network. Every part comes from block runs at the corner, so the model
takes nothing from the whole-amplifier runs it is compared with.

Formulation
~~~~~~~~~~~

The two nodes obey

.. math::

   \frac{d}{dt} Q_g(v_g, v_d) = j(t), \qquad
   \frac{d}{dt}\left[Q_d(v_g, v_d) + C_{sh} v_d\right] = i_{load}(t) - i_{sw}(v_g, v_d)

where Q_g and Q_d are the switch's gate and drain charges and i_sw its drain current. The
gate's current j(t) comes from the source, and the drain's i_load(t) from pa_load. Both
are balanced at DC and at harmonics 1 to 5:

.. math::

   V_{g,k} = E_k - Z_k J_k, \qquad V_{g,0} = E_0 - \mathrm{Re}(Z_m J_1), \qquad
   I_k = -Y'_k V_{d,k}, \qquad R_{dc} I_0 = V_{DRAIN} - V_{d,0}

where V, J and I are the mean and harmonic phasors of v_g, j and i_load over the period,
E_k and Z_k are the source's open-circuit voltage and impedance at k f0, and Y'_k is the
network's admittance with its shunt capacitance C_sh taken out. C_sh is fitted to Im Y =
ωC - 1/(ωL) over the network's points from 6 f0 to 10 f0, so Y'(k f0) = Y(k f0) - jkω0
C_sh. At harmonics 1 to 5 the network is exact, and above them only the shunt
capacitance is kept, which dominates the network there.

No DC flows into a gate over a period, so the source's DC impedance drops out and the
gate's mean is the source's own mean E_0, moved by the term in Z_m. That term is there because the last stage is not linear. Its
mean output, and with it the divider's level at the gate, follows the current it carries
through Cc at f0. At ss, 85 C the gate's mean is 0.733 V with the drain held at 0 V and
0.769 V with the drain swinging as in Class E at 0.31 V (driver runs below).

The gate's source is split as the drain's network is. In the time domain it is e(t)
behind R_high, its resistance above 5 f0, and the harmonics 0 to 5 of its current carry
a correction J'(t) that turns R_high into Z_k there:

.. math::

   j(t) = \frac{e(t) - v_g(t)}{R_{high}} + J'_0 + \mathrm{Re} \sum_{k=1}^{5} J'_k e^{j k \omega_0 t}

The shooting unknowns are v_g(0), v_d(0), J'_0, I_0 and the five complex J'_k and I_k,
24 numbers in all, and the residuals are:

=============================  ================================================
Residual                       Equation
=============================  ================================================
Periodicity of both nodes      v_g(T) - v_g(0) = 0, v_d(T) - v_d(0) = 0
Gate's mean                    V_g0 - E_0 + Re(Z_m J_1) = 0
DC path through the feed       R_dc I_0 - (VDRAIN - V_d0) = 0
Source at k f0, k = 1 to 5     Z_k J_k - (E_k - V_gk) = 0 (real and imaginary)
Network at k f0, k = 1 to 5    I_k + Y'_k V_dk = 0 (real and imaginary)
=============================  ================================================

One period is integrated by BDF2 on 1024 steps (backward Euler for the first), with a
2 by 2 Newton solve of both nodes at each step. Newton's method on the unknowns, with the
Jacobian from finite differences and all 25 trial trajectories integrated in one pass,
brings the residuals below 0.1 nV plus 10 nV per volt of supply in 4 to 6 Jacobians, and
halves any step that does not shrink the largest residual. A solve takes about 2 s.
scipy's hybr took 18 Jacobians and 13 s for the same solve at ss_hot, most of them past
the tolerance. Doubling the steps to 2048 moved the output at tt by 0.00001 dB and its
phase by 0.002 degrees.

Output power is ``|H_1 V_d1|² / (2 · 50 ohm)``, where H_k is v(rf_out)/v(drain) at k f0
from the same two-port. Drain efficiency is that power over VDRAIN I_0, the harmonics are
``|H_k V_dk| / |H_1 V_d1|`` in dBc, and the phase is that of H_1 V_d1 against the start
of the source's period. That start is the start of the 20-period window of the driver
runs, which is also the window of the whole-amplifier runs, so the model's phase is the
transistors' phase and not only AM-PM can be compared. AM-PM is the phase less the one at
the corner's own supply, wrapped to ±180 degrees.

Parameters
~~~~~~~~~~

Every parameter comes from the model bench's own runs at the corner (``python3 -m
silepa.model_bench``, the bench ``model`` of signoff/silepa.common.toml). The bench
writes its decks into the run folder, each including the corner's header and the
netlist that signoff gives, so pa_core is the extracted reduced netlist and the other
blocks are their schematics. The top level comes from ``spice/silepa.spice``, and the
bench finds the nets on pa_core's gate and drain ports and the pa_load instance there.
The extracted core holds the gate's wiring (0.40 ohm at tt) between Cc's side, its gate
port, and the switch's fingers (net gate_fingers). When the core has that net, the
fingers are the model's gate node, so the switch's capacitances are taken there and the
source seen from there includes the wiring. The bench writes the parameters to
``model_parameters.json`` in the run folder and the model reads them back from there. A missing or garbled file, a missing key or a value that is not finite stops
the model with an error.

==========================  ================================================================
Parameter                   Run
==========================  ================================================================
pa_load two-port            AC sweep of pa_load alone from f0/4 to 10 f0 in steps of f0/4,
                            each port in turn driven from 50 ohms with the other on
                            50 ohms, VDRAIN through 0.2 nH to its source
R_dc                        operating point with the drain at 0 V and VDRAIN at the corner's
                            supply (0.511 ohm, the feed's series loss, at every corner)
Switch current              DC sweep of pa_core's switch through the core's drain and source
                            wiring, drain -0.2 V to 1.5 V, gate 0 V to 1.6 V, 20 mV steps,
                            last stage held off
Switch capacitances         C_gg, C_gd, C_dg and C_dd from the imaginary part of the port
                            currents at 100 MHz, on gate voltages from -0.2 V to 1.6 V in
                            50 mV steps and drain voltages from -0.2 V to 1.5 V (50 mV steps
                            to 0.35 V, 100 mV above). Two copies of pa_core take the AC on
                            the gate and on the drain. The gate's AC drives the gate port
                            and gate_fingers together, so no current flows in the wiring
                            between them. The last stage is held off with its output at
                            0 V, and that output's current is added to the gate's, so Cc's
                            own current is left out
Gate source                 three driver runs, the whole top level with pa_load replaced by
                            a held drain: the drain at 0 V, the ideal Class-E drain waveform
                            at the corner's supply, and the model's own drain at that supply
                            (below)
==========================  ================================================================

The model integrates the capacitances into Q_g and Q_d, first along the drain at the
lowest gate voltage and then along the gate, and reads both as bilinear tables. The
switch's current is the whole table, linear between points. In the final runs below, with
the gate at 0 V the fingers hold 2.9 pF to 3.1 pF (C_gg) and couple -1.23 pF to -1.30 pF
to the drain (C_gd) at 0 V of drain. With the gate at 1.2 V and the drain at 1 V, C_gg is
3.6 pF to 3.9 pF and the push C_dg is -2.0 pF to -2.2 pF, where the channel's share counts
too. The drain holds 2.9 pF at 0 V and 2.6 pF at 1 V with the gate off, about 1 pF of
which is the extracted wiring. C_sh comes out at 1.48 pF at tt, 1.65 pF at the slow cap
corner and 1.31 pF at the fast one.

The bench refuses tables whose integrated charges, with C_sh on the drain, give the two
nodes a capacitance matrix of negative determinant or trace anywhere on the grid or at a
cell's centre. There one mode of the two nodes grows on its own, at about the source's
and the switch's conductance over the capacitance, and no step size integrates it (Model
failures).

The driver runs and the whole-amplifier runs share one deck. It includes the top level
silepa with the sequencer replaced by its awake levels, each through 50 ohms (drv_on,
rf_on and bias_on at VDD, clamp at 0 V). fast is held high for the first 15 ns so the
gate's mean reaches the divider's level sooner. rf_in, the supplies through 0.2 nH and
the 50 ohm load are those of the pa bench, and each run is 40 ns long. Every figure comes
from the last 20 whole periods, and a waveform is the average of those periods, sampled
at 256 points. The bench checks that each run has settled by splitting those periods
into two sets of 10. The gate's mean must agree within 2 mV, and in the whole-amplifier
runs the output power within 0.02 dB, or the bench fails. In the final runs the gate's
mean moved by 1.5 mV or less and the output by 0.006 dB or less. The whole-amplifier
runs cap ngspice's step at 1 ps and the driver runs leave it at 4 ps (Model failures).

In the second driver run the drain follows the ideal Class-E waveform at 50 % duty, from
the closed form of the same textbook, v(θ) ∝ θ + p(cos(θ + φ) - cos φ) over the off half
with p = (1 + π²/4)^1/2 and tan φ = -2/π, scaled to a mean of the corner's supply and
given to ngspice as its first 15 harmonics. Its gate's fundamental is put in phase with
the first run's gate. With V_k = E_k - Z_k J_k in both runs, where J_k = jkω0 Q_k is taken
from the gate charge along each run's own gate and drain, the difference of the two runs
gives Z_k and the second run gives E_k. R_high is the real part of Z_5 (its magnitude,
should that part be negative). Above 5 f0 the
second run's gate is kept in e(t) through R_high, so the model gives back that run's gate
under that run's drain. Z_m follows from the change in the gate's mean and in J_1 between
the two runs. Only its part along that change is known, and it is the part that acts,
because J_1 moves in nearly the same direction when the supply changes.

The amplifier's drain is not the ideal one, so the bench does this twice. The model is
solved at the corner's supply with the source from the first two runs, and the third run
holds the model's own drain, again as its first 15 harmonics. The source kept is the one
from the first and third runs, so the model gives back the third run's gate under its own
drain. Nothing of this comes from the whole-amplifier runs.

The table gives the source kept, from the runs of Agreement below. The gate's means are
those of the second set of 10 periods in each driver run.

=======  ===============  ===============  ===============  =======  ========  ===========
Corner   Z at f0 (ohm)    Z at 5 f0 (ohm)  Z_m (ohm)        Gate     Gate      Gate mean,
                                                            mean,    mean,     model's
                                                            drain    Class-E   drain
                                                            at 0 V   drain
=======  ===============  ===============  ===============  =======  ========  ===========
tt       3.60 - j1.71     2.90 - j2.51     -0.004 + j0.003  0.613 V  0.602 V   0.613 V
ss_hot   15.57 + j1.19    9.78 - j0.53     0.078 + j0.180   0.610 V  0.613 V   0.609 V
ss_cold  16.84 + j0.13    6.56 - j4.52     -0.61 - j1.52    0.620 V  0.635 V   0.628 V
ff_hot   2.33 - j1.95     2.54 - j1.64     -0.016 + j0.071  0.673 V  0.668 V   0.674 V
ff_cold  1.39 - j1.83     2.04 - j1.65     -0.002 + j0.248  0.679 V  0.674 V   0.681 V
=======  ===============  ===============  ===============  =======  ========  ===========

The source is softest at ss, where the last stage's devices spend most of the period in
saturation, and five to seven times stiffer at ff at f0. With the 480/240 um last stage
the drain's swing lifted the gate's low level at ss. With the 720/360 um stage it lowers
it, at ss_hot from 0.082 V with the drain at 0 V to 0.022 V under the model's drain.

Z at 4 f0 is poorly determined. The gate currents of the first and third runs at 4 f0
differ by 0.9 mA of about 6 mA at tt, and the kept source has -7.04 + j7.51 ohm there at
tt, 0.00 - j0.11 ohm at ff_hot and -2.17 + j0.41 ohm at ff_cold. These are secants of a
stage that is not linear, not impedances that could be measured on their own. They act
only on the change in J_4 away from the third run, and the model's h4 at the output
agrees with the transistors' within 0.5 dB at tt at both supplies. The time-domain part
of the source is R_high, which is positive at every corner.

Agreement
~~~~~~~~~

From the model bench in the sign-off run of this release (``signoff run
signoff/silepa.toml`` in the working tree, extracted core). The
transistor figures are the whole-amplifier runs of the same bench, at the corner's own
drain supply and at 0.2 V. The model's figures come from the block runs alone, and the
gate source was identified at 0 V of drain and under the model's own drain at the
corner's supply. 0.2 V is a supply the model was not fitted on.

=======  ============  ============  ==========  ============  ============  ================
Corner   Transistors   Model (dBm)   Error (dB)  Drain eff.,   Drain eff.,   Phase,
         (dBm)                                   transistors   model         transistors /
                                                                             model (deg)
=======  ============  ============  ==========  ============  ============  ================
tt       9.692         9.717         0.025       44.2 %        44.4 %        59.90 / 59.82
ss_hot   8.582         8.607         0.025       35.5 %        35.6 %        -34.02 / -34.07
ss_cold  8.956         8.969         0.013       37.3 %        37.3 %        -33.14 / -33.13
ff_hot   10.187        10.200        0.013       49.2 %        49.3 %        114.72 / 114.68
ff_cold  10.341        10.350        0.009       51.0 %        51.0 %        125.11 / 125.14
=======  ============  ============  ==========  ============  ============  ================

At 0.2 V of drain, against the same runs:

=======  =============  =============  ===========  ============  ============  ==========
Corner   AM-PM,         AM-PM,         Error (deg)  h2,           h2,           Error (dB)
         transistors    model (deg)                 transistors   model (dBc)
         (deg)                                      (dBc)
=======  =============  =============  ===========  ============  ============  ==========
tt       -4.47          -4.52          0.056        -39.25        -39.19        0.061
ss_hot   -3.19          -3.01          0.185        -29.95        -29.89        0.060
ss_cold  -3.40          -3.00          0.396        -29.96        -29.90        0.053
ff_hot   -4.59          -4.70          0.105        -31.69        -31.61        0.084
ff_cold  -5.06          -5.10          0.044        -31.59        -31.52        0.070
=======  =============  =============  ===========  ============  ============  ==========

The rows model_am_pm and model_second_harmonic of signoff/silepa.toml hold these errors to
1 degree and 1 dB at every corner, and model_agreement holds the output power's to
0.5 dB. The output power at 0.2 V agrees within 0.039 dB. The bench took 95 s to 109 s
of wall time a corner in that run. The two whole-amplifier runs at 1 ps take about two thirds of it.

With the source from the first two driver runs alone, as first committed for this
netlist, the same transistor runs gave these errors:

=======  ==============  ==============  ==============
Corner   Output power    AM-PM at 0.2 V  h2 at 0.2 V
         (dB)            (deg)           (dB)
=======  ==============  ==============  ==============
tt       0.156           0.954           0.012
ss_hot   0.031           0.105           0.008
ss_cold  0.016           0.397           0.020
ff_hot   0.049           0.287           0.020
ff_cold  0.082           0.363           0.002
=======  ==============  ==============  ==============

At tt that source put the gate's mean 8 mV low and its peak 20 mV low, and given the
transistors' own gate from a stiff source the model read 9.693 dBm and 62.74 degrees, so
the error was the source's and not the switch's or the network's. Held under the
model's drain, the third driver run's gate mean is within 0.3 mV of the whole-amplifier
run's at every corner but ss_cold (0.47 mV).

The third driver run was added on this netlist after the runs at tt, and tt and ss_hot
were the first corners run with it. The other three corners were first run with it as
committed, so their figures at 0.2 V are blind to that step.

The rest of the formulation was settled on the earlier netlist, with a 480/240 um last
stage, the gate's wiring outside the core between the bias network and Cc, and two driver
runs. It was settled on ss_hot alone, on its whole-amplifier runs at 0.31 V and 0.2 V.
We reached it in steps, each run by the model alone on the parameter files and the saved
driver and whole-amplifier runs of that netlist's agreement run. The first two columns give
the model a fixed gate waveform from a stiff source. The first keeps the gate of the
corner's own supply at 0.2 V, as the release 3 model did, and the second gives it the
gate of the 0.2 V run, the best any gate model can do. The next two are the source
without Z_m, its mean taken from either driver run.

=======  ============  ============  ============  ============  ============
Corner   Gate of the   Gate of each  Source, mean  Source, mean  Committed
         own supply    run           of the 0 V    of the        (deg)
         (deg)         (deg)         run (deg)     Class-E run
                                                   (deg)
=======  ============  ============  ============  ============  ============
tt       -1.23         -0.02         +0.59         +0.46         +0.38
ss_hot   -2.10         -0.03         -0.58         -0.34         +0.02
ss_cold  -2.33         -0.02         -0.79         -0.40         +0.06
ff_hot   -0.68         -0.03         +0.24         +0.16         +0.13
ff_cold  -0.17         -0.03         +0.26         +0.21         +0.19
=======  ============  ============  ============  ============  ============

The table gives the model's AM-PM at 0.2 V less the transistors'. With its own supply's
gate the model misses the row by up to 2.3 degrees at ss, because the gate of the 0.2 V run
sits lower and switches later than the rail run's. The source without Z_m meets the row,
but keeps the gate's mean fixed while the transistors' moves by 1.1 mV to 10.3 mV between
the two supplies. With the mean of the 0 V run it also reads 0.14 dB low at ss_cold. With
Z_m the model's gate mean moves with the supply as the transistors' does, and lies within
0.1 mV to 4.3 mV of it at both supplies.

Supply sweep
~~~~~~~~~~~~

``make sweeps`` runs the model bench at all five corners, two at a time, with
SILEPA_SWEEPS set, which adds the model over 0.05 V to 0.4 V in 10 mV steps and
whole-amplifier runs at 0.15, 0.25 and 0.35 V. It writes ``build/sweeps/model_CORNER.csv``
and ``build/sweeps/transistor_CORNER.csv``, and the transistor file also holds the runs
at 0.2 V and at the corner's own supply. Both have the same columns:

=============  ==============================================================
Column         Meaning
=============  ==============================================================
vdrain_v       drain supply (V)
pout_dbm       output power into 50 ohms at f0 (dBm)
drain_eff_pct  output power over the drain supply's DC power (%)
phase_deg      output phase at f0 less the phase at the corner's own supply (degrees)
h2_dbc         second harmonic at rf_out relative to the fundamental (dBc)
h3_dbc         third harmonic (dBc)
h4_dbc         fourth harmonic (dBc)
h5_dbc         fifth harmonic (dBc)
=============  ==============================================================

``make sweeps`` of this release (extracted core, five corners, two at a time) gives the
table below. Over its 23 transistor points the output power agrees within 0.045 dB and
AM-PM within 0.56 degrees (ss_cold, 0.15 V). A selection of its rows at tt and at
ss_hot:

=======  ========  ==========  ===========  ==========  ===========  ========  ==========
Corner   VDRAIN    Model       Transistors  Model       Transistors  Model h2  Model
         (V)       (dBm)       (dBm)        phase (°)   phase (°)    (dBc)     eff. (%)
=======  ========  ==========  ===========  ==========  ===========  ========  ==========
tt       0.05      -5.85                    -32.83                   -39.5     61.1
tt       0.15      2.94        2.90         -8.09       -8.01        -39.4     45.7
tt       0.20      5.42        5.38         -4.52       -4.47        -39.2     45.1
tt       0.33      9.72        9.69         0           0            -38.8     44.4
tt       0.40      11.34                    1.30                     -38.7     44.1
ss_hot   0.05      -6.54                    -32.23                   -31.7     56.1
ss_hot   0.15      2.36        2.33         -6.40       -6.66        -30.3     37.7
ss_hot   0.20      4.87        4.83         -3.01       -3.19        -29.9     36.8
ss_hot   0.31      8.61        8.58         0           0            -29.6     35.6
ss_hot   0.40      10.70                    0.57                     -29.6     34.6
=======  ========  ==========  ===========  ==========  ===========  ========  ==========

The phase lags more and more towards low supply, because the gate's push into the drain
stays much the same while the load's current shrinks with the supply. Below 0.1 V that
push is a large part of the drain's swing, so at tt the model gives 61.1 % of drain
efficiency and 32 degrees of lag at 0.05 V. Below 0.15 V no transistor run checks the
model.

Planted fault
~~~~~~~~~~~~~

tests/faults/lmatch_cm_drain_side.patch connects the L-match's shunt capacitor Cm at
mid1, the drain side of Lm, instead of at rf_out. It is the [[fault]]
lmatch_cm_drain_side in signoff/silepa.toml and must fail the row function_typ. On a
patched copy of the project in release 3, ``signoff sim signoff/silepa.toml pa --corner tt
--samples 0`` (extracted core) gave 4.98 dBm in the pa bench against the row's 8 dBm. The
model bench of this release on a patched copy of the committed design (``signoff sim
signoff/silepa.toml model --corner tt``) gives 4.30 dBm from the model against 4.28 dBm
from its whole-amplifier run, an error of 0.022 dB, against 9.72 dBm and 9.69 dBm
unpatched. At 0.2 V the AM-PM error is 0.48 degrees and the h2 error 0.61 dB, both within
our own rows. On the earlier netlist, with the 480/240 um last stage and the source from
the first two driver runs, the same patch left the model 0.26 dB off and its h2 at
0.2 V 1.15 dB off, because the fault's drain is far from the Class-E drain that the
source was first identified under. The planted fault runs the pa bench alone, so the
model's rows are not judged under it.

Tests
~~~~~

tests/test_model.py runs the model on the ideal Class-E amplifier with an RF choke at
50 % duty and infinite loaded Q, from the design equations of Class-E RF Power
Amplifiers (N. O. Sokal, QEX, January/February 2001): C = 1/(5.4466 ωR), an excess
reactance of 1.1525 R, P = 0.576801 V²/R and a DC input resistance of 1.7337 R, and the
load current's phase φ = -32.482 degrees from Idealized Operation of the Class E Tuned
Power Amplifier (F. H. Raab, IEEE Transactions on Circuits and Systems, December 1977).
A stiff source (1 µohm) gives the switch its square gate. With 10 ohm at the drain, 1 V
and a 1e4 S switch the model gives the textbook power within 6e-5, a turn-on voltage of
0.1 mV, and the output phase φ + 90 degrees within 0.05 degrees once the half step by
which the gate crosses the switch's midpoint early is counted. With 0.5 R of feed
resistance the DC current is VDRAIN/(1.7337 R + 0.5 R) within 0.2 %. With 10 kohm to
40 kohm in series to the port at 2 f0 to 5 f0, each output harmonic is the textbook drain
harmonic times the network's own transfer within 0.05 dB (0.02 dB is the loading of those
resistances, which falls in proportion to them).

The gate node is tested with the switch open, where the circuit is linear and each
harmonic has a 2 by 2 solution. The source has its own impedance at each harmonic, the
gate charge its Miller term, the drain charge its push and the network its own series
impedance. The model matches the harmonics within 0.02 dB and the gate's phasors within
1 mV, and the gate's mean shows Z_m's shift within 10 µV. A push that is there above
0.5 V of drain alone, with the drain resting at 1 V, gives the linear output in size and
phase. AM-PM is tested on the ideal switch with a gate bump below its threshold in the
off half, which pushes the same charge into the drain at every supply. The circuit is
then linear in the supply and that charge, so the output is V A + B, and the sweep's
phase must match the angle of that sum, 1 degree or more from zero. The source's
identification gives back a known linear source from two synthetic runs, and runs with
the same gate current are refused. The bench's own parts are tested too: the ideal
Class-E drain it holds (mean 1, peak 3.562, zero at turn-on), the held drain's phasors
from the window's start, the figures it compares, and the top level it reads
(tests/cases/model), which must hold one pa_core and one pa_load with the right number
of nodes.

Three tests cover the period that ran off (Model failures). The capacitance deck runs in
ngspice on a core whose switch is a 1 S transconductance behind 0.4 ohm of gate wiring,
and must give back its four capacitances within 0.1 %. Driven at the gate port alone, as
before, the push reads -2.62 pF against -1 pF. Tables that carry g_m R C_gg and g_m R
C_gd over a triode region are refused by the bench, and the same tables without them
pass. Constant tables of negative determinant on a 0.1 ohm source must stop the model
with an error that says the period diverged, where before the solve stopped on a NaN.
The linear gate and drain are also solved on a source of 0.4 ohm to 6 ohm, close to the
one seen from the fingers at ff, and match their harmonic solution within 1 mV.

Five slips are planted as patches in tests/cases/model_slips, each beginning with lines
that call it a deliberate test bug. tests/test_model_slips.py applies each to a copy of
the model and runs the tests named for it, which must all fail, after running those same
tests on an unpatched copy, where they must all pass. The table gives every test that
failed when the whole of tests/test_model.py was run by hand on each patched copy.

=======================================  =============================  ==========================================================
Slip                                     Patch                          Failed tests
=======================================  =============================  ==========================================================
Network read one harmonic up, at         harmonic_network_order.patch   textbook power (named), harmonics in their own order
(k + 1) f0                                                              (named), turn-on, output phase, no harmonics at the
                                                                        output, DC current through the feed, square-law sweep,
                                                                        shunt fit
Output harmonics reported one order up   harmonic_report_order.patch    harmonics in their own order (named), linear gate and
                                                                        drain (named)
AM-PM with its sign reversed             am_pm_sign.patch               AM-PM sign (named), the bench's compared figures
                                                                        (named), phase wrap
DC feed's resistance dropped             feed_resistance_dropped.patch  DC current through the feed (named), harmonics in their
                                                                        own order
Gate push taken at 0 V of drain          push_at_zero_drain.patch       push taken at the drain voltage (named)
=======================================  =============================  ==========================================================

The same slips, written by hand into the release 3 model, were run against the release 3
tests. The network read one harmonic up failed five of its 34 tests, and the other four
slips passed all 34. Their networks were open at the harmonics, their feed resistance
was 1 µohm, and no test had a phase that changes with the supply or a push that changes
with the drain.

Model failures
~~~~~~~~~~~~~~

Drain charge that fell with voltage at ff_hot
   In release 3 the bench ramped the drain from -0.3 V over 2 ns and integrated the
   source's current as charge. At ff and 85 C the switch, with its gate at 0 V, conducts
   7 mA at -0.3 V drain through its channel and junction, so the integral fell at the
   start of the ramp and the parameter check refused the file (``signoff sim
   signoff/silepa.toml model --corner ff_hot``). Fix: the ramp started at -0.2 V, lasted
   0.5 ns and had the DC current of the gate-off row removed. The bench now takes every
   charge from small-signal capacitances, which the junction's current does not touch.

Model 0.1 to 0.25 dB high at every corner
   In release 3, with the switch table and the shunt split, the model met the 0.5 dB
   row but read high at all five corners by 0.11 to 0.25 dB, with the drain efficiency
   about 1 point high as well. Cause: the drain charge was taken with the gate held
   still, so the current that the gate's edges push into the drain was missing. Fix: the
   bench measured dQ_d/dv_gate over gate and drain voltage at the corner and the model
   added that current. The error fell to 0.035 dB or less. Those figures were in sample,
   since the gate came from the run the model was compared with.

AM-PM at 0.2 V up to 2.3 degrees off with the rail's gate
   The release 3 model kept the gate waveform of the run at the corner's own supply at
   every supply. At 0.2 V it gave -4.48 degrees of AM-PM at ss_hot against the
   transistors' -2.38 (first column of the table in Agreement). Cause: the drain's swing
   lifts the gate through C_gd, and at ss the last stage is too weak to hold it, so the
   gate of the 0.2 V run sits 50 mV lower at its low level and 10 mV lower in its mean.
   Fix: the gate node and its source above.

Gate source from two drains held at DC
   The first identification held the drain at 0 V and at 0.6 V in the two driver runs
   (ss_hot, by hand with the bench's deck, 4 ps steps). The two runs load the gate with
   nearly the same charge at 2 f0 and 4 f0, so Z came out at 56 ohm and 117 ohm there
   against 20 ohm and 13 ohm with the Class-E drain. Driven offline by the drain of the
   whole-amplifier runs at 0.31 V and 0.2 V, that source missed the change in the gate
   between the two supplies by 12.8 mV RMS of its 61 mV peak, and its mean by 30 mV. Fix:
   the second run holds the ideal Class-E drain, which moves the gate's charge at every
   harmonic as the amplifier does. The same offline check then missed the change by
   10.0 mV RMS, almost all of it the mean, which Z_m then took up.

Reference 0.7 dB off in h2 at 4 ps steps
   With the whole-amplifier runs at ngspice's 4 ps step, as in release 3, the model's h2
   at ss_hot read 0.84 dB below the transistors' at 0.2 V and 0.9 dB below at 0.31 V.
   Cause: the transistor run, not the model. Gear's steps shorten a capacitor's reactance
   and lengthen an inductor's by about (ωh)²/3, which at 2 f0 and 4 ps is 0.5 % and moves
   the 2 f0 trap at rf_out off its tune. The amplifier deck of the bench at ss_hot, rerun
   with its step capped, gave h2 of -28.91, -29.44, -29.61 and -29.65 dBc at 4, 2, 1 and
   0.5 ps, the output power 8.888, 8.907, 8.912 and 8.913 dBm and its phase -39.99,
   -39.74, -39.65 and -39.63 degrees. Fix: the whole-amplifier runs of the model bench cap
   their step at 1 ps. The pa bench still runs at 4 ps, so its h2 at ss_hot reads about
   0.7 dB high and its output power about 0.024 dB low for the same reason.

Capacitance deck 20 times slower than its points
   The first capacitance deck, 925 points of two ac runs each, took 51 s of CPU at
   ss_hot, while any two of its drain voltages alone took about 1.5 s. Cause: ngspice
   keeps the plot of every ac run, and each new one gets slower with the plots kept.
   Fix: the loop drops all plots after each point, and the deck takes 2.7 s.

Period that ran off with the gate's wiring inside the core
   Once the extracted core held the gate's wiring (0.40 ohm at tt) between its gate port
   and the switch's fingers, the model bench failed at every corner with a NaN in the
   Newton solve (``signoff sim signoff/silepa.toml model --corner tt``, extracted core).
   From the first guess the gate left the tables after 79 steps and reached 1e166 V
   within the period. Cause: the capacitance deck drove its AC at the gate port, so the
   fingers lagged it by the wiring's RC and the switch turned that lag into a drain
   current in quadrature, g_m R C_gg. It read as push,
   -5.4 pF against -2.1 pF at 1.2 V of gate and 0.8 V of drain at tt, and as drain
   capacitance, and is no charge. Integrated, those tables gave dQ_d/dv_d down to -5.8 pF
   and a capacitance matrix of negative determinant at 582 points of the grid, where one
   mode of the two nodes grows at about the conductances over the capacitance. The
   source's low resistance above 5 f0 (1.15 ohm at tt) made that growth fast but did not
   cause it, because the same source on the corrected tables solves in 2 s. Fix: the deck
   drives the gate port and gate_fingers together, the bench refuses tables with a
   growing mode, and the model reports a diverging period as an error.

Model 0.16 dB low at tt with the source from the ideal drain
   On the same netlist, with the corrected tables and the source from the drain at 0 V
   and the ideal Class-E drain, the model met its rows, but at tt it read 0.156 dB low in
   output power and 0.95 degrees off in AM-PM, against a row of 1 degree. Cause: the
   amplifier's drain at tt is far from the ideal one (0.41 V at f0 against 0.54 V, and
   2.2 times the third harmonic), and a source fitted through two runs of a stage that is
   not linear misses the gate at an operating point that far away. Its gate's mean was
   8 mV low. Fix: a third driver run holds the model's own drain, and the source is taken from
   it and the 0 V run (Parameters). The errors at tt fell to 0.020 dB and 0.050 degrees.

Sequencer
---------

The sequencer (``rtl/pa_seq.sv``) has four checks of its own: a self-checking bench
against a reference model, which also upsets the state and the controls, a reset test,
the stock OpenROAD flow, whose routed netlist the sleep and power-up benches then
simulate, and the power-up bench. The rtl and flow benches have no corners, and their
figures are judged at tt.

RTL bench and reference model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference model (``tests/rtl/pa_seq_ref.sv``) was written from the plan's sequence table
(now in the datasheet, Wake and sleep sequence), not from the RTL, and takes the same four step cycles as parameters. It
has its own two-flop synchroniser. While waking, every output is a function of the number
of clock edges since drv_on rose:

==================  ======  =====  =====  =======  ====  =====
Edges since drv_on  drv_on  rf_on  clamp  bias_on  fast  ready
==================  ======  =====  =====  =======  ====  =====
0 and 1             1       0      1      0        0     0
2 (RF_CYCLE)        1       1      0      0        0     0
3 to 9              1       1      0      1        1     0
10 to 15            1       1      0      1        0     0
16 and later        1       1      0      1        0     1
==================  ======  =====  =====  =======  ====  =====

Once the synchronised request is low, each edge takes the next sleep step whose controls
are still up. First rf_on and ready fall, then clamp rises as bias_on and fast fall,
and then drv_on falls. A request that ends during wake-up therefore starts down from the
step reached, and one that ends before rf_on only drops drv_on. A new request is taken
only after drv_on has fallen. The table does not say when ready and fast fall on the way down, so
the model drops ready with rf_on and fast with bias_on. When the bench upsets the
sequencer's state or one of its controls, it tells the model, which then takes the same
walk down from the controls as they are.

The bench (``tests/rtl/pa_seq_tb.sv``) starts with rst_n low from power-up and the clock
still, and fails unless every output is at its sleep level before the first clock edge.
It then drives 2000 requests from a fixed seed (20261) and compares all six outputs with
the model at every falling clock edge, together with the state register against the
state that the model's phase implies. It also fails any output that moves other than on
a rising clock edge, at reset or at an upset. The requests are drawn as follows:

=======================  =====  ==================================================
Request                  Share  Length
=======================  =====  ==================================================
Shorter than a clock     20 %   spans one rising edge or none, never ends on one
Ending during wake-up    40 %   0 to 17 whole cycles plus a fraction
Long                     20 %   18 to 80 cycles
Reset partway            10 %   rst_n asserted for 1 to 5 cycles, en random on release
Back to back             10 %   next request 0 to 3 cycles later, in the sleep steps
=======================  =====  ==================================================

After a quarter of the requests the clock stops eight cycles after en falls and stays
stopped for 3 to 30 periods. The bench counts the wake step at which each request ended
and fails if any step from 0 to 16 was never reached, or if no clock stop or reset came
up. The upsets that follow are described under Recovery from an upset.
``signoff sim signoff/silepa.toml rtl`` (RTL) ran 76,010 clocks with 515 clock stops,
177 resets and 240 upsets, with between 31 and 383 requests ending at each wake step,
and gave ``failures = 0``. The same bench passes on the synthesised netlist and on the
routed netlist in Icarus at gate level (``tests/test_cells.py``).

The planted logic fault (``tests/faults/clamp_release_late.patch``) releases the clamp
one edge after rf_on rises. On a patched copy of the project ``scripts/rtl_bench.sh``
gave ``failures = 2119``. Two slips tried by hand on patched copies of the release 3 RTL
in Icarus were caught as well. A walk down that always begins with the rf_on step, even
before rf_on has risen, gave 723 failures, and a reset branch that leaves fast out gave
21 unknown outputs in the reset test below.

Recovery from an upset
~~~~~~~~~~~~~~~~~~~~~~

A runt clk edge while the radio's frequency synthesizer starts or stops, or a droop on
VDD, can leave the state register in a code that the sequence never uses, or flip one
control. The sequencer therefore checks its state against its controls at every edge. WAKING holds
only with a count from 1 to 16 and the wake levels of that count, AWAKE only with the
awake levels, and ASLEEP only with the sleep levels. Any other combination (one of the
three unused codes, a control up while asleep, a count out of range) takes the normal
sleep steps from the controls that are up, one per edge, so the sleep levels are
reached within three edges and the next request wakes the amplifier normally. In normal
operation the check never fires, and the random requests give the same outputs as with
the release 3 RTL.

The walk down is written for the codes that the RTL names. Yosys's FSM pass recodes a
state register that it recognises, and the flow had made this one one-hot in five
flip-flops, with 27 unused codes whose next states follow from the synthesizer's
don't-cares. The register now carries ``fsm_encoding = "none"``, so the flow and
``mk/rtl.mk`` both keep its three binary flip-flops. ``mk/rtl.mk`` also names each
flip-flop after its register (``rename -wire``), as the flow does.

After the random requests, the bench takes the sequence to each of 20 points: ASLEEP,
WAKING at each count from 1 to 16, AWAKE, SLEEP_BIAS and SLEEP_DRIVER. At each point, a
quarter period after a falling clock edge, it upsets the sequencer in one of twelve
ways: one of the three state bits flipped, one of the three unused codes written, or one
of the six controls flipped. It drops en at the same moment. It then requires the sleep
levels within three rising edges, the model's outputs at every edge, and at the next
request a whole wake (ready high) and a sleep. In RTL the state or the control is forced
and released at once, and keeps its value until its next assignment. At gate level,
``scripts/seq_flops.py`` finds the state and control flip-flops in the netlist's JSON by
name and writes a module that forces their Q and Q_N pins from the upset until just
after the next rising edge, when the flip-flop has taken its next state from the forced
values. It refuses a netlist whose state is not three flip-flops that reset to zero, so
a re-encoded netlist fails the test instead of being upset in the wrong codes.

=================================================  =======  ================================  ========
Netlist                                            Upsets   Sleep levels after 1, 2, 3 edges  Failures
=================================================  =======  ================================  ========
RTL (``signoff sim signoff/silepa.toml rtl``)      240      34, 54, 152                       0
Synthesised by ``mk/rtl.mk``, kit cell models      240      34, 54, 152                       0
Routed by ``make flow``, kit cell models           240      34, 54, 152                       0
=================================================  =======  ================================  ========

The gate-level rows come from ``test_mapped_netlist_passes_the_testbench`` and
``test_routed_netlist_passes_the_testbench`` in ``tests/test_cells.py``, which CI runs
with pytest after ``make flow``. The routed check lives there rather than in the rtl
bench because a planted fault is applied to a copy of the project whose routed netlist
would still come from the unpatched RTL. The release 3 RTL, with its enum state changed
to plain codes so that the bench can write them, reached the sleep levels in 26 of the
240 upsets and gave 3320 failures on the same bench.

Reset test
~~~~~~~~~~

``tests/rtl/pa_seq_reset_tb.sv`` starts with every register unknown, as Icarus leaves
them, and with the clock still. rst_n is unknown for the first picosecond and low from
then on, and the test counts the unknown outputs at four half periods before the clock
starts. It then releases reset and asserts it away from the clock edges three more
times: during wake-up, while awake and in the sleep steps. Right after each assertion,
at every clock while reset holds, and for 16 clocks after its release (until the next
request), it counts the outputs that are X or Z. The run above took 76 samples of the
six outputs and gave ``reset_unknowns = 0``, and the routed netlist at gate level gives
the same (``test_routed_netlist_resets_without_a_clock``). ``scripts/rtl_bench.sh``
compiles and runs both benches and fails if either does not compile, does not finish, or
leaves out its figure.

Reset at power-up
~~~~~~~~~~~~~~~~~

The kit's flip-flop (sg13g2_dfrbpq_1) resets on the level of RESET_B, clock or no clock,
and the power-up bench below shows it at transistor level. Icarus, however, runs an
``always_ff`` block's reset only on a falling edge of rst_n. ngspice's d_cosim (ivlng)
sets every input of the Verilog top to 0 before any process starts, so with rst_n low
from time zero that edge never came, and the outputs stayed unknown until a clock edge
arrived under reset. The image that the benches run, ``build/rtl/pa_seq_cosim.vvp``,
now has ``benches/pa_seq_cosim.sv`` as its top. It passes rst_n to pa_seq through a 1 ps
delay, which turns rst_n low from time zero into a falling edge at 1 ps. In
``tests/test_cosim.py`` rst_n is low from time zero and the clock starts at 11.6 ns, and
at 5 ns clamp is at VDD and every other output at 0 V.

Flow
~~~~

``make flow`` runs OpenROAD-flow-scripts as installed (``$FLOW_HOME``, platform
ihp-sg13g2) on the RTL, with ``flow/pa_seq/config.mk`` and ``constraint.sdc``, from an
emptied ``build/flow``. It then writes the routed netlist for the sleep bench. The
pytest and signoff targets depend on it.

=====================  ==================================================  =====================================================
Setting                Value                                               Reason
=====================  ==================================================  =====================================================
Corners                CORNERS = slow fast, stdcell slow_1p08V_125C and    repair and reports at both corners
                       fast_1p32V_m40C
Clock                  3.28 ns                                             carrier divided by eight
Derate                 ``set_timing_derate -early 0.95 -late 1.05`` in     every stage writes its SDC with write_sdc, which keeps
                       the SDC                                             it (seen in each results/\*.sdc)
Ports                  delays of 20 % of the period on rst_n and the       en is asynchronous and has its own synchroniser
                       outputs, output loads from pa_pwrdn (below),
                       sg13g2_buf_4 drive, en bounded by one period
                       with no hold check
Floorplan              die 150 um, core 110 um, 20 um in                   the platform's power ring needs a core of 100 um
Tracks                 0.48 by 0.42 um on Metal1 to Metal5, layer          the platform's tracks miss the cells' grid
                       adjustment 0.3
Fill                   sg13g2_fill_1 to _8 only                            decap cells break rule M1.b
Clock tree             CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100            Liberty's fanout limit of 8
Repair                 SKIP_CTS_REPAIR_TIMING 1, POST_CTS_TCL reads the    repair against the built tree
                       SDC again and repairs, margins 0.05 ns
Seed and cores         OR_SEED 7, NUM_CORES 2
=====================  ==================================================  =====================================================

Two clean runs from an empty folder gave byte-identical ``6_final.def`` and routed
netlists. The flow took 89 s of wall time on its own and 176 s while the machine ran
other simulations, with NUM_CORES at 2. Detailed routing is the longest step, 52 s of
the slower run.

The flow bench (``flow/pa_seq/retime.tcl``) does not rely on the flow's reports. It reads
``6_final.odb``, runs the router's rule check and the antenna check on it, extracts the
routed wires with OpenRCX and the platform's rules, and times the result with the SDC at
each corner in one OpenROAD session. The platform has one set of extraction rules, so
both corners use nominal parasitics. Figures from ``signoff sim signoff/silepa.toml
flow`` on the routed result of the current RTL and SDC (routed layout, extracted), with
those of release 3 beside them:

=====================  =========  =========  ====================
Figure                 slow       fast       release 3, slow/fast
=====================  =========  =========  ====================
Setup slack            0.716 ns   2.059 ns   1.481 / 2.143 ns
Hold slack             0.268 ns   0.113 ns   0.293 / 0.124 ns
=====================  =========  =========  ====================

The slack figures are from the flow bench of this release's clean-clone sign-off run, with
lp's synchroniser in the RTL. The paths below were read on release 5's routed result,
before that synchroniser, and were not read again. The worst setup check was count[2] to
count[1] at the slow corner, through the comparison of the controls with the wake levels of the count. In release 3 it was the
recovery of rst_n at the clamp flip-flop. Of the outputs, fast with its 0.13 pF has the
least setup slack, 1.054 ns at the slow corner, against 1.598 ns to 1.698 ns for the
others (OpenSTA on the same routed result and extracted wires, one path to each port).
The worst hold check is still en_meta to en_sync at the fast corner. The router's check
and the antenna check found no violations (``route_violations = 0``). The block holds
121 cells, 16 of them flip-flops (three for the state), in 1756 um² (15 % of the core),
and 782 fill cells. No antenna diodes were needed. The last ``make flow`` took 60 s of
wall time with NUM_CORES at 2.

Routed netlist in the sleep bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flow's own ``6_final.v`` leaves out the physical-only cells, so ``make flow`` writes
``build/flow/pa_seq_routed.v`` from ``6_final.odb`` with every placed cell. Yosys reads
it against the kit's Liberty as blackboxes, and ``scripts/verilog_to_spice.py`` writes
``build/flow/pa_seq_routed.spice`` with the sleep bench's port order. The platform has no
tap cells, no decap or antenna cells were placed, and the kit's fill cells are empty
subcircuits, so the extra leakage comes from the cells that the flow added. The bench
fails with a missing include if the netlist has not been built.

=========================================  ========  ===========  ========
Sequencer in the sleep bench               VDD uA    VDRAIN uA    Total uA
=========================================  ========  ===========  ========
Synthesised, 88 cells                      1.555     3.952        5.507
Routed, 123 cells and 758 fill cells       1.762     3.952        5.714
Routed, recovery RTL, 121 cells and 782    1.748     3.952        5.700
fill cells
=========================================  ========  ===========  ========

All rows come from ``signoff sim signoff/silepa.toml sleep --corner ff_hot -j 1`` (out
``build/signoff/logic_sleep_synth`` with the earlier bench and ``logic_sleep`` with the
routed netlist, and the last row from the same command on the routed netlist of the
current RTL and SDC), with the extracted core and the sequencer's cells at transistor
level without wiring. The routed sequencer adds about 0.2 uA, and the row holds at
5.70 uA against 10 uA.

We also tried Yosys's ``write_spice`` (0.69) on the routed netlist. It writes each
instance's pins in the order of the Liberty blackbox (CLK D Q RESET_B for
sg13g2_dfrbpq_1) where the kit's subcircuit has Q CLK D RESET_B VDD VSS, and it leaves
out VDD and VSS, because ``read_liberty -lib`` drops the power pins. Mapping the pins
back is what ``verilog_to_spice.py`` already does, with its checks for floating inputs
and undriven outputs, so we kept the converter and taught it the routed netlist's fill
cells and open outputs.

Power-up bench
~~~~~~~~~~~~~~

``benches/powerup.sp`` starts with every node at 0 V. VDD and VDRAIN ramp together from
0 to the corner's values over 100 ns, each through 0.2 nH, with rst_n held low through
50 ohms and clk, en and rf_in low. The sequencer is the routed netlist of kit cells at
transistor level, as in the sleep bench, so its flip-flops come up from the ramp on
their own and only rst_n sets them. The RTL view would set the sleep levels at 1 ps by
construction, with its outputs at the full VDD while the supply is still at 0 V, so it
cannot show this.

The current from both supplies is averaged from 200 ns to 250 ns with rst_n still low
(row powerup_reset_current, at most 10 uA). rst_n is released at 260 ns and the clock
starts at 270 ns. One request runs from 275 ns to 348.5 ns. rf_in stays low through
wake-up, which the ports allow, and runs for 20 periods from 340 ns, after ready, so it
stops as en falls. The clock stops nine edges after en falls and the run ends at
380 ns. The peak device voltage over the whole run is row peak_voltage_powerup (at most
1.5 V). Both rows are our own, at every corner.

The post (``python3 -m silepa.post powerup``) fails rather than reading a zero. Every
vector that it uses must be in the raw file, VDD must be within 0.1 % of its final value
over the window, rst_n, clk and en must stay below 10 % of VDD until the window closes,
en's edges must be where the deck puts them, and ready must rise inside the request and
be low at the end. The means over the two halves of the window must agree within
0.05 uA plus 5 %, so a current that is still settling fails. The post also prints the
time from en to ready and the output power over the last 16 carrier periods, which have
no rows.

The peak covers the amplifier's thin-oxide devices, as in the other benches, and leaves
out the 1080 devices of the sequencer's cells, which the post counts and prints. They are
standard cells between VDD and VSS, and their internal nodes are not saved, since
several hundred more vectors over some 10,000 time points would multiply the raw file. VDD itself is
saved and is seen by the pa_pwrdn devices on it.

Each clock edge costs about 150 time points with the cells at transistor level, so the
step cannot be held to 4 ps throughout as in the other benches. A pulse source with a
breakpoint every 4 ps holds it there while the carrier runs, and elsewhere ngspice's
step control sets it, under 0.5 ns. Three versions of the bench at tt (``signoff sim
signoff/silepa.toml powerup --corner tt``, extracted core, ngspice's default solver)
gave the same figures:

============================================================  ======  ============  ========  ============
Step held by breakpoints                                      Points  CPU           vpeak_v   i_reset_ua
============================================================  ======  ============  ========  ============
4 ps from 340 ns to 372 ns, 20 ps from 275 ns to 340 ns,      14,194  8 min 36 s    1.3034    0.1021
under 100 ps elsewhere, 36 carrier periods
4 ps while the carrier runs, 20 ps over the header's turn-on  10,951  5 min 17 s    1.3038    0.1021
and the sleep steps, under 0.5 ns elsewhere, 24 periods
4 ps while the carrier runs, under 0.5 ns elsewhere,          9751    4 min 36 s    1.3037    0.1021
20 periods (committed)
============================================================  ======  ============  ========  ============

In every span of the run that all three cover (the ramp, the header's turn-on, wake-up,
the carrier, the sleep steps) the largest pair agreed to 0.5 mV.

With the default solver the last version took 4 min 12 s to 4 min 53 s of CPU at tt,
ss_hot, ff_hot and ff_cold, but 17 min 38 s at ss_cold. There the first 275 ns alone
took 130 s, 87 s of it in factoring the matrix, where the first 260 ns at tt (an earlier
version of the deck) spent 5.6 s factoring. The same 275 ns at ss_cold with KLU took
46 s, 1.7 s of it in factoring, for the same 4766 iterations and a reset current within
0.05 %. KLU is slower at the other corners (5 min 32 s against 4 min 36 s at tt), but it
cuts the bench's longest run from 17 min 38 s to under 9 min, and the longest run sets
the bench's share of a parallel sign-off run, so the bench uses KLU. With KLU the
figures at tt, ss_hot, ff_hot and ff_cold are those of the default solver to the last
printed digit. At ss_cold the reset current agrees within 0.05 %, and the largest pair
moved from 1.1677 V (the clamp buffer's NMOS, gate to source, as the clamp lets go) to
1.1649 V (the drive enable buffer's NMOS, gate to source, in the sleep steps), since the
pair at the clamp's release came out at 1.1615 V with KLU.

Figures at each corner with the committed bench (same command, extracted core,
sequencer cells at transistor level, KLU):

=======  ========  ==========  ===========  ========  =======  ======  ============
Corner   VDD uA    VDRAIN uA   Reset total  Peak V    en to    Output  CPU
                               uA                     ready    dBm
=======  ========  ==========  ===========  ========  =======  ======  ============
tt       0.0375    0.0647      0.1021       1.304     61.2 ns  10.00   5 min 32 s
ss_hot   0.0471    0.0862      0.1333       1.158     61.4 ns  8.86    6 min 46 s
ss_cold  0.0067    0.00003     0.0068       1.165     61.4 ns  9.25    5 min 36 s
ff_hot   1.7734    3.9541      5.7275       1.402     61.0 ns  10.30   7 min 40 s
ff_cold  0.0529    0.0122      0.0651       1.400     61.0 ns  10.44   8 min 47 s
=======  ========  ==========  ===========  ========  =======  ======  ============

Both rows hold at every corner. At ff_hot the reset current is within 0.03 uA of the
sleep bench's 5.700 uA on the same routed netlist, so the flip-flops, coming up from
the ramp under rst_n, settle as they do after a reset with VDD already up. At tt, ff_hot
and ff_cold the largest pair is the one named under Remaining floor at 1.40 V, the fast
divider's PMOS switch from its bulk to the last stage's output, at the first carrier
pulses after the still wake-up (340.6 ns to 340.9 ns). At ff_hot it is 1.402 V, 2 mV
over our own 0.1 V margin, which the list of open items keeps. At ss_hot the largest
pair is the clamp buffer's NMOS, gate to source, at 290.5 ns, as the clamp lets go, and at
ss_cold it is the NMOS of the drive enable buffer's first stage, gate to source, in the
sleep steps. Over the ramp itself no pair is more than 2.4 mV above the final VDD. The
CPU times were taken while other simulations shared the machine, and the tt run is over
our aim of 4 minutes.

Output loads and bridge edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The SDC gives each output the gate charge that it moves in pa_pwrdn. ``make pin-load``
(``benches/pin_load.sp``) simulates pa_pwrdn alone on VDD (schematic), drives each
control from an ideal source with 0.2 ns edges, one at a time from its sleep level and
back, and takes the charge of its source over both edges divided by twice VDD:

========  ===============  ================  =================  ========
Control   tt, 1.2 V, 27 C  ss, 1.08 V, 85 C  ff, 1.32 V, -40 C  SDC load
========  ===============  ================  =================  ========
drv_on    30.1 fF          27.1 fF           33.0 fF            34 fF
rf_on     13.0 fF          12.3 fF           13.6 fF            14 fF
clamp     16.7 fF          15.7 fF           17.8 fF            18 fF
bias_on   34.1 fF          32.2 fF           36.1 fF            37 fF
fast      169.2 fF         159.4 fF          179.5 fF           180 fF
lp_on     12.0 fF          11.4 fF           12.6 fF            13 fF
ready                                                           10 fF
========  ===============  ================  =================  ========

The SDC takes the largest of the three, rounded up. ready leaves the amplifier and keeps
the benches' 10 fF. The top level is not drawn, so no wiring is added. The low-power
mode's gating in pa_pwrdn (a NAND or NOR a core on rf_on, clamp, bias_on and fast) about
doubled the loads of rf_on, clamp and bias_on and added 50 fF to fast. With these loads
the flow puts a sg13g2_buf_2 on fast, which drives 0.18 pF, and a sg13g2_buf_1 on every
other output.

``flow/pa_seq/output_edges.tcl`` times the routed result at the typical Liberty (1.2 V,
25 C) with the extracted wires and without derate, and prints for each output its cell,
its delay from the clk pin (50 % to 50 %) and its 20 % to 80 % transition:

========  =============  ====================  ====================
Output    Cell           Delay, rise/fall      Transition, rise/fall
========  =============  ====================  ====================
drv_on    sg13g2_buf_1   633 / 595 ps          151 / 116 ps
rf_on     sg13g2_buf_1   606 / 574 ps          74 / 59 ps
clamp     sg13g2_buf_1   639 / 647 ps          95 / 75 ps
bias_on   sg13g2_buf_1   698 / 647 ps          169 / 130 ps
fast      sg13g2_buf_2   829 / 758 ps          377 / 290 ps
ready     sg13g2_buf_1   549 / 525 ps          58 / 46 ps
lp_on     sg13g2_buf_1   536 / 517 ps          70 / 56 ps
========  =============  ====================  ====================

The delays include the clock tree. In ``benches/pa_seq_rtl.inc`` d_cosim now has the
smallest delay it allows (1 ps), and each output passes a d_buffer and then its own
dac_bridge. The bridge ramps linearly over the whole swing, so its ramp is the
transition divided by 0.6, and the buffer's delay is the table's less half the ramp and
the 2 ps of the two digital stages. ``tests/test_cosim.py`` checks every output edge
against the table to within 5 ps. Before this change every output moved 0.2 ns after
the clock with a 69 ps to 89 ps ramp, the flip-flop's own into 10 fF.

The same benches at tt with the old bridges and with the new ones, on the same netlists
otherwise (``signoff sim signoff/silepa.toml BENCH --corner tt --samples 0``, extracted
core, the modes bench with its reset case in both):

=========================  ============  ============
Figure at tt               Old bridges   New bridges
=========================  ============  ============
pa, wake-up                19.31 ns      19.67 ns
pa, gate bias start-up     45.29 ns      46.11 ns
pa, peak voltage           1.2978 V      1.3004 V
modes, peak voltage        1.2978 V      1.3006 V
drive, peak voltage        1.3048 V      1.3048 V
=========================  ============  ============

Output power, efficiencies and the second harmonic did not move. Wake-up grows by
0.36 ns, about the outputs' extra delay, and bias start-up by 0.82 ns, with fast's slower
edge as well. The peaks grow by up to 2.8 mV at the pair named under Remaining floor at
1.40 V (the fast divider's PMOS switch from its bulk to the last stage's output), since
the drive starts and stops at another phase of the carrier. The pa and modes peaks at tt
in the release 3 sign-off run were 1.275 V and 1.280 V, so most of the step to 1.30 V
was already there without this change, on the core netlist as it now stands.

Reset while transmitting
~~~~~~~~~~~~~~~~~~~~~~~~

The modes bench holds rst_n low from 165 ns to 170 ns during its long request, once ready
has risen (154.8 ns at tt) and the drive runs. Every control falls at once, ready at
165.6 ns. The request is still high, so a whole wake follows (ready at 230.2 ns), and the
sleep entry at 280 ns, with the clock stopping after it, is the bench's last. In the run
above the largest pair from 164 ns to 280 ns is 1.300 V, at the same PMOS switch during
the second wake's drive (186.2 ns), and the current 100 ns after the last sleep entry is
0.076 uA. The bench then ran to 385 ns. Since the low-power mode it goes on with four
more bursts (Both modes in the modes bench, below), runs to 850 ns, and its last sleep
entry is at 740 ns.

Low-power mode
--------------

The low-power mode adds a second, small core on the drain node beside pa_core. It is
pa_core_lp (last stage, Cc and switch, with pa_core's topology and ports), driven by its
own branch in pa_driver, biased by its own divider pair in pa_bias and enabled, clamped
and cut by its own controls in pa_pwrdn. The input lp selects it. In either mode the
other core's clamp stays on and its dividers stay cut, so its switch is held off and only
its drain capacitance stays on the network. The integrator lowers VDRAIN, and the rail is
trimmed for 0 dBm at each part, as a radio calibrates its transmit power.

Both switches load the drain in both modes, so Csh was re-centred by charge once more:
0.26 pF less for the small switch's drain charge, 3/2 of the 0.21 pC that the charge
bench gave for a 320 um switch over 0 to 1.2 V, which takes Csh from 33.56 um to
30.84 um.

Size of the small core
~~~~~~~~~~~~~~~~~~~~~~

We scaled the whole branch together (switch, Cc, last stage, the two inverters and the
NAND, and the divider pair's conductance and switches) and trimmed the rail for 0 dBm
with the lp bench (``signoff sim signoff/silepa.toml lp --corner CORNER --samples 0`` on
copies of the tree, the small core as a schematic and the main core extracted). The
eighth is the plan's starting point, a 320 um switch with four Cc units and a 90/45 um
last stage.

==========  ======  ========  ======  =========  ==========  =========  ================
Core        Switch  Cc units  Rail    Drain      PAE at tt   Total at   ss, 85 C
            (um)              at tt   eff. at tt             tt (mW)
==========  ======  ========  ======  =========  ==========  =========  ================
1/8         320     4         0.240   21.0 %     9.95 %      9.79       0.39 V needed
3/16        480     6         0.169   29.3 %     10.06 %     9.69       0.214 V, 10.2 %
1/4         640     8         0.147   33.8 %     9.10 %      10.65      10.1 %, 9.65 mW
==========  ======  ========  ======  =========  ==========  =========  ================

The rail of the eighth at ss, 85 C is the model's (model bench at ss_hot). Its transistor
search did not finish there: at 0.296 V the output reached only -1.19 dBm, with the gate
between 0.23 V and 1.05 V and the drain never below 0.18 V, so the switch never pulled
the drain down. The quarter's VDD supply takes 7.7 mW at tt, against 5.1 mW for the
eighth and 6.3 mW for 3/16. We chose 3/16, the smallest total power at tt of the sizes
that give 0 dBm at every corner.

The VDD power of the eighth at its trimmed rail at tt goes almost all into its own
branch (zero-volt sources in a copy of the lp bench's steady deck, averaged over the
bench's 20 periods):

==============================================  ==========
Part                                            Power (mW)
==============================================  ==========
Small core's last stage, into Cc and the gate   3.50
Second inverter                                 0.98
First inverter                                  0.44
NAND                                            0.12
Divider pair                                    0.04
Main core's idle branch, clamps and buffers     0.00
VDD supply                                      5.08
Small switch                                    2.81
Output                                          1.00
Inductors (feed, L0, L-match, trap)             0.76
Straps, main switch and rest of the network     0.17
VDRAIN supply                                   4.73
==============================================  ==========

At tt the switch's gate is high for half the period while the drain's natural minimum
comes about 160 ps after turn-off, so the switch turns on into 0.27 V to 0.30 V and
the switch alone takes 60 % of the drain power. Chains with less skew in the second
inverter and a smaller last stage hold the gate high for 0.65 to 0.68 of the period at
tt, which gave 8.05 mW there (the NAND 1.5 um, inverters 4.7/1.875 and 9.32/5.6 um, a
45/22.5 um last stage and a divider ratio of 0.03), but at ss, 85 C the same chains hold
it high for 0.72 of the period or leave it high, and the search either drifted or found
no rail up to 0.35 V. The present skew gives 0.58 at ss, 85 C. Meeting 8 mW at tt and
10 % PAE at ss, 85 C together needs an on-time that follows the corner, which is the
driver that release 5 is to build, and it was not tried here.

Each stage of 3/16 was then scaled alone to 0.75 and 1.25 of its size, with the lp bench
at ss, 85 C (copies of the tree, before the clamp fix below and with Csh still re-centred
for the eighth):

================  =====  ===========  =====  ========  ==========  ===========
Stage             Scale  Sizes (um)   Rail   PAE       Output      Total (mW)
================  =====  ===========  =====  ========  ==========  ===========
Chosen                                0.214  10.16 %   -0.04 dBm   9.58
Last stage        0.75   101/51       0.228  10.14 %   -0.06 dBm   9.55
Last stage        1.25   169/84       0.206  10.01 %   -0.08 dBm   9.64
Second inverter   0.75   63/12.6      0.267  9.37 %    -0.08 dBm   10.28
Second inverter   1.25   105/21       0.196  10.57 %   -0.00 dBm   9.28
First inverter    0.75   10.6/4.2     0.201  10.65 %   -0.04 dBm   9.12
First inverter    1.25   17.6/7.0     0.209  10.18 %   -0.03 dBm   9.59
Switch            0.75   360          0.266  9.30 %    -0.07 dBm   10.39
Switch            1.25   600          0.188  10.48 %   -0.04 dBm   9.28
================  =====  ===========  =====  ========  ==========  ===========

The trim leaves up to 0.08 dB of output error, so PAE differences of a few tenths of a
point are within the bench's own spread. A smaller second inverter or switch clearly
costs PAE at ss, 85 C, and the larger ones gain about 0.4 point there. The ridge was run
at ss, 85 C only, not in the margin view.

Results
~~~~~~~

At the trimmed rail the low-power mode gives the figures below (``signoff run
signoff/silepa.toml`` in the working tree, the small core as a schematic and the main
core extracted, before the middle-node MIMs in pa_pwrdn that the design failures below
describe). The search starts at the model's rail, and one or two steady-state runs
confirmed it at every corner, so each corner took three transistor runs with the burst.

==========  ======  ========  ==========  ========  ======  =======  ========  =======
Corner      Rail    Output    Drain eff.  PAE       VDD     Total    Wake-up   Model
            (V)     (dBm)                           (mW)    (mW)     (ns)      rail (V)
==========  ======  ========  ==========  ========  ======  =======  ========  =======
tt          0.170   -0.01     29.0 %      10.02 %   6.28    9.72     22.1      0.168
ss_hot      0.216   -0.03     19.4 %      10.10 %   4.54    9.66     24.1      0.213
ss_cold     0.202   -0.04     21.2 %      10.45 %   4.64    9.30     23.9      0.200
ff_hot      0.158   -0.01     34.7 %      8.84 %    8.09    10.97    19.2      0.156
ff_cold     0.146   -0.01     37.9 %      9.05 %    8.08    10.71    19.0      0.145
==========  ======  ========  ==========  ========  ======  =======  ========  =======

The rows on 8 mW at tt and on 10 % PAE at the fast corners are missed and stand in the
open items. The VDD supply takes most of the power at the fast corners, where the branch
runs from 1.32 V. The rows on rf_in at 45 % and 55 % duty at ss, 85 C are missed by far
(-7.37 dBm and -3.96 dBm), because the branch copies release 4's chain and its skew,
which pass only an input near 50 % at the slow corner. The full mode with its rail lowered
to 0.1 V gives -0.56 dBm at tt for 32.3 mW and 2.5 % PAE (``make power-control``, steady
state), so at 0 dBm the low-power mode takes under a third of the full mode's power.
At ss, 85 C and ff, 85 C the full mode reaches 0 dBm near 0.115 V and 0.107 V, for
about 24.5 mW and 40.9 mW and a PAE of about 3.9 % and 2.3 % (interpolated between
steady-state runs at 0.1 V and 0.12 V, ``signoff sim signoff/silepa.toml loadpull
--corner ss_hot,ff_hot --at vdrain=0.1,0.12`` with VSWR 1 and 50 % duty), against 9.66 mW
and 10.97 mW for the low-power mode.

The model's rail for 0 dBm comes from the small core's own tables with the main switch's
drain charge on the drain node (model bench). Against a transistor run at that rail its
output is 0.097 dB to 0.117 dB high over the five corners, so the search always needs
one more run to come within its 0.05 dB. About 0.07 dB of that error is in the path from
the small core's drain to rf_out, since the model puts the switch straight on the
drain while its capacitive current passes through the 0.05 ohm strap. The model bench
now takes 475 s to 551 s of CPU a corner, against about 100 s before.

Wrong rails
~~~~~~~~~~~

The modes bench's wrong-rail bursts give (same run):

==========  ==============================  ==============================  ===========
Corner      Main core on 0.25 V (dBm)       Small core on full rail (dBm)   RMS a finger
==========  ==============================  ==============================  ===========
tt          7.31                            5.09                            1.08 mA
ss_hot      6.74                            2.32                            0.90 mA
ss_cold     7.09                            2.72                            0.94 mA
ff_hot      7.28                            6.53                            1.13 mA
ff_cold     7.43                            7.20                            1.22 mA
==========  ==============================  ==============================  ===========

Neither case overstresses a device. After the middle-node MIMs the modes bench peaks at
1.400 V at ff, -40 C and 1.241 V at ss, -40 C (``signoff sim signoff/silepa.toml modes
--corner ff_cold,ss_cold --samples 0``). The small switch on the full rail at ff, -40 C
carries 1.22 mA RMS a finger, against 0.34 mA a finger in the main switch (the
electromigration table above, 85.8 mA over 256 fingers). Under the current densities
above, a finger's drain or source strap must then hold at least 0.61 um of Metal2 or
wider metal (2 mA/um), four contacts (0.3 mA each) and four Via1 cuts (0.4 mA each), so
pa_core_lp cannot reuse pa_core's strips when it is drawn. Until then the top level
gives each side 0.05 ohm, about 3 % of the small switch's on-resistance.

Mode select in the sequencer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

lp enters pa_seq through its own two-flop synchroniser, beside en's. On the edge that
raises drv_on, lp_on takes the synchronised lp, and it keeps that level until the sleep
step that drops drv_on, so a change of lp during a burst waits for the next one. lp is
sampled on the same edges as en, so a level that has settled one clk cycle before en
rises is the one taken. lp_on high while asleep is an illegal state and takes the sleep
steps like any other. An upset of lp_on during a burst is left alone until the burst
ends, because either core is legal while drv_on is up, and the sleep steps then reach
the sleep levels within five edges instead of three.

The testbench compares lp_on with the reference model every cycle, with lp moved at
random from its own seed, so the request stream of the earlier cases is unchanged. It
adds lp held low and held high through bursts, lp moved during a burst and taken by the
next one, lp moved while asleep, lp first sampled 0 to 3 edges before en (the new level
expected) and 1 or 2 edges after en (the old level expected) in both directions, and
lp_on flipped both ways at each of the 20 upset points, 280 upsets in all. The reset
testbench raises lp_on before each reset. Both run on the RTL and on the synthesised
cells (``scripts/rtl_bench.sh``), with 0 failures. The planted fault
``tests/faults/lp_not_held.patch`` lets lp_on follow lp during a burst, and the bench
then reports 14844 failures.

Both modes in the modes bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After release 4's cases the modes bench runs, in one sequence a corner, a burst in the
low-power mode on a 0.25 V rail with lp falling halfway through it, the main core on the
same 0.25 V rail, the small core on the full rail and the main core on the full rail,
with the rail moved while asleep. Each wrong-rail case is read over the last 24 periods
of its 80 ns burst. The low-power rail there is fixed at 0.25 V rather than trimmed, so
the small core's own case on it is not a calibrated point.

Raw files
---------

The benches' posts, the model bench and the datasheet script read ngspice's raw files
through spicelib's RawRead. Our wrapper, ``silepa/rawfile.py``, keeps the checks that the
measurements rely on (real transient data only, unique names, a time vector, every
vector as long as the header's point count) and turns spicelib's errors into one error
type that names the file. On the pa run at tt of release 2 it gave the same time and
output vectors as our earlier reader, bit for bit, and the pa post printed the same
figures.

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

Divider switches kicked at turn-on, second round
   The figures in this entry and the three after it come from ``signoff sim`` on the
   schematic, with signoff/silepa.toml for the five main corners and
   signoff/crossings.toml for fs_cold, the bench and corner named beside each. In
   release 1 the peak voltage was still 1.45 V to 1.46 V at ff_cold in all three
   mode benches and 1.49 V in the drive bench at fs, -40 C, 1.32 V and 0.35 V. Three
   nets caused it, each a small node that floats or is weakly held while a sharp edge
   reaches it through overlap or channel capacitance. While a divider is off, its top
   node (``top`` or ``ftop``) rests near VSS through the top resistor, and the top
   switch's falling gate edge kicked it 0.13 V to 0.14 V below VSS, which put 1.46 V
   across ``xbias.xmfp`` at 29.9 ns in the drive bench (1.49 V at fs, -40 C). While
   the transmission gate is on, its channel couples the last stage's full swing into
   ``fast_n`` and ``fast_p``. When ``fast`` fell at 134.8 ns in the modes bench, the
   weakening pull-down let a falling drive edge pull ``fast_n`` to -0.13 V, 1.45 V
   across ``xpwrdn.xmfa_p``. And when ``rf_en`` rose in step with an rf_in edge, both
   NAND pull-ups turned off before the stack could pull down, so the NAND output went
   0.12 V above VDDG. Fix: 1 pF cap_cmim on ``bias_n``, ``fast_n``, ``fast_p`` and
   ``rf_en``, and 2 pF on ``fast_top_n``. At ff_cold the top switches' gates now
   fall in 0.5 ns (main) and 0.9 ns (fast), 90 % to 10 %, and ``rf_en`` rises in
   1.1 ns (2.8 ns at ss_cold), and the held nets stay within 0.05 V of the rails. The kicks
   are gone from the worst-device list at every corner. The margin we lose is small
   (bias start-up 51.4 ns against 48.4 ns at ss_hot).

VDD pin rang at header turn-on
   Once the kicks were gone, the next peak was the VDD pin itself, 1.399 V at ff_cold
   in the drive bench, 2.4 ns after ``drv_on`` rose. The 16 um pull-down brought the
   header gate down in about 1 ns, and VDDG drew up to 160 mA to charge in 1.5 ns.
   The 0.2 nH pin inductance kept that current flowing after VDDG was full, and VDD
   and VDDG rang up to 1.40 V and 1.38 V. Changing the VDD decoupling and its damping
   branch moved the peak by less than 15 mV in a lumped model fed with that current,
   so the current step itself had to shrink. Fix: the header gate's pull-down is now
   8 um, and VDDG has 93 pF instead of 152 pF, so it still reaches two thirds of the
   rail by ``rf_on`` at ss_cold (0.73 V of 1.08 V, pa bench) and the output settles
   in 20.8 ns there. The VDD pin now peaks at 1.357 V at ff_cold (drive bench). The
   wake-up time at ss_hot went from 18.5 ns to 20.7 ns.

Header turn-off kicked VDDG above VDD
   With VDDG at 76 pF, the header gate's rise at sleep entry coupled through the
   header's overlap capacitance into the now floating VDDG, which settled at 1.349 V.
   The NAND stack's middle node sat at -0.054 V from the ``rf_en`` fall, so the upper
   NAND device saw 1.402 V (modes bench, ff_cold, 236 ns). Fix: VDDG got 93 pF (11
   units) and ``rf_en`` 1 pF instead of 0.3 pF. The modes bench peak is now 1.397 V.

Remaining floor at 1.40 V
   The worst pair is now the transmission gate's PMOS from its bulk (VDD) to its
   source on the last stage's output, which dips about 60 mV below ground just before
   each of its rising edges. The dip comes from the last stage's own overlap
   capacitance and was already 1.395 V in release 1. It sets a floor near 1.397 V at
   ff_cold and ff_hot that the control blocks cannot lower, and it reaches 1.43 V at
   the cold crossings (see Corner crossings).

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

Thin-oxide header hardly raises the sleep current
   A header drawn in thin oxide was the first choice of planted circuit fault, but the
   sleep bench at ff, 85 C gave 7.47 uA with sg13_lv_pmos at 0.4 um and 7.53 uA at
   0.13 um, against 5.51 uA with the thick-oxide header (``signoff sim
   signoff/silepa.toml sleep --corner ff_hot`` on patched copies, schematic core), so the
   row does not catch it. In sleep the gated rail floats up until the leakage of the
   blocks behind it matches the header's, so the header sees little drain voltage. The
   planted fault is instead the bias divider's cut switch wired to bias_on rather than
   bias_n, which leaves the divider on while asleep: 592.6 uA in the same bench.

Asynchronous en left unconstrained
   The first constraint file bounded en with ``set_max_delay`` alone. The flow bench's
   ``check_setup`` then reported en without an input delay and the D pin of en_meta as
   an unconstrained endpoint, and the bench stopped. Fix: a zero input delay on en,
   which only gives the port an arrival for the bound, ahead of the bound and the hold
   false path.

Rule check after extraction
   The flow bench first ran the router's rule check after ``extract_parasitics`` and
   printed ``route_violations = 544``, all shorts, for a layout that the router had
   finished with none. The same check on the same ``6_final.odb`` before extraction finds
   none, so OpenRCX leaves the database in a state that the checker misreads. Fix: the
   bench checks routing and antennas first and extracts afterwards. With three
   flip-flops moved by one site in a copy, the check found 33 violations, so it does see
   real ones.

Converter stopped on the routed netlist
   ``verilog_to_spice.py`` stopped on the first fill cell, which has no signal pins and
   so no pin directions in Yosys's JSON. It then stopped on the clock tree's dummy loads,
   inverters whose output is left open, because the JSON gives a cell's directions only
   for its connected pins. Fix: every pin takes its direction from the Liberty
   blackbox, and a cell without pins needs none.

Short request ending on a clock edge
   The first bench drew a short request's width freely, and one request ended exactly
   on a rising edge. The RTL agreed with the model, but at gate level on the
   synthesised netlist the flip-flop and the model sampled en on opposite sides of the
   change (drv_on differed once, at 219,378 ns). The race was in the bench. Fix: both
   ends of a short request lie between 0.05 and 0.95 of a cycle, so it spans one edge or
   none.

Drive bench stopped at ss_cold in a clean build
   In the first CI run of this release on a clean clone, the drive bench at ss_cold
   stopped at 105.5 ns with "timestep too small" at the header gate
   (xdut.xpwrdn.hdr_g), while the same bench had passed in the working tree. Cause:
   Magic writes the core's five coupling capacitors in a different order, and either
   way round, from one build to the next (one value also differed in its fifth digit),
   and with one of those orders ngspice's step control fails at that point of the run.
   Fix: the reducer sorts and renumbers the capacitors, so every build lists them in one
   order, and with it the drive run at ss_cold passes (``signoff sim
   signoff/silepa.toml drive --corner ss_cold``, 1.205 V, extracted core, and again in
   the clean-clone CI run). Magic's values still move in their last digit from build to
   build (55.42991 fF against 55.42992 fF), which moved the sign-off figures in their
   fifth digit between two runs. The run is still sensitive to the order of the matrix
   at that corner, which we have not cured.

Sequencer stuck after an upset
   The design review (finding 22) found that a state register that lost a bit after en
   fell left drv_on, rf_on, bias_on and ready high and the clamp low in the RTL, and left
   the routed netlist awake with en low, or deaf to en, until rst_n. Cause: ASLEEP never
   looked at the controls, an unused code went to ASLEEP with the controls still up,
   and the flow had recoded the state one-hot, which adds codes that no branch names.
   Fix: the state holds only with the controls that it implies, anything else takes the
   sleep steps from the controls that are up, and the binary codes are kept through
   synthesis (Sequencer, Recovery from an upset). On the bench's 240 upsets the release
   3 RTL reached the sleep levels in 26 and gave 3320 failures, and the new RTL, its
   synthesised netlist and its routed netlist reach them in every case within three
   edges.

Reset from power-up unseen in d_cosim
   With rst_n low from time zero and the clock still, the d_cosim sequencer held clamp
   at 0 V instead of VDD (a deck with the RTL alone, checked at 5 ns and 25 ns). Cause:
   ivlng sets the Verilog top's inputs to 0 before any process starts, so the
   flip-flops' falling-edge reset never ran. Fix: the image's top passes rst_n on 1 ps
   late, which makes that start an edge (Sequencer, Reset at power-up).

Control loads and edges understated
   The SDC gave every output 10 fF, and the bridges in the benches took a flip-flop's
   edges into 10 fF, while fast drives about 0.12 pF of gates in pa_pwrdn through a
   sg13g2_buf_1. Cause: the loads were never taken from pa_pwrdn. Fix: the SDC's loads
   come from ``make pin-load``, and each bridge takes the delay and edges of its routed
   buffer into that load (Sequencer, Output loads and bridge edges). fast's ramps went
   from 89 ps rising and 69 ps falling to 0.90 ns and 0.69 ns, and its output path now
   has the least setup slack of the outputs, 1.054 ns at the slow corner.

Load-pull run stopped in a clean clone
   In both clean-clone runs of ``.ci/run`` on this release, the load-pull run at ff_cold
   and 45 degrees stopped at 6.8 ns with a time step too small at vdd_pin, so the stretch
   row was not measured there. In the working tree all eight phases ran (1.565 V at
   worst). The working tree's netlist differs from the clone's only in
   the last digits of Magic's capacitances. The same happened in ``make loadpull`` at
   ss_hot and 90 degrees, at 35 ns, at the gate's probe source. A maximum step of 4 ps
   changed neither the failures nor any figure, and was not kept. Cause: each stop began
   at a corner of the carrier's pulse (142.5 periods at ff_cold, 85.5 periods and the
   50 ps fall at ss_hot). ngspice puts a breakpoint on every corner; when a step ended
   just short of one (1.0e-15 s and 2.4e-16 s short), the next step was that sliver, the
   step after the corner was cut from it, and the steps fell to ngspice's minimum (1e-11
   of the 4 ps maximum step) as Newton's iteration stopped converging. Where a step ends
   beside a corner hangs on the last digits of every value, hence the clean clones. Fix:
   the load-pull bench writes the carrier and fast as the same functions of time in
   behavioural sources, which set no breakpoints. Tried and not kept: 100 iterations a
   time point (itl4: the same stop at the same time), gmin of 1e-10 (stopped at the first
   falling corner, 0.61 ns), a 10 ps maximum step and trapezoidal integration (both ran
   the two stopped points, but change every step of every run and cure nothing by
   design), 0.05 ohm in series with each supply inductor (ran them, but moved the output
   at ff_cold and 45 degrees by 0.05 dB), and reltol 1e-5 (stopped within two periods
   with either source, its steps down to femtoseconds).

   Runs on the extracted core, ``signoff sim signoff/silepa.toml loadpull --corner C
   --at vswr=2 --at phase=0,45,90,135,180,225,270,315 --at duty=50 --at edge=50e-12
   -j 2`` at ff_cold, ss_hot and tt, each on the reduced view and on two copies of it
   with every extracted capacitor scaled by 1+1e-6 and 1-1e-6 (``python3
   scripts/scale_capacitors.py build/layout/pa_core.reduced.spice 1.000001 -o
   build/layout/pa_core.cap_up.spice``, then ``-D core_view=cap_up``, and likewise
   cap_down). Before the fix, 3 of the 40 runs made gave no figure: ss_hot at 90
   degrees (stopped at 35.09 ns), the 1-1e-6 copy at ff_cold and 45 degrees (stopped at
   58.40 ns) and tt at 45 degrees (not settled, 0.083 dB between the window's halves).
   With it all 72 ran and settled, and the scaled copies agree with the reduced view
   within 0.0013 dB and 0.4 mV. Against the runs that ran before, the peaks moved by
   0.6 mV at most and the output by +0.0004 dB to +0.0055 dB at ff_cold and tt, but by
   up to +0.022 dB at ss_hot (0 degrees; +0.012 dB at 45 and 315 degrees), where most
   steps sit at the 4 ps maximum and the corners no longer fall on a step. That is more
   than the 0.01 dB we aimed for. At reltol 1e-5 the run at ff_cold and 315 degrees gave
   9.868 dBm with either source, against 9.884 dBm (pulse) and 9.890 dBm (functions of
   time) at the sign-off's 1e-4, so the bench's output carries about 0.02 dB of
   integration error whichever source drives it. At ff_cold the eight phases now give
   8.76 dBm to 11.20 dBm and peaks of 1.363 V (0 degrees) to 1.564 V (180 degrees, the
   switch's drain to source); at ss_hot 1.129 V to 1.130 V; at tt 1.248 V to 1.365 V.

Floating stack nodes in pa_pwrdn
   The first per-core gating in pa_pwrdn put clamp's PMOS at VDD and the mode input's
   at the output of each NOR. In full mode the stack's middle node then floated, and
   clamp's rising edge kicked it to 1.51 V across the mode device at ff, -40 C (pa
   bench, ``xmcl_p2``). Swapping the two devices fixed the pa bench (1.39 V), but the
   modes bench, which changes lp while asleep, then found the same kick from the mode
   input itself on the middle node of every two-input gate (1.52 V across ``xmfu_n1``
   at ff, -40 C, 1.28 V across ``xmca_p2`` at ss, -40 C). Cause: a node between two
   devices that are both off has only their junctions to hold it. Fix: a MIM of about
   10 fF an um of stack width on each middle node.

Small core an eighth of the main one
   The plan's eighth (320 um switch) needed 0.39 V for 0 dBm at ss, 85 C by the model,
   above the full rail, and its transistor search there stopped with the output still
   drifting. Cause: at ss, 85 C the eighth's gate swings 0.23 V to 1.05 V and its
   on-resistance is a large part of the 6.5 ohm drain load. Fix: a 3/16 core, which
   trims to 0.21 V there.

PAE with VDD high and the drain rail low
   With VDD at 1.32 V and VDRAIN at 0.31 V, PAE is 14.28 % at ss, 85 C and 14.58 % at ff,
   85 C, and at ss, 85 C it is under 15 % from about 1.12 V of VDD up. The five corners
   pair low VDD with the low rail, and the crossings run outside CI had none at 85 C with
   VDD high and the rail low. Cause: the gate's and the chain's charge from VDD grow with
   VDD while the output follows VDRAIN. Not fixed: four attempts (a smaller driver, a
   held driver supply, a higher gate level, a smaller Cc) gave at best 14.95 % with the
   margin view held (PAE with VDD high and the drain rail low, above). The rows now run
   in CI.

Low-power steady state not settled in 60 ns
   At ss, 85 C the small core's output still moved by 0.026 dB between the two halves of
   the load-pull bench's 20-period window at 60 ns, because its gate bias creeps from the
   fast divider's level for another 30 ns. Fix: the low-power steady-state deck runs to
   80 ns (post ``lp_steady``).

Load mismatch
-------------

A detuned antenna moves the drain's load, and with it the drain's peak. The load-pull
bench (``benches/loadpull.sp``) runs the amplifier awake at steady state, with the
sequencer replaced by its awake levels as in the model bench, into a resistor behind one
series inductor or capacitor that together make the load at the chosen VSWR and phase of
the reflection coefficient. It runs 60 ns, takes power and efficiency over the last 20
periods, and fails if the output moves by more than 0.02 dB between the two halves of
that window. The device peak is taken over the last 20 ns, so the start-up from forced
awake levels does not count. ``make loadpull`` runs it at VSWR 2:1 and eight phases at
tt, ss_hot and ff_cold, then at VSWR 1.5, 2.5, 3 and 4 at each corner's worst phase. A
stretch row of our own holds the peak at 2:1 and all eight phases at ff_cold in CI.

The burst load-pull bench (``benches/burst_loadpull.sp``) runs one whole burst into the
same load, with the sequencer as RTL and the pa bench's sources: en high from 10 ns to
80 ns, the run to 110 ns, and the peak taken over the whole run. A second stretch row
holds it at ff_cold, VSWR 2:1 and 180 degrees (25 ohm). ``signoff sim
signoff/silepa.toml burst_loadpull --corner ff_cold --at vswr=2 --at phase=180`` on the
extracted core gives 1.634 V at 29.1 ns, across the switch's drain and source during
wake-up, against 1.571 V later in the burst and 1.568 V after en falls; ready rises
62.8 ns after en. The wake-up adds about 0.07 V to the steady-state peak.

``make loadpull`` on the committed design (extracted core, ``build/loadpull/loadpull.csv``),
worst phase at each corner:

=======  ===========  ==================  ==============  ==========================
Corner   Worst phase  Load (ohm)          Peak at 2:1     1.5 V holds up to VSWR
=======  ===========  ==================  ==============  ==========================
tt       180 deg      25.0                1.365 V         3.26
ss_hot   180 deg      25.0                1.130 V         4 or more
ff_cold  180 deg      25.0                1.565 V         1.76
=======  ===========  ==================  ==============  ==========================

At ff_cold the worst pair is the switch's drain to source at 25 ohm, where the drain
rings highest. The output power spreads from 8.8 dBm to 11.2 dBm over the eight phases
at ff_cold and the drain efficiency from 40 % to 53 %, and at ss_hot the output stays
between 7.7 dBm and 8.4 dBm. Two of the 24 points gave no figure, and the table lists
them as such: at tt and 45 degrees the output still moved by 0.08 dB between the
window's halves, with single periods about 0.15 dB low every few nanoseconds, and at
ss_hot and 90 degrees ngspice stopped with a time step too small at the gate's probe
source. Neither was looked into further.

We made one attempt at holding 1.5 V at 2:1, a thin-oxide PMOS of 500 um from the drain
to VDRAIN with its gate on VDDG, so that it conducts only while awake and only when the
drain rises a threshold above VDDG (a copy of the tree, load-pull bench at ff_cold,
phase 180 degrees). At VDDG of 1.32 V the clamp cannot start before about 1.7 V, so the
drain still peaked at 1.56 V, and the clamp's own source to bulk reached 1.61 V. It was
not kept. Two diode-connected thick-oxide NMOS of 100 um in series, drain to VSS, carry
only 0.23 mA at 1.5 V at ff, -40 C (DC sweep of the pair), several hundred times less
than the drain's peak current, and any passive knee low enough to act by 1.5 V already
conducts at the 1.38 V of a matched load. The Class-E peak is about 3.6 times the rail
whatever the switch's size, so a full solution needs a lower drain peak at the fast
corner (a drain rail that is trimmed down at ff) or a detector on the drain that stops
the drive or lowers the rail when the peak nears the limit. Both change the
architecture, and neither is built.

Corner crossings
----------------

The main corners pair slow transistors with low supplies and fast ones with high
supplies. The crossings pair them the other way, and set transistors against
passives, within the specification's ranges. They live in their own configuration,
signoff/crossings.toml, which shares its cells, options and benches with
signoff/silepa.toml and repeats the specification's limits for the figures that the
pa, modes, drive and sleep benches print. ``make crossings`` runs it, and CI does not.

==========================  =======  ======  ======  ======  ======
Crossing                    Process  Temp    VDD     VDRAIN  Passives
==========================  =======  ======  ======  ======  ======
ss_cold_high                ss       -40 C   1.32 V  0.35 V  wcs
ff_hot_low                  ff       85 C    1.08 V  0.31 V  bcs
ss_hot_bcs                  ss       85 C    1.08 V  0.31 V  bcs
ff_cold_wcs                 ff       -40 C   1.32 V  0.35 V  wcs
sf_hot                      sf       85 C    1.08 V  0.31 V  typical
sf_cold                     sf       -40 C   1.32 V  0.35 V  typical
fs_hot                      fs       85 C    1.08 V  0.31 V  typical
fs_cold                     fs       -40 C   1.32 V  0.35 V  typical
ss_hot_vdd_low_drain_high   ss       85 C    1.08 V  0.35 V  wcs
ff_cold_vdd_high_drain_low  ff       -40 C   1.32 V  0.31 V  bcs
==========================  =======  ======  ======  ======  ======

The first run of ``make crossings`` was on the schematic core, before the load network
was re-centred and before the drawn core came in. It passed every row, but the peak
voltage reached 1.403 V to 1.431 V at ss_cold_high, sf_cold, fs_cold and ff_cold_wcs,
in every case across the transmission gate's PMOS from VDD to the last stage's output,
which dipped 0.07 V to 0.10 V below ground before each of its rising edges.

The table below is the rerun with release 4's driver and per-corner wiring (``make
crossings CROSSINGS_JOBS=2``, extracted core). It was made on the drawn core as it
stood before the last stage's NMOS was split into two rows of 5 um fingers and the gate
straps were added, which moved the corners' figures by under 0.1 dB and 0.01 V, so the
table is not from the committed core, and CI does not run it. The voltages are vpeak_v
of the pa, modes and drive benches, the sleep current is i_sleep_ua of the modes bench,
and the power-down current is i_pd_ua of the sleep bench. The run passed every row.

==========================  ========  =======  =======  =======  =======  =======  =======  =======  ========  =======
Crossing                    Pout dBm  DE %     PAE %    pa V     modes V  drive V  wake ns  bias ns  sleep uA  pd uA
==========================  ========  =======  =======  =======  =======  =======  =======  =======  ========  =======
ss_cold_high                10.60     41.0     18.0     1.413    1.417    1.399    19.7     44.7     0.001     0.004
ff_hot_low                  8.51      46.3     17.5     1.144    1.143    1.152    19.2     45.3     4.317     5.165
ss_hot_bcs                  8.45      45.5     18.2     1.189    1.193    1.195    21.0     49.5     0.094     0.124
ff_cold_wcs                 10.89     42.1     18.3     1.390    1.389    1.400    19.0     24.8     0.029     0.062
sf_hot                      8.31      40.3     16.5     1.159    1.159    1.167    21.3     46.0     0.473     0.778
sf_cold                     10.59     46.6     18.6     1.392    1.399    1.391    18.9     44.3     0.005     0.014
fs_hot                      8.54      41.2     17.2     1.170    1.170    1.178    20.7     46.6     1.844     1.984
fs_cold                     10.67     46.8     18.8     1.387    1.395    1.384    19.0     44.3     0.010     0.022
ss_hot_vdd_low_drain_high   9.45      34.9     18.1     1.205    1.203    1.211    21.8     49.8     0.100     0.130
ff_cold_vdd_high_drain_low  9.27      51.1     15.3     1.382    1.398    1.385    18.5     44.3     0.029     0.061
==========================  ========  =======  =======  =======  =======  =======  =======  =======  ========  =======

Every row of the specification holds at every crossing. The thinnest are the output
power at sf_hot (8.31 dBm) and PAE at ff_cold_vdd_high_drain_low (15.3 %), where the
high VDD drives the larger chain hardest for the least drain power. Our own 0.1 V margin
(1.40 V) is missed at ss_cold_high, 1.413 V (pa) and 1.417 V (modes), across the NAND's
rf_in device in the driver (drain to bulk) during wake-up, as in release 3. We take it to
be rf_in's edges coupling into nand_out while the NAND holds it weakly, but no run has
confirmed that. Release 3's 1.402 V at ff_cold_wcs is now 1.400 V.

Neither is fixed in this release. The NAND kick wants its output held firmly while rf_en
moves (a stronger NAND, or rf_en gating ahead of it), which changes the driver's timing,
and we left it for a run over every corner. The list of open items keeps the margin.
Bias start-up at ff_cold_wcs reads 24.8 ns against 44 ns to 50 ns at the other
crossings. We have not looked into why, and it is within its row.

Release 5 reran ``make crossings CROSSINGS_JOBS=4`` on the committed design (release 4's
driver, the drawn core with its split NMOS and gate straps, extracted), in 1021 s of the
spec check. Every figure that came out meets its row. The modes bench gave no figure at
ss_hot_bcs and fs_cold: ngspice stopped with "time reversal in Icarus Shim VPI" at
165.05 ns, in the digital co-simulation, so those two cells are not measured (the same
message stopped one modes run of a driver candidate at ss_cold; CI's five corners ran).
The power-down current is the run's worst, 5.15 uA; the sleep bench's per-crossing
figures were not tabulated.

==========================  ========  =======  =======  =======  =======  =======  =======  =======  ========
Crossing                    Pout dBm  DE %     PAE %    pa V     modes V  drive V  wake ns  bias ns  sleep uA
==========================  ========  =======  =======  =======  =======  =======  =======  =======  ========
ss_cold_high                10.62     40.9     17.7     1.406    1.411    1.407    20.0     45.5     0.001
ff_hot_low                  8.54      46.2     17.3     1.151    1.150    1.157    19.4     46.2     4.317
ss_hot_bcs                  8.59      45.6     18.6     1.194    no run   1.202    21.3     50.6
ff_cold_wcs                 10.92     42.1     18.2     1.391    1.398    1.405    19.4     25.7     0.029
sf_hot                      8.36      40.2     16.4     1.165    1.165    1.174    21.8     46.8     0.472
sf_cold                     10.62     46.5     18.4     1.393    1.399    1.392    19.2     45.1     0.005
fs_hot                      8.57      41.1     17.0     1.177    1.177    1.185    21.6     47.2     1.844
fs_cold                     10.69     46.8     18.6     1.395    no run   1.387    19.3     45.1
ss_hot_vdd_low_drain_high   9.56      35.0     18.4     1.210    1.206    1.218    22.0     51.4     0.100
ff_cold_vdd_high_drain_low  9.30      51.1     15.2     1.389    1.398    1.387    18.8     46.2     0.029
==========================  ========  =======  =======  =======  =======  =======  =======  =======  ========

Our own 1.40 V is still missed at ss_cold_high: 1.406 V (pa), 1.411 V (modes) and 1.407 V
(drive). The pa and modes peaks are across the NAND's rf_in-gated NMOS (drain to bulk),
at 27.9 ns and 109.9 ns; the drive bench's is across the fast divider's transmission-gate
PMOS (source to bulk) at 71.5 ns. The drive bench also reads 1.405 V at ff_cold_wcs, the
switch's drain to source at 111.9 ns, just after rf_in's pause.

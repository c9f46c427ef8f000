silepa datasheet
================

silepa is a Class-E transmit power amplifier for a duty-cycled 2.44 GHz
constant-envelope radio on IHP SG13G2. It delivers 8 dBm or more into 50 ohms from a
0.33 V drain rail with a drain efficiency of 35 % or more, wakes in about 20 ns, and
draws under 6 uA asleep at the fast corner and 85 C. A tapered CMOS chain on the gated
rail VDDG drives one 2.5 mm thin-oxide switch through a 40 pF coupling capacitor, and a
parallel-circuit Class-E network shapes the drain voltage so that the switch turns on
near zero volts, then matches the drain to 50 ohms. A sequencer on the carrier divided
by eight wakes and sleeps the blocks in a fixed order.

.. code-block:: text

    rf_in --> pa_driver ---drive---> pa_core -----drain-----> pa_load ------> rf_out
                  ^                  gate ^                      ^
                 VDDG               pa_bias                   VDRAIN
                  |                       ^
              pa_pwrdn <--------------- pa_seq <-- clk, en, rst_n --> ready
                  ^
                 VDD

Ports
-----

=======  =========  ==============================================================
Port     Direction  Description
=======  =========  ==============================================================
VDD      supply     Driver, bias and sequencer supply
VDRAIN   supply     Drain rail
VSS      supply     Ground
rf_in    input      2.44 GHz drive, CMOS levels. It must toggle from en's rise until
                    eight clk cycles after en falls, or rest low
rf_out   output     To the 50 ohm antenna port
clk      input      Sequencer clock, carrier/8 (305 MHz). It must run for eight
                    cycles after en falls
rst_n    input      Asynchronous reset, low active. It sets every control to its
                    sleep level, and held low from power-up it needs no clock
en       input      Transmit request, asynchronous
ready    output     High once the wake sequence has finished
=======  =========  ==============================================================

Operating conditions
--------------------

======================  ===============  ===============  ===============
Condition               Min              Typ              Max
======================  ===============  ===============  ===============
VDD                     1.08 V           1.2 V            1.32 V
VDRAIN                  0.31 V           0.33 V           0.35 V
Temperature             -40 C            27 C             85 C
Carrier                                  2.44 GHz
rf_in source                             50 ohm, 50 ps
                                         edges, 0 to VDD
Load                                     50 ohm
======================  ===============  ===============  ===============

Electrical characteristics
--------------------------

The table below is written by ``make datasheet`` from the sign-off run of this release,
``signoff run signoff/silepa.toml`` (``build/signoff/silepa/spec/values.csv``). In that
run pa_core is its extracted layout, that is Magic's capacitance extraction with
identical fingers merged as one finger with m, junction areas from the drawn fingers,
the drain and source wiring at its ports and the gate's wiring inside it, each at the
corner's metal values and temperature. The other blocks are schematics with estimated
wire loads. Min and max span the corners that
the row was run at, and typ is the tt corner. Every input is driven through 50 ohms
with real edges and every supply through 0.2 nH.

==========  =======  =======  ========  ========  ==================
Corner      Process  VDD      VDRAIN    Temp      Passives
==========  =======  =======  ========  ========  ==================
tt          tt       1.2 V    0.33 V    27 C      typical
ss_hot      ss       1.08 V   0.31 V    85 C      slow (wcs)
ss_cold     ss       1.08 V   0.31 V    -40 C     slow (wcs)
ff_hot      ff       1.32 V   0.35 V    85 C      fast (bcs)
ff_cold     ff       1.32 V   0.35 V    -40 C     fast (bcs)
==========  =======  =======  ========  ========  ==================

.. begin characteristics, written by scripts/datasheet.py

============================================  ==================================  =====  =====  =====  ====  ===============
Parameter                                     Conditions                          Min    Typ    Max    Unit  Bench, corners
============================================  ==================================  =====  =====  =====  ====  ===============
Output power                                  2.44 GHz into 50 ohms               9.20   10.35  10.71  dBm   pa, all five
Drain efficiency                                                                  39.0   46.9   52.2   %     pa, all five
Power-added efficiency                        drain, VDD and RF input power       22.4   24.9   24.9   %     pa, all five
Total supply power                            tt only                                    43.4          mW    pa, tt
Second harmonic                               relative to the carrier             -38.7  -38.7  -28.7  dBc   pa, all five
Peak sg13_lv device voltage                   wake-up, steady state, sleep entry  1.182  1.275  1.389  V     pa, all five
Peak sg13_lv device voltage                   short requests, clock stopping      1.182  1.280  1.390  V     modes, all five
Peak sg13_lv device voltage                   rf_in still, then paused            1.163  1.273  1.392  V     drive, all five
Wake-up time                                  en to output within 1 dB            18.5   19.3   20.8   ns    pa, all five
Gate bias start-up                            en to gate mean within 10 mV        44.2   45.3   48.7   ns    pa, all five
Power-down current                            ff, 1.32 V, 0.35 V, 85 C                          5.71   uA    sleep, ff_hot
Current after sleep entry                     100 ns after the last sleep entry   0.00   0.08   4.65   uA    modes, all five
Model output power error                      model against transistors           0.013  0.015  0.033  dB    model, all five
Sequencer bench, failed checks                                                           0                   rtl
Unknown outputs after reset                                                              0                   rtl
Worst setup slack, slow and fast, 5 % derate                                             1.481         ns    flow
Worst hold slack, slow and fast, 5 % derate                                              0.124         ns    flow
Routing violations                                                                       0                   flow
============================================  ==================================  =====  =====  =====  ====  ===============

.. end characteristics

Over eight fixed-seed mismatch samples at tt in the same run, the output power stays
within 9.54 dBm to 9.78 dBm and the drain efficiency within 43.66 % to 44.57 %. The
drawn core occupies 59,894 um² (301.88 um by 198.40 um); area is reported only.

Model
-----

The Python model (``silepa/model.py``) solves one carrier period of the switch's gate
and drain together by shooting. The gate is driven by the last stage and Cc, seen as a
source with its impedance at DC and the first five harmonics, and loaded by the switch's
gate charge against gate and drain voltage, so the gate follows the drain supply through
the switch's gate-drain charge. The switch is its current table and its drain charge
against gate and drain voltage. The network is pa_load's admittance and transfer to
rf_out at DC and the first five harmonics, with its high-frequency shunt capacitance kept
in the drain node. Every parameter comes from short block runs that the model bench makes
at the corner, on the same netlist (extracted core, other blocks schematic), and the bench
compares the model with whole-amplifier transistor runs at the corner's own drain supply
and at 0.2 V, a supply the model was not fitted on. The figures below are its printed
figures (``spec/model/CORNER/command.log``). In this copy the two model tables and the
supply sweep come from ``signoff sim signoff/silepa.toml model`` at all five corners and
``make sweeps`` on the release 4 model, while the characteristics table above is still
from the release 3 sign-off run.

.. begin model agreement, written by scripts/datasheet.py

=======  =================  ===========  ==========  ===========================  =====================
Corner   Transistors (dBm)  Model (dBm)  Error (dB)  Drain eff., transistors (%)  Drain eff., model (%)
=======  =================  ===========  ==========  ===========================  =====================
tt       10.00              9.99         0.007       46.3                         46.3
ss_hot   8.91               8.90         0.015       34.0                         34.1
ss_cold  9.28               9.24         0.034       39.8                         39.5
ff_hot   10.30              10.29        0.009       50.1                         49.9
ff_cold  10.44              10.42        0.015       52.1                         52.2
=======  =================  ===========  ==========  ===========================  =====================

.. end model agreement

The drain efficiency agrees within 0.3 points at every corner. At 0.2 V of drain the
model gives the transistors' output power within 0.03 dB, and the table gives its AM-PM
(the phase at 0.2 V less the phase at the corner's own supply) and second harmonic
against theirs:

.. begin model at 0.2 V, written by scripts/datasheet.py

=======  =======================  =================  ========================  ==================  ===========  =====================  ===============  ==========
Corner   Pout, transistors (dBm)  Pout, model (dBm)  AM-PM, transistors (deg)  AM-PM, model (deg)  Error (deg)  h2, transistors (dBc)  h2, model (dBc)  Error (dB)
=======  =======================  =================  ========================  ==================  ===========  =====================  ===============  ==========
tt       5.67                     5.67               -4.25                     -3.87               0.38         -40.6                  -40.6            0.00
ss_hot   5.31                     5.29               -2.38                     -2.37               0.02         -29.3                  -29.5            0.14
ss_cold  5.56                     5.53               -2.60                     -2.54               0.06         -30.0                  -30.1            0.14
ff_hot   5.47                     5.47               -4.38                     -4.26               0.13         -32.5                  -32.4            0.02
ff_cold  5.58                     5.57               -5.15                     -4.95               0.19         -32.6                  -32.6            0.03
=======  =======================  =================  ========================  ==================  ===========  =====================  ===============  ==========

.. end model at 0.2 V

``make sweeps`` runs the model over the drain supply at every corner, with
whole-amplifier runs at 0.15 V, 0.2 V, 0.25 V, 0.35 V and the corner's own supply beside
it (``build/sweeps/model_CORNER.csv`` and ``transistor_CORNER.csv``, extracted core). The
table and the curves below are the tt corner. The phase is that of the output fundamental
against the 0.33 V run. The table gives VDRAIN in volts, output power (Pout) in dBm,
drain efficiency (DE) in percent, phase in degrees and the harmonics at rf_out in dBc
relative to the fundamental.

.. begin supply sweep, written by scripts/datasheet.py

======  ==========  ================  ========  ==============  ===========  =================  ========  ========  ========  ========
VDRAIN  Pout model  Pout transistors  DE model  DE transistors  Phase model  Phase transistors  h2 model  h3 model  h4 model  h5 model
======  ==========  ================  ========  ==============  ===========  =================  ========  ========  ========  ========
0.05    -5.54                         65.6                      -30.4                           -40.0     -43.1     -43.1     -49.7
0.10    -0.25                         50.3                      -13.6                           -41.0     -37.9     -46.1     -57.5
0.15    3.19        3.19              47.9      47.9            -7.2         -7.7               -40.8     -36.1     -47.6     -65.0
0.20    5.67        5.67              47.1      47.1            -3.9         -4.3               -40.6     -35.2     -48.5     -73.8
0.25    7.60        7.60              46.7      46.7            -1.9         -2.1               -40.4     -34.7     -49.1     -74.2
0.31    9.46                          46.4                      -0.4                            -40.3     -34.3     -49.8     -68.9
0.33    9.99        10.00             46.3      46.3            0.0          0.0                -40.3     -34.2     -50.0     -67.8
0.35    10.50       10.51             46.2      46.2            0.3          0.4                -40.2     -34.1     -50.1     -66.9
0.40    11.64                         46.0                      0.9                             -40.2     -33.9     -50.6     -65.3
======  ==========  ================  ========  ==============  ===========  =================  ========  ========  ========  ========

.. end supply sweep

Output power and drain efficiency against the drain supply (model as lines, transistors
as points, same sweep):

.. image:: datasheet_supply.png

AM-AM (output amplitude into 50 ohms) and AM-PM against the drain supply (same sweep):

.. image:: datasheet_am.png

Over the 23 transistor points of the five corners the model agrees within 0.034 dB in
output power and 0.51 degrees in AM-PM. Below 0.15 V no transistor run checks the model.

Harmonics
---------

The pa bench prints each harmonic's power at rf_out over the same final window as the
output power, into the 50 ohm load (sign-off run above, ``build/signoff/silepa/spec/pa/CORNER/post.log``).
The last two columns give the attenuation that a filter between rf_out and the antenna
needs at the worst corner. ETSI EN 300 328 limits transmitter spurious emissions between
1 GHz and 12.75 GHz to -30 dBm. FCC part 15 (47 CFR 15.205 and 15.209) allows 500 uV/m at
3 m in its restricted bands, -41.2 dBm EIRP, and h4 at 9.76 GHz falls outside them. Both
columns take a 0 dBi antenna.

.. begin harmonics, written by scripts/datasheet.py
.. end harmonics

Load mismatch
-------------

An antenna that is detuned presents a load away from 50 ohms. ``make loadpull`` runs the
amplifier awake at steady state (controls at their awake levels, 60 ns, figures over the
last 20 carrier periods and device peaks over the last 20 ns) into a resistor behind one
series reactance at VSWR 2:1 and eight phases of the reflection coefficient, at tt,
ss_hot and ff_cold. Output power is the fundamental delivered to the load's resistance.

.. begin load-pull, written by scripts/datasheet.py
.. end load-pull

At each corner's worst phase the same bench then runs at VSWR 1.5, 2.5, 3 and 4. The
table gives the VSWR up to which the peak device voltage stays within 1.5 V, by linear
interpolation, taking the worst phase at 2:1 as the worst at every VSWR.

.. begin load-pull limit, written by scripts/datasheet.py
.. end load-pull limit

Power-up
--------

Hold rst_n low while VDD and VDRAIN come up. The sequencer then holds every control at
its sleep level with clk still, so the clamp holds the switch gate, the header and the
dividers are off, and the amplifier draws its sleep current, 5.74 uA at the fast corner
and 85 C (power-up bench of the sign-off run, current at the end of the ramps). Release
rst_n once both supplies are within their ranges. The power-up bench ramps both
supplies from 0 over 100 ns, releases rst_n at 260 ns, starts clk 10 ns later and raises
en 5 ns after that for one whole burst, at every corner, and the peak device voltage
over all of it is 1.40 V at most. A state upset while the sequencer runs (a runt clk edge, a supply droop)
is walked down to the sleep levels within three clk edges, and the next request wakes
normally.

Wake and sleep sequence
-----------------------

The sequencer samples en through two flip-flops, then steps through the wake sequence
on clk. Cycles below are counted from the clk edge on which the synchronised request is
seen, and one cycle of the 305 MHz clock is 3.28 ns.

=============  ===========  ============================================================
Step           Clock cycle  Action
=============  ===========  ============================================================
Power          0            drv_on rises, the driver wakes with its output low and the
                            clamp still holds the switch gate
Drive          2            rf_on rises and the clamp lets go on the same edge
Bias           3            bias_on and fast rise, moving the gate's mean to the
                            divider's level
Settle         10           fast falls
Ready          16           ready rises
Sleep          0, 1, 2      counted from the edge on which en is seen low: rf_on and
                            ready fall, then the clamp rises as bias_on and fast fall,
                            then drv_on falls
=============  ===========  ============================================================

A request that ends during the wake sequence goes down the sleep steps from the step
reached. If the sequencer's state or one of its controls is upset, for example by a
runt clk edge, it takes the same sleep steps from the controls that are up, reaches the
sleep levels within three clk edges, and wakes normally at the next request. The output
is within 1 dB of its final level 18.5 ns to 20.8 ns after en rises (the wake-up row
above), well before ready, because the drive starts on cycle 2.

Curves
------

``make datasheet`` draws the first two curves from the same sign-off run, and writes the
tables between markers in this file.

Drain and switch gate voltages at tt over the last three carrier periods before en falls
(pa bench at tt of the sign-off run, extracted core):

.. image:: datasheet_waveforms.png

Wake-up at tt, the output's fundamental amplitude and the switch gate's mean over a
sliding one-period window, from en's rise (same run):

.. image:: datasheet_wake_up.png

The layout of the drawn core, pa_core (``make layout-png``):

.. image:: pa_core_layout.png

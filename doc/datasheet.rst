silepa datasheet
================

silepa is a Class-E transmit power amplifier for a duty-cycled 2.44 GHz
constant-envelope radio on IHP SG13G2. It delivers 8 dBm or more into 50 ohms from a
0.33 V drain rail with a drain efficiency of 35 % or more, wakes in about 20 ns, and
draws under 7 uA asleep at the fast corner and 85 C. A tapered CMOS chain on the gated
rail VDDG drives one 2.5 mm thin-oxide switch through a 40 pF coupling capacitor, and a
parallel-circuit Class-E network shapes the drain voltage so that the switch turns on
near zero volts, then matches the drain to 50 ohms. A sequencer on the carrier divided
by eight wakes and sleeps the blocks in a fixed order. A low-power mode runs a second,
small core on the same drain node from a lowered rail for 0 dBm (Low-power mode, below).

.. code-block:: text

    rf_in --> pa_driver ---drive---> pa_core -----drain-----> pa_load ------> rf_out
                  ^                  gate ^                      ^
                 VDDG               pa_bias                   VDRAIN
                  |                       ^
              pa_pwrdn <--------------- pa_seq <-- clk, en, lp, rst_n --> ready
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
                    cycles after en falls, then stop while the amplifier is asleep
rst_n    input      Asynchronous reset, low active. It sets every control to its
                    sleep level, and held low from power-up it needs no clock
en       input      Transmit request, asynchronous
lp       input      Low-power mode select, asynchronous. It must be at its new level
                    at least one clk cycle before en rises and held until ready
                    rises. A change at any other time takes effect at the next
                    request
ready    output     High once the wake sequence has finished
=======  =========  ==============================================================

Operating conditions
--------------------

======================  ===============  ===============  ===============
Condition               Min              Typ              Max
======================  ===============  ===============  ===============
VDD                     1.08 V           1.2 V            1.32 V
VDRAIN                  0.31 V           0.33 V           0.35 V
VDRAIN, low-power mode                   trimmed (below)
Temperature             -40 C            27 C             85 C
Carrier                                  2.44 GHz
rf_in source                             50 ohm, 50 ps
                                         edges, 0 to VDD
rf_in duty              45 %             50 %             55 %
rf_in edges                              50 ps            100 ps
Load                                     50 ohm
======================  ===============  ===============  ===============

The rf_in duty and edge range is the one that the steady-state duty rows check. With the
present driver the binding rows hold at the slow, hot corner only from about 49 % to 52 %
duty (design review), so the range is a target that the open items list as not met.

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

============================================  ====================================  =====  =====  =====  ====  =================
Parameter                                     Conditions                            Min    Typ    Max    Unit  Bench, corners
============================================  ====================================  =====  =====  =====  ====  =================
Output power                                  2.44 GHz into 50 ohms                 8.56   9.69   10.34  dBm   pa, all five
Drain efficiency                                                                    35.3   44.2   51.0   %     pa, all five
Power-added efficiency                        drain, VDD and RF input power         16.5   17.9   17.9   %     pa, all five
Total supply power                            tt only                                      51.6          mW    pa, tt
Second harmonic                               relative to the carrier               -38.8  -38.8  -29.1  dBc   pa, all five
Peak sg13_lv device voltage                   wake-up, steady state, sleep entry    1.197  1.274  1.392  V     pa, all five
Peak sg13_lv device voltage                   short requests, clock stopping        1.193  1.274  1.400  V     modes, all five
Peak sg13_lv device voltage                   rf_in still, then paused              1.204  1.281  1.389  V     drive, all five
Peak sg13_lv device voltage                   supply ramp, reset, one burst         1.202  1.281  1.398  V     powerup, all five
Wake-up time                                  en to output within 1 dB              18.8   19.8   22.0   ns    pa, all five
Gate bias start-up                            en to gate mean within 10 mV          46.7   46.7   52.0   ns    pa, all five
Power-down current                            ff, 1.32 V, 0.35 V, 85 C, clk still                 6.88   uA    sleep, ff_hot
Current after sleep entry                     100 ns after the last sleep entry     0.00   0.10   5.75   uA    modes, all five
Current in reset at power-up                  after the supply ramps, rst_n low     0.01   0.13   6.94   uA    powerup, all five
Low-power output error                        trimmed rail, from 0 dBm              0.010  0.014  0.045  dB    lp, all five
Low-power PAE                                 trimmed rail                          8.8    10.0   10.4   %     lp, all five
Low-power total supply power                  trimmed rail, tt only                        9.7           mW    lp, tt
Low-power peak sg13_lv device voltage         trimmed rail, one burst               1.164  1.269  1.401  V     lp, all five
Low-power wake-up time                        en to output within 1 dB              19.0   22.1   24.1   ns    lp, all five
Model output power error                      model against transistors             0.007  0.007  0.052  dB    model, all five
Model AM-PM error                             0.2 V drain against the corner's own  0.12   0.12   0.65   deg   model, all five
Model second harmonic error                   0.2 V drain                           0.514  0.648  0.694  dB    model, all five
Sequencer bench, failed checks                                                             0                   rtl
Unknown outputs after reset                                                                0                   rtl
Worst setup slack, slow and fast, 5 % derate                                               0.716         ns    flow
Worst hold slack, slow and fast, 5 % derate                                                0.113         ns    flow
Routing violations                                                                         0                   flow
============================================  ====================================  =====  =====  =====  ====  =================

.. end characteristics

PAE is under 15 % where VDD is high and VDRAIN low at 85 C. With VDD at 1.32 V and VDRAIN
at 0.31 V the same run gives 14.28 % at ss, 85 C and 14.58 % at ff, 85 C, against the
specification's 15 %, while output power (9.13 dBm or more), drain efficiency, peak
device voltage, wake-up and bias start-up hold there. At ss, 85 C and 0.31 V, PAE is
under 15 % from about 1.12 V of VDD up, and at ff, 85 C above about 1.28 V. At 1.32 V and
0.31 V, tt gives 15.6 %, ss, -40 C 15.3 % and ff, -40 C 15.2 % (``signoff sim`` of the pa
bench at those supplies, extracted core).

Over eight fixed-seed mismatch samples at tt in the same run, the output power stays
within 9.62 dBm to 9.80 dBm and the drain efficiency within 43.93 % to 44.56 %. The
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
figures in the sign-off run above (``spec/model/CORNER/command.log``).

.. begin model agreement, written by scripts/datasheet.py

=======  =================  ===========  ==========  ===========================  =====================
Corner   Transistors (dBm)  Model (dBm)  Error (dB)  Drain eff., transistors (%)  Drain eff., model (%)
=======  =================  ===========  ==========  ===========================  =====================
tt       9.69               9.70         0.007       44.2                         43.2
ss_hot   8.59               8.60         0.014       35.4                         34.6
ss_cold  8.97               8.97         0.007       37.2                         36.3
ff_hot   10.18              10.23        0.052       49.2                         48.4
ff_cold  10.34              10.37        0.035       51.0                         50.0
=======  =================  ===========  ==========  ===========================  =====================

.. end model agreement

The drain efficiency agrees within 1.0 point at every corner. At 0.2 V of drain the
model gives the transistors' output power within 0.07 dB, and the table gives its AM-PM
(the phase at 0.2 V less the phase at the corner's own supply) and second harmonic
against theirs:

.. begin model at 0.2 V, written by scripts/datasheet.py

=======  =======================  =================  ========================  ==================  ===========  =====================  ===============  ==========
Corner   Pout, transistors (dBm)  Pout, model (dBm)  AM-PM, transistors (deg)  AM-PM, model (deg)  Error (deg)  h2, transistors (dBc)  h2, model (dBc)  Error (dB)
=======  =======================  =================  ========================  ==================  ===========  =====================  ===============  ==========
tt       5.38                     5.42               -4.58                     -4.46               0.12         -39.3                  -38.6            0.65
ss_hot   4.84                     4.87               -3.26                     -2.83               0.43         -29.9                  -29.4            0.51
ss_cold  5.14                     5.16               -3.46                     -2.81               0.65         -29.9                  -29.4            0.53
ff_hot   5.35                     5.42               -4.76                     -4.61               0.15         -31.8                  -31.1            0.69
ff_cold  5.52                     5.57               -5.22                     -5.00               0.22         -31.7                  -31.0            0.69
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
0.05    -5.85                         61.1                      -32.8                           -39.5     -28.3     -41.2     -53.9
0.10    -0.51                         47.6                      -14.8                           -39.7     -29.3     -46.1     -53.3
0.15    2.94        2.90              45.7      45.4            -8.1         -8.0               -39.4     -29.5     -48.9     -52.9
0.20    5.42        5.38              45.1      44.8            -4.5         -4.5               -39.2     -29.4     -50.6     -52.6
0.25    7.34        7.31              44.7      44.5            -2.3         -2.2               -39.0     -29.3     -51.9     -52.4
0.31    9.18                          44.5                      -0.5                            -38.9     -29.1     -53.0     -52.1
0.33    9.72        9.69              44.4      44.2            0.0          0.0                -38.8     -29.0     -53.3     -52.0
0.35    10.22       10.19             44.3      44.1            0.4          0.4                -38.8     -29.0     -53.7     -51.9
0.40    11.34                         44.1                      1.3                             -38.7     -28.8     -54.4     -51.8
======  ==========  ================  ========  ==============  ===========  =================  ========  ========  ========  ========

.. end supply sweep

Output power and drain efficiency against the drain supply (model as lines, transistors
as points, same sweep):

.. image:: datasheet_supply.png

AM-AM (output amplitude into 50 ohms) and AM-PM against the drain supply (same sweep):

.. image:: datasheet_am.png

Over the 23 transistor points of the five corners the model agrees within 0.045 dB in
output power and 0.56 degrees in AM-PM. This sweep and its table were made before the
low-power core joined the drain node, and ``make sweeps`` has not been rerun since. Below 0.15 V no transistor run checks the model.

Harmonics
---------

The pa bench prints each harmonic's power at rf_out over the same final window as the
output power, into the 50 ohm load (sign-off run above, ``build/signoff/silepa/spec/pa/CORNER/post.log``).
The last two columns give the attenuation that a filter between rf_out and the antenna
needs at the worst corner. ETSI EN 300 328 limits transmitter spurious emissions between
1 GHz and 12.75 GHz to -30 dBm. FCC part 15 (47 CFR 15.205 and 15.209) allows 500 uV/m at
3 m in its restricted bands, -41.2 dBm EIRP, and h4 at 9.76 GHz falls outside them. Both
columns take a 0 dBi antenna. The pa bench's 4 ps step reads h2 at ss, 85 C about 0.7 dB
higher than a 1 ps step does (design notes, Model), so these levels err on the high side.

.. begin harmonics, written by scripts/datasheet.py

========  =====  ========  ============  =============  ============  =============  ===========  =======================  =========================
Harmonic  GHz    tt (dBm)  ss_hot (dBm)  ss_cold (dBm)  ff_hot (dBm)  ff_cold (dBm)  Worst (dBm)  Filter for -30 dBm (dB)  Filter for -41.2 dBm (dB)
========  =====  ========  ============  =============  ============  =============  ===========  =======================  =========================
h2        4.88   -29.2     -20.7         -20.2          -21.5         -21.2          -20.2        9.8                      21.0
h3        7.32   -19.5     -24.4         -23.3          -18.3         -17.5          -17.5        12.5                     23.7
h4        9.76   -44.0     -44.4         -43.2          -39.6         -40.0          -39.6        0.0                      not restricted
h5        12.20  -42.3     -54.1         -51.7          -43.3         -41.5          -41.5        0.0                      0.0
========  =====  ========  ============  =============  ============  =============  ===========  =======================  =========================

.. end harmonics

Load mismatch
-------------

An antenna that is detuned presents a load away from 50 ohms. ``make loadpull`` runs the
amplifier awake at steady state (controls at their awake levels, 60 ns, figures over the
last 20 carrier periods and device peaks over the last 20 ns) into a resistor behind one
series reactance at VSWR 2:1 and eight phases of the reflection coefficient, at tt,
ss_hot and ff_cold. Output power is the fundamental delivered to the load's resistance.
A point whose output did not settle within 0.02 dB over the window, or which ngspice
could not finish, is listed as such (design notes, Load mismatch). The tables below were
made before the low-power core joined the drain node, and ``make loadpull`` has not been
rerun since.

.. begin load-pull, written by scripts/datasheet.py

=======  ===========  =======  =======  =================  ==============  =======================
Corner   Phase (deg)  R (ohm)  X (ohm)  Pout into R (dBm)  Drain eff. (%)  Peak device voltage (V)
=======  ===========  =======  =======  =================  ==============  =======================
tt       0            100.0    0.0      8.86               34.9            1.248
tt       45           69.5     36.9     not settled
tt       90           40.0     30.0     8.72               49.5            1.265
tt       135          28.1     14.9     9.27               50.4            1.284
tt       180          25.0     0.0      9.85               44.1            1.365
tt       225          28.1     -14.9    9.99               37.5            1.349
tt       270          40.0     -30.0    9.67               33.3            1.267
tt       315          69.5     -36.9    9.21               32.2            1.255
ss_hot   0            100.0    0.0      7.94               26.4            1.129
ss_hot   45           69.5     36.9     8.26               33.0            1.129
ss_hot   90           40.0     30.0     no convergence
ss_hot   135          28.1     14.9     8.36               45.0            1.129
ss_hot   180          25.0     0.0      8.10               36.8            1.130
ss_hot   225          28.1     -14.9    7.80               28.6            1.130
ss_hot   270          40.0     -30.0    7.66               24.3            1.129
ss_hot   315          69.5     -36.9    7.71               23.7            1.129
ff_cold  0            100.0    0.0      9.15               42.5            1.363
ff_cold  45           69.5     36.9     8.75               48.2            1.365
ff_cold  90           40.0     30.0     9.03               53.0            1.374
ff_cold  135          28.1     14.9     9.96               52.5            1.480
ff_cold  180          25.0     0.0      10.84              49.0            1.565
ff_cold  225          28.1     -14.9    11.20              44.8            1.464
ff_cold  270          40.0     -30.0    10.69              41.1            1.376
ff_cold  315          69.5     -36.9    9.88               40.0            1.367
=======  ===========  =======  =======  =================  ==============  =======================

.. end load-pull

At each corner's worst phase the same bench then runs at VSWR 1.5, 2.5, 3 and 4. The
table gives the VSWR up to which the peak device voltage stays within 1.5 V, by linear
interpolation, taking the worst phase at 2:1 as the worst at every VSWR.

.. begin load-pull limit, written by scripts/datasheet.py

=======  =================  ==============================================================  ======================
Corner   Worst phase (deg)  Peak device voltage (V) at VSWR                                 1.5 V holds up to VSWR
=======  =================  ==============================================================  ======================
tt       180                1.281 at 1.5, 1.365 at 2, 1.436 at 2.5, 1.484 at 3, 1.546 at 4  3.26
ss_hot   180                1.130 at 1.5, 1.130 at 2, 1.138 at 2.5, 1.164 at 3, 1.202 at 4  4 or more
ff_cold  180                1.432 at 1.5, 1.565 at 2, 1.640 at 2.5, 1.692 at 3, 1.759 at 4  1.76
=======  =================  ==============================================================  ======================

.. end load-pull limit

Low-power mode
--------------

With lp high the request wakes a second, small core (a 480 um switch, 3/16 of the main
one) on the same drain node, and the main core stays clamped off. The drain rail is then
lowered and trimmed for 0 dBm at each part, as the radio calibrates its transmit power:
the lp bench searches the rail at each corner and its last run is a whole burst there.
The calibration table below gives that rail and the figures at it (the lp bench of
``signoff run signoff/silepa.toml`` in the clean-clone CI run, the small core a schematic and
the main core extracted; written by ``make datasheet``).

.. begin calibration, written by scripts/datasheet.py

=======  ================  =======  ===============================  =================
Corner   Trimmed rail (V)  PAE (%)  Peak sg13_lv device voltage (V)  Wake-up time (ns)
=======  ================  =======  ===============================  =================
tt       0.170             10.0     1.269                            22.1
ss_hot   0.216             10.1     1.164                            24.1
ss_cold  0.202             10.4     1.174                            23.9
ff_hot   0.158             8.8      1.395                            19.2
ff_cold  0.146             9.1      1.401                            19.0
=======  ================  =======  ===============================  =================

.. end calibration

VDRAIN must be within 1 % of its trimmed value when en rises, and lp at its level at
least one clk cycle before en rises, as the ports table states. The trim holds at the
temperature and VDD at which it was made, so the radio repeats it when either moves: at
ss the rail for 0 dBm is 0.216 V at 85 C and 0.202 V at -40 C. At the trimmed rail the
small core draws 18 mA (ff, -40 C) to 24 mA (ss, 85 C) from VDRAIN, 20 mA at tt, and 4 mA
to 6 mA from VDD.

At one fixed rail of 0.24 V the output spreads over 3.4 dB across the corners, which is
why the rail is trimmed (``make power-control``, steady state at 50 % duty):

.. begin fixed low-power rail, written by scripts/datasheet.py

=======  ==============  ============  ====================  =======  ================  ===================  ================
Corner   Drain rail (V)  Output (dBm)  Drain efficiency (%)  PAE (%)  Total power (mW)  VDRAIN current (mA)  VDD current (mA)
=======  ==============  ============  ====================  =======  ================  ===================  ================
tt       0.240           2.73          28.2                  14.3     12.9              27.67                5.23
ss_hot   0.240           0.71          19.0                  10.8     10.7              25.81                4.21
ss_cold  0.240           1.15          20.6                  11.7     11.0              26.41                4.30
ff_hot   0.240           3.49          34.1                  15.1     14.6              27.23                6.13
ff_cold  0.240           4.14          37.3                  17.1     15.0              29.01                6.12
=======  ==============  ============  ====================  =======  ================  ===================  ================

.. end fixed low-power rail

Both modes against the drain rail at tt (``make power-control``, steady state at 50 %
duty, VSWR 1). At 0 dBm the full mode needs about 0.11 V and 32 mW, the low-power mode
0.17 V and under 10 mW:

.. begin power control, written by scripts/datasheet.py

=========  ==============  ============  ====================  =======  ================  ===================  ================
Mode       Drain rail (V)  Output (dBm)  Drain efficiency (%)  PAE (%)  Total power (mW)  VDRAIN current (mA)  VDD current (mA)
=========  ==============  ============  ====================  =======  ================  ===================  ================
full       0.100           -0.56         47.4                  2.5      32.3              18.54                25.38
full       0.150           2.90          45.5                  5.4      34.8              28.57                25.43
full       0.200           5.39          44.9                  8.8      38.3              38.50                25.47
full       0.250           7.32          44.6                  12.4     42.7              48.32                25.50
full       0.300           8.88          44.4                  15.9     48.0              58.06                25.51
full       0.330           9.70          44.3                  17.9     51.7              63.89                25.52
low-power  0.150           -1.01         29.2                  8.5      9.0               18.04                5.24
low-power  0.200           1.30          28.7                  12.1     11.0              23.52                5.23
low-power  0.250           3.04          28.1                  14.8     13.4              28.68                5.23
low-power  0.300           4.41          27.5                  16.8     16.3              33.50                5.22
=========  ==============  ============  ====================  =======  ================  ===================  ================

.. end power control

.. image:: datasheet_power_control.png

The wrong-rail cases of the modes bench deliver 6.7 dBm to 7.4 dBm with the main core on
a 0.25 V rail, under the specification's 8 dBm, and 2.3 dBm to 7.2 dBm with the small
core on the full rail, with every device under 1.5 V (modes bench of the same run).

Power-up
--------

Hold rst_n low while VDD and VDRAIN come up. The sequencer then holds every control at
its sleep level with clk still, so the clamp holds the switch gate, the header and the
dividers are off, and the amplifier draws its sleep current, 6.94 uA at the fast corner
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
is within 1 dB of its final level 18.8 ns to 22.0 ns after en rises (the wake-up row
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

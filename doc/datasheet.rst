silepa datasheet
================

silepa is a Class-E transmit power amplifier for a duty-cycled 2.44 GHz
constant-envelope radio on IHP SG13G2. It delivers 8 dBm or more into 50 ohms from a
0.33 V drain rail with a drain efficiency of 39 % or more, wakes in about 20 ns, and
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
run pa_core is its extracted layout, that is Magic's capacitance extraction with the
fingers merged and the drain, source and gate wiring resistances at its ports, and the
other blocks are schematics with estimated wire loads. Min and max span the corners that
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
within 10.32 dBm to 10.38 dBm and the drain efficiency within 46.79 % to 47.07 %. The
drawn core occupies 58,085 um² (292.76 um by 198.40 um); area is reported only.

Model
-----

The Python model (``silepa/model.py``) solves one carrier period of the switch and the
load network by shooting. The switch is its current table against gate and drain
voltage, with the drain's own charge and the charge that the moving gate pushes into the
drain. The network is pa_load's admittance and transfer to rf_out at DC and the first
five harmonics, with its high-frequency shunt capacitance kept in the drain node. Every
parameter comes from short runs that the model bench makes at the corner, on the same
netlist (extracted core, other blocks schematic), and the bench compares the model with
one transistor run of the whole amplifier at the corner's drain supply. The figures
below come from that bench in the sign-off run above (``model``, printed in
``build/signoff/silepa/spec/model/CORNER/command.log``):

.. begin model agreement, written by scripts/datasheet.py

=======  =================  ===========  ==========  ===========================  =====================
Corner   Transistors (dBm)  Model (dBm)  Error (dB)  Drain eff., transistors (%)  Drain eff., model (%)
=======  =================  ===========  ==========  ===========================  =====================
tt       10.35              10.37        0.015       46.9                         47.0
ss_hot   9.19               9.23         0.033       39.0                         39.2
ss_cold  9.42               9.45         0.031       40.2                         40.4
ff_hot   10.56              10.58        0.014       50.7                         50.8
ff_cold  10.71              10.72        0.013       52.2                         52.3
=======  =================  ===========  ==========  ===========================  =====================

.. end model agreement

The worst error is the model_agreement row above. The model reads a little high at
every corner, and the drain efficiency agrees within 0.2 points.

``make sweeps`` runs the model over the drain supply at tt, with whole-amplifier runs at
0.15 V, 0.25 V, 0.33 V and 0.35 V beside it (``build/sweeps/model_tt.csv`` and
``transistor_tt.csv``, extracted core). The phase is that of the output fundamental
against the 0.33 V run. The table gives VDRAIN in volts, output power (Pout) in dBm,
drain efficiency (DE) in percent, phase in degrees and the harmonics at rf_out in dBc
relative to the fundamental.

.. begin supply sweep, written by scripts/datasheet.py

======  ==========  ================  ========  ==============  ===========  =================  ========  ========  ========  ========
VDRAIN  Pout model  Pout transistors  DE model  DE transistors  Phase model  Phase transistors  h2 model  h3 model  h4 model  h5 model
======  ==========  ================  ========  ==============  ===========  =================  ========  ========  ========  ========
0.05    -6.05                         51.7                      -25.0                           -40.1     -33.2     -43.7     -58.1
0.10    -0.15                         47.4                      -11.9                           -39.6     -32.3     -47.2     -67.7
0.15    3.42        3.45              47.0      47.6            -6.9         -6.2               -39.2     -31.9     -48.7     -64.3
0.20    5.96                          47.0                      -4.1                            -39.0     -31.7     -49.4     -62.2
0.25    7.93        7.92              47.0      47.1            -2.2         -1.9               -38.9     -31.5     -49.8     -61.0
0.31    9.82                          47.0                      -0.5                            -38.8     -31.3     -50.0     -60.1
0.33    10.37       10.35             47.0      46.9            0.0          0.0                -38.7     -31.3     -50.0     -59.9
0.35    10.88       10.86             47.0      46.9            0.4          0.4                -38.7     -31.2     -50.1     -59.7
0.40    12.05                         47.0                      1.4                             -38.6     -31.1     -50.1     -59.3
======  ==========  ================  ========  ==============  ===========  =================  ========  ========  ========  ========

.. end supply sweep

Output power and drain efficiency against the drain supply (model as lines, transistors
as points, same sweep):

.. image:: datasheet_supply.png

AM-AM (output amplitude into 50 ohms) and AM-PM against the drain supply (same sweep):

.. image:: datasheet_am.png

The model keeps the gate waveform of the 0.33 V run at every point of the sweep. The
gate is driven from VDD, so the drain supply reaches it only through the switch's
gate-drain charge, and the transistor points in the table show how well that holds.
Below 0.15 V no transistor run checks the model.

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

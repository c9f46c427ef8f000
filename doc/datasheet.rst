silepa datasheet
================

silepa is a Class-E transmit power amplifier for a duty-cycled 2.44 GHz
constant-envelope radio on IHP SG13G2. It delivers 8 dBm or more into 50 ohms from a
0.33 V drain rail with a drain efficiency of 39 % or more, wakes in about 20 ns, and
draws about 5.5 uA asleep at the fast corner and 85 C. A tapered CMOS chain on the gated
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
                    sleep level, and must be held low across one clk edge or from
                    power-up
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

.. end characteristics

Over eight fixed-seed mismatch samples at tt in the same run, the output power stays
within 10.32 dBm to 10.38 dBm and the drain efficiency within 46.79 % to 47.07 %. The
drawn core occupies 58,085 um² (292.76 um by 198.40 um); area is reported only.

Wake and sleep sequence
-----------------------

The sequencer samples en through two flip-flops, then steps through the wake sequence
on clk. Times below are at the 3.28 ns clock, counted from the clk edge on which the
synchronised request is seen.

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
Sleep          +1, +2, +3   after en falls, rf_on falls, then the clamp rises and the
                            bias is cut, then drv_on falls
=============  ===========  ============================================================

A request that ends during the wake sequence goes down the sleep steps from the step
reached. The output is within 1 dB of its final level 18.5 ns to 20.8 ns after en rises
(the wake-up row above), well before ready, because the drive starts on cycle 2.

Curves
------

Drain and switch gate voltages at tt over the last three carrier periods before en falls
(pa bench at tt of the sign-off run, extracted core):

.. image:: datasheet_waveforms.png

Wake-up at tt, the output's fundamental amplitude and the switch gate's mean over a
sliding one-period window, from en's rise (same run):

.. image:: datasheet_wake_up.png

The layout of the drawn core, pa_core (``make layout-png``):

.. image:: pa_core_layout.png

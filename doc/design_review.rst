Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and
the plan, and a second reading of the plan added two more cases. Each line below is a
fault that was shown by a worked case, with what we did about it and what covers it
now. "Later release" names the release whose part (layout, model) the check needs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Output power at ss, 85 C and 0.31 V fell to 6.8 to 7.9 dBm with a 9.25 ohm load,
       a 1.2 mm switch and a low gate high level, and the feed inductor's RF loss was
       left out.
     - serious
     - Load network designed at 6.4 ohm with an L-match to 4.8 ohm, L0 at a loaded Q of
       0.7, Cc at about 7 Cg with a 0.55 divider, a 2.5 mm switch chosen from the device
       bench, and the feed's supply end bypassed with no series resistance.
     - pa bench ``pout_dbm`` at every corner (8.9 dBm at ss_hot on the schematic);
       device figures in the design notes.
   * - 2
     - A driver that idled high kicked the gate through Cc at every start and stop, to
       1.6 V drain to gate at wake-up and 2 to 3.6 V on the drain at sleep entry.
     - serious
     - The chain rests with its output low whenever rf_on is low. The clamp lets go on the
       edge where rf_on rises, and at sleep entry the drive stops one cycle before the
       clamp is applied and the divider cut.
     - pa bench ``vpeak_v`` over wake-up and sleep entry at every corner; modes bench.
   * - 3
     - The wake and bias start-up times, searched over the whole run, read the sleep entry
       and failed at every corner.
     - serious
     - Both are searched from en's 50 % crossing to the start of the final window, and a
       signal that never enters its band fails.
     - ``tests/test_measure.py`` (a synthetic envelope that rises, settles and falls).
   * - 4
     - Sleep needed clk, which the radio may stop with en, leaving the divider and a
       half-on switch drawing milliamps.
     - serious
     - clk must run for eight cycles after en falls; rst_n sets every control to its sleep
       level; a request that ends during wake-up goes to the sleep steps from the step
       reached.
     - modes bench (a one-clock pulse, en falling in the Power, Drive and Settle steps,
       clk stopped eight cycles after en falls) with ``vpeak_v`` and the supply current
       100 ns after sleep entry; ``tests/rtl/pa_seq_tb.sv`` for the same sequences.
   * - 5
     - The sleep current was not measurable: the RTL sequencer draws no current, and a
       200 ns run from an awake state cannot settle micro-amp nodes.
     - serious
     - Switch and header widths chosen together from the device bench. The sleep bench
       starts asleep with rst_n low at the operating point and runs the sequencer as kit
       cells at transistor level.
     - sleep bench ``i_pd_ua`` at ff_hot (5.4 uA on the schematic), with the split by
       supply in the design notes. The routed sequencer is a later release.
   * - 6
     - The gate capacitance, Cc, bias time constants and driver power disagreed, giving
       71 mW in total and 12 % PAE.
     - moderate
     - Restated from the switch width. The device bench gives 1.3 fF/um of gate charge at
       zero drain bias.
     - pa bench ``pae_pct`` and ``p_total_mw`` at every corner.
   * - 7
     - A per-finger extraction of the core would make the pa run take 8 to 15 minutes and
       CI 36 to 72 minutes.
     - moderate
     - The pa run is 170 ns long, and the extracted core must keep it under 5 minutes.
     - Bench CPU times in the README. The extracted core is a later release.
   * - 8
     - An rf_in that stops at the level that turns the switch on while rf_on is high lets
       the feed current grow to about 0.3 A, which the switch then interrupts into 6.8 ohm,
       ringing the drain to about 2 V.
     - serious
     - The driver's polarity makes rf_in resting low keep the switch off, and the ports
       table asks for rf_in to toggle from en's rise until eight clock cycles after en
       falls, or rest low. Holding rf_in low through wake-up first lifted the gate to
       1.7 V to 1.9 V on the next pulse, so the bias dividers now return to the last
       stage's output and the gate's low level no longer depends on the drive toggling
       (design notes, Drive held still through wake-up).
     - modes bench (rf_in stopping low together with en at the sleep entry); drive bench
       and its own peak-voltage row (rf_in low from en's rise until ready, and a 10 ns
       pause while awake), 1.46 V at worst on the schematic.
   * - 9
     - An extracted core without drain, source and gate metal resistance can read 8.1 dBm
       at ss_hot while the drawn array's 0.2 ohm of buses brings the real output to about
       7.9 dBm.
     - moderate
     - The drawn core must be simulated with the interconnect resistance of drain, source
       and gate, and merged fingers get terminal resistances computed from the drawn
       metal and vias.
     - Later release (drawn core); kept as an open item in the pending list.

Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and
the plan, and a second reading of the plan added two more cases. The plan for the drawn
core, the model and the logic flow was read again after release 1, which added findings
10 to 17. A reading of release 3's drawn core, reduction, sequencer and model, with runs
on a clean clone, added findings 18 to 26, and the plan for releases 4 and 5 added 27
to 31. Findings 27 to 29 and 39 concern the low-power mode. Each line below is a fault that was shown by a worked case, with what we did
about it and what covers it now.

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
     - pa bench ``pout_dbm`` at every corner (8.55 dBm at ss_hot with the extracted core);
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
       100 ns after sleep entry; the sequencer's self-checking testbench
       (``tests/rtl/pa_seq_tb.sv``, the rtl bench's ``failures``) for the same sequences
       and seeded random ones.
   * - 5
     - The sleep current was not measurable: the RTL sequencer draws no current, and a
       200 ns run from an awake state cannot settle micro-amp nodes.
     - serious
     - Switch and header widths chosen together from the device bench. The sleep bench
       starts asleep with rst_n low at the operating point and runs the sequencer as kit
       cells at transistor level.
     - sleep bench ``i_pd_ua`` at ff_hot (5.70 uA with the extracted core and the routed
       sequencer), with the split by supply in the design notes.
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
     - Bench CPU and wall times in the README: one pa run at tt with the merged extracted
       core takes about the schematic's CPU time (finding 17).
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
       pause while awake), 1.39 V at worst with the extracted core.
   * - 9
     - An extracted core without drain, source and gate metal resistance can read 8.1 dBm
       at ss_hot while the drawn array's 0.2 ohm of buses brings the real output to about
       7.9 dBm.
     - moderate
     - The layout script computes the drain, source and gate resistance from the metal and
       vias it draws, per corner since finding 21 (0.016, 0.016 and 0.30 ohm at tt). The
       top level puts the drain and source in series with pa_core's ports, and the gate's
       sits inside the core.
     - Every bench on the extracted core; the calculation in the design notes
       (Interconnect resistance).
   * - 10
     - The Magic cap_cmim generator stops at 30 um, so four 82 um Cc units come out at
       5.4 pF and fail LVS, and an 82 um unit drawn by hand breaks MIM.g.
     - serious
     - Cc is 30 generator units of 30 um (27,000 um²), repeated as 30 instances in the
       schematic. The gate swing was rechecked with the extracted plates.
     - DRC and LVS of pa_core in ``signoff/pa_core.toml``, and its core gate-swing row
       at tt, ss_hot and ff_cold.
   * - 11
     - The benches saved a fixed list of nets, so a net added by extraction or by the
       core's port resistances would make the peak-voltage measurement fail at every
       corner.
     - serious
     - ``make`` writes the save list from the netlists that the configuration simulates
       (``python3 -m silepa.saves``), and the measurement still fails on a missing
       terminal.
     - The pa, modes and drive benches on the extracted core; ``tests/test_saves.py``
       (an extracted view with an inner net, a missing cell file, a bad configuration);
       ``tests/test_measure.py`` for a missing terminal.
   * - 12
     - Cutting Csh by the whole extracted drain capacitance removes the switch's junction
       twice and leaves the drain about 21 % under its design capacitance.
     - serious
     - Csh's MIM was cut by the difference of drain charge between the schematic and the
       extracted core over a 0 to 1.2 V ramp (0.70 pF at tt), and pa_load's 0.2 pF drain
       wire load was removed.
     - The drain charge table and the turn-on table in the design notes; the pa bench's
       drain efficiency at every corner.
   * - 13
     - A core bench without the divider reads the gate's first drive level, not the
       layout, because the gate has no DC path inside the core.
     - serious
     - The core bench holds pa_bias's main divider legs, starts with the drive at rest and
       runs 60 ns, over five divider time constants.
     - The core_gate_swing row of ``signoff/pa_core.toml`` (a Cc of 10 units misses it).
   * - 14
     - A model bench that lists only pa_core and pa_load cannot build the whole amplifier.
     - serious
     - The model bench lists all six leaf cells, includes the top level with the controls
       at their awake levels through 50 ohms, and takes the gate waveform from its own
       whole-amplifier run.
     - model_agreement at every corner (0.033 dB at worst, ss_hot).
   * - 15
     - 71 MIM devices broke MIM.g, and the schematic held 702,000 um² of MIM, four times the
       kit's recommended total for a chip (MIM.gR).
     - moderate
     - Every MIM is within 5625 um² as repeated instances. The control blocks' decoupling
       was cut from 573 pF to 312 pF, and a halved VDRAIN bank was tried and not kept
       (design notes, MIM area and decoupling). The total is now 533,862 um², 3.05 times
       MIM.gR.
     - ``tests/test_mim.py`` on every schematic, ``make mim``, the drawn core's DRC, and
       the pa, modes, drive and sleep benches after the change.
   * - 16
     - A routed sequencer made inside the flow bench is missing or stale when the sleep
       bench runs.
     - serious
     - The flow runs in the build (``make flow``, which CI calls before the tests) and
       writes the routed netlist; the flow bench re-times that result.
     - the sleep bench's ``i_pd_ua`` on the routed netlist (6.88 uA) and the flow rows
       (setup slack 0.716 ns, hold slack 0.113 ns, no routing violation).
   * - 17
     - A per-finger extracted core takes 8.5 minutes of CPU for one pa run and moves the
       figures through the model's treatment of ng alone.
     - serious
     - The simulated core is Magic's extraction with the fingers that share all four nets
       merged (``scripts/reduce_extracted.py``), every extracted capacitor kept. The merge
       into one device with ng was itself wrong, see 18.
     - LVS of the drawn core; the comparison and CPU times in the design notes
       (Extraction and the reduced netlist).
   * - 18
     - Merging fingers into one device with ng kept 1/ng of the switch's outer fringe,
       because the kit's card sets cfrw = 2e-16/ng. The switch missed about 0.5 pF on each
       side, and ss_hot read 9.20 dBm where the per-finger view gave 8.82 dBm.
     - serious
     - Identical fingers merge as one finger with m (its own w, ng = 1), which also keeps
       the kit's mismatch right. The design notes' account of the per-finger difference and
       the device table's gate charge were corrected.
     - The merged view against Magic's per-finger view at tt and ss_hot in the design notes
       (Extraction and the reduced netlist, run on this release's core before the driver
       was widened): output power within 0.003 dB, PAE within 0.01 point, total power
       within 0.01 mW, gate and drain charge within 0.01 %.
   * - 19
     - With the core's full overlap (pre_layout=1) the driver collapsed at ss_hot: the last
       stage's output never fell below 0.58 V, the switch never turned off, and the output
       was 6.14 dBm at 9.4 % drain efficiency.
     - serious
     - The chain's duty cycle, not the second stage's swing alone, was the cause. The last
       stage is now 720/360 um, the chain before it 1.5 times larger, and the second stage
       has a weak pull-down (P/N 5) so that drive rises early and falls late.
     - ``signoff/margin.toml`` in CI (see 30); the second stage's sweep in the design notes
       (Driver margin).
   * - 20
     - Junction areas summed from Magic's hierarchical extraction lumped nine switch rows
       onto one finger: 382 um² of drain against 490 um² drawn.
     - moderate
     - The layout script writes every finger's drawn areas and perimeters, and the
       reduction takes them from there and fails if its sums differ from the drawing by
       more than 1 %.
     - ``tests/test_reduce.py``; every build of the core. Csh was re-centred on the
       corrected netlist (design notes, Drain charge for Csh).
   * - 21
     - The core's wiring used typical sheet and via values at every corner, the gate's
       resistance sat outside its RF path, and electromigration rested on an estimated
       current.
     - moderate
     - The wiring follows the corner's metal parameter (the kit's high-end values at the
       slow corners, low-end at the fast ones) with the Process Specification's
       temperature coefficients. The gate's resistance sits inside the core between Cc and
       the fingers. Electromigration is checked from a pa run's currents at ff_cold, which
       split the last stage's NMOS into two rows of 5 um fingers and added gate straps. The
       drain and source budget of 0.05 ohm is not held at ss_hot (0.075 ohm) after two
       attempts, and stays open.
     - The pa bench at every corner on the per-corner wiring; the layout script's report;
       ``signoff/pending`` for the budget.
   * - 22
     - A corrupted state of the sequencer left the header, divider and drive on with en
       low, in the RTL and the routed netlist, until rst_n.
     - serious
     - Every state outside the five, and ASLEEP with a control up, walks down to sleep
       within three clock edges.
     - The RTL bench's upset cases on the RTL and on the routed netlist (``rtl.failures``).
   * - 23
     - The reset rule asked for a clk edge that only Icarus needed, and power-up was in no
       bench.
     - serious
     - rst_n low from power-up needs no clock; the d_cosim wrapper resets at time zero. A
       power-up bench ramps VDD and VDRAIN from 0 with rst_n low and clk still, then runs
       one burst.
     - The power-up bench's rows at every corner (peak device voltage, supply current at
       the end of the ramps).
   * - 24
     - The model kept the nominal supply's gate waveform at every drain supply, so AM-PM at
       0.2 V was about 60 % too large at ss, and its tests passed with harmonic, AM-PM,
       DC-feed and gate-push slips.
     - serious
     - A gate node in the model, driven by the last stage and Cc as a source with its own
       impedance, with the switch's gate charge against gate and drain voltage, all from
       block runs at the corner. Each slip is a patch that a test applies to a copy of the
       model.
     - The model rows at every corner: output power, and AM-PM and h2 at 0.2 V against a
       whole-amplifier run there; ``tests/test_model_slips.py``.
   * - 25
     - Load mismatch was in no bench. At VSWR 2:1 and 25 ohm at ff, -40 C the worst pair
       reached 1.66 V.
     - serious for use
     - A load-pull bench at VSWR 2:1, eight phases, tt, ss_hot and ff_cold (``make
       loadpull``), with the table and the VSWR up to which 1.5 V holds in the datasheet.
     - The stretch row peak_voltage_vswr2 at ff_cold in CI; the datasheet's load-pull
       tables.
   * - 26
     - The SDC loaded every sequencer output with 10 fF and the d_cosim bridges took their
       edges from a flip-flop into 10 fF, and reset while transmitting was in no analog
       bench.
     - moderate
     - Output loads from pa_pwrdn's pin loads, bridge edges from the routed output cells
       into those loads, and reset while transmitting as a modes case.
     - The flow rows; the modes bench's peak voltage at every corner.
   * - 27
     - One fixed low-power rail ratio cannot meet the low-power rows at every corner.
     - serious
     - The lp bench is a trim search. It starts at the rail that the model gives for
       0 dBm, steps on the transistor runs to within 0.05 dB, and runs one whole burst at
       the rail it found. The datasheet gives that calibration table and the output
       spread at one fixed rail.
     - The rows lp_pout_error, lp_pae, lp_total_power (tt), lp_peak_voltage, lp_wake_up
       and lp_bias_startup at every corner, and lp_rail (stretch, printed).
   * - 28
     - The small core carries three times the main core's current a finger.
     - serious
     - The small core's drain and source wiring is given in the top level as 0.05 ohm
       each side until it is drawn. Its RMS current a finger with lp on the full rail is
       taken in the modes bench at every corner and set against the kit's current
       densities in the design notes (Low-power mode). The straps themselves are drawn
       with pa_core_lp, which this release does not draw.
     - The modes bench's figure i_lp_finger_rms_ma.
   * - 29
     - A mode change needs the rail and lp before en, and neither is tied to en.
     - serious
     - lp has its own two-flop synchroniser, and lp_on takes its output on the edge that
       raises drv_on and keeps it until drv_on falls. The ports tables state when lp
       must be stable and the rail within its band. The modes bench runs both wrong-rail
       cases, lp toggled during a burst and both mode orders in one sequence a corner.
     - The rtl bench (lp at 0 to 3 cycles before en, during a burst and between bursts,
       and upsets of lp_on); the planted fault lp_not_held; the modes bench's row
       peak_voltage_modes and its figures pout_main_low_rail_dbm and
       pout_lp_full_rail_dbm.
   * - 30
     - A margin view run only by hand would let a later change walk the driver back over
       the cliff with CI green.
     - serious
     - The margin view runs in CI in its own configuration at ss_hot and ss_cold, with the
       specification's binding limits on the pa bench's figures as its rows.
     - ``signoff/margin.toml``.
   * - 31
     - Load-pull only documents the overstress; the Class-E peak is about 3.6 times the
       rail whatever the switch's size.
     - serious for use
     - One attempt at holding 1.5 V at 2:1 (a PMOS clamp from the drain to VDRAIN, gate on
       VDDG) did not clamp and was not kept. Holding 2:1 needs a lower drain peak at the
       fast corner or a detector that stops the drive, which is not built.
     - The stretch row and ``signoff/pending``; design notes (Load mismatch).
   * - 32
     - The chain swings drv_out to its rails only near 50 % input duty at the slow corners;
       at ss_hot 45 % gives 3.94 dBm and 55 % leaves the switch on.
     - serious
     - Not fixed in this release. Four techniques were compared on the steady-state bench
       (balanced chains, a fixed stretch, a servo-set stretch with a coordinate search, a
       charge-pump servo on the switch's gate). The last held every row of the margin
       configuration and the duty and mismatch rows at ss_hot, but its hold let go too
       slowly and rf_in's 10 ns pause put 2.12 V on the drain at ss_cold, a locked row, so
       release 4's chain stays.
     - Rows of our own at 45 % and 55 % at tt, ss_hot, ss_cold and ff_cold and in the margin
       configuration, in ``signoff/pending`` with their figures; design notes (Driver over
       rf_in's duty).
   * - 33
     - Mismatch is judged at tt only, where the margin is wide.
     - serious
     - Rows of our own at ss_hot over 16 fixed-seed samples on the steady-state bench, at
       the mean less three sigma, on output power and PAE.
     - pout_mismatch_slow and pae_mismatch_slow, both met (8.35 dBm, 15.62 %).
   * - 34
     - The driver costs more than the drain (30.6 mW from VDD at tt).
     - serious for the mission
     - Each stage's power at tt is in the design notes; every candidate that held the duty
       range cost more, not less.
     - Stretch rows vdd_power_typical and pae_goal.
   * - 35
     - Stale figures in the open items, and a load-pull run that stopped with a time step
       too small in one clean clone.
     - moderate
     - The load-pull bench's carrier and fast are functions of time, so ngspice sets no
       breakpoints at their corners; all eight phases ran at three corners and on
       capacitor-scaled copies. make crossings and make switch-loss were rerun on the
       committed design (release 4's driver, since no new one was kept), and the
       stress-margin and turn-on rows restated with their figures.
     - The stretch row peak_voltage_vswr2 in CI; design notes (Load-pull run stopped in a
       clean clone).
   * - 36
     - A chain that passes the duty through must centre the on-time where the network
       wants it.
     - serious, in part refuted
     - An ideal one-for-one drive gives 5.25 dBm at 45 % in the margin view; the switch needs
       its gate above threshold for 65 % to 75 % of the period at ss_hot, which fixes the
       stretch of about 10 points that the candidates add.
     - Design notes (Driver over rf_in's duty).
   * - 37
     - An AC-coupled, self-biased input stage loses the rest level.
     - serious
     - Not used. Every candidate keeps rf_in DC-coupled into the gating, and the stretch is
       an OR that rests low with rf_in.
     - The drive bench's row peak_voltage_drive_still.
   * - 38
     - A duty servo winds up whenever the drive is still.
     - serious
     - Both servo candidates were bounded by a small PMOS that sets the largest stretch.
       The second held its node while rf_in rested, through a detector of rf_in's recent
       high level; it let go in about 2 ns, long enough to wind the node to the bound
       during the drive bench's pause, and the bound alone then left a period with no
       off time (design notes, Driver over rf_in's duty). Neither was kept, so no wake was
       shown in a whole burst.
     - The burst rows duty_wake_up and duty_burst_peak_voltage (release 4's chain).
   * - 39
     - The small core's last stage is release 3's, and no margin view checks it.
     - serious
     - The small core's branch is release 4's chain at 3/16, chosen from a sweep of the
       eighth, 3/16 and the quarter and of less skewed chains (design notes, Low-power
       mode). Release 5's driver has not landed, so the branch keeps release 4's skew.
       The small core at pre_layout=1 joins the margin configuration at ss_hot and
       ss_cold with the low-power rows, and its 0.75 to 1.25 stage sweep at ss_hot is in
       the design notes.
     - The margin rows lp_pout_error_margin, lp_pae_margin, lp_peak_voltage_margin and
       lp_wake_up_margin.
   * - 40
     - The new rows would take CI to about 50 minutes.
     - serious
     - The duty cases and the slow-corner mismatch run on the 60 ns steady-state bench; the
       whole bursts at 45 % and 55 % run at two corners only.
     - CI's wall time in the README.
   * - 41
     - Load-pull runs the steady state only; a burst into 25 ohm peaks higher during
       wake-up.
     - moderate
     - A burst load-pull bench and a second stretch row at ff_cold, VSWR 2:1, 180 degrees.
     - peak_voltage_vswr2_burst (1.634 V, missed, in ``signoff/pending``).
   * - 42
     - PAE at 85 C with VDD at 1.32 V and VDRAIN at 0.31 V: 14.28 % (ss), 14.58 % (ff).
     - serious
     - Four driver attempts, none kept; best 14.95 % with the margin view held.
     - pae_vdd_high_drain_low and five sibling rows in CI; open.

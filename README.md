# silepa

silepa is a Class-E transmit power amplifier for a duty-cycled 2.44 GHz constant-envelope
IoT radio on IHP SG13G2. It delivers 8 dBm or more into 50 ohms from a 0.33 V drain rail,
wakes in well under 100 ns, and draws a few microamps asleep. A tapered CMOS chain drives
one 2.5 mm thin-oxide switch through a coupling capacitor, and a parallel-circuit Class-E
load network shapes the drain voltage and matches it to 50 ohms. A small sequencer on the
carrier divided by eight brings the blocks up and down in a fixed order. A low-power mode
(input lp) runs a second core with a 480 um switch on the same drain node from a lowered
drain rail, trimmed for 0 dBm at each part, for under a third of the full mode's power
at that output.

Every bench simulates the drawn and extracted core (last driver stage, Cc and switch),
with the other blocks as schematics and the sequencer as RTL in the loop, or as its
routed netlist of kit cells in the sleep bench. A Python model of the switch, its gate
drive and the load network predicts output power, AM-AM, AM-PM and harmonics against the
drain supply from block runs at each corner. The sequencer has its own self-checking testbench, a reset
test and the stock OpenROAD flow. The datasheet is `doc/datasheet.rst`.

```
 rf_in --> pa_driver ---drive---> pa_core -----drain-----> pa_load ------> rf_out
           NAND, 2 inverters,     last stage, Cc,          Lfeed, Csh, L0 C0,
           VDDG decoupling        2.5 mm switch            L-match, 2 f0 trap
               ^                  drv_out |  ^ gate             ^
              VDDG                        v  |                VDRAIN
               |                       pa_bias, dividers
           pa_pwrdn: header, clamp,       ^
           control buffers <----------- pa_seq <-- clk, en, lp, rst_n
               ^                                --> ready
              VDD

 low-power mode: pa_driver's second branch --drive_lp--> pa_core_lp (3/16: last stage,
 Cc, 480 um switch) onto the same drain; its own divider pair, clamp and enables
```

## Results

The table's figures come from the clean-clone `.ci/run` of this release's circuit (`signoff run` on each configuration; reports in `build/signoff/NAME/report.json`, tables in `build/signoff/NAME/spec/table.md`). pa_core is its extracted layout there: Magic's capacitance extraction with
identical fingers merged as one finger with m, junction areas from the drawn fingers,
the drain and source wiring at the corner's metal values and temperature in the top
level, and the gate's wiring inside the core between Cc and the switch's fingers. The
other blocks, the small core pa_core_lp included, are schematics, so signoff labels the rows "met on the schematic". Corners
are tt (1.2 V, 0.33 V, 27 C), ss at 1.08 V and 0.31 V, ff at 1.32 V and 0.35 V, each at
85 C and -40 C, with the passives' and the wiring's matching corners. The low-power rows
are at the drain rail that the lp bench trims for 0 dBm at each corner.

| Figure | Limit | tt | ss, 85 C | ss, -40 C | ff, 85 C | ff, -40 C |
|---|---|---|---|---|---|---|
| Output power (dBm) | at least 8 | 9.69 | 8.56 | 8.95 | 10.18 | 10.34 |
| Drain efficiency (%) | at least 30 | 44.2 | 35.3 | 37.1 | 49.3 | 51.0 |
| PAE (%) | at least 15 | 17.9 | 16.5 | 17.8 | 17.2 | 17.9 |
| PAE with VDD at 1.32 V and VDRAIN at 0.31 V (%) | at least 15 | | 14.28 (open) | | 14.58 (open) | |
| Total supply power (mW) | at most 55 at tt | 51.6 | | | | |
| Second harmonic (dBc) | stretch, -25 | -38.8 | -29.2 | -29.1 | -31.7 | -31.5 |
| Peak device voltage, pa bench (V) | at most 1.5 | 1.27 | 1.20 | 1.24 | 1.38 | 1.39 |
| Peak device voltage, modes bench (V) | at most 1.5 | 1.27 | 1.19 | 1.24 | 1.39 | 1.40 |
| Peak device voltage, drive bench (V) | at most 1.5 | 1.28 | 1.20 | 1.24 | 1.38 | 1.39 |
| Peak device voltage, power-up bench (V) | at most 1.5 | 1.28 | 1.20 | 1.24 | 1.38 | 1.40 |
| Wake-up (ns) | at most 100 | 19.8 | 22.0 | 22.0 | 19.0 | 18.8 |
| Gate bias start-up (ns) | at most 100 | 46.7 | 50.7 | 52.0 | 47.3 | 47.3 |
| Power-down current, clk still (uA) | at most 10 at ff, 85 C | | | | 6.88 | |
| Current 100 ns after sleep entry (uA) | at most 10 | 0.10 | 0.12 | 0.0009 | 5.75 | 0.05 |
| Current with rst_n low after power-up (uA) | at most 10 | 0.13 | 0.16 | 0.009 | 6.94 | 0.09 |
| Model output power error (dB) | at most 0.5 | 0.007 | 0.014 | 0.007 | 0.052 | 0.035 |
| Model AM-PM error at 0.2 V (degrees) | at most 1 | 0.12 | 0.43 | 0.65 | 0.15 | 0.22 |
| Model h2 error at 0.2 V (dB) | at most 1 | 0.65 | 0.51 | 0.53 | 0.69 | 0.69 |
| Low-power mode: trimmed drain rail (V) | stretch, 0.33 | 0.170 | 0.216 | 0.202 | 0.158 | 0.146 |
| Low-power mode: output error from 0 dBm (dB) | at most 0.1 (ours) | 0.014 | 0.031 | 0.045 | 0.010 | 0.012 |
| Low-power mode: PAE (%) | at least 10 (ours) | 10.02 | 10.10 | 10.45 | 8.84 (open) | 9.05 (open) |
| Low-power mode: total supply power (mW) | at most 8 at tt (ours) | 9.72 (open) | | | | |
| Low-power mode: peak device voltage (V) | at most 1.5 (ours) | 1.27 | 1.16 | 1.17 | 1.40 | 1.40 |
| Low-power mode: wake-up (ns) | at most 100 (ours) | 22.1 | 24.1 | 23.9 | 19.2 | 19.0 |
| Low-power mode: model output error (dB) | at most 0.5 (ours) | 0.117 | 0.111 | 0.117 | 0.107 | 0.097 |
| Margin view: output power (dBm) | at least 8 | | 8.35 | 8.81 | | |
| Margin view: drain efficiency (%) | at least 30 | | 32.2 | 35.0 | | |
| Margin view: PAE (%) | at least 15 | | 15.4 | 17.1 | | |
| Margin view: low-power PAE (%) | at least 10 (ours) | | 10.24 | 10.64 | | |
| Peak device voltage at VSWR 2:1, worst of eight phases (V) | stretch, 1.5 | | | | | 1.56 |

The margin view (`signoff/margin.toml`) is the same extracted core with its devices at
pre_layout=1, which keeps the kit's full overlap on top of Magic's wiring capacitance, so
it bounds the gate's load from above. It holds the specification's binding limits on
the pa bench's figures at the two slow corners, where the driver has the least margin;
its peak device voltage, wake-up and bias start-up rows are met too (1.20 V, 22.2 ns and
55.9 ns at worst). Its PAE at ss, 85 C, 0.4 point over the limit, is the thinnest margin
of the design.

The model's figures are the magnitudes of the differences between the model and
transistor runs of the whole amplifier in the model bench at that corner: output power
at the corner's own drain supply, and the output phase change and the second harmonic
at 0.2 V, a supply that the model takes nothing from. The sequencer's rows come from the
same run: the self-checking bench found no failed check and the reset test no unknown
output, and the routed sequencer has a worst setup slack of 0.716 ns and a worst hold
slack of 0.113 ns over the slow and fast corners with a 5 % derate, and no routing
violation.

Over eight fixed-seed mismatch samples at tt, the output power lies between 9.62 and
9.80 dBm and the drain efficiency between 43.93 % and 44.56 % (same run). The stretch
row on drain efficiency at tt is missed, 44.2 % against 45 %, and the second harmonic's
is met, -29.1 dBc at worst against -25 dBc. Into a load at VSWR 2:1 the peak device
voltage at ff, -40 C reaches 1.56 V at 25 ohm, over the 1.5 V of its stretch row;
`make loadpull` and the datasheet give the whole table and the VSWR up to which 1.5 V
holds at each corner.

The peak device voltage at every corner is 1.40 V at most.

PAE is under the specification's 15 % where the driver supply is high and the drain rail
low at 85 C. The row "PAE with VDD at 1.32 V and VDRAIN at 0.31 V" above comes from the
same run, which holds the pa bench's binding rows at ss, 85 C and ff, 85 C with those
supplies. Output power, drain efficiency, peak voltage, wake-up and bias start-up are met
there (9.13 dBm, 38.8 % drain efficiency and a 1.40 V peak at worst), and PAE is
missed. At ss, 85 C with 0.31 V
it is under 15 % from about 1.12 V of VDD up, at ff, 85 C above about 1.28 V (design
notes, PAE with VDD high and the drain rail low). The driver's charge from VDD, half of
it the switch's gate, grows with VDD while the output follows VDRAIN. A smaller driver,
a driver supply held below VDD, a higher gate level and a smaller Cc were tried. The
best of them that still holds the margin view reached 14.95 %, so the rows stand in
`signoff/pending`. Ten more crossings of the supply,
temperature and process ranges (`make crossings`, outside CI, last run on release 5's circuit
before the low-power mode; design notes, Corner crossings) met every row wherever
they gave a figure, with the peak at 1.411 V at ss, -40 C with 1.32 V and 0.35 V, over
our own 0.1 V margin; the modes bench gave no figure at two crossings, where ngspice
stopped with a time reversal in the Icarus co-simulation.

### rf_in's duty and the slow corner

The driver is still release 4's. On the steady-state bench (the load-pull bench at
VSWR 1, with rf_in's duty and edge as parameters) it holds every binding limit at tt and
ff, -40 C with rf_in at 45 % and 55 %, and at ss, 85 C with 100 ps edges at 50 % (8.82 dBm,
35.8 %, 17.8 %), but not at the slow corners at 45 % and 55 %: at ss, 85 C the binding rows
hold only from about 49 % to 52 % duty (`signoff sim` of that bench at 48 %, 49 %, 52 %
and 53 %: 7.56 dBm at 48 % and 27.1 % drain efficiency at 53 %). Over 16 fixed-seed
mismatch samples at ss, 85 C the mean less three sigma is 8.35 dBm and 15.62 % PAE, so
both rows are met. The VDD supply draws 30.6 mW at tt against the 22 mW of our stretch
row, and the PAE at the worst corner is 16.5 % (ss, 85 C) against its 20 %. Four redesigns of the chain were compared
and none was kept (design notes, Driver over rf_in's duty). The last, a charge-pump servo
that holds the switch's gate above threshold for 65 % of the period, met every duty and
mismatch row at the slow corners and every row of the margin configuration in a working
tree, but put 2.12 V on the drain at ss, -40 C after the drive bench's pause in rf_in, a
row of the specification; the misses stand in `signoff/pending`. The figures at 50 %
duty, the mismatch figures and the VDD power come from the clean-clone run of `signoff run
signoff/silepa.toml` of this release, extracted core.

## Layout

![pa_core layout](doc/pa_core_layout.png)

`layout/pa_core.tcl` draws pa_core in Magic from the kit's device generators: the last
stage in four rows on the west (two PMOS rows of 10 um fingers, two NMOS rows of 5 um
fingers), Cc as a 5 by 6 array of 30 um cap_cmim units, and the switch as 10 rows of 25
fingers of 10 um with the drain bus on the east and the VSS bus on the west. The cell is
301.88 um by 198.40 um, 59,894 um² (pa_core.area_um2 of `signoff run
signoff/pa_core.toml`, which passes DRC, LVS and its own gate-swing row at tt, ss_hot
and ff_cold). The kit's DRC deck misses a gap between two wide lines (its M1.e, M1.f,
Mn.e and Mn.f checks are shielded by the wide part's own edges), so
`scripts/wide_metal_space.py` checks those rules without shielding, and
`tests/test_layout.py` requires the drawn core to keep them (no violation now). The
script computes the wiring resistances from what it draws, at typical metal and 27 C:
0.016 ohm for the drain, 0.016 ohm for the source and 0.30 ohm for the gate, with a gate
delay of 1.9 ps to the farthest finger. Every part of the core's metal carries less than
its current limit at ff, -40 C (design notes, Electromigration). `make layout-png` draws
the picture.

The schematics hold 533,428 um² of MIM in all, 3.05 times the kit's recommended total for
a chip (MIM.gR, 174,800 um²), and every MIM device is within MIM.g's 5625 um² (`make mim`
prints the area per block). Most of it is supply decoupling: 294,254 um² in pa_load
(the drain rail's bypass and damping banks and the network), 150,250 um² in pa_pwrdn (VDD
decoupling and the control nets' edge capacitors) and 61,924 um² in pa_driver (VDDG
decoupling and the NAND's middle node). Cc takes 27,000 um².

## Usage

The project needs `signoff`, the project's sign-off tool, on PATH, together with ngspice 45,
Icarus Verilog, Yosys, Magic, KLayout, OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME` (default `/opt/orfs/flow`) and the IHP SG13G2 kit under `PDK_ROOT` (default
`/opt/pdk`). Python 3.11 with numpy, scipy and scikit-rf runs the measurements and the
model, spicelib reads ngspice's raw files, matplotlib draws the datasheet's curves, and
pytest runs the tests. The Makefile builds a virtual environment in `.venv` with them.

Run the main job, the pa bench at the typical corner, which prints its figures:

    make pa

Run the tests, pytest and then the whole sign-off, first of the drawn core
(`signoff/pa_core.toml`), then of the margin view (`signoff/margin.toml`) and last of the
amplifier (`signoff/silepa.toml`); this is what `.ci/run` calls, after `make flow` has
routed the sequencer:

    make test

Design runs that CI does not make: `make sweeps` runs the model over the drain supply
at every corner with transistor points beside it, `make loadpull` runs the amplifier into
loads at VSWR 2:1 and eight phases at tt, ss_hot and ff_cold, and at higher VSWR at each
corner's worst phase, `make datasheet` writes the datasheet's tables and
curves from a finished `make test`, `make sweeps` and `make loadpull`, `make crossings` runs the benches
at the crossings of the ranges (`signoff/crossings.toml`), `make switch-loss` gives the
drain voltage at turn-on and the switch's loss split per corner, `make pin-load` the
load that each sequencer output drives in pa_pwrdn, `make power-control` both modes over the drain rail at tt and the low-power mode at one rail at every corner for the datasheet's power-control tables, `make mim` the MIM area, and `make
layout-png` the layout picture.

Only a run whose last line reads `SIGNOFF PASS` is signed off. `signoff/pa_core.toml`
ends in `SIGNOFF PASS`; `signoff/margin.toml` and `signoff/silepa.toml` end in `SIGNOFF
OPEN`, so this release is not signed off. The specification's PAE row is missed
with VDD at 1.32 V and VDRAIN at 0.31 V at 85 C (14.28 % at ss, 14.58 % at ff), and
every other row of the specification is met. The rest that is open are rows of our own that `signoff/pending` lists with their best figures:
rf_in at 45 % and 55 % duty at the slow corners (both views and the low-power mode), the
low-power mode's 8 mW at tt and its 10 % PAE at the fast corners, a 0.1 V margin on the
peak device voltage at one crossing, exact zero-voltage turn-on, the 0.05 ohm budget for
the switch's drain and source wiring at ss, 85 C, the peak device voltage at VSWR 2:1,
the stretch row on drain efficiency at tt, the driver's stage sweep, which was not run,
the small core's stage sweep in the margin view, the model's power-control curves, and
the burst bench at ss, 85 C, which stops with a time step too small since pa_pwrdn's
middle-node MIMs, so its two duty rows give no figure.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | Driver, bias and logic supply, 1.08 V to 1.32 V |
| VDRAIN | supply | Drain rail, 0.31 V to 0.35 V in full mode. In the low-power mode it is trimmed for 0 dBm at each part (the datasheet's calibration table) and must be within 1 % of that value, the 0.1 dB of the low-power output rows, before en rises. The trim holds at the temperature and VDD at which it was made and is repeated when either moves (at ss the rail for 0 dBm is 0.216 V at 85 C and 0.202 V at -40 C) |
| VSS | supply | Ground |
| rf_in | input | 2.44 GHz drive, CMOS levels, duty 45 % to 55 % with edges up to 100 ps (the range the duty rows check; at ss, 85 C the binding rows hold only from 49 % to 52 %, see the open items). It must toggle from en's rise until eight clk cycles after en falls, or rest low; resting high while awake turns the switch fully on |
| rf_out | output | To the 50 ohm antenna port |
| clk | input | Sequencer clock, carrier/8 (305 MHz); must run for eight cycles after en falls, then stop while the amplifier is asleep |
| rst_n | input | Asynchronous reset, low active; sets every control to its sleep level. Held low from power-up, it needs no clock |
| en | input | Transmit request, asynchronous |
| lp | input | Low-power mode select, asynchronous. It must be at its new level at least one clk cycle before en rises and held until ready rises; a change at any other time takes effect at the next request |
| ready | output | High once the wake sequence has finished |

The sequencer raises drv_on about 2.7 clock cycles after en rises, releases the clamp and
starts the drive two cycles later, connects the bias dividers one cycle after that, cuts
the fast divider at cycle 10 and raises ready at cycle 16. After en falls it stops the
drive, then clamps the gate and cuts the bias, then turns the header off, one cycle each.

## Verification

| Configuration | Bench | Deck | Figures | Corners | Wall time of one run |
|---|---|---|---|---|---|
| silepa | pa | `benches/pa.sp` | pout_dbm, drain_eff_pct, pae_pct, p_total_mw, h2_dbc, h2_dbm to h5_dbm, vpeak_v, t_wake_ns, t_bias_ns | all five, and eight mismatch samples at tt | 73 s to 112 s |
| silepa | modes | `benches/modes.sp` | vpeak_v, i_vdd_sleep_ua, i_vdrain_sleep_ua, i_sleep_ua, pout_main_low_rail_dbm, pout_lp_full_rail_dbm, i_lp_finger_rms_ma | all five | about 11 min of CPU at tt (working-tree run) |
| silepa | drive | `benches/drive.sp` | vpeak_v | all five | 45 s to 69 s |
| silepa | sleep | `benches/sleep.sp` | i_pd_ua | ff, 85 C | 43 s |
| silepa | powerup | `benches/powerup.sp` | vpeak_v, i_reset_ua, i_vdd_reset_ua, i_vdrain_reset_ua, t_ready_ns, pout_dbm | all five | 272 s to 363 s |
| silepa | loadpull | `benches/loadpull.sp` | pout_dbm, drain_eff_pct, pae_pct, p_total_mw, p_vdd_mw, vpeak_v at the parameters vswr, phase, duty and edge | ff, -40 C at VSWR 2:1 and eight phases (`make loadpull`: tt, ss_hot and ff_cold, more VSWRs); VSWR 1 at 45 % and 55 % duty at tt, ss_hot, ss_cold and ff_cold, 100 ps edges and 16 mismatch samples at ss_hot | 21 s to 23 s |
| silepa | burst_loadpull | `benches/burst_loadpull.sp` | pout_dbm, t_wake_ns, vpeak_v over one burst at the same parameters | ff, -40 C at VSWR 2:1 and 180 degrees; ss_hot at VSWR 1, 45 % and 55 % duty | about 80 s |
| silepa | model | `silepa/model_bench.py` | pout_error_db, ampm_error_deg, h2_error_db, lp_rail_model_v, lp_pout_error_db, and the model's and transistors' power, drain efficiency, phase and h2 | all five | 475 s to 551 s of CPU (working-tree run) |
| silepa | lp | `silepa/lp_bench.py` (`benches/lp_steady.sp`, `benches/lp_burst.sp`) | rail_v, pout_dbm, drain_eff_pct, pae_pct, p_total_mw, vpeak_v, t_wake_ns, t_bias_ns, pout_error_db, transistor_runs; with the parameter duty, duty_pout_dbm, duty_drain_eff_pct, duty_pae_pct, duty_vpeak_v | all five; ss_hot at 45 % and 55 % duty | 339 s to 461 s of CPU (working-tree run) |
| silepa | lp_steady | `benches/lp_steady.sp` | the load-pull bench's figures in the low-power mode at the parameter rail (no row; `make power-control`) | not run by CI | about 30 s |
| silepa | rtl | `scripts/rtl_bench.sh` | failures, reset_unknowns | none (RTL) | 2 s |
| silepa | flow | `flow/pa_seq/retime.tcl` | setup_slack_ns, hold_slack_ns, route_violations | none (slow and fast Liberty inside) | 1 s |
| margin | pa | `benches/pa.sp` on the margin view | the pa bench's figures | ss_hot, ss_cold | about 110 s |
| margin | loadpull, lp | as in silepa, on the margin view | the duty and low-power figures | ss_hot (loadpull), ss_hot and ss_cold (lp) | lp 374 s to 392 s of CPU |
| pa_core | core | `benches/core.sp` | gate_swing_v | tt, ss_hot, ff_cold | 5 s to 6 s |
| pa_core | charge | `benches/core_charge.sp` | drain and gate charge, for re-centring Csh (no row) | not run by CI, tt by hand | |

The wall times are those of single-threaded ngspice runs in the working-tree sign-off
run above, with six runs sharing eight cores. `.ci/run` on a clean clone of this release, with `../shared` beside it, an empty HOME and CI=true, took 75 minutes 37 seconds in all on eight cores: pytest 303 cases in 260 s, and in `signoff/silepa.toml` the spec check 3219 s and the planted faults 333 s. The previous release's run took 48 minutes 12 seconds, with a spec check of 2064 s; this release adds the two pa runs with VDD at 1.32 V and VDRAIN at 0.31 V. One pa run at tt on this release
took 3 minutes 9 seconds of CPU (181.9 s user and 6.8 s system time of `signoff sim signoff/silepa.toml pa --corner
tt --samples 0`, measured with the shell's time while the clean-clone CI run shared the machine). In the comparison of the merged and the per-finger extracted core
(design notes, Extraction and the reduced netlist), a pa run took 63 s of CPU at tt with
the merged core and 9 minutes 5 seconds with Magic's fingers kept apart.

Every bench drives its inputs through 50 ohms with real edges, feeds each supply through
0.2 nH, and loads the output with 50 ohms. In pa, modes and drive the sequencer runs as
its RTL in Icarus through ngspice's d_cosim, reset from time zero, with the delay and edge
of each routed output buffer into its load in pa_pwrdn. In sleep and powerup it runs as
the routed netlist of kit cells from `make flow`, fill cells included, at transistor level
and without its wiring. The peak device voltage is read from the netlist that was
simulated, over every terminal pair of every sg13_lv device, and the measurement fails if
any terminal's waveform is missing. The powerup bench leaves out the sequencer's own
cells, whose internal nodes are not saved (design notes, Power-up bench).

The benches' save lists are written at build time from the netlists that the
configuration simulates, so a net that extraction adds is saved too.

The model bench makes its own short runs at each corner through the netlist that signoff
gives it: an AC sweep of pa_load, the extracted core's switch current and capacitance
tables, and two runs of the driver and core with pa_load replaced by a held drain, at
0 V and in the ideal Class-E waveform, which give the switch's gate its source. It then
compares the model with two whole-amplifier runs, with the controls at their awake
levels through 50 ohms, at the corner's own drain supply and at 0.2 V. Its rows of our
own hold AM-PM to 0.2 V within 1 degree and the second harmonic at 0.2 V within 1 dB of
the transistors at every corner. The sequencer's testbench checks
every output at every clock against a reference model over 2000 seeded random requests,
starts from a reset at power-up with the clock still, and then upsets every state bit,
every unused state code and every control at 20 points of the sequence, requiring the
sleep levels within three clock edges and a normal wake after. The flow bench re-times
the routed result of `make flow` at the slow and fast corners and runs the router's rule
and antenna checks on it.

Four faults are planted, each as a patch applied to a copy of the project:

| Fault | Patch | Caught by |
|---|---|---|
| A missing TopVia1 array in the core's gate feed | `tests/faults/gate_feed_no_topvia.patch` | LVS of pa_core |
| The bias divider's cut switch wired to the wrong polarity | `tests/faults/bias_switch_polarity.patch` | power_down_current |
| The L-match's shunt capacitor on the drain side of its inductor, which moves the model's output power at tt from 9.72 dBm to 4.30 dBm, and its whole-amplifier run's from 9.69 dBm to 4.28 dBm | `tests/faults/lmatch_cm_drain_side.patch` | function_typ |
| The clamp released one clock after rf_on rises | `tests/faults/clamp_release_late.patch` | logic_bench |

The pytest suite covers the measurement code (synthetic sines of known power and
harmonics, swapped supplies, a wake-up envelope that rises, settles and falls, worst-case
picks in both orders, and missing or garbled inputs), the switch loss split, the save
list writer, the finger merge of the extracted core, the MIM area report (every
schematic MIM within MIM.g), the model (the ideal Class-E switch against its textbook
power, zero-voltage turn-on, output phase, DC input resistance through a feed resistance
and harmonics through a network that passes them, the gate and drain nodes against their
linear harmonic solution, a push that depends on the drain voltage, the sign of AM-PM, the
gate source's identification, and missing or garbled parameter files, with five planted
slips in the model that the tests must catch), the datasheet's table writer,
the kit's wide-line space rules on the drawn core and on a drawn case of planted gaps,
the sequencer (its self-checking bench with its upsets on the RTL and at gate level on
the synthesised and routed netlists, the reset test on the routed netlist, the
flip-flop finder for the upsets, the d_cosim wrapper in ngspice with its reset at time
zero and its output delays, and the mapped cells at transistor level), the power-up
post (a known record, a missing vector, a current still settling, reset or clock moving
too early, and a burst that never readies) and the netlist converter.

`make device` prints the per-micron device figures from which the switch and header were
sized (design notes, Device figures). The design review and what covers each of its
findings are in the design review document under `doc/`.

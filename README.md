# silepa

silepa is a Class-E transmit power amplifier for a duty-cycled 2.44 GHz constant-envelope
IoT radio on IHP SG13G2. It delivers 8 dBm or more into 50 ohms from a 0.33 V drain rail,
wakes in well under 100 ns, and draws a few microamps asleep. A tapered CMOS chain drives
one 2.5 mm thin-oxide switch through a coupling capacitor, and a parallel-circuit Class-E
load network shapes the drain voltage and matches it to 50 ohms. A small sequencer on the
carrier divided by eight brings the blocks up and down in a fixed order.

This release is the whole amplifier at transistor level (schematic), with the sequencer
as RTL in the loop. The drawn core, the Python model and the sequencer's flow come later.

```
 rf_in --> pa_driver ---drive---> pa_core -----drain-----> pa_load ------> rf_out
           NAND, 2 inverters,     last stage, Cc,          Lfeed, Csh, L0 C0,
           VDDG decoupling        2.5 mm switch            L-match to 50 ohms
               ^                  drv_out |  ^ gate             ^
              VDDG                        v  |                VDRAIN
               |                       pa_bias, dividers
           pa_pwrdn: header, clamp,       ^
           control buffers <----------- pa_seq <-- clk, en, rst_n
               ^                                --> ready
              VDD
```

## Results

All figures are from the schematic, by `signoff run signoff/silepa.toml` on this release
(report in `build/signoff/silepa/report.json`, table in `build/signoff/silepa/spec/table.md`).
Corners are tt (1.2 V, 0.33 V, 27 C), ss at 1.08 V and 0.31 V, ff at 1.32 V and 0.35 V,
each at 85 C and -40 C, with the passives' matching corners.

| Figure | Limit | tt | ss, 85 C | ss, -40 C | ff, 85 C | ff, -40 C |
|---|---|---|---|---|---|---|
| Output power (dBm) | at least 8 | 10.49 | 9.42 | 9.63 | 10.72 | 10.90 |
| Drain efficiency (%) | at least 30 | 47.1 | 39.1 | 41.7 | 49.3 | 51.2 |
| PAE (%) | at least 15 | 23.8 | 22.6 | 23.7 | 22.1 | 23.1 |
| Total supply power (mW) | at most 55 at tt | 46.8 | | | | |
| Second harmonic (dBc) | stretch, -25 | -23.8 | -24.6 | -24.9 | -21.7 | -21.7 |
| Peak device voltage, pa bench (V) | at most 1.5 | 1.31 | 1.18 | 1.22 | 1.43 | 1.45 |
| Peak device voltage, modes bench (V) | at most 1.5 | 1.31 | 1.18 | 1.22 | 1.42 | 1.45 |
| Peak device voltage, drive bench (V) | at most 1.5 | 1.35 | 1.23 | 1.24 | 1.44 | 1.46 |
| Wake-up (ns) | at most 100 | 18.1 | 18.5 | 18.6 | 17.8 | 17.8 |
| Gate bias start-up (ns) | at most 100 | 43.3 | 48.4 | 49.7 | 24.0 | 43.2 |
| Power-down current (uA) | at most 10 at ff, 85 C | | | | 5.53 | |
| Current 100 ns after sleep entry (uA) | at most 10 | 0.08 | 0.09 | 0.0004 | 4.67 | 0.03 |

Over eight fixed-seed mismatch samples at tt, the output power lies between 10.46 and
10.50 dBm and the drain efficiency between 47.05 % and 47.18 % (same run). The stretch
drain efficiency of 45 % at tt is met; the stretch second harmonic of -25 dBc is not.

## Usage

The project needs `signoff`, the project's sign-off tool, on PATH, together with ngspice 45,
Icarus Verilog, Yosys and the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`). Python
3.11 with numpy and scipy runs the measurements, and pytest the tests. The Makefile builds a
virtual environment in `.venv` with them.

Run the main job, the pa bench at the typical corner, which prints its figures:

    make pa

Run the tests, pytest and then the whole sign-off (this is what `.ci/run` calls):

    make test

Only a run whose last line reads `SIGNOFF PASS` is signed off. This release ends in
`SIGNOFF OPEN`, with the items that are not met or not built yet in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | Driver, bias and logic supply, 1.08 V to 1.32 V |
| VDRAIN | supply | Drain rail, 0.31 V to 0.35 V |
| VSS | supply | Ground |
| rf_in | input | 2.44 GHz drive, CMOS levels. It must toggle from en's rise until eight clk cycles after en falls, or rest low; resting high while awake turns the switch fully on |
| rf_out | output | To the 50 ohm antenna port |
| clk | input | Sequencer clock, carrier/8 (305 MHz); must run for eight cycles after en falls |
| rst_n | input | Asynchronous reset, low active; sets every control to its sleep level. Hold it low across at least one clk edge, or from power-up |
| en | input | Transmit request, asynchronous |
| ready | output | High once the wake sequence has finished |

The sequencer raises drv_on about 2.7 clock cycles after en rises, releases the clamp and
starts the drive two cycles later, connects the bias dividers one cycle after that, cuts
the fast divider at cycle 10 and raises ready at cycle 16. After en falls it stops the
drive, then clamps the gate and cuts the bias, then turns the header off, one cycle each.

## Verification

| Bench | Deck | Figures | Corners | Run time of one run |
|---|---|---|---|---|
| pa | `benches/pa.sp` | pout_dbm, drain_eff_pct, pae_pct, p_total_mw, h2_dbc, vpeak_v, t_wake_ns, t_bias_ns | all five, and eight mismatch samples at tt | 51 s to 77 s |
| modes | `benches/modes.sp` | vpeak_v, i_vdd_sleep_ua, i_vdrain_sleep_ua, i_sleep_ua | all five | 66 s to 93 s |
| drive | `benches/drive.sp` | vpeak_v | all five | 36 s to 53 s |
| sleep | `benches/sleep.sp` | i_pd_ua | ff, 85 C | 31 s |

The run times are wall times of single-threaded ngspice runs in the sign-off run above,
with eight runs sharing eight cores. The whole sign-off took 3 minutes 25 seconds there.

Every bench drives its inputs through 50 ohms with real edges, feeds each supply through
0.2 nH, and loads the output with 50 ohms. In pa, modes and drive the sequencer runs as
its RTL in Icarus through ngspice's d_cosim, with output edges of the kit's flip-flop. In
sleep it runs as the synthesised netlist of kit cells at transistor level. The peak
device voltage is read from the netlist that was simulated, over every terminal pair of
every sg13_lv device, and the measurement fails if any terminal's waveform is missing.

The pytest suite covers the measurement code (synthetic sines of known power and
harmonics, swapped supplies, a wake-up envelope that rises, settles and falls, worst-case
picks in both orders, and missing or garbled inputs), the sequencer (a directed Icarus
bench, the d_cosim wrapper in ngspice, and the mapped cells at transistor level) and the
netlist converter.

`make device` prints the per-micron device figures from which the switch and header were
sized (design notes, Device figures). The design review and what covers each of its
findings are in the design review document under `doc/`.

scikit-rf is not used: every figure comes from a discrete Fourier transform over whole
carrier periods, which needs only numpy.

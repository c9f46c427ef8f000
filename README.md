# silepa

silepa is a Class-E transmit power amplifier for a duty-cycled 2.44 GHz constant-envelope
IoT radio on IHP SG13G2. It delivers 8 dBm or more into 50 ohms from a 0.33 V drain rail,
wakes in well under 100 ns, and draws a few microamps asleep. A tapered CMOS chain drives
one 2.5 mm thin-oxide switch through a coupling capacitor, and a parallel-circuit Class-E
load network shapes the drain voltage and matches it to 50 ohms. A small sequencer on the
carrier divided by eight brings the blocks up and down in a fixed order.

This release simulates the drawn and extracted core (last driver stage, Cc and switch)
in every bench, with the other blocks as schematics and the sequencer as RTL in the loop.
The Python model, the sequencer's own bench and flow, and the datasheet come later.

```
 rf_in --> pa_driver ---drive---> pa_core -----drain-----> pa_load ------> rf_out
           NAND, 2 inverters,     last stage, Cc,          Lfeed, Csh, L0 C0,
           VDDG decoupling        2.5 mm switch            L-match, 2 f0 trap
               ^                  drv_out |  ^ gate             ^
              VDDG                        v  |                VDRAIN
               |                       pa_bias, dividers
           pa_pwrdn: header, clamp,       ^
           control buffers <----------- pa_seq <-- clk, en, rst_n
               ^                                --> ready
              VDD
```

## Results

Every figure below comes from one run of `signoff run signoff/silepa.toml` on this
release (report in `build/signoff/silepa/report.json`, table in
`build/signoff/silepa/spec/table.md`). pa_core is its extracted layout there (Magic's
capacitance extraction with the fingers merged, and the drain, source and gate wiring
resistances at its ports), and the other blocks are schematics. signoff labels these
rows "met on the schematic" because those blocks are not drawn. Corners are tt (1.2 V,
0.33 V, 27 C), ss at 1.08 V and 0.31 V, ff at 1.32 V and 0.35 V, each at 85 C and
-40 C, with the passives' matching corners.

| Figure | Limit | tt | ss, 85 C | ss, -40 C | ff, 85 C | ff, -40 C |
|---|---|---|---|---|---|---|
| Output power (dBm) | at least 8 | 10.35 | 9.20 | 9.43 | 10.56 | 10.71 |
| Drain efficiency (%) | at least 30 | 46.9 | 39.0 | 40.3 | 50.7 | 52.2 |
| PAE (%) | at least 15 | 24.9 | 22.4 | 23.1 | 23.6 | 24.4 |
| Total supply power (mW) | at most 55 at tt | 43.4 | | | | |
| Second harmonic (dBc) | stretch, -25 | -38.7 | -28.7 | -28.7 | -31.2 | -31.2 |
| Peak device voltage, pa bench (V) | at most 1.5 | 1.27 | 1.18 | 1.21 | 1.38 | 1.39 |
| Peak device voltage, modes bench (V) | at most 1.5 | 1.28 | 1.18 | 1.21 | 1.38 | 1.39 |
| Peak device voltage, drive bench (V) | at most 1.5 | 1.27 | 1.16 | 1.20 | 1.38 | 1.39 |
| Wake-up (ns) | at most 100 | 19.3 | 20.7 | 20.8 | 18.5 | 18.5 |
| Gate bias start-up (ns) | at most 100 | 45.3 | 48.7 | 48.7 | 44.2 | 44.2 |
| Power-down current (uA) | at most 10 at ff, 85 C | | | | 5.51 | |
| Current 100 ns after sleep entry (uA) | at most 10 | 0.08 | 0.09 | 0.0004 | 4.65 | 0.03 |

Over eight fixed-seed mismatch samples at tt, the output power lies between 10.32 and
10.38 dBm and the drain efficiency between 46.79 % and 47.07 % (same run). Both stretch
rows at tt are met: drain efficiency 46.9 % against 45 %, and the second harmonic, now
with a trap at 2 f0, -28.7 dBc at worst against -25 dBc.

The peak device voltage at every corner is 1.39 V at most, 0.11 V under the limit. Ten
crossings of the supply, temperature and process ranges outside the five corners meet
every row too (`make crossings`, which CI does not run; table in the design notes,
Corner crossings). There the peak reaches 1.42 V at ss, -40 C with 1.32 V and 0.35 V, and
1.40 V at ff, -40 C with the slow passives, just over our own 0.1 V margin.

## Layout

![pa_core layout](doc/pa_core_layout.png)

`layout/pa_core.tcl` draws pa_core in Magic from the kit's device generators: the last
stage in three rows on the west, Cc as a 5 by 6 array of 30 um cap_cmim units, and the
switch as 10 rows of 25 fingers of 10 um with the drain bus on the east and the VSS bus
on the west. The cell is 292.76 um by 198.40 um, 58,085 um² (pa_core.area_um2 of
`signoff run signoff/pa_core.toml`, which passes DRC, LVS and its own gate-swing row at
tt, ss_hot and ff_cold). The script computes the wiring resistances from what it draws:
0.019 ohm for the drain, 0.019 ohm for the source and 0.60 ohm for the gate, with a gate
bus delay of 3.8 ps to the farthest finger. `make layout-png` draws the picture.

The schematics hold 533,862 um² of MIM in all, 3.05 times the kit's recommended total for
a chip (MIM.gR, 174,800 um²), and every MIM device is within MIM.g's 5625 um² (`make mim`
prints the area per block). Most of it is supply decoupling: 294,688 um² in pa_load
(the drain rail's bypass and damping banks and the network), 150,250 um² in pa_pwrdn (VDD
decoupling and the control nets' edge capacitors) and 61,924 um² in pa_driver (VDDG
decoupling and the NAND's middle node). Cc takes 27,000 um².

## Usage

The project needs `signoff`, the project's sign-off tool, on PATH, together with ngspice 45,
Icarus Verilog, Yosys, Magic, KLayout and the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`). Python
3.11 with numpy and scipy runs the measurements, and pytest the tests. The Makefile builds a
virtual environment in `.venv` with them.

Run the main job, the pa bench at the typical corner, which prints its figures:

    make pa

Run the tests, pytest and then the whole sign-off, first of the drawn core
(`signoff/pa_core.toml`) and then of the amplifier (`signoff/silepa.toml`); this is what
`.ci/run` calls:

    make test

Design runs that CI does not make: `make crossings` runs the benches at the crossings of
the ranges (`signoff/crossings.toml`), `make switch-loss` gives the drain voltage at
turn-on and the switch's loss split per corner, `make mim` the MIM area, and
`make layout-png` the layout picture.

Only a run whose last line reads `SIGNOFF PASS` is signed off. The drawn core's
configuration ends in `SIGNOFF PASS`; the amplifier's ends in `SIGNOFF OPEN`, with the
items that are not met or not built yet in `signoff/pending`.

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

| Configuration | Bench | Deck | Figures | Corners | Wall time of one run |
|---|---|---|---|---|---|
| silepa | pa | `benches/pa.sp` | pout_dbm, drain_eff_pct, pae_pct, p_total_mw, h2_dbc, vpeak_v, t_wake_ns, t_bias_ns | all five, and eight mismatch samples at tt | 103 s to 167 s |
| silepa | modes | `benches/modes.sp` | vpeak_v, i_vdd_sleep_ua, i_vdrain_sleep_ua, i_sleep_ua | all five | 129 s to 214 s |
| silepa | drive | `benches/drive.sp` | vpeak_v | all five | 83 s to 123 s |
| silepa | sleep | `benches/sleep.sp` | i_pd_ua | ff, 85 C | 66 s |
| pa_core | core | `benches/core.sp` | gate_swing_v | tt, ss_hot, ff_cold | 5 s to 6 s |
| pa_core | charge | `benches/core_charge.sp` | drain charge, for re-centring Csh (no row) | not run by CI, tt by hand | |

The wall times are those of single-threaded ngspice runs in the sign-off run above, with
eight runs sharing eight cores. That run took 9 minutes 52 seconds in all, and
`signoff run signoff/pa_core.toml` about one minute. One pa run at tt on this release
took 3 minutes 3 seconds of CPU (`signoff sim signoff/silepa.toml pa --corner tt
--samples 0`, with six other runs sharing the machine). In the comparison of core
netlists on the release 1 load network, a pa run at tt took 2 minutes 28 seconds with
the merged extracted core, 2 minutes 24 seconds with the schematic core and 19 minutes
33 seconds with Magic's fingers kept apart (design notes, Extraction and the reduced
netlist).

Every bench drives its inputs through 50 ohms with real edges, feeds each supply through
0.2 nH, and loads the output with 50 ohms. In pa, modes and drive the sequencer runs as
its RTL in Icarus through ngspice's d_cosim, with output edges of the kit's flip-flop. In
sleep it runs as the synthesised netlist of kit cells at transistor level. The peak
device voltage is read from the netlist that was simulated, over every terminal pair of
every sg13_lv device, and the measurement fails if any terminal's waveform is missing.

The benches' save lists are written at build time from the netlists that the
configuration simulates, so a net that extraction adds is saved too. The drawn core's
configuration also plants a layout fault (a missing TopVia1 array in the gate feed,
caught by LVS), and the amplifier's plants a circuit fault (the bias divider's cut switch
wired to the wrong polarity, caught by the power-down current row).

The pytest suite covers the measurement code (synthetic sines of known power and
harmonics, swapped supplies, a wake-up envelope that rises, settles and falls, worst-case
picks in both orders, and missing or garbled inputs), the switch loss split, the save
list writer, the finger merge of the extracted core, the MIM area report (every
schematic MIM within MIM.g), the sequencer (a directed Icarus bench, the d_cosim wrapper
in ngspice, and the mapped cells at transistor level) and the netlist converter.

`make device` prints the per-micron device figures from which the switch and header were
sized (design notes, Device figures). The design review and what covers each of its
findings are in the design review document under `doc/`.

scikit-rf is not used: every figure comes from a discrete Fourier transform over whole
carrier periods, which needs only numpy.

# Long sweeps

The sweeps below are too long for CI. They run through benches/sweep.toml, a configuration outside the
sign-off that includes the locked corners and rows and simulates the divider core extracted from
build/layout/pinqo_div.gds (capacitance only), with the VCO, bias block and buffers as hand-written
schematics. Every run named here is on commit dd76666 on 2026-12-25, on this machine with other work
sharing its cores, so the wall times are upper figures. Each make target builds the layout first, so run
the targets one after another, never side by side with `make -j`: a second `make layout` removes the GDS
that a running simulation reads.

| Target | What it runs | Plot target |
|---|---|---|
| `make sweep-sensitivity` | sensitivity bench at 3.0 to 5.0 GHz in 0.2 GHz steps, four corners, two runs at a time | `make plot-sensitivity` |
| `make sweep-startup` | startup bench with the tank's record kept (`--at tankrecord=1`), four corners | `make plot-startup` |
| `make sweep-waveforms` | chain bench at tt, whose I and Q record (iq.txt) stays in its run folder | `make plot-waveforms` |

The runs write to build/sweep/BENCH.CORNER. The plot scripts in doc/plots/ read those folders and write
the PNGs beside them; a missing run folder, record or figure stops a script with an error.

## Divider sensitivity across 3.0 to 5.0 GHz

The least peak differential input at the divider's pins that still divides correctly, from the 50 ohm
generator of benches/control/generator.sp. The bench brackets the generator's amplitude from 400 mV at the
pins down to zero and bisects seven times, so each figure is the smallest amplitude that divided and the
threshold lies at most 3.1 mV below it.

Run: `make sweep-sensitivity`, 2026-12-25 03:42 UTC, 873 s wall for the four corners, exit status 1
because of the ss_hot point at 5.0 GHz below. Netlist: extracted divider core, schematic bias block and
buffers with their 100 fF loads.

| f_in (GHz) | tt (mV) | ss_cold (mV) | ss_hot (mV) | ff_cold (mV) |
|---|---|---|---|---|
| 3.0 | 58.4 | 42.9 | 37.2 | 76.5 |
| 3.2 | 49.2 | 36.9 | 28.1 | 70.4 |
| 3.4 | 43.2 | 30.9 | 19.0 | 64.3 |
| 3.6 | 33.9 | 24.9 | 16.3 | 58.2 |
| 3.8 | 27.9 | 18.9 | 19.5 | 52.1 |
| 4.0 | 21.9 | 13.0 | 28.8 | 45.9 |
| 4.2 | 16.0 | 13.4 | 41.2 | 43.1 |
| 4.4 | 16.3 | 16.5 | 66.2 | 36.9 |
| 4.6 | 19.5 | 19.6 | 106.8 | 30.7 |
| 4.8 | 25.7 | 28.9 | 169.3 | 27.8 |
| 5.0 | 34.9 | 35.0 | does not divide | 21.6 |

Worst figure inside the VCO's band (3.4 to 4.6 GHz) at each corner:

| Corner | Worst in band (mV) | At (GHz) | Hole |
|---|---|---|---|
| tt | 43.2 | 3.4 | none from 3.0 to 5.0 GHz |
| ss_cold | 30.9 | 3.4 | none from 3.0 to 5.0 GHz |
| ss_hot | 106.8 | 4.6 | 5.0 GHz |
| ff_cold | 64.3 | 3.4 | none from 3.0 to 5.0 GHz |

Every point from 3.0 to 4.8 GHz divides under the specification's 200 mV limit at every corner. The
design's aim of 100 mV is missed only at ss_hot, 4.6 GHz (106.8 mV) and 4.8 GHz (169.3 mV).

At ss_hot, 5.0 GHz does not divide at any amplitude tried. The sweep's run failed its bracket check there
(400 mV at the pins does not divide), and a second run, `signoff sim benches/sweep.toml sensitivity -j 2
--corner ss_hot --samples 0 --at fin=5.0e9 --at vtop=0.8,1.2 --out build/sweep/sensitivity_top.ss_hot`
(2026-12-25 04:01 UTC, 10 s wall, exit status 1), found no division at 804 mV or 1207 mV at the pins
either. There the outputs run at about f_in/2.95 (804 mV) and f_in/3.12 (1207 mV), below half the input
frequency, so the latches cannot follow 5.0 GHz at ss_hot. This point lies above what the VCO can reach at
ss_hot (its highest LO output is 2.197 GHz, lo_high row of the CI run of 305172b, so at most 4.39 GHz at the
tank), and the edge between 4.8 and 5.0 GHz was not searched further.

![Sensitivity curve](plots/sensitivity.png)

## VCO start-up envelopes

The startup bench steps the bias on at t = 0 in band 3 at VTUNE 1.6 V and seeds the tank with its own
noise from a .noise run, as in the sign-off. With `--at tankrecord=1` it also writes the tank's differential
voltage of the 100 ns run to tank.txt in the run folder. The record changes none of the printed figures:
they are those of the CI run of 305172b, where the deck had no record (13.5 ns at ss_cold, 17.8 ns at
ss_hot). At the default 0, as in the sign-off, the deck skips the record: `signoff sim signoff/pinqo.toml startup
--corner tt --samples 0` on dd76666 (2026-12-25 04:02 UTC, 53 s wall) wrote no tank.txt and printed the
same tt figures as the table below. The other corners were not run that way. The 90 % time and final swing below are the bench's own figures (t90_ns, final_swing_v).

Run: `make sweep-startup`, 2026-12-25 03:57 UTC, 211 s wall for the four corners, exit status 0. Netlist:
schematic VCO, bias block and buffers, extracted divider core loading the tank.

| Corner | 90 % of final amplitude (ns) | Final swing (V peak differential) | f_VCO (GHz) | Loop gain |
|---|---|---|---|---|
| tt | 15.63 | 1.003 | 3.326 | 3.88 |
| ss_cold | 13.45 | 1.054 | 3.337 | 3.97 |
| ss_hot | 17.81 | 0.926 | 3.254 | 3.14 |
| ff_cold | 13.05 | 1.085 | 3.417 | 4.85 |

Every corner reaches 90 % well inside the 50 ns limit, the slowest at ss_hot. The plot draws the
envelope as the peak of |v(TP) - v(TN)| in each half cycle of the record (doc/plots/startup.py), and marks
each corner's 90 % point from the bench's t90_ns and final_swing_v.

![Start-up envelopes](plots/startup.png)

## LO output waveforms

The chain bench tunes the whole top level to f_LO = 2.000 GHz and judges division over its last 20 LO
periods. Its record of I and Q (differential, at the 100 fF per side loads) is iq.txt in the run folder,
and the plot shows the last three LO periods of it.

Run: `make sweep-waveforms`, 2026-12-25 04:00 UTC, 47 s wall, exit status 0. Netlist: extracted divider
core, schematic VCO, bias block and buffers.

| Figure | Value |
|---|---|
| Band, VTUNE | band 1, 1.118 V |
| f_VCO | 4.003 GHz |
| f_LO (meas/iq_phase.tcl) | 2.0015 GHz |
| I/Q phase error (meas/iq_phase.tcl) | -0.033 deg |
| Division ratio | 2.000 |
| Total power | 14.44 mW |

![LO outputs](plots/lo_waveforms.png)

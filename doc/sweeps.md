# Pinqo sweeps

Long runs for the datasheet, outside CI. Each figure names the run that made it.

## I/Q phase figures, band switch and supply pushing

Every run here simulates the divider core extracted from build/layout/pinqo_div.gds (capacitance only,
`make layout` in the same worktree); the VCO, bias block and buffers are hand-written schematics with
junction areas and estimated wire loads. All runs were made on this machine on 2026-12-25, one ngspice
thread a run, at most two runs at a time.

### I/Q phase over the mismatch samples

Run: `signoff sim signoff/pinqo.toml chain --corner tt --samples 30 -j 2 --out build/sweep/chain_mc`
(`make sweep-iq`), commit cbf0cbf, 03:21 to 03:34 UTC. The chain bench tunes each sample to
f_LO = 2.000 GHz and meas/iq_phase.tcl measures the last 20 LO periods of its outputs. The histograms are
drawn by doc/plots/iq_phase_hist.py (`make plot-iq`), which also prints the statistics below.

| Figure | Nominal (no mismatch) | Mean | σ | Least | Most | Mean − 3σ | Mean + 3σ |
|---|---|---|---|---|---|---|---|
| Rising-edge error, phase_err_deg (deg) | −0.0327 | −0.181 | 1.043 | −2.085 | 1.909 | −3.311 | 2.950 |
| Falling-edge error, phase_err_fall_deg (deg) | −0.0142 | 0.121 | 1.003 | −2.101 | 1.988 | −2.888 | 3.130 |
| Fundamental's error, phase_err_fund_deg (deg) | −0.0405 | −0.064 | 0.332 | −0.801 | 0.639 | −1.060 | 0.932 |
| Duty cycle of I, duty_i_pct (%) | 50.002 | 49.983 | 0.330 | 49.337 | 50.677 | 48.992 | 50.974 |
| Duty cycle of Q, duty_q_pct (%) | 50.006 | 50.066 | 0.373 | 49.209 | 50.740 | 48.948 | 51.185 |

![I/Q phase error over 30 mismatch samples](plots/iq_phase_hist.png)

The rising-edge figure is the row iq_mismatch's, and it reads as in the CI run of 305172b (−3.31 to
2.95 deg, missed and pending). The rising and falling errors have opposite signs in 25 of the 30 samples.
In every sample the falling error equals the rising error plus 3.6 deg for each percent by which Q's duty
cycle exceeds I's, within 0.003 deg: the edge errors are mostly the duty cycles. The fundamental's error
lies within 0.13 deg of the mean of the two edge errors, and its spread is a third of theirs; its
mean ± 3σ, −1.06 to 0.93 deg, is inside the row's ±3 deg, which stays judged on the rising edges.

### Band switch

Run: `signoff sim benches/sweep.toml bandswitch --corner C --samples 0 --out build/sweep/bandswitch.C`
for C in tt, ss_cold, ss_hot, ff_cold (`make sweep-bandswitch`), deck as in commit a683a0d, 03:37 to
03:43 UTC.

You switch from band 1 to band 2 at VTUNE 0.9 V, the middle of the tuning range. The tank runs 30 ns in
band 1 from a start at its own common mode, then B0 falls and B1 rises, each with a 100 ps edge through
the bench's 1 kohm. The tank frequency is read over 1 ns windows stepped by 0.25 ns for 100 ns, against the
final frequency over the last 10 ns. A settling time is the end of the last window outside the band,
counted from the switch, so it is read to 0.25 ns. The divider counts as dividing when every rising
crossing of I and of Q from 5 ns before the switch to the end keeps one phase of the tank modulo two tank
cycles (a slipped or missed cycle moves it by one), each output crosses once for every two tank cycles,
and Q is below zero at every rising crossing of I (Q lags).

| Corner | f_VCO band 1 (GHz) | f_VCO band 2, final (GHz) | Peak (GHz) | Peak excursion (% of final) | To 1 % (ns) | To 0.1 % (ns) | Kept dividing, Q lagging |
|---|---|---|---|---|---|---|---|
| tt | 4.111 | 3.911 | 4.465 | +14.2 | 9.75 | 19.25 | yes |
| ss_cold | 4.191 | 3.953 | 4.665 | +18.0 | 13.5 | 27.0 | yes |
| ss_hot | 4.030 | 3.818 | 4.410 | +15.5 | 15.0 | 33.25 | yes |
| ff_cold | 4.191 | 4.002 | 4.484 | +12.1 | 6.25 | 11.25 | yes |

The switch is break before make: the new bit's switch nodes start at VDD and discharge through their
24 kohm pulls, so for several ns no band switch conducts and the tank runs above both bands, up to
4.67 GHz at ss_cold. The 1 ns reading scatters by at most 0.002 % before the switch, and the final
frequency moves by at most 0.004 % between the last two 10 ns windows, so the 0.1 % times are settled
figures. Through the switch the output crossings kept one tank phase modulo two cycles within 0.073 tank
cycles at every corner, and Q stayed at least 0.53 V below zero at I's rising crossings. No fix is needed
for a band chosen while the loop is open; a band change inside a closed loop would have to wait out
these times.

### Supply pushing

Run: `signoff sim benches/sweep.toml pushing --corner C --samples 0 --out build/sweep/pushing.C` for C
in tt, ss_cold, ss_hot, ff_cold (`make sweep-pushing`), deck as in commit a683a0d, 03:36 to 03:44 UTC.

Band 1 at VTUNE 1.12 V, where f_LO is 2.001 GHz at tt; the other corners land where this VTUNE puts
them. Five cases, each a 24 ns run from the tank's own common mode judged over its last 20 LO periods:
every supply at the corner's vdd, each of VDD_VCO, VDD_DIV and VDD_BUF alone 90 mV lower, and all three
90 mV lower. The reference's own supply and the band bits stay at vdd. Pushing is the change of f_LO
divided by the −90 mV step, in MHz/V of f_LO (twice that in f_VCO); the phase change is that of the
rising-edge I/Q error, read against the tank's phase in the deck. Every case divided at every corner.

| Corner | f_LO nominal (GHz) | VDD_VCO (MHz/V) | VDD_DIV (MHz/V) | VDD_BUF (MHz/V) | All three (MHz/V) | All three, f_VCO (MHz/V) | f_LO shift, all three −90 mV (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 2.0008 | 110.2 | 2.5 | 1.3 | 114.4 | 228.9 | −10.3 |
| ss_cold | 2.0498 | 85.5 | 4.3 | 0.6 | 88.9 | 177.7 | −8.0 |
| ss_hot | 1.9471 | 123.6 | −4.4 | −3.6 | 125.9 | 251.8 | −11.3 |
| ff_cold | 2.0595 | 80.5 | 5.8 | 3.0 | 85.5 | 170.9 | −7.7 |

| Corner | I/Q error nominal (deg) | Change, VDD_VCO (deg) | Change, VDD_DIV (deg) | Change, VDD_BUF (deg) | Change, all three (deg) |
|---|---|---|---|---|---|
| tt | −0.029 | +0.002 | +0.015 | +0.000 | +0.021 |
| ss_cold | −0.065 | +0.012 | +0.005 | +0.000 | +0.019 |
| ss_hot | −0.021 | +0.004 | +0.003 | −0.000 | +0.004 |
| ff_cold | −0.043 | −0.001 | +0.005 | −0.000 | +0.006 |

The VCO supply carries nearly all the pushing; VDD_DIV and VDD_BUF move f_LO by less than 0.6 MHz for
90 mV. The nominal case's record is also measured by meas/iq_phase.tcl (the bench's post): −0.0318 deg at
tt against the deck's −0.0294 deg, which reads the same crossings against the tank instead of against
each other.

To see whether 24 ns cases are long enough, a copy of the deck with 100 ns cases (common mode from 80 ns
on) was run once at tt (`signoff sim` of a scratch configuration in build/scratch, 03:45 to 03:51 UTC; the
copy is not committed). It read 112.8 MHz/V with all three supplies low (114.4 from 24 ns), 108.9 for
VDD_VCO, 2.9 for VDD_DIV and 0.8 for VDD_BUF, and I/Q changes of at most 0.009 deg; f_LO itself was 0.1 %
lower in every case, the slow drift of the varactor gates noted in doc/design-notes.md. The first cut's
review read −28.9 MHz at tt for all three supplies 90 mV low, from supply steps on a running chain of
schematics; these runs read −10.3 MHz (24 ns) and −10.1 MHz (100 ns), and the difference was not traced.

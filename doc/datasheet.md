# Pinqo datasheet

Pinqo is the quadrature LO generator of a direct-conversion receiver's PLL on SKY130 at 1.8 V. A
3.4–4.6 GHz LC VCO with a two-bit capacitor bank and MOS varactors drives a static CML divide-by-two. Each of
the divider's two latches carries a clock-driven control pair in its tail: while a latch holds, its share of
that current serves the other latch, which samples, so the hold pair runs on less current than the sample
pair and the supply current stays constant. Two CML buffers deliver I and Q at 1.90–2.10 GHz, Q lagging I by
90°, into 100 fF per side of mixer gates. The divider core and the output buffer are drawn; the VCO and the
bias block are schematics.

```
 IBIAS ─► pinqo_bias ──refs──┬──────────────┬──────────────┬────────────┐
                             ▼              ▼              ▼            ▼
 VTUNE ─► ┌───────────┐ TP  ┌─────────────────────────┐ I ┌────────┐ ┌────────┐
 B1 B0 ─► │ pinqo_vco │────►│ pinqo_div (drawn)       │──►│buf I   │►│LOI P/N │ 100 fF/side
          │ pinqo_band│ TN  │ AC coupling, VCK, NB     │ Q ├────────┤ ├────────┤  buffers drawn
          │ pinqo_ind │────►│ master latch ◄► slave    │──►│buf Q   │►│LOQ P/N │ 100 fF/side
          └───────────┘     └─────────────────────────┘   └────────┘ └────────┘
```

Every figure below names the netlist that made it: the extracted divider core and buffers (capacitance
only) with the VCO and bias block as schematics, the schematic alone, or the real-number model; and the run
that made it. The results table comes from the CI run of commit b7b5ebd, whose figures are those of the CI
run of ff7ae2f to the digit; the I/Q phase error, the LO waveforms and the power from the CI run of commit
d5ec0dd, whose figures ff7ae2f's run repeated to the digit (only the noise bench changed between them); the
tuning curves, K_VCO, sensitivity, control-pair currents, start-up, band switching and supply pushing from
the sweeps' commands run on the benches and cells of that commit (doc/sweeps.md,
"The set on the drawn buffers"). The comparison with a conventional latch (fronts at equal speed) is older
and on schematics of the latch and buffers of that time, as its section says.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD_VCO | supply | VCO and bias block, 1.71–1.89 V |
| VDD_DIV | supply | divider core, 1.71–1.89 V |
| VDD_BUF | supply | output buffers, 1.71–1.89 V |
| VSS | ground | common ground and substrate |
| IBIAS | input | 100 µA reference current sourced into the pin |
| VTUNE | input | tuning voltage, 0.2–1.6 V; gates and wells only |
| B1, B0 | input | static band bits, 0 or VDD; band = 2·B1 + B0, band 0 the highest frequency |
| LOIP, LOIN | output | I, CML, at f_VCO/2 |
| LOQP, LOQN | output | Q, CML, at f_VCO/2, lagging I by 90° |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply, each of the three | 1.71–1.89 V |
| Temperature | −40 to 85 °C |
| Reference current IBIAS | 100 µA, from a source of 1 MΩ or more |
| Tuning voltage VTUNE | 0.2–1.6 V, driven through 1 kΩ in every bench |
| Load on each LO output | 100 fF per side (mixer switch gates) |
| Sign-off corners | tt (1.8 V, 27 °C); ss_cold (1.71 V, −40 °C); ss_hot (1.71 V, 85 °C); ff_cold (1.89 V, −40 °C); passives follow the process |

The phase error is (t_Q − t_I)/T_LO · 360° − 90°, from the rising zero crossings of the differential I and Q,
so a positive error means that Q lags by more than 90°.

## Results at each corner

Every row of the specification and of the project, worst figure at each corner, from the sign-off
(`signoff run signoff/pinqo.toml` and `signoff run signoff/pinqo_div.toml`). Only a last line of
SIGNOFF PASS is a sign-off; the open items are in signoff/pending.

<!-- results: written by doc/results_table.tcl; do not edit by hand -->
Figures from the CI run `.ci/run` on a clean clone of commit b7b5ebd with an empty HOME, 2026-12-26 02:51 UTC (exit 0 in 50 min 47 s; verdicts SIGNOFF PASS for pinqo_div and pinqo_buf and SIGNOFF OPEN for pinqo, whose only failures are the five rows of the calibration logic, not built yet). Where a row names points (input frequency, mismatch statistic), each is given. A dash is a corner the row does not judge, or a row with no value in the run.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| main_typical | 1.99 to 2.01  | 2.000 | – | – | – | extracted core and buffers, schematic VCO and bias |
| main | 1.99 to 2.01  | 2.000 | 2.000 | 2.000 | 2.000 | extracted core and buffers, schematic VCO and bias |
| lo_low | ≤ 1.90 GHz | 1.675 | 1.684 | 1.632 | 1.735 | extracted core and buffers, schematic VCO and bias |
| lo_high | ≥ 2.10 GHz | 2.186 | 2.236 | 2.179 | 2.200 | extracted core and buffers, schematic VCO and bias |
| band_overlap | ≥ 0 MHz | 129.6 | 106.4 | 131.9 | 112.6 | extracted core and buffers, schematic VCO and bias |
| sensitivity | ≤ 200 mV | 40.361 (3.8 GHz); 25.200 (4.2 GHz) | 27.914 (3.8 GHz); 19.199 (4.2 GHz) | 34.746 (3.8 GHz); 65.951 (4.2 GHz) | 55.378 (3.8 GHz); 40.088 (4.2 GHz) | extracted core and buffers, schematic VCO and bias |
| iq_mismatch | -3 to 3 deg | -1.841 (3sigma of 30 samples); 2.043 (3sigma of 30 samples) | – | – | – | extracted core and buffers, schematic VCO and bias |
| iq_nominal | -1 to 1 deg | -0.0097 | 0.0191 | -0.0192 | -0.0075 | extracted core and buffers, schematic VCO and bias |
| buffer_swing | ≥ 300 mV | 559.7 | 594.7 | 485.5 | 559.1 | extracted core and buffers, schematic VCO and bias |
| vco_startup | ≤ 50 ns | – | 13.633 | – | – | schematic VCO, extracted core and buffers loading it |
| vco_starts | ≤ 50 ns | 15.669 | 13.633 | 18.337 | 13.094 | schematic VCO, extracted core and buffers loading it |
| divider_current | ≤ 2.5 mA | 1.886 | 1.795 | 1.792 | 1.939 | extracted core and buffers, schematic VCO and bias |
| power | ≤ 30 mW | 15.406 | – | – | – | extracted core and buffers, schematic VCO and bias |
| model_tuning | ≤ 2 % | 0.3733 | 0.5642 | 0.4019 | 0.4671 | model against the whole chain's transistors, extracted core and buffers |
| phase_noise (stretch) | ≤ -110 dBc/Hz | -91.658 | -93.968 | -91.834 | -91.990 | schematic VCO, extracted core and buffers loading it (Leeson term plus the varactors' FM term) |
| cal_bench | ≤ 0  | – | – | – | – | no value in this run (signoff/pending says why) |
| cal_reset | ≤ 0  | – | – | – | – | no value in this run (signoff/pending says why) |
| cal_route | ≤ 0  | – | – | – | – | no value in this run (signoff/pending says why) |
| cal_slack_slow | ≥ 0 ns | – | – | – | – | no value in this run (signoff/pending says why) |
| cal_slack_fast | ≥ 0 ns | – | – | – | – | no value in this run (signoff/pending says why) |
| bias_reference | 47.5 to 52.5 uA | 50.915 | 49.512 | 50.411 | 51.446 | schematic bias block, extracted core and buffers |
| buffer_swing_target | ≥ 450 mV | 559.7 | 594.7 | 485.5 | 559.1 | extracted core and buffers, schematic VCO and bias |
| startup_loop_gain | ≥ 3  | 3.851 | 3.931 | 3.120 | 4.805 | schematic VCO |
| divider_free_running | 3.4 to 4.6 GHz | 4.485 | – | – | – | extracted core and buffers, schematic VCO and bias |
| lock_test_free_runner | ≤ 0  | 0 | 0 | 0 | 0 | extracted core and buffers, schematic VCO and bias |
| sensitivity_band_edges | ≤ 200 mV | 58.727 (3.4 GHz); 31.697 (4.6 GHz) | 43.120 (3.4 GHz); 28.769 (4.6 GHz) | 34.252 (3.4 GHz); 153.4 (4.6 GHz) | 70.656 (3.4 GHz); 28.068 (4.6 GHz) | extracted core and buffers, schematic VCO and bias |
| large_input | ≥ 1  | 1.000 (3.4 GHz); 1.000 (3.8 GHz); 1.000 (4.2 GHz); 1.000 (4.6 GHz) | 1.000 (3.4 GHz); 1.000 (3.8 GHz); 1.000 (4.2 GHz); 1.000 (4.6 GHz) | 1.000 (3.4 GHz); 1.000 (3.8 GHz); 1.000 (4.2 GHz); 1.000 (4.6 GHz) | 1.000 (3.4 GHz); 1.000 (3.8 GHz); 1.000 (4.2 GHz); 1.000 (4.6 GHz) | extracted core and buffers, schematic VCO and bias |
| iq_settled | -0.05 to 0.05 deg | 0.0019 | -0.0047 | 0.0039 | 0.0009 | extracted core and buffers, schematic VCO and bias |
| iq_settled_mismatch | -0.05 to 0.05 deg | 0.0048 (sample 1); 0.0008 (sample 2); 0.0012 (sample 3); 0.0015 (sample 4); 0.0002 (sample 5); 0.0066 (sample 6); 0.0043 (sample 7); 0.0045 (sample 8); 0.0008 (sample 9); 0.0008 (sample 10); 0.0026 (sample 11); 0.0021 (sample 12); 0.0006 (sample 13); -0.0031 (sample 14); 0.003 (sample 15); -0.0016 (sample 16); -0.0011 (sample 17); 0.0088 (sample 18); 0.0001 (sample 19); 0.0057 (sample 20); -0.0033 (sample 21); 0.0005 (sample 22); 0.0012 (sample 23); -0.0012 (sample 24); -0.0036 (sample 25); 0.0027 (sample 26); 0.0036 (sample 27); -0.0008 (sample 28); -0.0032 (sample 29); 0.0003 (sample 30) | – | – | – | extracted core and buffers, schematic VCO and bias |
| duty_i_mismatch (stretch) | 49.5 to 50.5 % | 49.803 (sample 1); 50.020 (sample 2); 49.371 (sample 3); 49.832 (sample 4); 49.809 (sample 5); 49.775 (sample 6); 50.201 (sample 7); 50.261 (sample 8); 50.397 (sample 9); 49.993 (sample 10); 49.880 (sample 11); 50.181 (sample 12); 49.819 (sample 13); 50.245 (sample 14); 49.825 (sample 15); 50.147 (sample 16); 50.399 (sample 17); 50.033 (sample 18); 49.953 (sample 19); 49.777 (sample 20); 49.675 (sample 21); 49.909 (sample 22); 49.785 (sample 23); 49.746 (sample 24); 50.403 (sample 25); 50.140 (sample 26); 49.979 (sample 27); 49.842 (sample 28); 49.994 (sample 29); 50.221 (sample 30) | – | – | – | extracted core and buffers, schematic VCO and bias |
| duty_q_mismatch (stretch) | 49.5 to 50.5 % | 49.907 (sample 1); 49.911 (sample 2); 50.107 (sample 3); 50.056 (sample 4); 49.812 (sample 5); 49.960 (sample 6); 49.875 (sample 7); 49.914 (sample 8); 49.682 (sample 9); 49.752 (sample 10); 49.959 (sample 11); 49.942 (sample 12); 50.002 (sample 13); 50.523 (sample 14); 50.225 (sample 15); 50.045 (sample 16); 49.853 (sample 17); 50.242 (sample 18); 50.081 (sample 19); 49.911 (sample 20); 50.142 (sample 21); 50.205 (sample 22); 49.771 (sample 23); 50.000 (sample 24); 49.777 (sample 25); 49.683 (sample 26); 49.964 (sample 27); 49.840 (sample 28); 50.060 (sample 29); 50.068 (sample 30) | – | – | – | extracted core and buffers, schematic VCO and bias |
| core_current | ≤ 2.5 mA | 1.836 | 1.776 | 1.719 | 1.890 | extracted core, schematic buffers as its load |
| buffer_swing | ≥ 300 mV | 505.3 | 519.0 | 451.5 | 525.4 | extracted buffer alone, driven as by the divider |
<!-- end of results -->

The row iq_mismatch gives mean − 3σ and mean + 3σ of its 30 samples, on the extracted core and buffers;
the design aims at ±2.4° against the limit's ±3°. The rows iq_settled_mismatch, duty_i_mismatch and
duty_q_mismatch give each sample; the duty rows are stretch rows, missed in one sample each. The row main is
the correct-division test of the chain bench (ratio 2, every crossing at one phase of the tank, no drift);
divider_current and core_current are the core's supply current with its reference at 4.2 GHz. The second
buffer_swing row is the drawn buffer's own (signoff/pinqo_buf.toml), driven at its inputs as by the divider.

## Tuning

The tank is tuned by a two-bit capacitor bank (band = 2·B1 + B0, bit 1 being two bit-0 cells) and by MOS
varactors on VTUNE. Each band covers 0.2–1.6 V; adjacent bands overlap at every corner, and together they
cover 1.90–2.10 GHz at the LO outputs with margin (rows lo_low, lo_high, band_overlap above, from the
tuning bench's band edges on transistors).

![Tuning curves](plots/tuning.png)

The lines are the real-number model (model/pinqo_lo.sv) fitted at each corner, the circles its fit points
and the crosses its check points, both simulated on transistors with the extracted core and buffers
(`signoff sim benches/sweep.toml model_sweep --corner C --samples 0`, the commands of `make sweep-model`,
2026-12-25 15:26 to 15:29 UTC, benches, model and cells of commit d5ec0dd). The model follows the
transistors within 0.57 % at every check point of every corner (doc/sweeps.md).

| Corner | Band 0 (GHz) | Band 1 (GHz) | Band 2 (GHz) | Band 3 (GHz) |
|---|---|---|---|---|
| tt | 1.896–2.189 | 1.815–2.066 | 1.743–1.962 | 1.680–1.873 |
| ss_cold | 1.948–2.238 | 1.850–2.093 | 1.766–1.973 | 1.692–1.871 |
| ss_hot | 1.868–2.183 | 1.780–2.046 | 1.704–1.932 | 1.636–1.835 |
| ff_cold | 1.947–2.201 | 1.870–2.091 | 1.801–1.996 | 1.739–1.913 |

LO frequency of each band over VTUNE 0.2–1.6 V, from the model sweep above.

### K_VCO

K_VCO is very uneven inside a band, and the loop around Pinqo must allow for it. The varactors' gates are
AC-coupled to the tank and held near 0.28 V, so that the magnitude of their V_GS stays at most 1.95 V at
VTUNE = 1.6 V with full swing. Their C–V step then sits at VTUNE 1.27–1.41 V: below 0.6 V the gain is tens of
MHz/V, and near the step it reaches about 1 GHz/V. Evening this law is the VCO's next step (signoff/pending,
vco_tuning_law).

![K_VCO](plots/kvco.png)

| Corner | Steepest K_VCO, bands 0 / 1 / 2 / 3 (MHz/V of f_VCO) | At VTUNE (V) | K_VCO at 0.6 V, bands 0 / 1 / 2 / 3 (MHz/V) |
|---|---|---|---|
| tt | 968 / 835 / 731 / 646 | 1.32–1.33 | 73 / 62 / 53 / 46 |
| ss_cold | 1082 / 911 / 781 / 679 | 1.35–1.36 | 41 / 33 / 28 / 24 |
| ss_hot | 932 / 790 / 681 / 595 | 1.22–1.23 | 137 / 113 / 96 / 82 |
| ff_cold | 1012 / 885 / 783 / 700 | 1.38–1.39 | 26 / 22 / 19 / 17 |

Model sweep at 10 mV steps, same run as the tuning curves. Magnitudes: f falls as VTUNE rises.

### Phase noise

| Corner | Worst band | Steepest step at VTUNE (V) | K_VCO (MHz/V) | Gate noise S_v (nV/√Hz) | Leeson term (dBc/Hz) | FM term (dBc/Hz) | At 1 MHz (dBc/Hz) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 1.35 | −856 | 43.1 | −115.7 | −91.7 | −91.7 |
| ss_cold | 0 | 1.45 | −910 | 31.1 | −117.7 | −94.0 | −94.0 |
| ss_hot | 0 | 1.25 | −836 | 43.2 | −115.3 | −91.9 | −91.8 |
| ff_cold | 0 | 1.45 | −884 | 40.2 | −116.4 | −92.0 | −92.0 |

Phase noise at 1 MHz from 4 GHz in the 1/f² region, at each band's steepest 0.1 V step of the tuning law
(the noise bench in the CI run of ff7ae2f; schematic VCO with noisy resistors, extracted core and buffers
loading the tank). The Leeson term comes from .noise across the tank at its resonance; the FM term is
K_VCO² S_v / (2 f_m²), with S_v the common-mode noise on the varactor gates from .noise at 1 MHz. The FM
term of the varactors' gate bias sets the figure, about 24 dB above the Leeson term, and misses the −110
dBc/Hz stretch row at every corner: the VCO's quieter gate bias and evened tuning law come next
(signoff/pending). Both terms come from the VCO's balanced operating point, not the oscillating one: an
estimate.

### Band switching

A band change is break before make. The newly selected bank cell's switch nodes start at VDD and discharge
through their 24 kΩ pulls, so for several ns no bank cell conducts and the tank runs above both bands. The
divider keeps dividing, and Q keeps lagging, through the whole transient. Choose the band while the loop is
open, and allow the settling time below before closing it.

| Corner | Peak excursion (% of final) | To 1 % (ns) | To 0.1 % (ns) |
|---|---|---|---|
| tt | +13.9 | 9.5 | 19.0 |
| ss_cold | +17.6 | 13.5 | 26.75 |
| ss_hot | +15.2 | 15.0 | 32.75 |
| ff_cold | +11.8 | 6.25 | 11.0 |

Band 1 to band 2 at VTUNE 0.9 V with 100 ps edges through 1 kΩ (benches/bandswitch.sp, `signoff sim
benches/sweep.toml bandswitch --corner C --samples 0`, the commands of `make sweep-bandswitch`, 2026-12-25
15:30 to 15:34 UTC, benches and cells of commit d5ec0dd; extracted core and buffers, schematic VCO and bias).

### Supply pushing

| Corner | VDD_VCO (MHz/V) | VDD_DIV (MHz/V) | VDD_BUF (MHz/V) | All three (MHz/V) | I/Q error change, all three −90 mV (deg) |
|---|---|---|---|---|---|
| tt | 109.3 | 3.0 | 0.9 | 114.1 | +0.018 |
| ss_cold | 86.2 | 5.4 | 1.3 | 90.2 | +0.019 |
| ss_hot | 121.8 | −3.2 | −3.1 | 125.2 | +0.039 |
| ff_cold | 80.0 | 6.4 | 3.3 | 85.3 | +0.004 |

Pushing of f_LO (twice these figures in f_VCO) for each supply alone and all three 90 mV low, band 1 at
VTUNE 1.12 V (benches/pushing.sp, `signoff sim benches/sweep.toml pushing --corner C --samples 0`, the
commands of `make sweep-pushing`, 2026-12-25 15:30 to 15:34 UTC, benches and cells of commit d5ec0dd; extracted core
and buffers, schematic VCO and bias). The VCO's supply carries nearly all of it: keep VDD_VCO quiet. The
pushing bench's runs are 24 ns, so its I/Q figures are not settled (0.23–0.87° between its two windows);
the change in the last column compares two runs of the same length. A supply step on the running chain
moves f_LO by more than these static figures (below).

### Supply step

| Corner | Static, all three −90 mV (MHz) | Step, 30 ns after (MHz) | Step, 300 ns after (MHz) | Step / static, 30 / 300 ns |
|---|---|---|---|---|
| tt | −10.6 | −25.5 | −20.1 | 2.40 / 1.89 |
| ss_cold | −7.9 | −23.4 | −16.0 | 2.95 / 2.02 |
| ss_hot | −11.1 | −26.3 | −17.5 | 2.36 / 1.57 |
| ff_cold | −7.5 | −19.7 | −11.7 | 2.62 / 1.56 |

All three supplies 90 mV low, band 1 at VTUNE 1.12 V. The static column is two 24 ns runs, every supply at
vdd and all three low; the step columns are a 1 ns step on the running chain, read over 5 ns windows of I
against a run of the same length with no step (benches/supplystep.sp, `signoff sim benches/sweep.toml
supplystep --corner C --samples 0`, the commands of `make sweep-supplystep`, 2026-12-25 15:47 to 15:59 UTC,
deck of commit 5272c7b; extracted core and buffers, schematic VCO and bias). The static figures come from
the same deck, not from the pushing runs above, and lie within 0.4 MHz of them. The aim of 1.5 times the
static figure is missed at every corner: the varactor gates take the tank's common-mode step through their
coupling capacitors and release it over hundreds of ns and more, so a loop sees 2.4 to 3.0 times the static shift at
30 ns. Division and Q's lag held through every step.

![f_LO after the supply step](plots/supplystep.png)

## Divider

### Sensitivity

The least peak differential input at the divider's pins, from a 50 Ω source, for correct division. The
sensitivity curve's minimum lies near twice the divider's free-running frequency, which is sized to fall
inside the VCO's band at tt (4.485 GHz on the extracted core with the extracted buffers as its load, row
divider_free_running). At every point the divider also divides 1.4 V peak differential, above the VCO's
largest swing (row large_input).

Each point starts both latches in a dividing state (the bench's initial condition on the latch outputs and
the buffers' gates), runs 4 ns plus 40 input periods and judges the last 20 LO periods. From rest, with no
initial condition, the divider can need more input before it locks. At ff_cold, 3.8 GHz, the results
table's 55.4 mV at the pins fails to lock from rest: its 56.8 mV from the generator divides for 60 ns from
the dividing start and does not divide within 60 ns from rest (a scratch copy of the sensitivity deck of
commit 04167c1 cut to that one amplitude and a 60 ns run, with and without its initial conditions,
`signoff sim signoff/pinqo.toml sensitivity --corner ff_cold --samples 0 --at fin=3.8e9 --at vtop=0.05628`,
2026-12-26 02:47 UTC; extracted core and buffers, schematic bias block). The least input from rest was not
searched.

![Sensitivity](plots/sensitivity.png)

| Corner | Worst over 3.4–4.6 GHz (mV) | At (GHz) | Outside the band |
|---|---|---|---|
| tt | 58.7 | 3.4 | divides from 3.0 to 5.0 GHz (77.1 mV at 3.0 GHz) |
| ss_cold | 43.1 | 3.4 | divides from 3.0 to 5.0 GHz |
| ss_hot | 153.4 | 4.6 | 209.7 mV at 4.8 GHz, 375.7 mV at 5.0 GHz |
| ff_cold | 70.7 | 3.4 | divides from 3.0 to 5.0 GHz (89.1 mV at 3.0 GHz) |

`signoff sim benches/sweep.toml sensitivity --corner C --samples 0 -j 2 --at fin=3.0e9,...,5.0e9`, the
commands of `make sweep-sensitivity`, 0.2 GHz steps, 2026-12-25 15:20 to 15:26 UTC, benches and cells of
commit d5ec0dd; extracted core and buffers, schematic bias block. At ss_hot the VCO reaches at most
4.36 GHz (lo_high). The resized latch, sized for the I/Q row, needs more input at the top of the band at
ss_hot than the earlier latch (106.8 mV there), still within the 200 mV limit; the design's 100 mV aim is
missed at that one point.

### The control pair

While one latch holds, the control pair lends its tail current I_X to the other latch, which samples. The
hold pair runs on I_M and the sample pair on I_M + 2·I_X, with I_M of 10 and I_X of 9 fingers of 50 µA.

| Corner | Sample pair (µA) | Hold pair (µA) | Hold / sample |
|---|---|---|---|
| tt | 631.9 | 235.3 | 0.372 |
| ss_cold | 612.0 | 225.4 | 0.368 |
| ss_hot | 599.7 | 222.6 | 0.371 |
| ff_cold | 638.3 | 241.8 | 0.379 |

One latch's pair currents over 8 clock periods at 4.2 GHz, 200 mV at the pins (benches/compare/
pair_currents.sp, `signoff sim benches/sweep.toml --schematic pair_currents --corner C --samples 0`,
2026-12-25 15:29 UTC, decks and cells of commit d5ec0dd; schematic core and buffers, because the pairs are
inner devices probed by name).

#### Against a conventional latch at equal speed

![Fronts at equal speed](plots/compare_fronts.png)

Each topology at four tails, every device width following its current at pinqo_latch's densities, each
with the load (and for Pinqo's topology the I_X split) that gives the least worst input over 3.4–4.6 GHz
and the four corners. The conventional latch is pinqo_latch without its control pair, both pairs on one
tail (benches/compare/, outside the product). Worst input over the band and the corners; core current
(VDD_DIV and the divider's reference) at tt, 4.2 GHz, 200 mV at the pins:

| Tail a latch (fingers of 50 µA) | Pinqo's topology, I_M / I_X | Worst input (mV) | Core current (mA) | Hold / sample | Conventional latch, worst input (mV) | Core current (mA) | Pinqo's topology needs |
|---|---|---|---|---|---|---|---|
| 10 | 5 / 5 | 58.0 | 1.015 | 0.34–0.35 | 219.1 | 1.032 | 74 % less input |
| 14 | 10 / 4 | 54.4 | 1.390 | 0.57 | 78.3 | 1.406 | 31 % less |
| 19 | 13 / 6 | 59.4 | 1.846 | 0.53–0.55 | 66.4 | 1.867 | 10 % less |
| 25 | 21 / 4 | 62.8 | 2.409 | 0.74–0.75 | 63.7 | 2.421 | the same, within 3.1 mV |
| pinqo_div as sized then (13) | 7 / 6 | 85.2 | 1.294 | 0.37–0.38 | | | |

The control pair pays below about 2 mA of core current. At 1.0 mA the conventional latch needs 219 mV at
ss_hot, 4.6 GHz, almost four times the 58 mV of Pinqo's topology; at 1.4 mA it needs 44 % more input, at
1.85 mA 12 % more. At equal worst input the conventional latch costs current: its best, 63.7 mV, takes
2.42 mA, and Pinqo's topology does better from 1.0 mA on, so the control pair saves at least 58 % of the
core current there. It does not pay at
2.4 mA, where the fronts meet, and there the best split puts only 4 of 25 fingers on the control pair. Large
splits do not pay at any tail above 10 fingers (I_X of 11 in 19 fingers: 123 mV). Pinqo's front is flat,
54–63 mV from 1.0 to 2.4 mA, so more current than about 1.4 mA buys nothing at the worst corner.

The fronts were run before the latch was resized for the I/Q row: the "as sized then" point is the latch
of 7 and 6 fingers with 26.5 µm loads, which sat above the front (85.2 mV at 1.294 mA) because its loads
centred its curve in the band on the extracted core, not on the schematic; run as 6 in 14 fingers at its
best load, its split read 57.6 mV at 1.378 mA. Today's latch (10 and 9 fingers, a 30/0.2 µm sample pair,
14 µm loads, about 1.9 mA of core current) is sized by the I/Q row and the band edges with the drawn buffers
as its load, not by the worst input, and is not on the plot. Both topologies in the fronts drive the
DC-coupled schematic buffers of that time. All figures are of schematics (`make sweep-fronts`, 2026-12-25,
runs and commits in doc/sweeps.md); layout, which moves the curve, and the mismatch of the conventional
latch's short loads (4.95–9.04 µm) are in none of them. The first comparison, at the product's loads of that
time, is in doc/sweeps.md.

### I/Q phase error

Over the 30 fixed-seed mismatch samples at tt, 2.0 GHz, the rising-edge error (the rows' figure) reads
0.101 ± 0.647° (1σ; mean ± 3σ −1.84 to 2.04°) and the falling-edge error 0.084 ± 0.596°, of opposite sign
in 23 of 30 samples. The phase error of the fundamental reads 0.113 ± 0.231°. The duty cycles read
49.98 ± 0.24 % (I) and 49.98 ± 0.18 % (Q), within 49.37–50.52 %. The edge errors are mostly the duty
cycles and the offsets that move the zero crossings: the latches' outputs are AC-coupled into the buffers,
so the latches' DC offset stays out, and what remains is mostly the buffers' input pairs and loads. A mixer
driven hard by these outputs switches near their zero crossings, so the rows keep the edge figure, the
stricter one. Between the last two windows of 20 LO periods the figure moves by at most 0.0088°.

![I/Q phase error](plots/iq_phase_hist.png)

The chain bench's 30 samples in the CI run of d5ec0dd (the same runs as iq_mismatch; extracted core and
buffers, schematic VCO and bias), each sample's post.log from meas/iq_phase.tcl, which prints
phase_err_deg (rising), phase_err_fall_deg, phase_err_fund_deg, phase_drift_deg, duty_i_pct and
duty_q_pct. `make sweep-iq` runs the same 30 samples outside CI.

## Outputs and start-up

![LO outputs](plots/lo_waveforms.png)

I and Q at tt with the chain tuned to f_LO = 2.0006 GHz, 100 fF per side: 608 mV peak differential, I/Q
error −0.010° (the chain bench's record at tt in the CI run of d5ec0dd; extracted core and buffers,
schematic VCO and bias). The swing of the weaker buffer at 2.1 GHz is in the results table (buffer_swing).

![Start-up](plots/startup.png)

The VCO from its bias step, band 3 at VTUNE 1.6 V, seeded by the tank's own noise (`signoff sim
benches/sweep.toml startup --corner C --samples 0 --at tankrecord=1`, the commands of `make sweep-startup`,
2026-12-25 15:29 UTC, benches and cells of commit d5ec0dd; schematic VCO, extracted core and buffers loading
the tank): 90 % of the final amplitude in 15.7 ns (tt), 13.6 ns (ss_cold), 18.3 ns (ss_hot) and 13.1 ns
(ff_cold), the same figures as the CI run's rows. The bench's reference source returns its 1 MΩ source
resistance to VDD, so before the step up to VDD/1 MΩ (1.8 µA at 1.8 V) already flows into IBIAS and the bias
block's mirror gates start near their threshold. A reference that carries no current before its step adds
the bias block's own settling to these times; that case was not run for this datasheet.

## Power

| Supply | Current at tt (mA) | Power at tt (mW) |
|---|---|---|
| VDD_VCO (VCO and bias block) | 2.690 | 4.84 |
| VDD_DIV (divider core) | 1.879 | 3.38 |
| VDD_BUF (both buffers) | 3.889 | 7.00 |
| IBIAS reference | 0.100 | 0.18 |
| Total | | 15.41 |

From the chain bench at tt, 1.8 V, tuned to f_LO = 2.0006 GHz, in the CI run of d5ec0dd (extracted core
and buffers, schematic VCO and bias); the row power in the results table is the same figure.

## Layout of the divider core and the output buffer

![Divider core layout](plots/pinqo_div_layout.png)

The core (both latches with their control pairs, the shared tail mirror row, the clock coupling and its
bias, the VCK replica) is 81.8 × 104.3 µm, drawn by layout/pinqo_div.tcl from the kit's device generators:
pairs interdigitated with dummies, master and slave mirrored about the core's axis, one common-centroid tail
row, ground shields between rows.

![Output buffer layout](plots/pinqo_buf_layout.png)

The output buffer (coupling capacitors, gate and bias resistors, the input pair, the tail mirror, the loads)
is 49.6 × 115.7 µm, drawn by layout/pinqo_buf.tcl: the input pair interdigitated with dummies, the tail
mirror common-centroid about its diode, the loads side by side with dummies, the two halves mirror images
about the block's axis; one layout serves both buffers, and the README's Layout section gives how the I and
Q buffers stand against the core as mirror images. Both blocks are clean in DRC (Magic and the kit's
KLayout deck) and match in LVS; their extraction (capacitance only) is what every bench above simulates
(CI run of d5ec0dd: SIGNOFF PASS for pinqo_div and pinqo_buf).

## Model

model/pinqo_lo.sv is a real-number SystemVerilog model of the whole block.

| Port | Type | Description |
|---|---|---|
| vtune | input real | tuning voltage (V) |
| b1, b0 | input logic | band bits |
| lo_i, lo_q | output real | I and Q, differential (V) |
| f_vco | output real | the VCO's frequency now (Hz) |

It computes the tank capacitance C = C_0 + (2·B1 + B0)·C_unit + C_varactor·(1 + tanh((VTUNE − V_CENTRE)/
V_WIDTH))/2 and f_VCO = 1/(2π·sqrt(L_TANK·C)); the divider's phase advances at f_VCO/2, and I and Q are the
buffers' swing (SWING at 2 GHz plus SWING_SLOPE per Hz) times cosines of it, Q lagging by 90° plus
IQ_ERROR_DEG. The model bench (benches/model.tcl) fits these parameters at each corner from the chain's
transistor runs and writes them into its run folder as pinqo_lo_params.svh; benches/model_tb.sv shows how
to instantiate the model with them. The parameters of the four corners are in doc/sweeps.md. Use the model
for loop-level work (tuning range, band choice, K_VCO, LO frequency); it carries no phase noise, start-up,
band-switch transient or supply pushing, which are given above from the transistors.

# Pinqo sweeps

Long runs for the datasheet through benches/sweep.toml, outside CI. Each section names its runs.

## The set on the drawn buffers

The sweeps' commands (the `signoff sim` lines of the Makefile's sweep targets, a few corners side by side),
run on this machine on 2026-12-25 from 15:20 to 15:34 UTC on the benches, model and cells of commit
d5ec0dd, with the divider core and both buffers extracted from their layouts (capacitance only) and the VCO
and bias block as schematics, except the control pair's currents (schematic core and buffers). Their
figures are in the datasheet, beside the plots that `make plots`' plot targets drew from them:

| Sweep | Commands | Wall time | Figures |
|---|---|---|---|
| sensitivity, 3.0–5.0 GHz | `signoff sim benches/sweep.toml sensitivity --corner C --samples 0 -j 2 --at fin=3.0e9,...,5.0e9`, four corners side by side | 5 min 10 s | worst in the band 58.7 (tt), 43.1 (ss_cold), 153.4 (ss_hot, 4.6 GHz), 70.7 mV (ff_cold); at ss_hot 209.7 mV at 4.8 GHz and 375.7 mV at 5.0 GHz, the only misses of 200 mV, both above the VCO's 4.36 GHz there |
| model | `signoff sim benches/sweep.toml model_sweep --corner C --samples 0`, four side by side | 2 min 48 s | model_tuning 0.373 (tt), 0.564 (ss_cold), 0.402 (ss_hot), 0.467 % (ff_cold); fit C_0 660.5 / 632.3 / 663.5 / 653.7 fF, C_unit 80.6 / 90.6 / 91.8 / 70.6 fF, C_varactor 279.7 / 256.7 / 287.0 / 235.7 fF, step centre 1.362 / 1.389 / 1.268 / 1.413 V, width 0.365 / 0.323 / 0.385 / 0.310 V |
| start-up | `signoff sim benches/sweep.toml startup --corner C --samples 0 -j 1 --at tankrecord=1` | with the next | t90 15.67 / 13.63 / 18.34 / 13.09 ns |
| control pair's currents | `signoff sim benches/sweep.toml --schematic pair_currents --corner C --samples 0` | 1 min 29 s with the start-up | hold / sample 0.372 / 0.368 / 0.371 / 0.379 |
| band switch | `signoff sim benches/sweep.toml bandswitch --corner C --samples 0` | 3 min 39 s with the pushing | to 0.1 %: 19.0 / 26.75 / 32.75 / 11.0 ns; divided throughout |
| supply pushing | `signoff sim benches/sweep.toml pushing --corner C --samples 0` | as above | all three supplies: 114.1 / 90.2 / 125.2 / 85.3 MHz/V of f_LO |

The I/Q histogram and the LO waveforms were drawn from the chain runs of the CI run of d5ec0dd (its 30
samples and its tt run, copied into build/sweep/chain_mc and build/sweep/chain.tt), not from separate
sweep-iq and sweep-waveforms runs. sweep-compare and sweep-fronts were not run again: the comparison with a
conventional latch stands on the schematics of the latch and buffers of its time (below). The sections below
describe the earlier runs, on the latch and buffers of their time; where a datasheet figure came from them
it has been replaced by the figures above.

## The whole set from a clean clone

`make sweep` on a clean clone of commit 1213753, 2026-12-25 04:27 to 05:28 UTC (61 min 21 s wall, this
machine, no other run at the time), then `make plots` in the same clone. Every sweep below ran one after
another and printed the figures that its section gives, and `make plots` wrote every PNG in doc/plots/
byte for byte as committed. Two targets exited non-zero, and `make sweep` with them (exit 2, after running
the rest):

- sweep-sensitivity: at ss_hot the divider does not divide at 5.0 GHz (section "Divider sensitivity across
  3.0 to 5.0 GHz").
- sweep-iq: the 30 mismatch samples miss the row iq_mismatch (−3.31 to 2.95 deg on the rising edges),
  which is pending in signoff/pending; the run's figures are complete.

sweep-fronts and plot-fronts were added after that run and are not part of it (section "The fronts at equal
speed").

## Tuning curves and K_VCO from the model

`make sweep-model` runs the model bench (benches/model.tcl with --sweep, through benches/sweep.toml) at
each corner: the whole chain's transistors at 24 fit points and 12 check points (VTUNE 0.2, 0.5, 0.8, 1.1,
1.3 and 1.6 V fitted, 0.35, 0.95 and 1.45 V checked, in every band), the fit, model/pinqo_lo.sv in Icarus at
every fit and check point, and then the fitted model at 10 mV steps of VTUNE from 0.2 to 1.6 V in every band
(model_sweep.txt in the run folder). `make plots` draws doc/plots/tuning.png and doc/plots/kvco.png from it.

**Netlist.** The transistor points simulate the divider core extracted from build/layout/pinqo_div.gds
(capacitance only) with the VCO, bias block and buffers as schematics; the curves are the model's.

**Run.** `make sweep-model` on this machine, 2026-12-25 03:44 to 03:54 UTC (9 min 21 s, with two other
sweeps sharing the cores), with the model, its bench and the cells of commit 04c2b55.

| Corner | C_0 (fF) | C_unit (fF) | C_varactor (fF) | Step centre (V) | Step width (V) | Fit rms in C | Largest error at fit points | Largest error at check points (model_tuning) |
|---|---|---|---|---|---|---|---|---|
| tt | 649.85 | 80.51 | 280.83 | 1.365 | 0.369 | 0.25 % | 0.31 % | 0.37 % |
| ss_cold | 621.24 | 90.46 | 255.87 | 1.388 | 0.325 | 0.33 % | 0.48 % | 0.55 % |
| ss_hot | 652.46 | 91.69 | 287.36 | 1.271 | 0.385 | 0.30 % | 0.31 % | 0.41 % |
| ff_cold | 643.39 | 70.50 | 238.16 | 1.418 | 0.315 | 0.19 % | 0.25 % | 0.46 % |

L_TANK is 2 nH, the tank inductor's value; only L·C sets the frequency, so the capacitances are those that go
with it. The model's swing matches the transistors' within 0.58 % at the check points (673.2 mV at tt,
623.1 mV at ff_cold), and its I/Q error is the transistors' at the record point (band 1, VTUNE 1.1 V):
−0.177° (tt), −0.249° (ss_cold), −0.322° (ss_hot), −0.174° (ff_cold).

LO range of each band over 0.2–1.6 V and K_VCO (of f_VCO) from the model sweep:

| Corner | Band 0 (GHz) | Band 1 | Band 2 | Band 3 | Steepest K_VCO, band 0 to 3 (MHz/V) | at VTUNE (V) | K_VCO at 0.6 V, band 0 to 3 (MHz/V) |
|---|---|---|---|---|---|---|---|
| tt | 1.908–2.206 | 1.826–2.081 | 1.753–1.975 | 1.688–1.884 | 983, 847, 740, 654 | 1.32 | 78, 66, 56, 49 |
| ss_cold | 1.962–2.257 | 1.862–2.109 | 1.776–1.987 | 1.701–1.883 | 1099, 923, 790, 686 | 1.35 | 44, 36, 30, 26 |
| ss_hot | 1.880–2.201 | 1.791–2.061 | 1.713–1.945 | 1.644–1.847 | 953, 806, 694, 605 | 1.22 | 142, 117, 99, 84 |
| ff_cold | 1.960–2.218 | 1.881–2.106 | 1.811–2.009 | 1.748–1.924 | 1023, 894, 790, 705 | 1.39 | 29, 25, 21, 19 |

The varactor's gate sits near 0.28 V, so its C–V step lies at VTUNE 1.27–1.42 V and K_VCO is tens of MHz/V
below 0.6 V and up to 1.1 GHz/V near the step. The band bits' swapped-wiring fault (tests/faults/
band_bits_swap.patch) read 5.31 % at tt in a scratch run of the patched copy, against the 2 % limit.

## Control pair against a conventional latch

You find here Pinqo's divider beside a conventional SCL divider of the same devices, at equal worst in-band
sensitivity, and the hold and sample pair currents of Pinqo's latch. `make sweep-compare` runs it all;
`make plot-compare` draws doc/plots/compare_sensitivity.png from its tt runs. That comparison sets curves
centred at different frequencies side by side; the fronts at equal speed at the end of this section
(`make sweep-fronts`) replace it as the datasheet's figure.

**Netlist.** Both dividers are schematics: Pinqo's pinqo_div and pinqo_latch as in cells/, the comparison
divider as in benches/compare/, each with the schematic bias block (pinqo_bias fed 100 uA), both schematic
buffers and their 100 fF loads. The benches run with `--schematic`, so Pinqo's core is not the extracted
one here; its figures are lower than the sign-off's on the extracted core (at ss_hot, 4.6 GHz, 16.1 mV here
against 106.8 mV in the CI run of 305172b). The conventional divider is not drawn, so the schematic is the
footing on which both are judged.

**Runs.** `signoff sim benches/sweep.toml BENCH --schematic --samples 0 -j 2 --corner C --at ...` on this
machine, 2026-12-25 03:20 to 03:42 UTC, with the decks and cells of commit 6998a09 (only a comment of
scl_latch changed since), output in
build/sweep/NAME.C as in the Makefile. The first three series ran under `make sweep-compare` as it stood
then; the pair currents and the 13 and 14 finger series ran by hand with the commands that the target now
holds, and the whole target in its final form was not run end to end. The tail sizing runs at tt went to
scratch folders build/sweep/try.* with the same command; those with Pinqo's loads (try.scl to try.scl4)
ran before the cell had its loadlength parameter, with the loads written as 26.5 um, the same netlist.

Sensitivity is the least peak differential input at the divider's pins from the 50 ohm generator for correct division (benches/compare/sensitivity.ctl, the
bisection of benches/sensitivity.sp, 400 mV bracket top, 7 bisection steps); "none" means that the 400 mV
top did not divide, so the run gives no figure. Core current is VDD_DIV plus the divider's reference,
at 4.2 GHz and 200 mV at the pins, over the last 20 LO periods.

### The two dividers

| Divider | Tail | Sample / hold / clock pair (um, 4 fingers, L 0.15) | Loads (res_high_po, um) |
|---|---|---|---|
| Pinqo (cells/pinqo_div.spice) | I_M 7 and I_X 6 fingers of 50 uA; sample pair on I_M + 2 I_X, hold pair on I_M | 20 / 14 / 14, control pair 12 | 5.73 x 26.5 |
| Conventional, Pinqo's loads | N fingers, one tail for both pairs | 20 / 14 / 2N | 5.73 x 26.5 |
| Conventional, loads at Pinqo's swing | N fingers | 20 / 14 / 2N | 5.73 x (26.5 x 7 / N) |

The conventional latch (benches/compare/scl_latch.spice) keeps Pinqo's sample pair, hold pair and loads and
drops the control pair; its clock pair is 2 um a tail finger, the density of Pinqo's clock and control pairs
that the VCK replica copies, so at 13 fingers the clock gates carry Pinqo's gate load. The divider
(benches/compare/scl_div.spice) has pinqo_div's coupling capacitors, bias resistors, VCK replica and tail
reference. The second series shortens the loads in proportion to the tail, so that the swing stays at
Pinqo's hold swing (7 fingers into 26.5 um); it is not the comparison as first set out (Pinqo's loads), and
is here because that one has no point of equal sensitivity.

### Tail sizing at tt

With Pinqo's loads no tail reaches Pinqo's worst in-band 70.1 mV (build/sweep/try.scl2 to try.scl4):

| Tail (fingers) | 3.4 GHz (mV) | 4.6 GHz (mV) | Core current (mA) |
|---|---|---|---|
| 10 | 97.7 | none | 1.027 |
| 13 | 76.5 | none | 1.301 |
| 16 | 71.3 | 183.6 | 1.572 |
| 17, 18 | not run | 168.3, 156.1 | 1.651, 1.736 |
| 19 | 66.3 | 150.0 | 1.825 |
| 20, 21 | not run | 156.5, 169.2 | 1.897, 1.971 |
| 22 | 83.1 | 191.3 | 2.089 |
| 28 | 230.8 | 377.9 | none (no division at 200 mV) |
| 36 | none | none | none |

With loads at Pinqo's swing (build/sweep/try.scl5, try.scl6): 8 fingers 94.2 mV at 3.4 GHz and none at
4.6 GHz; 10 fingers 35.0 and 138.1 mV; 11 and 12 fingers bracket Pinqo (below); 13 fingers 15.3 and
44.6 mV; 16 fingers 45.5 and 13.5 mV. At ss_hot, 4.6 GHz, 13, 14 and 15 fingers need 100.8, 69.6 and
54.2 mV (build/sweep/try.sclhot).

### Sensitivity and core current at the four corners

Least input at 3.4 / 3.8 / 4.2 / 4.6 GHz (mV), the worst of them, and the core current at 4.2 GHz
(build/sweep/sensitivity_pinqo.C, sensitivity_scl.C, sensitivity_scl_swing.C, sensitivity_scl_corners.C).

| Divider | Corner | 3.4 | 3.8 | 4.2 | 4.6 | Worst in band | Core current (mA) |
|---|---|---|---|---|---|---|---|
| Pinqo | tt | 70.1 | 54.7 | 45.8 | 33.5 | 70.1 | 1.294 |
| Pinqo | ss_cold | 54.7 | 42.5 | 33.5 | 24.5 | 54.7 | 1.236 |
| Pinqo | ss_hot | 51.9 | 40.0 | 28.0 | 16.1 | 51.9 | 1.212 |
| Pinqo | ff_cold | 85.2 | 72.9 | 63.8 | 54.7 | 85.2 | 1.332 |
| Conventional, Pinqo's loads, 19 | tt | 66.3 | 94.3 | 119.0 | 150.0 | 150.0 | 1.825 |
| Conventional, Pinqo's loads, 19 | ss_cold | 116.2 | 153.3 | 187.1 | none | none | 1.678 |
| Conventional, Pinqo's loads, 19 | ss_hot | 187.3 | 236.7 | none | none | none | none (1.636 at 3.4 GHz) |
| Conventional, Pinqo's loads, 19 | ff_cold | 18.8 | 34.7 | 50.4 | 62.8 | 62.8 | 1.895 |
| Conventional, swing loads, 11 | tt | 22.6 | 38.2 | 60.0 | 91.3 | 91.3 | 1.125 |
| Conventional, swing loads, 11 | ss_cold | 29.0 | 44.6 | 66.4 | 97.7 | 97.7 | 1.072 |
| Conventional, swing loads, 11 | ss_hot | 50.6 | 85.0 | 135.0 | 222.8 | 222.8 | 1.063 |
| Conventional, swing loads, 11 | ff_cold | 18.2 | 9.5 | 16.3 | 25.7 | 25.7 | 1.162 |
| Conventional, swing loads, 12 | tt | 13.0 | 25.8 | 41.4 | 63.2 | 63.2 | 1.218 |
| Conventional, swing loads, 12 | ss_cold | 19.7 | 32.2 | 47.8 | 69.7 | 69.7 | 1.161 |
| Conventional, swing loads, 12 | ss_hot | 35.2 | 57.0 | 91.3 | 141.4 | 141.4 | 1.156 |
| Conventional, swing loads, 12 | ff_cold | 27.2 | 15.0 | 9.6 | 16.4 | 27.2 | 1.255 |
| Conventional, swing loads, 13 | tt | 15.3 | 13.4 | 29.1 | 44.6 | 44.6 | 1.310 |
| Conventional, swing loads, 13 | ss_cold | 10.2 | 23.0 | 35.5 | 51.0 | 51.0 | 1.250 |
| Conventional, swing loads, 13 | ss_hot | 22.8 | 41.5 | 63.3 | 100.8 | 100.8 | 1.247 |
| Conventional, swing loads, 13 | ff_cold | 36.4 | 24.1 | 15.1 | 9.8 | 36.4 | 1.347 |
| Conventional, swing loads, 14 | tt | 24.1 | 12.5 | 16.7 | 32.3 | 32.3 | 1.402 |
| Conventional, swing loads, 14 | ss_cold | 12.3 | 13.7 | 26.3 | 38.7 | 38.7 | 1.339 |
| Conventional, swing loads, 14 | ss_hot | 13.3 | 29.2 | 47.9 | 69.6 | 69.6 | 1.337 |
| Conventional, swing loads, 14 | ff_cold | 42.5 | 33.3 | 20.9 | 15.3 | 42.5 | 1.439 |

### The datasheet's figure

The saving is the conventional divider's core current less Pinqo's, over the conventional one's, both at tt
and 4.2 GHz; a negative saving means that Pinqo draws more.

| Equal worst in-band sensitivity | Pinqo | Conventional neighbours | Saving |
|---|---|---|---|
| at tt, Pinqo's loads | 70.1 mV, 1.294 mA | none: the best tail (19 fingers) needs 150.0 mV at 1.825 mA | no equal point; 29.1 % less current at less than half the input |
| at tt, loads at Pinqo's swing | 70.1 mV, 1.294 mA | 11 fingers: 91.3 mV, 1.125 mA; 12 fingers: 63.2 mV, 1.218 mA | −15.0 % and −6.2 % |
| worst over the four corners, loads at Pinqo's swing | 85.2 mV (ff_cold), 1.294 mA | 13 fingers: 100.8 mV (ss_hot), 1.310 mA; 14 fingers: 69.6 mV (ss_hot), 1.402 mA | 1.2 % and 7.7 % |

On the schematic at tt, a conventional latch whose loads are sized for Pinqo's swing matches Pinqo's worst
in-band input with 11 to 12 fingers and draws 6 to 15 % less. Pinqo's curve is flatter across the corners:
its worst input moves from 51.9 to 85.2 mV, the conventional divider's from 27.2 to 141.4 mV (12 fingers),
so at equal worst input over the four corners Pinqo saves 1 to 8 %. With Pinqo's own loads the conventional
latch is too slow at 4.6 GHz at any tail. None of this includes layout: only Pinqo's core is drawn, and its
wiring moved Pinqo's worst point from 3.4 GHz (schematic) to 4.6 GHz at ss_hot (extracted). The swing
loads are shorter than Pinqo's (14.3 um at 13 fingers), and their mismatch, which sets much of the I/Q
phase error, was not simulated.

### Hold and sample pair currents

One latch's hold pair and sample pair drain currents, averaged over the last 8 whole input cycles (clock
periods) after the generator's phase step, at 4.2 GHz and 200 mV at the pins, in the dividing state
(benches/compare/pair_currents.sp and pair_currents.ctl, build/sweep/pair_currents.C). The pairs are inner
devices of the latch, probed by name, so this bench needs the schematic core. As a check of the probes, the
sum of both pairs over the latch's tails prints 1.0001 to 1.0002 at every corner. The conventional divider
(13 fingers, Pinqo's loads) is the measure's known answer, a ratio near 1.

| Corner | Pinqo sample pair (uA) | Pinqo hold pair (uA) | Pinqo hold / sample | Conventional hold / sample |
|---|---|---|---|---|
| tt | 430.87 | 161.78 | 0.375 | 0.971 |
| ss_cold | 414.79 | 156.01 | 0.376 | 0.962 |
| ss_hot | 404.76 | 153.60 | 0.379 | none: it does not divide at 4.2 GHz, 200 mV |
| ff_cold | 439.91 | 163.18 | 0.371 | 0.953 |

The ratio is near the tails' 7 / 19 = 0.368. At ss_hot the known answer gives no figure, because the
conventional divider with Pinqo's loads does not divide there (see the sensitivity table); the case stays
in as a listed miss.

### The fronts at equal speed

The comparison above kept each divider's loads from elsewhere, so it set a divider whose sensitivity minimum
lies above 4.6 GHz (Pinqo on the schematic) beside ones whose minima lie below 3.4 GHz (finding E8 of
doc/review.md). Here each topology gets, at each tail, the load (and for Pinqo's topology the I_X split)
that gives the least worst input over 3.4–4.6 GHz and the four corners, and the two fronts are set side by
side. `make sweep-fronts` runs it; `make plot-fronts` draws doc/plots/compare_fronts.png from its table
(FRONTS_DIR/fronts.txt, FRONTS_DIR being build/sweep/fronts unless set).

**Netlist.** Schematics of both topologies, each with the schematic bias block fed 100 uA, both schematic
buffers and their 100 fF loads, driven from the 50 ohm generator, as the decks above:
benches/compare/sensitivity_ctrl.sp and pair_currents_ctrl.sp for Pinqo's topology (ctrl_div and
ctrl_latch, copies of pinqo_div and pinqo_latch with their sizes as parameters, outside the product), and
benches/compare/sensitivity_scl_scaled.sp for the conventional one (scl_div with its pairs scaled).

**Sizes.** Every width follows the current that its device carries, at the density of the same device in
pinqo_latch:

| Device | Pinqo's topology (I_M, I_X in 50 uA fingers) | Conventional (N fingers) |
|---|---|---|
| Tails (L 0.5) | 5 um a finger: I_M and I_X fingers | 5 um a finger: N fingers |
| Sample pair | 20/19 um a finger of I_M + 2·I_X (20 um at 7 and 6) | 20/19 um a finger of N |
| Hold pair | 2 um a finger of I_M | 2 um a finger of N |
| Clock pair | 2 um a finger of I_M | 2 um a finger of N |
| Control pair | 2 um a finger of I_X | none |
| Loads (res_high_po, 5.73 um wide) | length searched | length searched |

Every pair keeps four fingers at L 0.15. The clock coupling capacitors and their bias resistors, the VCK
replica, the tail reference finger and its capacitor, the buffers and the wire estimates are pinqo_div's in
both, at every tail. The tails are 10, 14, 19 and 25 fingers a latch (I_M + I_X for Pinqo's topology),
about 1.0, 1.4, 1.85 and 2.4 mA of core current. Pinqo's I_X is 3, 5 or 6 fingers at 10; 2, 4, 6 or 8 at 14;
3, 6, 9 or 11 at 19; 4, 8, 12 or 15 at 25. The smallest split at 14, 19 and 25 fingers was added after the
first pass, where the next one up had come out best.

**Search** (benches/compare/fronts.tcl, tests in tests/test_fronts.tcl). For each configuration the load
length is bisected on a log scale between half and twice a first guess that scales as 1/tail: 34 um at 13
fingers for Pinqo's topology and 8 um for the conventional one, from trial runs at tt, ss_hot and ff_cold
(34 um is also near the best length at Pinqo's own tail and split). Each length is run at 3.4 and 4.6 GHz at
the four corners (eight runs); where the worst input at 3.4 GHz is the larger, the divider is too fast and
the next length is longer, else shorter. A length that divides at neither edge sends the search toward the
best length so far, or shorter while none has divided. Five steps; if every step went the same way, four
more beyond that end. Then a local check: 1.15 times above and below the best length, then on the better
way while each step improves, at most four more. The length with the least worst input over both edges and
the four corners is the choice. Only the band edges are simulated in the search, because the V-shaped curve
has its worst there; the chosen length is then run at 3.8 and 4.2 GHz at the four corners too, and the
figure is the worst over all sixteen points. At every chosen length that worst lies at 3.4 or 4.6 GHz. The
least input is read to 3.1 mV (400 mV bracket top, seven bisection steps), the length to about 4.4 % (9 %
in the four steps beyond the first bracket, 15 % in the local check). Core current is VDD_DIV plus the
divider's reference at tt, 4.2 GHz, 200 mV at the pins, over the last 20 LO periods, as above; the hold /
sample ratio is pair_currents_ctrl's at the chosen size (benches/compare/pair_currents.ctl).

**The copy at Pinqo's own sizes.** `signoff sim benches/sweep.toml sensitivity_ctrl --schematic --samples 0
-j 3 --corner tt --at fin=3.4e9,3.8e9,4.2e9,4.6e9` (ctrl_div at its defaults, I_M 7, I_X 6, loads 26.5 um),
2026-12-25 07:32 UTC, read 70.146, 54.736, 45.834 and 33.542 mV and 1.2941 mA at 4.2 GHz: the digits of
sensitivity_pinqo at tt (its run beside it for 3.8 and 4.2 GHz, and the same sweep's product run below for
all four). With the pair widths of scl_latch now parameters, sensitivity_scl at 19 fingers with Pinqo's
loads read 66.257 mV at 3.4 GHz, tt, as in the table above (66.3).

**Runs.** On this machine, 2026-12-25, with other simulations sharing the cores, FRONTS_DIR set to a folder
outside the clone. The whole target in its final form was not run end to end; its stages ran as follows,
each with the search steps that fronts.tcl now has (the later changes only add the local check and the case
in which no length has divided yet, which no configuration of the first pass met).

| Stage | Command | Commit | Time (UTC) | Exit |
|---|---|---|---|---|
| searches of the first 16 configurations, pinqo_div's point, table | `make sweep-fronts FRONTS_DIR=...` (the target without its local check then) | d1fdcce; scl_T19 and scl_T25 started on the working copy of eb6d94b, the same search steps | 07:52–09:11 | 0 |
| local check of those 16, table | `tclsh benches/compare/fronts.tcl refine CONFIG DIR`, three at a time, then `summary DIR` | eb6d94b, and e448148 for those started after 09:17 (the same local check) | 09:12–09:35 | 0; the table stopped on the three new configurations' missing results |
| the smaller splits at 19 and 25 fingers | `search` then `refine` of ctrl_T19_ix3 and ctrl_T25_ix4, two at a time | e448148 (search), f8b2d64 (local check) | 09:36–10:00 | 0 |
| the smallest split at 14 fingers, after the fix for a first length that divides nowhere | `search` then `refine` of ctrl_T14_ix2 | f8b2d64 | 09:40–10:03 | 0 |
| table, plot | `tclsh benches/compare/fronts.tcl summary DIR`, `python3 doc/plots/compare_fronts.py DIR doc/plots/compare_fronts.png` | f8b2d64 | 10:03 | 0 |

Run as one target, this is about two hours on this machine with other work on the cores: 79 minutes for
the first 16 searches, 23 for their local checks, about 25 for the three added splits, three ngspice jobs
at a time.

Two earlier launches of the target were stopped by hand: the first after two minutes, to move the
bisection into a procedure of its own with tests, and the second after eleven minutes, when the search had
stopped at a length that divided at neither edge (doc/design-notes.md). A first pass of ctrl_T14_ix2 at
commit e448148 stopped with no figure at its first length, 31.57 um, for the same reason (design notes);
its second pass is the one in the table.

To see that the final code gives the same figures, `search` then `refine` of ctrl_T14_ix4, scl_T10 and
ctrl_T10_ix6 ran again at commit 0d801c0 into a fresh folder (10:04–10:20 UTC, three at a time, exit 0):
every length, every figure and every result.txt came out identical, including scl_T10's move by the local
check and ctrl_T10_ix6's turn at a length that divided at neither edge.

#### Every configuration

The worst least input over 3.4–4.6 GHz and the four corners at the chosen load, where it lies, the least
input at 3.4 / 3.8 / 4.2 / 4.6 GHz at each corner (mV), the core current at 4.2 GHz, 200 mV at the pins,
the hold / sample pair current ratio over the four corners (Pinqo's topology), and how many lengths were
run (eight runs each). The configuration's name gives the topology, the tail a latch in fingers and, for
Pinqo's, I_X. pinqo_div as sized is the product's own divider (sensitivity_pinqo, the same sweep).

| Configuration | Tail | I_M / I_X | Load (um) | Worst in band (mV) | At | tt | ss_cold | ss_hot | ff_cold | Core current, tt (mA) | Over the corners (mA) | Hold / sample | Lengths run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ctrl_T10_ix3 | 10 | 7 / 3 | 20.27 | 64.8 | ff_cold, 3.4 GHz | 49.4 / 37.1 / 21.7 / 15.8 | 33.8 / 21.6 / 12.6 / 19.2 | 31.0 / 15.7 / 28.4 / 56.5 | 64.8 / 52.4 / 40.0 / 30.8 | 1.024 | 0.962–1.060 | 0.550–0.554 | 11 |
| ctrl_T10_ix5 | 10 | 5 / 5 | 40.53 | 58.0 | ff_cold, 3.4 GHz | 42.9 / 30.6 / 21.6 / 12.6 | 30.6 / 21.6 / 12.6 / 10.1 | 24.7 / 16.0 / 22.5 / 44.3 | 58.0 / 45.7 / 39.7 / 33.7 | 1.015 | 0.931–1.055 | 0.336–0.349 | 7 |
| ctrl_T10_ix6 | 10 | 4 / 6 | 48.20 | 70.2 | ff_cold, 3.4 GHz | 58.3 / 49.2 / 43.3 / 37.3 | 46.4 / 37.3 / 31.5 / 47.8 | 46.7 / 34.6 / 22.4 / 66.3 | 70.2 / 61.0 / 55.1 / 49.0 | 1.009 | 0.903–1.053 | 0.250–0.268 | 7 |
| ctrl_T14_ix2 | 14 | 12 / 2 | 12.17 | 69.4 | ss_hot, 4.6 GHz | 43.0 / 27.6 / 15.8 / 22.6 | 24.3 / 12.4 / 16.5 / 29.1 | 18.5 / 19.5 / 41.4 / 69.4 | 61.4 / 49.0 / 39.8 / 27.4 | 1.399 | 1.325–1.442 | 0.770–0.777 | 11 |
| ctrl_T14_ix4 | 14 | 10 / 4 | 19.60 | 54.4 | ff_cold, 3.4 GHz | 39.4 / 24.2 / 12.6 / 16.8 | 23.8 / 15.4 / 10.6 / 20.2 | 18.3 / 13.6 / 29.3 / 51.0 | 54.4 / 42.0 / 33.0 / 20.7 | 1.39 | 1.303–1.439 | 0.567–0.571 | 7 |
| ctrl_T14_ix6 | 14 | 8 / 6 | 31.57 | 57.6 | ss_hot, 4.6 GHz | 39.1 / 27.3 / 15.5 / 10.7 | 27.5 / 16.3 / 17.7 / 27.1 | 22.6 / 23.7 / 36.0 / 57.6 | 57.1 / 44.9 / 36.0 / 27.1 | 1.378 | 1.258–1.430 | 0.406–0.427 | 7 |
| ctrl_T14_ix8 | 14 | 6 / 8 | 35.95 | 94.0 | ff_cold, 3.4 GHz | 76.0 / 63.9 / 55.1 / 46.1 | 58.5 / 47.1 / 38.8 / 55.5 | 62.2 / 47.3 / 35.6 / 33.0 | 94.0 / 81.8 / 69.6 / 60.5 | 1.373 | 1.232–1.428 | 0.272–0.290 | 7 |
| ctrl_T19_ix3 | 19 | 16 / 3 | 10.67 | 60.7 | ff_cold, 3.4 GHz | 48.5 / 33.3 / 18.5 / 20.0 | 29.7 / 18.0 / 13.6 / 23.6 | 27.4 / 16.6 / 29.6 / 54.5 | 60.7 / 48.2 / 35.9 / 27.0 | 1.859 | 1.769–1.906 | 0.739–0.752 | 11 |
| ctrl_T19_ix6 | 19 | 13 / 6 | 19.56 | 59.4 | ff_cold, 3.4 GHz | 41.8 / 27.3 / 16.6 / 21.0 | 29.8 / 15.4 / 15.0 / 24.6 | 21.9 / 18.0 / 36.7 / 58.2 | 59.4 / 44.1 / 32.1 / 23.7 | 1.846 | 1.730–1.901 | 0.532–0.545 | 7 |
| ctrl_T19_ix9 | 19 | 10 / 9 | 26.49 | 83.5 | ff_cold, 3.4 GHz | 69.2 / 54.3 / 42.8 / 31.2 | 47.7 / 44.1 / 47.9 / 60.0 | 47.5 / 40.3 / 40.9 / 52.9 | 83.5 / 68.2 / 56.2 / 47.7 | 1.827 | 1.644–1.902 | 0.365–0.382 | 7 |
| ctrl_T19_ix11 | 19 | 8 / 11 | 27.66 | 123.4 | ff_cold, 3.4 GHz | 109.2 / 94.3 / 79.0 / 70.8 | 83.9 / 70.4 / 56.3 / 72.8 | 89.9 / 72.6 / 58.2 / 53.0 | 123.4 / 108.0 / 96.0 / 84.0 | 1.83 | 1.644–1.899 | 0.270–0.280 | 7 |
| ctrl_T25_ix4 | 25 | 21 / 4 | 9.23 | 62.8 | ff_cold, 3.4 GHz | 50.9 / 32.9 / 18.8 / 21.0 | 32.0 / 21.0 / 14.3 / 24.7 | 26.9 / 17.1 / 33.7 / 58.5 | 62.8 / 50.2 / 38.0 / 26.0 | 2.409 | 2.293–2.466 | 0.738–0.747 | 7 |
| ctrl_T25_ix8 | 25 | 17 / 8 | 16.21 | 70.5 | ff_cold, 3.4 GHz | 53.1 / 35.4 / 21.8 / 18.6 | 37.9 / 24.6 / 18.9 / 26.2 | 30.8 / 21.9 / 35.0 / 59.4 | 70.5 / 55.1 / 43.5 / 32.0 | 2.389 | 2.232–2.461 | 0.524–0.544 | 7 |
| ctrl_T25_ix12 | 25 | 13 / 12 | 21.02 | 109.8 | ff_cold, 3.4 GHz | 96.3 / 78.7 / 60.8 / 46.4 | 65.1 / 71.3 / 77.5 / 92.5 | 72.3 / 70.7 / 76.6 / 91.5 | 109.8 / 91.5 / 76.4 / 64.8 | 2.376 | 2.133–2.458 | 0.359–0.386 | 7 |
| ctrl_T25_ix15 | 25 | 10 / 15 | 21.95 | 148.9 | ff_cold, 3.4 GHz | 148.7 / 127.3 / 112.9 / 98.2 | 112.6 / 93.6 / 83.5 / 93.4 | 128.1 / 105.2 / 88.1 / 108.0 | 148.9 / 130.5 / 115.4 / 103.8 | 2.369 | 2.127–2.454 | 0.254–0.265 | 7 |
| scl_T10 | 10 | – | 9.04 | 219.1 | ss_hot, 4.6 GHz | 31.2 / 18.8 / 46.9 / 90.7 | 15.5 / 18.9 / 40.8 / 65.8 | 28.1 / 68.8 / 122.0 / 219.1 | 40.5 / 24.9 / 12.5 / 22.0 | 1.032 | 0.975–1.068 | – | 12 |
| scl_T14 | 14 | – | 6.81 | 78.3 | ss_hot, 4.6 GHz | 74.8 / 53.0 / 34.3 / 25.0 | 40.3 / 24.8 / 15.7 / 25.3 | 37.3 / 18.8 / 37.7 / 78.3 | 68.4 / 56.0 / 43.5 / 31.1 | 1.405 | 1.342–1.441 | – | 7 |
| scl_T19 | 19 | – | 6.23 | 66.4 | ss_hot, 4.6 GHz | 55.5 / 40.1 / 21.7 / 19.3 | 30.4 / 18.4 / 13.3 / 29.1 | 27.7 / 19.3 / 38.3 / 66.4 | 61.6 / 52.2 / 39.8 / 30.6 | 1.867 | 1.787–1.910 | – | 7 |
| scl_T25 | 25 | – | 4.95 | 63.7 | ss_hot, 4.6 GHz | 58.3 / 36.6 / 21.7 / 22.8 | 33.2 / 18.0 / 13.5 / 26.6 | 30.4 / 19.2 / 32.5 / 63.7 | 61.4 / 51.8 / 39.4 / 27.0 | 2.421 | 2.321–2.472 | – | 7 |
| pinqo_div as sized | 13 | 7 / 6 | 26.5 | 85.2 | ff_cold, 3.4 GHz | 70.1 / 54.7 / 45.8 / 33.5 | 54.7 / 42.5 / 33.5 / 24.5 | 51.9 / 40.0 / 28.0 / 16.1 | 85.2 / 72.9 / 63.8 / 54.7 | 1.294 | 1.212–1.332 | – | 1 |

Every configuration divided at its chosen length at every corner and frequency; the failures met on the
way (lengths that divided at one edge or neither) are in each search's record, FRONTS_DIR/CONFIG/search.txt.
No search ended at the end of its bracket. The local check moved one choice: the conventional divider at
10 fingers, from 10.40 um (234.9 mV) to 9.04 um (219.1 mV); every other choice stayed.

#### The fronts

Each topology's least worst input at each tail, and the difference at about equal current (a negative
difference means Pinqo's topology needs less input):

| Tail (fingers) | Pinqo's topology: I_M / I_X, load | Worst in band (mV) | Core current (mA) | Hold / sample | Conventional: load | Worst in band (mV) | Core current (mA) | Difference in worst input |
|---|---|---|---|---|---|---|---|---|
| 10 | 5 / 5, 40.53 um | 58.0 (ff_cold, 3.4 GHz) | 1.015 | 0.336–0.349 | 9.04 um | 219.1 (ss_hot, 4.6 GHz) | 1.032 | −74 % |
| 14 | 10 / 4, 19.60 um | 54.4 (ff_cold, 3.4 GHz) | 1.390 | 0.567–0.571 | 6.81 um | 78.3 (ss_hot, 4.6 GHz) | 1.406 | −31 % |
| 19 | 13 / 6, 19.56 um | 59.4 (ff_cold, 3.4 GHz) | 1.846 | 0.532–0.545 | 6.23 um | 66.4 (ss_hot, 4.6 GHz) | 1.867 | −10 % |
| 25 | 21 / 4, 9.23 um | 62.8 (ff_cold, 3.4 GHz) | 2.409 | 0.738–0.747 | 4.95 um | 63.7 (ss_hot, 4.6 GHz) | 2.421 | −1.5 %, inside the 3.1 mV resolution |

At equal worst input: the conventional divider's least, 63.7 mV at 2.421 mA, is beaten by Pinqo's
topology at every tail run, down to 58.0 mV at 1.015 mA, so there the control pair saves at least 58 % of
the core current; at the conventional 66.4 mV (1.867 mA) at least 45 %, and at its 78.3 mV (1.406 mA) at
least 27 %. "At least", because Pinqo's topology was not run below 10 fingers. No conventional tail up to
25 fingers reaches Pinqo's least, 54.4 mV at 1.390 mA.

Pinqo's front is flat: 54.4 to 62.8 mV from 1.0 to 2.4 mA, its worst always at ff_cold, 3.4 GHz. The
conventional front falls with current and meets it at 2.4 mA, its worst always at ss_hot, 4.6 GHz. The best
split moves from I_X = I_M at 10 fingers to I_X of 4 in 25 at 25 fingers; large splits lose at every tail
above 10 fingers (I_X of 11 in 19: 123.4 mV; 15 in 25: 148.9 mV). Pinqo's own split, 6 in 13, run as 6 in
14, gives 57.6 mV at 1.378 mA, 3.2 mV above that tail's best. The product's divider, with the loads that
centre its extracted curve in the band (26.5 um), reads 85.2 mV at 1.294 mA on the schematic: above both
fronts at that current, since on the schematic its curve sits above the band (section above).

None of this includes layout: only Pinqo's core is drawn, and its wiring moves the curve (Pinqo's worst
point is at 3.4 GHz on the schematic and at 4.6 GHz, ss_hot, extracted). The loads chosen here are short
for the conventional divider (4.95 to 9.04 um, against Pinqo's 9.23 to 48.20 um); their mismatch, which
sets much of the I/Q phase error, was not simulated.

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

## Supply step on the running chain

Run: `signoff sim benches/sweep.toml supplystep --corner C --samples 0 --out ...` for C in tt, ss_cold,
ss_hot, ff_cold (the commands of `make sweep-supplystep`, three at a time), deck of commit 5272c7b,
2026-12-25 15:47 to 15:59 UTC, about 5.5 min a corner. The divider core and both buffers are extracted
from `make layout` in the same worktree (capacitance only); the VCO and bias block are schematics.

benches/supplystep.sp runs the whole chain in band 1 at VTUNE 1.12 V, as the pushing bench does. Two
24 ns kicked runs give the static figure: every supply at vdd, then all three 90 mV low, each from its own
tank common mode. Then two runs of 335 ns start from the nominal common mode: one with no step, and one in
which all three supplies fall by 90 mV at 30 ns with a 1 ns edge. The supplies are ideal sources, as in
every other bench of the chain. f_LO is read from I's rising zero crossings over 5 ns windows: the last
5 ns before the step, and windows centred 30 ns and 300 ns after it. The step is judged two ways: against
f_LO just before the step, as the review read it, and against the unstepped run in the same window, which
takes out the start's own slow drift. Division is judged by benches/control/division.ctl against the
tank's phase over 20 LO periods before the step, across the edge, around the 30 ns window and at the end,
and over the whole record from 5 ns before the step.

| Corner | f_LO before (GHz) | Static, all three −90 mV (MHz) | At 30 ns, against the unstepped run (MHz) | At 300 ns, against the unstepped run (MHz) | Ratio to static, 30 / 300 ns | At 30 / 300 ns, against f_LO before the step (MHz) | Unstepped run's drift over 300 ns (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 1.9873 | −10.6 | −25.5 | −20.1 | 2.40 / 1.89 | −26.3 / −25.5 | −5.4 |
| ss_cold | 2.0353 | −7.9 | −23.4 | −16.0 | 2.95 / 2.02 | −23.6 / −17.7 | −1.7 |
| ss_hot | 1.9329 | −11.1 | −26.3 | −17.5 | 2.36 / 1.57 | −27.7 / −26.5 | −9.1 |
| ff_cold | 2.0459 | −7.5 | −19.7 | −11.7 | 2.62 / 1.56 | −19.9 / −13.1 | −1.4 |

The aim is a step figure within 1.5 times the static one. It is missed at every corner: 30 ns after the
step f_LO has moved 2.36 to 2.95 times the static figure, and 300 ns after it still 1.56 to 2.02 times. Every run
divided in all four windows and over the whole record (one I and one Q crossing for every two tank cycles,
spread at most 0.0092 tank cycles), and Q lagged I by 89.97 to 90.08 deg in every window, with Q below
−0.48 V at every rising crossing of I.

The cause is the varactor gates. The tank's common mode follows VDD_VCO: it moves by −82 to −84 mV both
after the step and in the static runs. In the static runs the gates sit at the bias divider's VDD/6.3 and
move by −14 to −16 mV. After the step the 3.9 pF coupling capacitors carry the tank's −82 mV onto the gates,
which moved by −65 (ff_cold) to −70 mV (tt) at 30 ns and were still −38 (ff_cold) to −67 mV (tt) at 300 ns.
They relax through about 23 kohm each and the gate-bias node, over microseconds. The loop around Pinqo sees
the step figure, not the static one (doc/design-notes.md, "Supply steps reach the varactor gates").

The unstepped run is not settled either: f_LO drifts by −1.7 (ss_cold) to −9.1 MHz (ss_hot) over its
300 ns, the residue of the varactors' rectification noted in doc/design-notes.md ("Kicked frequencies were
not the settled ones"). Read against f_LO before the step, that drift adds to the 300 ns figure, which is
why the figures against f_LO before the step are larger. The datasheet gives the figures against the
unstepped run.

![f_LO after the supply step against the unstepped run](plots/supplystep.png)

The plot is drawn by doc/plots/supplystep.py (`make plot-supplystep`) from these runs' flo.txt. The targets
sweep-supplystep and plot-supplystep themselves were not run: the runs above wrote to another folder, and
the script was called on it directly.

## Sensitivity, start-up and LO waveforms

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

### Divider sensitivity across 3.0 to 5.0 GHz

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

### VCO start-up envelopes

The startup bench steps the reference source on at t = 0 in band 3 at VTUNE 1.6 V (its 1 MΩ returned to
VDD: datasheet, "Outputs and start-up") and seeds the tank with its own noise from a .noise run, as in the
sign-off. With `--at tankrecord=1` it also writes the tank's differential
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

### LO output waveforms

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

# Pinqo design notes

Each design failure met on the way: symptom, cause, fix. Figures are from the schematic (hand-written cells
with junction areas and estimated wire loads) unless a note says otherwise. Runs named here are
`signoff sim` runs of the bench named, at the corner named, on this machine. Runs of the first cut before
2026-12-24 21:45 UTC were lost with their machine; their notes give the symptom as recorded in the cell
comments and say so.

## Cells

**Bias mirror outputs moved with supply and load.** Symptom: without cascodes the block reference currents
moved by up to 16 % at ff_cold, 1.89 V (as recorded in the comment of cells/pinqo_bias.spice; the run was
not kept). Cause: the PMOS mirror outputs see each block's diode voltage as V_SD, while the reference device
sees its own V_SG; the kit's output conductance at L = 1 um does the rest. Fix: a low-voltage cascode on the
reference and on every output, its gate set by the drop across a res_high_po in the reference branch, so the
reference and every output see the same V_SD.

**Buffer tail short of its ratio.** Symptom: a 40-unit tail mirror gave 3–8 % less than 40 times the
reference (as recorded in the comment of cells/pinqo_buf.spice; the run was not kept). Cause: the tail sits at
0.3–0.55 V of V_DS against the diode's 0.85 V, and the kit's output conductance is nearly the same at
L = 0.8 um. Fix: 41 units.

**Mismatch of a multiplied device is one draw.** Symptom: copies made with m= share one mismatch draw
(tool notes), so a 41-unit tail would carry the mismatch of one small unit and overstate the buffers'
offset. Fix: `mult=41 m=41` on the buffer tail gives the kit's mismatch the whole tail area; the latch
devices, where I/Q matching is measured, are single instances with fingers, never m=.

**VCO tail comment out of date.** Symptom: the tail mirror comment said 44 units and 2.2 mA while the device
has m=49; the pair comments gave widths of an older sizing. Cause: sizes changed after the comments were
written. Fix: comments rewritten from the devices as they are (pairs 120 um and 190 um, 49 units, about
2.4 mA).

## Benches

**Tuning bench read every band edge as failing.** Symptom: `tuning` at tt printed lo_low_ghz = 99 and
lo_high_ghz = 0 with every edge dividing, and ngspice stopped with "vector failed is not available"
(signoff sim tuning, tt). Cause: in ngspice's control language `<` inside a `let` is an input redirection,
so `let failed = vecmin(flo) < 0` made no vector. Fix: `lt`; every comparison in a `let` uses lt, gt, ge,
le.

**Chain search lost each step's frequency.** Symptom: the counted VTUNE search in `chain` walked to the band
edge (VTUNE 0.2 V) in 8 steps and the run failed, with "RHS fcase invalid" in the log (signoff sim chain,
tt). Cause: a vector made by `let` while a transient plot is current belongs to that plot, and
`destroy all` removed the step's frequency before the search used it. Fix: the search keeps its state in
vectors made before the first analysis and assigns to them; the run then reaches 4.0000 GHz in five steps.

**Chain power not computed.** Symptom: "vector vdd is not available" at the power line (signoff sim chain,
tt). Cause: {vdd} is a netlist parameter, not a vector of the control section. Fix: power is the sum of
each supply's node voltage times its current, averaged over the window.

**Kicked frequencies were not the settled ones.** Symptom: in a 600 ns run of the vco bench in band 1 at
VTUNE 1.29 V (tt) the frequency fell from 4.034 GHz at 10 ns to 3.962 GHz at 560 ns, 1.8 %, and the mean
varactor gate voltage from 0.40 V to 0.31 V; the chain, tuning and vco benches judged 12–30 ns runs. Cause:
the kick started the tank at a common mode of 0.975 V, the oscillating tank sits near 1.12 V, and the step
passed through the 3.9 pF coupling capacitors to the varactor gates, which relax through about 23 kohm and
the gate-bias node (hundreds of ns). Fix: every kicked run starts the tank at the common mode measured in an
earlier run near the same point and runs again from its own when that misses by 20 mV. From a 1.12 V start
the same 600 ns run drifts 0.38 % (3.961 to 3.946 GHz), a residue of the varactor's own rectification of the
growing swing on the gate-bias node; the VTUNE that the chain bench finds for 4.000 GHz fell from 1.29 V to
1.19 V at tt. The figures in the docs are from the benches with the fix; the residue is left in them.

**Start-up seed lost in the transient.** Symptom: the tank's noise floor before start-up was about 30 times
below the level that .noise predicts (startup bench, tt). Cause: with a 5 ps trrandom step against a 2 ps
maximum time step ngspice took no time points at the source's steps; in a plain RLC tank the noise read
16 dB low, and right with 6 or 10 ps steps. Fix: a 10 ps step, and the deck fails a run whose tank noise over
2–6 ns is below 0.4 of the .noise level.

**A .save line emptied the .noise run.** Symptom: "no data saved for Noise analysis" (startup bench). Fix:
the transient's nodes are saved by a `save` command in the control section after the .noise run.

**Noise densities not found.** Cause: after `noise` the current plot holds only the integrals. Fix:
`setplot noise1` before reading the densities.

**Loop gain read high.** Symptom: 4.34 instead of 3.93 at tt (startup bench). Cause: the reference's 1 Mohm
source resistance feeds about 1.3 uA into IBIAS with the source at 0 A, the pairs then carry tens of uA and
cancel part of the tank loss, so the tank-loss run read the loss low. Fix: the tank-loss run switches the
reference's supply off as well.

## Divider retuned for the band

**The first-cut divider was sized for 5 to 7 GHz.** Symptom: free-running output x 2 at 5.80 GHz (tt),
4.99 (ss_hot) and 6.68 (ff_cold); every sensitivity curve fell across the VCO's band, worst in-band point
3.4 GHz (127.7 mV at tt, 171.6 mV at ff_hot_lowv), and the core drew 1.52 mA at tt. Cause: I_M = 0.5 mA and
I_X = 0.25 mA into 740 ohm loads gave a latch delay near 86 ps, for a band that needs about 125 ps. Fix: the
latch was resized in the attempts below, each run on the schematic through a scratch configuration (the
locked corners plus the ff_hot_lowv crossing) with a free-running deck (the divider, the bias block, both
buffers and their loads, the 50 ohm generator at zero amplitude, 20 ns from a defined start) and the
sensitivity deck at the frequencies named, on 2026-12-25. The first eight attempts still held the wire
estimates of pinqo_div; from O on, and in the final cell, neither the latch nor the core carries any (the
layout's extraction replaces them). Tails count 50 uA reference fingers; the hold pair runs on I_M and the
sample pair on I_M + 2 I_X in every attempt.

| Attempt | R_L length (um, w 2.85) | sample / hold / clock / control pair (um, 4 fingers) | I_M / I_X (fingers) | free-running x 2 at tt (GHz) | ss_hot at 4.6 GHz (mV) | ff_hot_lowv at 3.4 GHz (mV) | ff_cold at 3.4 GHz (mV) |
|---|---|---|---|---|---|---|---|
| A | 8.7 | 12 / 20 / 10 / 5 (2) | 6 / 3 | 4.21 | 140.7 | 71.8 | 62.1 |
| D | 10.5 | 12 / 20 / 10 / 8 | 5 / 4 | 4.54 | 87.6 | 84.2 | 71.3 |
| E | 10.5 | 12 / 12 / 10 / 8 | 5 / 4 | 5.60 | 24.9 | not run | 99.3 |
| J | 13 | 12 / 20 / 8 / 8 | 4 / 4 | 4.32 | 181.3 | 71.7 | 65.1 |
| K | 10.5 | 20 / 20 / 10 / 8 | 5 / 4 | 4.93 | 34.6 | 90.3 | 71.1 |
| N | 12 | 20 / 20 / 10 / 8 | 5 / 4 | 4.59 | 65.9 | 71.5 | 61.7 |
| O | 12 | 20 / 20 / 5 (2) / 4 (2) | 5 / 4 | 4.55 | 118.9 | 84.2 | 68.4 |
| Q | 12 | 20 / 20 / 14 / 12 | 5 / 4 | 4.62 | 50.4 | 71.3 | 58.3 |
| Q, final | 12.5 | 20 / 20 / 14 / 12 | 5 / 4 | 4.61 | 53.5 | 68.2 | 55.1 |

What the attempts show. The two ends of the band trade against each other through the free-running
frequency: at ss_hot it sits about 14 % below tt and at ff_cold 25 % above, so a slower latch loses the
4.6 GHz point at ss_hot and a faster one the 3.4 GHz point at ff_cold and ff_hot_lowv. A narrower hold pair
(E) speeds the latch but weakens regeneration; a lower current (A, J) slows it. What widens the curve is
gain and steering: a wider sample pair (K against D) and a wider clock and control pair (Q against N, O and
P). A hold current of 5 fingers against 13 in the sample pair (hold/sample 0.38) kept 0.27 to 0.30 V of hold
swing at 4.2 GHz at every corner (div bench), above the plan's 0.25 V. The VCK replica was widened with the
clock pair (two 3.5 um fingers) so that it still copies the clock pair's density at the crossing; the least
tail V_DS is 228 mV at ss_cold.

The final cell on the schematic (free-running and sensitivity decks at 3.4, 3.8, 4.2 and 4.6 GHz): the
least input over the band is at most 68.2 mV at every locked corner and at ff_hot_lowv, against 171.6 mV
before; free-running x 2 is 4.61 GHz (tt), 3.96 (ss_hot), 4.45 (ss_cold), 5.76 (ff_cold); the core takes
0.93 to 0.99 mA in the drive bench (1.52 to 1.54 mA before), and the weaker buffer still swings 537 to
612 mV there. The free-running frequency at tt sits just above 4.6 GHz on the schematic; the layout's
wiring adds capacitance, and the final sizes were set on the extracted core (I/Q matching on the
extracted core, below): tails of 7 and 6 fingers, a 14 um hold pair and 5.73 x 26.5 um loads.

**The D2 case met in the retune.** Symptom: with the final cell the sensitivity deck at tt, 4.6 GHz printed
no figure: its bracket check found that the zero-input case divides. Cause: the divider free-runs at
4.606 GHz / 2, within 0.2 % of the input's half, and the old lock test (ratio and spread over 20 periods)
accepts it. Fix: the lock test of the divider decks now asks the output to follow a step of the input's
phase (section on the benches).

**The control-pair fault no longer moves the buffer swing.** Symptom: with the control pair's clock gates
swapped (tests/faults/latch_control_swap.patch on a copy) the retuned divider still divides in the drive
bench, and the weaker buffer swings 488 mV (tt), 474 (ff_cold), 455 (ss_hot) and 531 (ss_cold), above both
the 300 mV row and the plan's 450 mV target, so neither catches it. Cause: with the gates swapped the
holding latch's sample pair gets 2 I_X = 0.4 mA against its hold pair's 0.25 mA; at 0.6 V of input the
clock still forces each state, and the buffers limit. What the slip does break is the held state at small
inputs: the least input for division rises to 313 mV at 3.8 GHz and no input up to the bracket's top
divides at 3.4 GHz at ff_cold (sensitivity deck on the patched copy; 178 mV at 3.4 GHz at tt). Fix: the
fault entry names the sensitivity row, which it fails at ff_cold.

**The division test accepted a free-running divider (review D2).** Symptom: at tt, fin = 5.8 GHz and zero
input, the divider runs free at 2.9012 GHz and the old test read it as dividing (spread 0.0012 input cycles,
ratio 2.00002; a scratch copy of benches/freerun.sp without the phase step, `signoff sim` at tt). Cause:
each crossing was judged against the phase fin × t, which never moves, so an output within about 0.13 %
of fin/2 cannot be told from a divider in 20 LO periods. Fix: in the benches driven by the 50 ohm
generator (sensitivity, drive, div, core, freerun) the generator's phase steps by a quarter input cycle
inside the judged window, and benches/control/division.ctl judges each output crossing against the
generator's phase at its own time. The same zero-input case now reads not dividing (spread 0.2509, ratio
2.0132; freerun bench at tt). The ratio is counted in input cycles of that phase, so the step does not
move it for a divider that follows.

**A fast phase step failed a divider that divides.** Symptom: with the step ramped over ten input
cycles, the drive bench's spread rose from 0.0002 to 0.0143 input cycles and the sensitivity bench's
crossings near the least input reached 0.0335 (3.8 GHz, 112 mV, tt) against the 0.05 allowed. Cause: each
output crossing comes a delay after its input edge (about 100 ps through divider and buffer, some 0.4
input cycles) and is judged against the phase at its own time, so during the ramp it reads off by the
ramp's slope times that delay; a ramp over one or two cycles puts almost the whole quarter cycle on one
crossing. Fix: a raised-cosine ramp over twenty input cycles, from 10 to 30 cycles into the 40-cycle
window. Spread at the least input that divides, tt: 0.025 at 3.4 GHz, 0.020 at 3.8, 0.027 at 4.2, 0.031
at 4.6 GHz (sensitivity bench). A free runner still shows the step: tests/test_division.sp holds one at
exactly fin/2 and one 0.66 % above it, whose drift makes up the step in the ratio, and both fail.

**Tuning bench crashed after the shared division test.** Symptom: ngspice ended with exit code -11 at tt
(signoff sim tuning), and in a run under gdb at another band edge; one run printed a band edge with spread
0.33 first. Cause: the fragment's working vector `flo` replaced the deck's eight-element `flo`, made before
the first analysis, by one element, and the deck then wrote band edges past its end (valgrind on a copy of
the tuning control section with a behavioural stand-in circuit showed an invalid write of 8 bytes). Fix:
the fragment's vector is `fout`; the fragment's comment says that its vectors replace a deck's of the same
name, and valgrind shows no error on the same copy.

**Tank phase held flat after the last crossing.** Symptom: band 2 at VTUNE 0.2 V read "does not divide"
(I spread 0.3265, ratio 1.9828; Q correct) at tt. Cause: the count of tank crossings, taken as mean times
length, came out a hair above the integer, so the loop in benches/control/tank_phase.ctl ran once more
against no crossing and held the phase flat after the last tank crossing, where the last I crossing lay.
Fix: the count is rounded (nint).

## Shared control fragments

The decks share four pieces of control code, each written once in benches/control/ and included inside
`.control` (signoff inlines it into each run's run.sp; a missing fragment stops the run with SIGNOFF ERROR,
exit code 2, seen with a scratch deck that named a fragment that does not exist):

| Fragment | What it does | Included by |
|---|---|---|
| division.ctl | lock test of I and Q over the last 20 LO periods | chain, tuning, drive, sensitivity, div, core, freerun |
| tank_phase.ctl | the tank's own phase, linear between its rising crossings | chain, tuning |
| tank_restart.ctl | kicked run from the common mode seen before, again from its own when 20 mV off | chain, tuning, vco |
| frequency.ctl | a signal's frequency from its rising zero crossings from a window's start to the plot's end | chain (search), tuning, model_tank, startup, noise, freerun, pushing, supplystep |

tests/test_division.sp (`make test-division`) checks division.ctl and tank_phase.ctl against signals with
known answers: a locked pair 100 ps late through the step, Q lagging and with its sign swapped, free
runners at fin/2 and 0.66 % above it, a third, the whole input, a 40 mV and a flat output, the drift test
at 0.1, 0.03 and 0.02 % off, a missing reference, the phase of a tank with a third harmonic, and a dead
tank. Changing the spread limit to 0.5, halving the ratio, widening the drift limit to 0.05 or turning the
sign of the LO phase each made cases fail.

**The decks read frequency each in its own copy.** Symptom: chain, tuning, model_tank, startup, noise,
freerun, pushing and supplystep each carried the same dozen lines that count a signal's rising zero
crossings from a window's start and turn them into a frequency, and none of the copies had a test with a
known answer. Fix: benches/control/frequency.ctl holds them once (window start tfrom, fewest crossings
nmin; fwin, or -1 with fewer crossings or a signal not the plot's length), and tests/test_division.sp
runs it on the 4 GHz tank with its harmonic (within 1e-5), an output 0.1 % above 2 GHz (within 1e-5), a
3-to-4 GHz chirp from after its change (4 GHz within 1e-4) and over both halves (3.3-3.7 GHz), a flat
signal, too few crossings and a signal of the wrong length (-1). A window that starts at 0 and a count
without the minus one each made cases fail. The decks printed every figure the same to the digit at tt
after the change (chain, tuning, model, startup, noise and freerun against the CI run of ff7ae2f; pushing
and supplystep against their sweep runs; extracted core and buffers). The two-sided windows of bandswitch
and supplystep, which count crossings between two times, keep their own lines.

**Lock test of the VCO decks.** The chain and tuning benches have no generator whose phase could step, so
each output crossing is judged against the tank's own phase, and the mean phase of the window's second
half must lie within 0.005 input cycles of the first half's. The halves' centres are 20 input cycles
apart, so the drift test rejects a free-running output more than 0.025 % from half the input frequency
(0.5 MHz at a 2 GHz LO); the spread test alone rejects only beyond about 0.13 %. It cannot tell a closer
free runner from a divider. Dividing cases drift by 1.5e-4 (chain) and at most 7.7e-5 (tuning's eight
band edges) at tt. On the real divider running free at zero input (scratch copy of the freerun bench at tt,
judged as the VCO decks judge): at exactly twice its free-running frequency it reads dividing with and
without the drift test; 0.05 % and 0.1 % above it the old test reads dividing (spread 0.019 and 0.038) and
the drift test rejects it (drift 0.0101 and 0.0201). A real step of the tank's phase was not tried.

**Figures before and after, tt.** Each deck was run with `signoff sim signoff/pinqo.toml BENCH --corner tt
--samples 0` (div and vco, which are not in the sign-off, through a scratch configuration listing them)
before the change, on commit 9dcce6b, and after it, on 2026-12-25. Schematic netlists. Every figure not
listed here printed the same to all printed digits.

| Bench | Figure | Before | After | Why it moved |
|---|---|---|---|---|
| chain | div_ratio | 1.99999 | 1.99998 | ratio counted in tank cycles between the first and last crossing, not mean frequency times time |
| tuning | all 14 figures | | unchanged | |
| vco | all 32 figures | | unchanged | |
| drive | icore_ma | 1.51669 | 1.51688 | the window holds a quarter input cycle more with the phase step |
| drive | swing_mv, ref_div_ua | 650.834, 50.9162 | unchanged | |
| sensitivity | vin_min_mv at 3.8 GHz | 112.058 | 112.058 | same bisection steps |
| sensitivity | vin_min_mv at 4.2 GHz | 93.3694 | 93.3682 | same bisection steps; the pin amplitude is read over a window with the step |
| div | iq_lag_deg | 89.9148 | 89.9165 | phase step inside the window |
| div | hold_mv, sample_mv | 335.00, 350.53 | 334.89, 347.98 | the sample phase ends earlier while the input period shortens by up to 2 % |
| div | tail_vds_mv, vin_mv, vgate_mv, icore_ma, iripple_ua | 245.523, 600.664, 542.879, 1.51772, 401.495 | 245.504, 600.666, 542.843, 1.51791, 401.487 | phase step inside the window |

**One generator for the generator-driven decks.** The phase-stepping 50 ohm generator was written out in
five decks (sensitivity, drive, core, freerun, div). It is now benches/control/generator.sp, included by
each. The sensitivity (3.4 to 4.6 GHz), drive and freerun benches of signoff/pinqo.toml and the core bench of
signoff/pinqo_div.toml printed the same figures at tt before and after, to every digit (`signoff sim ...
--corner tt --samples 0`, extracted core, 2026-12-25).

## Large inputs and a settled phase figure

Runs in this section are `signoff sim` runs on the extracted divider core with the other blocks as schematics,
on 2026-12-25, on the decks as committed with these notes unless said; "scratch" means a configuration or deck
outside the project.

**The sensitivity bench trusted that division is monotonic in amplitude (review E7).** Symptom: the first drawn
core divided at 0.2 V but not at 0.3 to 0.9 V at ss_hot, 4.6 GHz, while the bisection's bracket tops out at
400 mV and the tank drives the divider with 0.94 to 1.37 V peak differential (tuning bench at tt, ss_cold,
ss_hot and ff_cold: largest 1.370 V at ss_cold, band 0, VTUNE 0.2 V). Cause: the bisection takes a divider that divides at
its 400 mV top to divide every larger input, and nothing checked the amplitudes that the tank gives. Fix:
benches/sensitivity.sp runs a third case after the bracket check, 1.4 V peak differential at the pins (the
largest tank swing rounded up), prints large_input_divides (project row large_input at 3.4, 3.8, 4.2 and
4.6 GHz, held at 1), and prints no vin_min_mv when that case does not divide or reaches the pins short of
1.4 V. The bisection's steps are as before: of the sixteen vin_min_mv figures at tt, ss_cold, ss_hot and
ff_cold (`signoff sim signoff/pinqo.toml sensitivity --corner C --samples 0`), fifteen match the CI run of
1213753 to every printed digit, and ss_hot at 4.6 GHz now prints none (below).

A scratch copy of the extracted core with 2.5 fF more across QP-QN and across IP-IN (scratch configuration
with the cell's `netlist` key, ss_hot, 4.6 GHz) shows both decks: the deck before this change divides at its
400 mV top and prints vin_min_mv = 150.55 mV, within the 200 mV limit; the deck now divides at 400 mV too but
not at 1.420 V (I spread 0.555, Q 0.466 input cycles), prints large_input_divides = 0 and no vin_min_mv, so
the rows large_input and sensitivity_band_edges both fail. With 5 or 10 fF more the divider fails the bracket's
top already. The copy is not part of the project.

The long sensitivity sweep of benches/sweep.toml uses the same deck. At tt and ss_hot from 3.0 to 5.0 GHz
(`signoff sim benches/sweep.toml sensitivity --corner tt,ss_hot --samples 0 -j 2 --at fin=3.0e9,...,5.0e9`,
22 runs) it still runs: every vin_min_mv it prints agrees with the table of doc/sweeps.md within 0.1 mV; the large input
divides at every tt point and fails at ss_hot at 4.6 and 4.8 GHz, which therefore print no figure; ss_hot at
5.0 GHz fails the bracket as before. doc/plots/sensitivity.py marks such points "no division at 1.4 V"
instead of stopping on them; the plot was not redrawn (ss_cold and ff_cold were not swept).

**The large case reached the pins 0.1 % short.** Symptom: at tt, 3.4 GHz the 1.4 V case read 1399.2 mV at
the pins and failed. Cause: the generator's setting comes from the small-signal gain to the pins, and the
pins' load at full swing differs a little. Fix: the case aims 1 % above 1.4 V and must reach 1.4 V; it reads
1411 to 1418 mV at every corner and frequency.

**The extracted core does not pass the large input at ss_hot, 4.6 GHz.** Symptom: large_input_divides = 0
at ss_hot, 4.6 GHz (1418.2 mV at the pins; I spread 0.067 input cycles against the test's 0.05, Q 0.047,
ratio 2.0025), and so no vin_min_mv there; every other corner and frequency passes. A
scratch deck that runs the same generator at fixed amplitudes (ss_hot, 4.6 GHz) reads the I spread 0.012 at
0.4 V, 0.021 at 0.8 V, 0.044 at 1.01 V, 0.045 at 1.22 V, 0.054 at 1.32 V, 0.067 at 1.42 V and 0.098 at 1.62 V;
at 4.4 GHz it stays at or below 0.016 up to 1.62 V. With the generator's phase step moved before the judged
window (10 ns more run), the 1.42 V case divides with a spread of 0.0003. Cause, as far as found: the quarter-
cycle phase step raises the input frequency by up to 2 % during its ramp, and at full swing the divider at
the band edge at ss_hot follows it with a phase error that grows with amplitude. The VCO itself reaches only
4.39 GHz at ss_hot (tuning bench), with 1.28 V. Not fixed: the lock test is not eased, and the divider is not
changed here; the rows large_input and sensitivity_band_edges are listed in signoff/pending with these
figures.

**The chain judged its I/Q figure before it had settled (review E9).** Symptom: at tt the rising-edge error
moved from -0.077 deg at 14 ns to -0.007 deg at 23.4 ns of the 24 ns final run. Cause: the final run starts
from a kick and from defined latch states, and the figure settles over some 20 ns more (table below); which
node sets that time was not isolated. Fix: meas/iq_phase.tcl prints phase_drift_deg, the rising-edge error over
the last 20 LO periods less that over the 20 before them, and fails a record too short for both windows; the
project rows iq_settled (every corner) and iq_settled_mismatch (each of the 30 samples) hold it within
±0.05 deg; the final run is 48 ns. Drift and error of one 80 ns run per corner, its record cut at the times
given (`signoff sim signoff/pinqo.toml chain --corner C --samples 0 --at tfinal=80e-9`):

| Cut at (ns) | tt drift / error (deg) | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 24 | 0.219 / -0.033 | 0.229 / 0.026 | 0.371 / -0.113 | 0.240 / -0.038 |
| 32 | 0.049 / -0.002 | 0.064 / 0.067 | 0.127 / -0.029 | 0.037 / -0.016 |
| 40 | 0.009 / 0.003 | 0.014 / 0.075 | 0.038 / -0.004 | 0.007 / -0.012 |
| 44 | 0.003 / 0.003 | 0.002 / 0.072 | 0.019 / -0.001 | 0.006 / -0.010 |
| 48 | -0.000 / 0.002 | -0.002 / 0.071 | 0.010 / 0.002 | 0.002 / -0.010 |
| 64 | -0.002 / -0.003 | -0.007 / 0.064 | -0.003 / -0.001 | -0.001 / -0.010 |
| 80 | 0.001 / -0.003 | -0.005 / 0.050 | -0.003 / -0.005 | 0.001 / -0.009 |

A run of the deck with `--at tfinal=24e-9` at tt reads the same 0.2192 deg as the 24 ns cut, so iq_settled
would have failed the 24 ns run. At 48 ns the deck as committed reads a drift of -0.0002 (tt), -0.0022 (ss_cold), 0.0100 (ss_hot) and
0.0023 deg (ff_cold) (`signoff sim signoff/pinqo.toml chain --corner tt,ss_cold,ss_hot,ff_cold --samples 0
-j 2`), and -0.0025 to 0.0011 deg over the 30 mismatch samples at tt (`signoff sim signoff/pinqo.toml chain
--corner tt --samples 30 -j 2`), whose iq_mismatch reads -3.27 to 2.98 deg against -3.31 to 2.95 in the CI
run of 1213753 with the 24 ns run. At ss_cold the error keeps moving by about 0.02 deg between 48 and 80 ns, inside the drift limit.

**Test records too short for two windows.** Symptom: with the drift, every 25-period test record of
meas/iq_phase.tcl failed, since two windows of 20 periods need 41 rising crossings. Fix: the generator writes
45 periods; the answers of the existing cases are unchanged, the test of the PERIODS argument measures the
15-period record with PERIODS 7, and a 30-period record stays in as the case that must fail.

## Layout

The divider core is drawn by layout/pinqo_div.tcl (make layout). Figures in these notes come from
`signoff extract signoff/pinqo_div.toml pinqo_div` and `signoff run signoff/pinqo_div.toml --only drc,lvs,pex`
on the script as it was at each step.

**Dummies counted as devices.** Symptom: "nfet_01v8: 30 in the layout, 22 in the schematic; port VSS also
has 8 nfet_01v8 body, 8 nfet_01v8 gate". Cause: LVS drops a dummy only when all its terminals are on one net;
a latch-row dummy shares the row's source contact and had its gate on VSS, so it was a device. Fix: each
latch-row dummy has gate, drain and source on its row's source net (V_GS = 0, off); the tail-row dummies
are wholly on VSS.

**Latch-up spacing.** Symptom: Magic's full rules gave 78 of "N-diff distance to P-tap must be < 15.0um
(LU.2)", in the latch rows. Cause: the one substrate ring is 15 to 20 um from the middle of the latches.
Fix: a tap strap across the core above the tail row and one up the channel between the latches, both joined
to the ring.

**Metal 3 near a MIM.** Symptom: "MiM cap spacing to unrelated metal3 < 1.34 (capm.11)" at the clock
feed's jog above each coupling capacitor. Fix: the jog and the feed lines keep 1.6 um from the capacitors'
top plates.

**Unused gate pad too small.** Symptom: "Metal1 minimum area < 0.083 (met1.6)" at the VCK replica finger's
lower gate pad, which the generator draws and nothing connects. Fix: the pad's metal 1 is widened.

**Output labels off their metal.** Symptom: after the tracks and the output links were cut to length, LVS
found 25 nets against 21, each output port lacking its own latch ("port IP lacks 2 nfet_01v8 gate, 2
nfet_01v8 source/drain, 1 res_high_po end"). Cause: the output labels still stood at the old ends of the
links, on no metal 4. Fix: the labels sit at the links' ends, taken from the same variable.

**A schematic-only fault no longer reached the benches.** Symptom: with the core's layout key in
signoff/pinqo.toml, the control-pair patch left the drive bench at 616.25 mV at tt (signoff sim drive, tt, on
a patched copy), as without it. Cause: the benches simulate the extracted core, which the patch to
cells/pinqo_latch.spice does not touch, and kind models runs no LVS. Fix: the patch swaps the same two gates
in layout/pinqo_div.tcl as well, and its fault entry rebuilds the layout (build = "make layout").

**The drawn core's wiring put most of the I/Q phase error in.** Symptom: on the extracted core the chain
bench at tt read a nominal phase error of 0.80 deg against 0.04 deg on the schematic, and its 30 mismatch
samples gave -2.88 to 4.92 deg (mean ± 3 sigma, sigma 1.30 deg) against the ±3 deg of iq_mismatch.
Cause: the wiring was not symmetric. Each row's tracks were stacked in the order its contacts came, so the
two nets of a pair had other neighbours and other lengths; the trunks and the cross-latch links ran side by
side in one order for both latches; the tail row mirrored each latch's tail onto itself. Comparing every
extracted capacitor with its image under the P/N swap of the data nets and under the master/slave swap
(ckpg and ckng, sxm and sxs, IP to QP to IN to QN, xmaster to xslave) found 14 and 24 couplings that
differed by more than 0.1 fF, up to 0.9 fF between a data net and a latch's SH or SX node and 1.9 fF from
a tail node to ground. The shared source nodes also carried 2.5 times the schematic's junction area (SX
37.8 um² against 14.2), from the dummies that stood on the row's source contact. Fix, in layout/pinqo_div.tcl
with every device size as before:

- each pair is drawn A B A B, so that its row turned about its centre is itself with A and B swapped, and
  every track follows that turn: drain A on top, the source in the middle, drain B below; gate A inner above
  and gate B inner below; the dummies' ground taken down at the inner end and up at the outer one. The two
  devices' centroids now lie one two-finger unit (about 1 um) apart, where A B B A had them together;
- the data tracks of a row share one extent, the data trunks (QP DP DN QN) lie over the data rows in mirror
  order about their axis, between two SX trunks beside the sample row and two ground shields above it;
- the four data links share one extent and run in a band, each between two ground shields on metal 4; the
  clock links and the SX links each share one extent;
- a ground shield on metal 2 in each gap between rows, with equal gaps on both sides of the data rows;
- the tail row's far half is the mirror image of the near half with master and slave swapped, its tracks in
  mirror order (ground, TM, TX, NB, TX, TM, ground) and the NB track run out to both sides;
- the dummies of the latch rows stand on their own diffusion with every terminal on ground (this replaces
  the fix of "Dummies counted as devices" above), the loads have a dummy at each end and reach the QP and QN
  trunks over two equal jogs, and the latch rows' contact straps carry metal 1 over 40 % of their length
  (the local-interconnect straps stay full length; the extraction is capacitance only, so the benches do
  not see the straps' resistance).

Figures from `signoff extract signoff/pinqo_div.toml pinqo_div` (capacitances of the extracted netlist,
summed per net; junction areas summed from its ad and as) and from `signoff sim signoff/pinqo.toml BENCH
--corner tt`, on commit bddd5b0 (before) and on the script as committed with this note (after), 2026-12-25.
Every figure is from the extracted core.

| Figure | Before | After |
|---|---|---|
| couplings differing by more than 0.1 fF, P/N swap | 14 (up to 0.90 fF) | 0 (up to 0.07 fF) |
| couplings differing by more than 0.1 fF, master/slave swap | 24 (up to 1.93 fF) | 4 (up to 0.28 fF) |
| wiring of QP, QN, IP, IN (fF) | 25.7 to 26.6 | 28.2 to 28.3 |
| of which QP to QN, IP to IN (fF) | 8.5 | 6.2 |
| wiring of sxm, sxs (fF) | 29.1 | 25.2 |
| wiring of ckpg, ckng (fF; 18.2 of it to the pin plate of the coupling capacitor) | 44.5, 44.7 | 48.8, 48.9 |
| wiring of the latches' TM, SH (fF) | 23.3 to 24.0, 17.9 | 21.5 to 21.9, 13.7 |
| junction area of SX, SH, TM (um²) | 37.8, 29.9, 29.3 | 14.3, 10.4, 11.4 |
| pinqo_div.wiring_fF | 342.2 | 376.4 |
| chain: phase_err_deg (samples 0) | 0.801 | -0.013 |
| chain: iq_mismatch, mean ± 3 sigma of 30 (deg) | -2.88 to 4.92, sigma 1.30 | -3.11 to 2.77, sigma 0.98 |
| freerun: free_ghz | 4.508 | 4.391 |
| pinqo_div.area_um2 | 5136.4 | 6811.0 |

The four master/slave differences left (CKP and CKN to ground 0.28 fF, a TX node to the other TM 0.23 fF,
IBIAS to TX 0.14 fF, VCK to ckpg and ckng 0.13 fF) come from the parts drawn once: the 1 pF reference
capacitor beside the slave, which also widens the substrate ring on that side, and the VCK replica with its
two resistors at the top. Splitting or mirroring them was not tried. The data nets' wiring did not fall
below the 26 fF of before: the ground shields that give each link and each row the same neighbours add
about 3.3 fF (band) and 0.3 fF (rows) to ground, and the rows alone carry about 10 fF per output between
the contact straps, the gates and their tracks (a single hold row extracted alone in a scratch run: 2.6 fF
from QP to SH with 40 % straps, 3.6 fF with full straps). Wider link and trunk pitches and wider gate track pitches in the
data rows were tried and moved each output's total by less than 0.5 fF. The iq_mismatch row still misses at
the low end by 0.11 deg (mean -0.17 deg, 3 sigma 2.94 deg).

## Output buffer layout

The output buffer is drawn by layout/pinqo_buf.tcl (make layout). Figures in these notes come from
`signoff extract signoff/pinqo_buf.toml pinqo_buf`, `signoff run signoff/pinqo_buf.toml` and `signoff sim`
runs at tt on the script as it was at each step, 2026-12-25. Every figure is from the extracted buffer
unless a note says otherwise.

**Shared helpers.** The helpers that both scripts use (grid rounding, rectangles, vias, wires, placing a
generator cell, the resistor's device name, the MOS row, the ring side, port labels) moved from
layout/pinqo_div.tcl to layout/draw.tcl. The core came out the same: `signoff extract signoff/pinqo_div.toml
pinqo_div` wrote a netlist identical line for line to the one before the move (every device and every
capacitance), KLayout's layout comparison found the two GDS files identical, and `signoff run
signoff/pinqo_div.toml --only drc,lvs,pex` passed. The line numbers in the core's two fault patches moved
with it.

**The generator refused the pair's second unit.** Symptom: "Can't place a cell on an exact copy of itself"
for every unit after the first, and 259 errors in Magic's count (first run of layout/pinqo_buf.tcl). Cause:
the generator puts each new cell at the origin before the script moves it, and the row was drawn at y = 0,
so a unit of the same size already stood there. Fix: the pair's halves are drawn at y = 1 um and moved
into place afterwards.

**Abutting halves would have broken the gate contacts.** At L = 0.15 um the generator alternates each
finger's gate contact above and below the row, and two neighbouring contacts on one side would sit 0.15 um
apart against the 0.21 um of poly spacing. A right half turned over and abutted at the axis puts two
contacts on one side there. Each half therefore stands on its own diffusion, 0.27 um apart, with its own
source contact at the axis. This was settled before the first run; no failing layout was drawn.

**Open gate pads below the mirror rows.** Symptom: 252 of "Metal1 minimum area < 0.083 (met1.6)". Cause: at
L = 0.4 um the generator draws a contact at both ends of each finger, and the mirror's gate tracks use the
upper ones only; the lower pads' metal 1 is 0.36 x 0.23 um. Fix: the lower pads' metal 1 is widened to
0.36 x 0.28 um.

**Outputs coupled unequally to the reference.** Symptom: OUTP to RREF 2.12 fF against OUTN to RREF 1.78 fF,
and OUTN to ground 0.15 fF above OUTP's, where every other P/N pair of couplings agreed within 0.1 fF. Cause:
each output reaches its far half's drains over a jog across the axis, OUTP on metal 2 and OUTN on metal 4,
and OUTP's jog ran 1 um above the last mirror row's reference track, also on metal 2. Fix: the jogs sit
3 um above that track (jog_gap). The two couplings to RREF are now 1.83 and 1.75 fF, the largest P/N
difference is 0.096 fF (INN and INP to ground), and each output carries 19.1 fF of wiring, each input
11.0 fF.

**The latch's load resistor halved the bench's drive.** Symptom: with trapezoids of the divider's own
swing (319 mV peak differential) behind the latch's 5.73 x 26.5 um load resistors, the buffer's inputs saw
162.9 mV and its output swung 337.4 mV at tt, where the drive bench gives 610.5 mV with the same buffers in
the chain. Cause: the resistor (about 1.57 kohm) and the extracted buffer's input capacitance form a pole,
near 1.2 GHz by the attenuation, and the divider's output waveform already holds that loading, so a source of the same swing
behind the resistor counts it twice. Fix: the trapezoids swing 600 mV peak differential, which gives the
inputs 318.7 mV with 146 ps edges at tt; the deck prints the input swing and edge time beside swing_mv.
Scanned at tt: trapezoid edges of 60 to 185 ps gave input edges of 158 to 141 ps, so the inputs' edges
cannot follow the divider's 139 ps more closely behind that resistor. On the schematic buffer, which has no wiring now, the same deck gives 376.9 mV at the
inputs and 603.3 mV at the output, so the drive is set for the extracted buffer that the row judges.

**Resizing.** Every size and finger count is a variable at the top of layout/pinqo_buf.tcl, and the
placement follows from the generated cells' boxes. A trial in a scratch copy, the input pair 28 um in 14
fingers (seven units a half, which puts INN's pin on the left and INP's on the right) and the loads
5.5 um long with the schematic changed alike, passed Magic's count, the KLayout deck and LVS
(`signoff run --only drc,lvs` on a scratch configuration).

**Tail current.** The schematic keeps 41 tail units; the layout draws 82 fingers of 2/0.4 um, and LVS merges
them. The buf bench reads a tail current of 1.9654 mA on the extracted buffer and 1.9688 mA on the schematic
at tt (0.17 % apart).

**Figures before and after.** `signoff sim signoff/pinqo.toml BENCH --corner tt --samples 0` on commit
b2a5aab (schematic buffers with their wire estimates, extracted core) and on commit 0a105a8 (both buffers
extracted).

| Bench | Figure | Schematic buffers | Drawn buffers |
|---|---|---|---|
| drive | swing_mv | 643.44 | 610.09 |
| drive | icore_ma | 1.328 | 1.3272 |
| drive | ref_div_ua | 50.915 | 50.915 |
| chain | phase_err_deg | -0.0327 | -0.0185 |
| chain | phase_err_fall_deg | -0.0142 | -0.0303 |
| chain | phase_err_fund_deg | -0.0405 | -0.0383 |
| chain | duty_i_pct, duty_q_pct | 50.002, 50.006 | 50.006, 50.002 |
| chain | div_ratio | 1.99998 | 1.99999 |
| chain | vgate_mv | 967.94 | 967.41 |
| chain | vtune_v, f_lo_ghz | 1.1179, 2.0015 | 1.1176, 2.0015 |
| chain | power_mw | 14.442 | 14.432 |

The drawn buffer swings 33 mV less in the drive bench. Each output carries 19.1 fF of wiring against the
schematic's 4 fF estimate, 8.2 fF of it to the tail node (the pair's drain tracks and contacts lie beside
its source track and contacts along the row). The buffer's own bench reads at least 497.5 mV (ss_hot). The
drive bench, which also judges the plan's 450 mV target, and the chain bench were run at tt only; no
other corner and no mismatch sample of the whole chain was run on the drawn buffers.

**AC-coupled input.** The latch outputs' DC offset (load and sample-pair mismatch) moved the buffers'
zero crossings and so the duty cycles; the buffer's input is now AC-coupled: a 10 x 10 um MIM capacitor
from each input to its gate (top plate on the latch side), 10 kohm from each gate to vcm, and vcm from a
divider of 28.8 and 71.2 kohm (0.71 VDD, 18 uA) with 0.46 pF to ground. The input pair grew to 48/0.25 um
in 8 um fingers. Figures below are from `signoff extract signoff/pinqo_buf.toml pinqo_buf`, `signoff run
signoff/pinqo_buf.toml --only drc,lvs,pex` and `signoff sim signoff/pinqo_buf.toml buf` at each step,
2026-12-25, with --out in a scratch folder.

**The pair's tail track stopped short of the tail trunks.** Symptom: "12 nets in the layout, 11 in the
schematic; unmatched nets of the layout: net@(-3.67,1.44) (2 nfet_01v8 source/drain), ...". Cause: the
new pair row is 10.6 um wide, narrower than the tail trunks at ±5.9 um, and its tail track ran over its
own contacts only, so the trunks' vias stood beside it. Fix: the track runs on to both trunks.

**Two DRC errors at the vcm via and a label on a via.** Symptom: Magic's count of 5 (met3.6 at the via
from the vcm line to the capacitor's top plate, met4.2 and met4.5b beside it) and "Moving label vcm from
metal2 to via2". Cause: the script moved the vcm capacitor with `move by`, which Magic does not know (it
read a coordinate of 0), so the capacitor stood on the vcm riser; the via's metal 3 pad alone is under
metal 3's least area; the label stood on the via. Fix: the capacitor moves with `move to`, the pad is
lengthened to 0.7 um, the label sits off the via.

**gn coupled more to ground than gp.** Symptom: VSS to gn 12.14 fF against VSS to gp 12.02 fF (0.12 fF)
with the vcm capacitor 0.5 um below the pair's lowest metal. Cause: below the pair row gn changes tracks on
metal 3, just above the capacitor's bottom-plate strip, which is ground. Fix: the capacitor stands 1.5 um
lower (cm_gap): 12.07 against 11.98 fF (0.091 fF). Scanned: cm_gap 1.0, 2.5 and 4.0 um gave 0.099, 0.086
and 0.091 fF, and a 2 um gap above the pair (row_gap) 0.083 fF. The rest follows neither gap; presumably
it comes from the pair's two crossovers, gp's above the row and gn's below it, whose surroundings differ,
as in the earlier layout (0.096 fF between INP and INN to ground there); it was not traced further. Largest other P/N differences: OUTP and OUTN to RREF 1.819 and 1.737 fF (0.082, as
before) and to VSS 3.289 and 3.368 fF (0.079).

**The MIM capacitors cannot stand over the resistors.** The kit's deck forbids any poly, local
interconnect or metal 1 edge under a MIM's plate (capm.10), so the vcm capacitor sits between the pair and
the resistor row, and the coupling capacitors below the row. With 210 um of 0.69 um poly in the divider
the block grew from 975.4 to 2842.7 um² (29.6 x 96.1 um). This was read from the deck before drawing; no
failing layout was drawn.

**Resizing the coupled buffer.** The capacitors, the pair, the resistors and the divider's column length
are variables at the top of layout/pinqo_buf.tcl; the VDD straps, the gate trunks and the capacitors place
themselves from the generated cells' sizes. Symptom: as first drawn, in scratch copies with the schematic
changed alike, a 20 x 20 um vcm capacitor gave "MiM cap spacing to unrelated metal3" (capm.11) at the VDD
straps, and 8 x 8 um coupling capacitors "Metal3 spacing < 0.3" between trunk and strap. Cause: the trunks
followed the coupling capacitors' width alone, and the straps stood midway between trunk and gate
resistor. Fix: the straps keep clear of the vcm capacitor and of the gate resistors, the trunks of the
straps, and the coupling capacitors move under the trunks. Then every copy tried had Magic's count 0, an
LVS match and P/N couplings within 0.097 fF: pair 64/0.25 um in 8 fingers; coupling 12 x 12 and vcm
20 x 20 um; pair 40/0.3 um in 10 fingers with 8 x 8 and 12 x 12 um capacitors; coupling 8 x 12 um. The
last also passed the kit's KLayout deck (`signoff run signoff/pinqo_buf.toml --only drc,lvs`); the
others were not run through it. At the present sizes the layout came out the same before and after the
fix (the two GDS files are equal layer by layer, and the extracted netlists line by line).

**The buf bench's gates did not start settled.** Symptom: with the gates started at vcm plus and minus
half the source's initial differential (0.6 V), the mean gate differential was -165 mV in the first period
and decayed with 3.4 ns, -8 mV still at the judged window's start; swing_mv read 542.5 against 537.5 mV
settled (schematic at tt, a copy of the deck writing the gates out). Cause: the coupling capacitors then
hold no charge, but the gates' own capacitance holds the full differential, where it holds the coupling
ratio's share (0.59 to 0.66) when settled. Fix: the gates start at the ratio's share of the differential;
the deck finds the ratio from a first run of 20 periods. The mean left over the judged window is 0.2 mV
(extracted at tt).

**The divider's benches do not start the coupled gates.** Symptom: `signoff sim signoff/pinqo.toml drive
--corner ss_hot --samples 0` on the coupled buffers printed swing_mv = 0: the division test read an I
spread of 0.132 input cycles and a drift of -0.063 (ratio 1.993). Cause: the deck's .ic on the latch
outputs (0.3 V apart) leaves each buffer's gates with that differential charge, which decays through the
run (4 ns and 40 input periods) and moves the buffer outputs' crossings. A copy of that run with .ic on
xbufi's and xbufq's gp and gn (vcm ± 0.66 x 0.15 V) divided (spread 0.017, ratio 2.0005) and read
457.9 mV, 8 mV over the 450 mV target of buffer_swing_target. Not fixed here: every bench of signoff/pinqo.toml that starts the
latch outputs apart needs the same start for the buffers' gates. The core bench, which loads the core with
the buffers' schematic, read core_current = 1.8325 mA at tt on the coupled buffers (`signoff sim
signoff/pinqo_div.toml core --corner tt --samples 0`).

**Swing.** The buf bench reads 478.4 mV at tt, 500.2 at ss_cold, 433.7 at ss_hot and 495.1 at ff_cold on
the extracted buffer (inputs 363.2, 324.2, 317.1 and 419.5 mV; gates 227.1, 211.4, 209.7 and 247.1 mV),
against 548.6, 551.2, 497.5 and 550.3 mV before the coupling behind the latch's earlier 26.5 um load
(`signoff run signoff/pinqo_buf.toml` on commits 1132762 and 5d57085, SIGNOFF PASS, the same figures).
The gates see 0.59 to 0.66 of the input swing.

**Larger coupling, faster gate bias, paralleled loads.** The coupling capacitors grew to 20 x 20 um, so
that more of the latch swing reaches the gates and the pair's offset moves the output crossings less; the
gate resistors shrank to 7 um (3.74 kohm at tt, a scratch operating point), which keeps the coupling's
time constant near 3.4 ns at tt by the values (with about 0.8 pF and the gate); each load became two
resistors in parallel, so that the loads' mismatch moves the crossings less. Scratch copies of the chain bench (30 mismatch samples at tt, extracted core,
schematic buffers) gave the reason: the I/Q phase error's sigma fell from 0.61 to 0.51 deg with the
paralleled loads and to 0.46 deg with the larger capacitors as well. Those runs were not kept, and the
chain was not rerun on the drawn buffer. Figures below are from `signoff extract signoff/pinqo_buf.toml
pinqo_buf`, `signoff run signoff/pinqo_buf.toml` and `signoff sim` on scratch states of the script and on
commit 239b059, 2026-12-25, with --out in a scratch folder; every figure is from the extracted buffer.

**A dummy's terminal beside each P load.** Symptom: with the loads in one row P N N P, a dummy at each
end, OUTP coupled 0.96 fF to VDD against OUTN's 0.26 fF. Cause: each resistor's terminal is 2 um of poly,
local interconnect and metal 1 across the resistor's width; a terminal couples 0.30 fF to its neighbour's
0.48 um away (the row extracted alone), and both P loads had a dummy's terminal, on VDD, beside them while
the N loads had each other. Cutting the dummies' metal 1 cover to a strip moved the figures by 0.02 fF.
Fix: a third dummy on the axis, P N dummy N P, so that each load stands between a dummy and a load of the
other output; both centroids stay on the axis.

**P and N wiring to the loads.** In one row the P and N wiring cannot be mirror images: mirrored about
the axis, OUTP's outer loads stay OUTP's. OUTP's loads stand outside, nearer the ring, and OUTN's inside,
nearer RREF's riser on the axis; each arrangement tried left its mark on the couplings (largest P/N
difference, loads 9.25 um long, buses 3 um above the mirror):

| Output wiring | Largest P/N difference (fF) |
|---|---|
| buses OUTP on metal 2 under OUTN on metal 4, outputs leaving beside the middle dummy | 0.149, VSS |
| two metal 2 buses changing sides at the axis (OUTP across on metal 4), outputs as above | 0.448, VSS |
| the same, outputs leaving between each side's N and P loads | 0.349, VSS; 0.157, RREF |
| stacked buses as in the first row, outputs between the N and P loads | 0.095, VSS |
| the same with OUTP on metal 4 over OUTN on metal 2 | 0.454, VSS; 0.407, RREF |

Cutting the layout above the mirror and at the axis and extracting the pieces alone showed that the
outputs' metal 3 beside the middle dummy ran next to the N loads' terminals only and shielded them from
the substrate (each OUTP piece about 0.09 fF above its mirrored OUTN piece); letting OUTN cross on metal 4
instead moved the VSS difference by about 0.2 fF, so the crossover gave the net on metal 4 about 0.1 fF
more to VSS. Kept: the stacked buses, OUTP on metal 2 under
OUTN on metal 4, the outputs leaving between each side's N and P loads; the two layers' difference evens
out that of the loads' places.

**OUTN's bus coupled to the tail.** Symptom: with the buses 3 um above the mirror's last gate track,
OUTN coupled 8.944 fF to the tail against OUTP's 8.850 fF. Cause: the difference falls as the buses
move away from the tail trunks' ends and the mirror's last row below, so OUTN's bus on metal 4 couples
more to them than OUTP's on metal 2 (with both buses 0.3 um wide it stayed 0.089 fF). Scanned (bus_gap): 2,
2.5, 3, 3.5, 4 and 5 um gave a tail difference of 0.135, 0.112, 0.095, 0.081, 0.065 and 0.051 fF (at
5 um VSS's was the largest, 0.072). Fix: 4 um.

**No tap within 15 um of the pair and the mirror.** Symptom: `signoff run signoff/pinqo_buf.toml --only
drc,lvs,pex` failed DRC with 101 of "N-diff distance to P-tap must be < 15.0um (LU.2)" from Magic's full
rules, on all four rows of the pair and the mirror; the script's own Magic count read 0. Cause: the
20 x 20 um capacitors side by side set the block's width, and the ring moved out to x = ±24.5 um, more
than 15 um from the rows' middle. Fix: a tap column on each side of the pair and the mirror, 1.5 um
outside the mirror rows, on the dummies' ground straps.

**The paralleled loads at 9.25 um fell short of the swing target.** Symptom: two 9.25 um resistors a
side (292 Ohm at tt, against 321 Ohm for the single 4.5 um load before) gave 425.7 mV at ss_hot in a copy
of the drive bench that starts the buffers' gates (.ic on xbufi and xbufq's gp and gn at 0.712 VDD
± 0.13 V, run through a scratch configuration), under the 450 mV target of buffer_swing_target; the buf
bench read 448.6 mV at tt and 403.1 mV at ss_hot. Lengths of 9.75, 10.25, 11 and 12 um gave 436.2, 446.0,
459.4 and 475.2 mV there. At the same resistance the coupled buffer swings less than before at ss_hot
(446.0 mV at 10.25 um against 476.8 mV for the buffer before the change, the same copy of the bench on the
same core): the larger coupling capacitors load the latch, and the buf bench's inputs fall from 363 to
267 mV at tt, while the gates' swing stays near 230 mV; this was not traced further. Fix: 11 um, 340 Ohm
a side at tt; the copy reads 565.8 mV at tt and 459.4 mV at ss_hot, and the one before the change 531.9
and 476.8 mV.

**The larger coupling left a decaying gate offset in the buf bench.** Symptom: with the gates started at
vcm plus the measured coupling ratio (0.89 to 0.92) times half the source's differential, the mean gate
differential in each period of the judged run was -5.0 mV three periods in and -1.1 to -0.2 mV through
the judged window at ss_hot, decaying with about 5.6 ns (at tt -0.4 mV three periods in); a copy of the
deck wrote each period's mean. Cause: presumably the ratio start sets the gates' charge right only to
first order, and the slower gate time constant at ss_hot carries what is left into the window. Starting
the judged run with the gates and inputs where the first run ended gave -2 mV three periods in at both
corners, since the outputs, the tail and vcm then started at the operating point. Fix: the judged run starts the gates,
inputs, outputs, tail and vcm where the first run ended; the periods' means in the judged window then
run from 0.23 to 0.11 mV at ss_hot, 0.19 to 0.10 mV at ss_cold, 0.07 to 0.08 mV at tt and 0.07 to
0.09 mV at ff_cold, and the window's mean is -0.056, 0.021, 0.047 and -0.066 mV at tt, ss_cold, ss_hot
and ff_cold. (The periods are cut on the 1 ps grid, and about every fifth one takes one sample more,
which lowers that period's mean by about 0.4 mV; those periods are left out of the ranges above.)

**The drive bench on the larger coupling.** `signoff sim signoff/pinqo.toml drive --corner tt,ss_hot
--samples 0` on commit 239b059 printed swing_mv = 0 at both corners: the division test read an I spread
of 0.121 input cycles at tt and 0.216 at ss_hot against 0.05. Cause: as before, the bench starts the
latch outputs apart and not the buffers' gates. The copy that starts the gates divides (spread 0.013 at
tt, 0.016 at ss_hot) and reads the swings above. Not fixed here: signoff/pinqo.toml's benches are left
as they are.

**Swing and couplings as kept.** `signoff run signoff/pinqo_buf.toml` on commit 239b059: SIGNOFF PASS;
the buf bench reads 492.0 mV at tt, 502.5 at ss_cold, 433.2 at ss_hot and 520.9 at ff_cold (inputs
267.4, 241.1, 236.8 and 309.5 mV; gates 230.3, 210.6, 208.0 and 261.1 mV; coupling ratio 0.85 to 0.88).
The block is 49.6 x 109.7 um (5436.6 um², against 2842.7 before). Every P/N pair of extracted couplings
agrees within 0.1 fF; the largest differences are gn and gp to VSS, 20.942 and 20.851 fF, OUTN and OUTP
to the tail, 8.914 and 8.849 fF, OUTP and OUTN to VSS, 6.770 and 6.706 fF, and to VDD, 1.103 and
1.045 fF. Each gate also couples 0.042 fF to each of the three divider columns on its own side, the
mirror images of the other gate's. Each input carries 38.4 fF of wiring (35.9 fF of it to its own gate),
each output 24.4 fF.

**The tail mirror in one-finger units.** Every whole-chain bench simulates both buffers as extracted, one
MOSFET instance per finger, and device evaluation is about three quarters of ngspice's time on the chain
("CI took 57 minutes with both buffers extracted", below). The mirror's units of two 2/0.4 um fingers
made 96 of each buffer's 112 instances: 82 tail fingers, two diode fingers and 12 dummy fingers. The
mirror is now drawn in one-finger 4/0.4 um units: 41 tail fingers and one diode finger, the same total
width and area, the same 41:1 and the same reason for 41, and every finger 4 um wide in diode and tail,
so the kit's width-dependent threshold term stays equal in both. The schematic writes the junctions of a
one-finger 4 um device as the generator draws it alone (1.16 um² and 8.58 um a side), as the extracted
row shows them at a diffusion end. layout/pinqo_buf.tcl draws three rows of 14 fingers with a one-finger
dummy at each end: 14 tail fingers in each outer row, and in the middle row 6 left of the diode and 7
right of it. The diode's drain shares no contact with a tail finger, so a diffusion break stands on its
left and the six left fingers stand 0.57 um further out (gates at a 0.69 um pitch). The odd finger and
the break nearly cancel: summed over the 41 tail gates in the GDS, the tail's centroid lies 0.034 um
right of the diode's, and at its height, since the outer rows are alike. layout/draw.tcl did not change.

Figures before (a copy of commit 26d522d in a scratch folder, with the drive bench's VDD_BUF line of
commit 41d2a6e added) and after (commit f68cfe7), 2026-12-25, every one on the extracted core and
buffers. The two chain runs of each pair ran side by side with nothing else of this work running.

| Figure | Command | Before | After |
|---|---|---|---|
| MOSFET instances, extracted buffer | `signoff extract signoff/pinqo_buf.toml pinqo_buf` | 112 | 64 |
| Size | `signoff run signoff/pinqo_buf.toml` | 49.6 x 109.7 um, 5436.6 um² | 49.6 x 115.7 um, 5734.0 um² |
| Wiring | the same | 303.1 fF | 297.7 fF |
| buf: itail_ma, tt / ss_cold / ss_hot / ff_cold | the same | 1.9601 / 1.8951 / 1.9159 / 1.9882 | 1.9623 / 1.8992 / 1.9201 / 1.9888 |
| buf: swing_mv, the same corners | the same | 492.0 / 502.5 / 433.2 / 520.9 | 490.2 / 500.5 / 431.4 / 519.1 |
| drive: VDD_BUF (both buffers), tt / ss_hot | `signoff sim signoff/pinqo.toml drive --corner tt,ss_hot --samples 0` | 3.8406 / 3.5922 mA | 3.8443 / 3.6030 mA |
| drive: swing_mv, tt / ss_hot | the same | 561.04 / 486.96 | 559.68 / 485.54 |
| chain, tt: wall time of one run, two pairs | `signoff sim signoff/pinqo.toml chain --corner tt --samples 0 -j 1` | 63.8 s, 56.2 s | 49.1 s, 43.4 s |
| chain: iq_nominal | the same | −0.0100 deg | −0.0097 deg |
| chain: power | the same | 15.399 mW | 15.406 mW |
| chain: VDD_BUF | the same | 3.8852 mA | 3.8889 mA |
| chain, 30 samples: iq_mismatch (mean ± 3 sigma) | `... chain --corner tt --samples 30 -j 3` | −1.706 to 1.729 deg (sigma 0.572) | −1.841 to 2.043 deg (sigma 0.647) |
| duty_i_mismatch | the same | 49.472 to 50.523 % (sigma 0.262), 2 outside 49.5–50.5 | 49.371 to 50.403 % (sigma 0.241), 1 outside |
| duty_q_mismatch | the same | 49.622 to 50.382 % (sigma 0.177) | 49.682 to 50.524 % (sigma 0.182), 1 outside |
| iq_settled_mismatch | the same | −0.0074 to 0.0067 deg | −0.0036 to 0.0088 deg |
| chain, another 30 samples: iq_mismatch | `... chain --corner tt --samples 30 -j 3 --seed 2` | −1.332 to 1.377 deg (sigma 0.452) | −1.325 to 1.461 deg (sigma 0.464) |
| duty_i_mismatch, duty_q_mismatch | the same | 49.661 to 50.331 %, 49.657 to 50.194 % (sigma 0.152, 0.146) | 49.647 to 50.264 %, 49.503 to 50.464 % (sigma 0.140, 0.180) |
| iq_settled_mismatch | the same | −0.0083 to 0.0072 deg | −0.0062 to 0.0064 deg |

The buffer's current moved by 0.3 % at most. A chain run takes 23 % less time. Each output's wiring grew
from 24.4 to 26.3 fF: the outputs' metal 3 risers pass the mirror on their way to the buses and run about
6 um further now that the rows are 4 um tall (OUTN to OUTP 4.53 to 5.19 fF, each output about 0.5 fF more
to the tail and to VSS); the swings fell by 1.4 to 1.9 mV. Every P/N pair of couplings still agrees
within 0.1 fF (largest: gn and gp to VSS, 20.930 and 20.836 fF).

The first 30 samples read a sigma 13 % higher after the change, as large as the sampling error of a sigma
from 30 samples. The two netlists draw other samples for the same seeds (the samples' phase errors before
and after correlate 0.14, and −0.17 with seed 2), so the two sigmas are independent estimates. Another 30
samples (seed 2) read 0.452 deg before and 0.464 after, and the 60 together 0.511 before and 0.559 after
(9 %, the sampling error of a sigma from 60 samples). The duty cycles' sigma over the 60 samples is 0.213
and 0.196 % for I, 0.163 and 0.180 % for Q; the first runs before and after both have samples outside
49.5–50.5 % on these stretch rows.

The models hold the kit's length-of-diffusion stress terms, but the extracted netlist gives no sa or sb,
so no bench sees where a finger stands in its diffusion. The diode's drain now ends its diffusion, while
before the diode's two fingers stood inside the middle row's diffusion. Scratch decks of the mirror alone
(ngspice at tt, the diode fed 46.8 uA, the tail fingers held at 0.37 V, each finger with the sa and sb
read from its GDS; not committed) put the kit's stress terms at −0.85 % of tail current before and
−0.94 % after, against the same decks without sa and sb, so the break beside the diode moves the ratio
by about 0.1 %.

**The buffer bench drove the buffer as an earlier latch did.** Symptom: benches/buf.sp stated the divider's
outputs of the latch with 17.7 um loads (common mode VDD − 0.479 V, 319 mV peak differential, 139 ps edges)
and fed them through a 17.7 um load, while the latch's loads are 14 um now. Cause: the deck's drive was
measured once, before the loads were shortened. Fix: the drive bench at tt on commit 7ac395b (extracted core
and buffers, a copy writing v(ip) and v(in)) reads VDD − 0.384 V, 279 mV and 126 ps; the deck now feeds
trapezoids of that common mode and edge through a 14 um load, 510 mV peak differential at the source for
279.7 mV at the inputs at tt (their edges read 147 ps, slower than the divider's). buffer_swing of
pinqo_buf: 505.3 (tt), 519.0 (ss_cold), 451.5 (ss_hot), 525.4 mV (ff_cold), against 490.2, 500.5, 431.4
and 519.1 mV with the old drive (`signoff run signoff/pinqo_buf.toml`, 2026-12-25).

## I/Q matching on the extracted core

**The first drawn core doubled the I/Q phase error's spread.** Symptom: with the core drawn as the
schematic then stood (I_M / I_X 5 / 4 fingers, loads 2.85 x 12.5 um), a scratch deck that drives the core
and both buffers from the 50 ohm generator at 4.0 GHz and 1.0 V peak differential (30 mismatch samples, its
I and Q read by meas/iq_phase.tcl) gave sigma 1.75 deg on the extracted core against 0.90 on the schematic,
and a nominal error of 1.03 deg; the chain bench read 0.95 deg nominal at tt. The free-running frequency x 2
fell from 4.61 to 3.68 GHz at tt. Cause: the wiring added about 26 fF to each output, 29 fF to each SX node
and 45 fF to each clock gate net, so the latch output's slope at the crossing fell from 8.1 to 5.8 V/ns;
asymmetric couplings set the nominal error (the layout note above). The same core at ss_hot, 4.6 GHz divided
at 0.2 V but not at 0.3 to 0.9 V (drive bench at 4.6 GHz); a scratch copy of the extracted netlist with the
QP-QN and IP-IN couplings cut to 30 % divided at every level, so the 8.5 fF between the two nets of each
output was the cause. Fix: the symmetric layout above, and the sizing below.

**Where the spread comes from.** Each group of devices was left alone with its mismatch while every other
device got `mult=1e6` (which divides the kit's mismatch term by 1000) in scratch copies of the cells and of
the extracted netlist, 30 samples each, on the symmetric layout with 2.85 x 11.5 um loads and a 20 um hold
pair. Contributions at tt (deg, sigma): sample pairs 0.68, load resistors 0.53, buffer input pairs 0.42,
hold pairs 0.18, clock, control and tail devices under 0.05 each, and 0.25 from what stays (buffer loads and
tails, bias block). Every term is an offset over a slope, so the slope (sample current over output
capacitance) and the area of the sample pair, the loads and the buffer pair are the levers, while the
free-running frequency at tt (at most 4.6 GHz) bounds how fast the latch may be.

**Attempts.** Each row is the extracted core; "50 ohm" is the scratch deck above, "chain" the sign-off's
chain bench with its 30 samples (`signoff sim signoff/pinqo.toml chain --corner tt`), both at tt, 2026-12-25.

| Attempt | Change | free-running x 2, tt (GHz) | 50 ohm: sigma (deg) | chain: iq_mismatch (deg) |
|---|---|---|---|---|
| 1 | first drawn core, 5 / 4 fingers, loads 2.85 x 12.5 um | 3.68 | 1.75 | not run (nominal 0.95) |
| 1a | loads 2.85 x 10 um | 4.04 | 1.64 | not run |
| 2 | 7 / 6 fingers, loads 2.85 x 11.5 um | 4.51 | 1.06 | not run |
| 2a | the symmetric layout | 4.39 | 1.13 | -3.11 to 2.77, sigma 0.98 |
| 3 | loads 5.73 x 26.5 um (4.6 times the area), hold pair 14 um | 4.45 | 0.84 (100 samples) | -3.31 to 2.95, sigma 1.04 |

Tried and not kept (50 ohm deck, 30 samples unless said): buffer input pairs 64 um wide (the divider
stopped dividing at 4 GHz in 11 of 30 samples; free-running x 2 3.05 GHz); buffer pairs at L = 0.3 um, 16 or
24 um wide (sigma 1.20 and 1.31, buffer swing 370 and 416 mV at ss_hot against the plan's 450); sample pairs
30 um in 6 fingers (sigma 1.05); sample pairs at L = 0.2 um with the loads shortened to 22.5 um to restore the
free-running frequency (sigma 0.84 with 100 samples, ss_hot at 4.6 GHz 132 mV); tails of 6 / 8 fingers
(sigma 0.70 with 100 samples at 5.51 GHz free-running, but 0.97 once 36 um loads brought it to 4.55 GHz, and
then 4.6 GHz at ss_hot no longer divided); loads of 25.5 and 24 um (free-running x 2 4.56 and 4.72 GHz).
The 50 ohm deck and the chain draw their samples in another order, so their spreads differ by more than
their 13 % sampling error would suggest; the chain's 30 samples are what the row judges.

Kept at the time: attempt 3, with the row iq_mismatch unmet on the extracted core (-3.31 deg against -3).
The next section finds the cause and closes the row.

## The I/Q path closed on the drawn divider and buffers

**Why extraction doubled the spread (review finding E1).** Symptom: with the core of commit b2a5aab, the
chain's 30 mismatch samples at tt read -3.31 to 2.95 deg (mean ± 3 sigma, sigma 1.04) on the extracted
core and -1.60 to 1.87 deg (sigma 0.58) on its schematic; the duty cycles' sigma was 0.33 and 0.37 % against
0.21 and 0.18 %. The runs below split the two netlists' differences apart. Each is `signoff sim` at tt
through a scratch configuration on a copy of that commit (2026-12-25), with the buffers, VCO and bias
block as schematics. "50 ohm" is a scratch deck that drives the core and both loaded buffers from the
50 ohm generator at 4.0 GHz and 1.1 V peak differential at the pins, 60 samples, and also prints the
latch outputs' slope at the crossing and their swing; "chain" is the sign-off's chain bench, 30 samples.
The extracted core's devices are one instance per finger; "merged" joins each device's fingers into one
instance as on the schematic (same sizes and junction areas); "no wiring" drops every capacitor that
extraction added.

| Core netlist | chain: sigma (deg) | 50 ohm: sigma (deg) | latch slope (V/ns) | latch swing (mV) |
|---|---|---|---|---|
| per finger, wiring (the extracted core) | 1.04 | 0.709 | 7.0 | 383 |
| merged, wiring | 0.731 | 0.846 | 7.0 | 382 |
| per finger, no wiring | 0.662 | 0.466 | 9.1 | 485 |
| merged, no wiring (the schematic) | 0.577 | 0.543 | 9.1 | 484 |
| extracted core, no mismatch in VCO and bias block | 1.04 | not run | | |

Cause: the wiring. Extraction adds 31 fF to each of IP, IN, QP and QN (13.4 fF to ground, 6.35 fF across
each output pair, about 3 fF to each SX node). It lowers the latch outputs' slope at the crossing from 9.1
to 7.0 V/ns and their swing from 485 to 383 mV, and every offset of the latch and of the buffers' input
pairs reaches the zero crossings divided by that slope. On the 50 ohm deck the wiring multiplies sigma by
1.5 (both pairs of rows pooled); on the chain by 1.3 (merged) and 1.6 (per finger). The per-finger
instances are not a consistent cause: they raise sigma on the chain and lower it on the 50 ohm deck, within
the runs' sampling error (about 13 % on a sigma from 30 samples, 9 % from 60, and each netlist draws other
samples for the same seeds). The kit's width term does make a 5 um finger's threshold mismatch about 9 %
larger than that of one 20 um instance. The chain's 30 samples on the extracted core sit at the high end of
that sampling error: the same netlist gives 0.709 on the 50 ohm deck. The VCO and the bias block add nothing.

Which groups grow. Each group alone with its mismatch (every other device with `mult=1e6`, which divides
the kit's mismatch term by 1000), 50 ohm deck, 60 samples, sigma in deg, extracted against schematic:
sample pairs 0.447 against 0.264, hold pairs 0.269 against 0.078, load resistors 0.209 against 0.136,
buffer input pairs 0.478 against 0.326, clock, control and tail devices with the clock bias 0.127 against
0.109, buffer loads and tails with the bias block and VCO 0.245 against 0.224. The groups whose offsets
act on the latch outputs grow by the slopes' ratio (1.3) or more: sample pairs 1.7 times, loads 1.5, buffer
pairs 1.5, and hold pairs 3.4 times, because their offset acts on a held signal that the wiring has made
21 % smaller. The clock and bias groups grow by 1.1 to 1.2.

Which netlist gives the true estimate: the extracted one. It carries the wiring that the silicon will
have, and its per-finger instances give the kit's width terms the width that each finger is drawn with.
The row is judged on it, now with both buffers extracted as well.

**The fix: a larger sample pair, AC-coupled buffers, a larger buffer pair and loads.** The attempts below
are the chain's 30 samples at tt (`signoff sim CONFIG chain --corner tt --samples 30`, 2026-12-25) on copies
of the project; "drawn" buffers are extracted from layout/pinqo_buf.tcl as it stood, "schematic" buffers
are cells/pinqo_buf.spice with the input pair written one instance per finger, so that the kit's per-finger
mismatch counts as it will once drawn. The core is extracted in every row. Free-running frequency x 2 at
tt from the freerun bench on the same copy.

| Attempt | Change | Buffers | Free-running x 2, tt (GHz) | iq_mismatch (deg) | sigma |
|---|---|---|---|---|---|
| 4 | latch scaled 1.5 times (tails 10 and 9 fingers, pairs 1.5 times wider, loads 5.73 x 17.7 um) | schematic, DC | 5.57 | -1.35 to 1.77 | 0.52 |
| 4a | as 4, loads 23 um to bring the free-running frequency back | | 4.46 | not run: 4.6 GHz no longer divides at ss_hot (free-running 3.50 GHz there) | |
| 5 | as 4, sample pair 30/0.2 um (twice the area, the kit's short-channel term 8 % lower) | drawn, DC, pair 32/0.15 in 16 fingers | 4.50 | -2.00 to 2.46 | 0.74 |
| 6 | as 5, buffers AC-coupled (0.2 pF, 10 kohm) | schematic | 5.11 | -1.79 to 1.99 | 0.63 |
| 7 | as 6, buffer pair 48/0.25 um in 8 um fingers | schematic | 4.42 | -1.88 to 1.80 | 0.61 |
| 7a | as 7, coupling 15 x 15 um | schematic | 4.26 | -1.57 to 1.81 | 0.56 |
| 7b | as 7, buffer loads two in parallel (four times the area) | schematic | 4.39 | -1.51 to 1.56 | 0.51 |
| 7c | as 7b, coupling 15 x 15 um | schematic | 4.21 | -1.22 to 1.54 | 0.46 |
| 7d | as 7b, coupling 20 x 20 um, gate resistors 3.6 kohm, chain run 48 ns | schematic | 4.42 | -1.29 to 1.37 | 0.44 |
| 8 | as 7d, loads 11 um, drawn buffers, latch loads 14 um | drawn | 4.48 | -1.71 to 1.73 | 0.57 |

Where the spread sat after attempt 6 (each group alone, chain, 30 samples): buffer input pairs 0.476, buffer
loads 0.238, the whole divider core 0.189, the rest (buffer tails, bias block, VCO) 0.109 deg. The coupling
took the latch's DC offset out, so the buffers' own pair and loads were the next levers; attempts 7 to 7d
took them in turn. The larger buffer pair and coupling load the latch outputs, so the free-running frequency
fell to 4.00 GHz at tt and 3.42 GHz at ss_hot with the drawn buffers and 17.7 um latch loads, and 4.6 GHz no
longer divided at ss_hot; 16 um loads gave 210 mV there, 15 um 169 mV and 14 um 153 mV (sensitivity bench,
ss_hot, 4.6 GHz). Kept: attempt 8, 14 um. In the CI run of d5ec0dd, with the buffer's tail mirror since
redrawn in one-finger units (section "Output buffer layout"), the row reads −1.84 to 2.04 deg (σ 0.647):
the same seeds draw other samples on that netlist, and 30 other seeds read −1.33 to 1.46 deg. Its other CI
figures are in the README.

**The control-pair fault moved to the large-input row.** Symptom: with the resized latch, the control pair's
gates swapped (tests/faults/latch_control_swap.patch on a copy) no longer fail the sensitivity row: 112.6
and 59.4 mV at 3.8 and 4.2 GHz at tt, 84.5 and 46.9 mV at ss_cold, 197.1 and 125.1 mV at ff_cold. Cause:
the resized sample pair holds a weakened hold better at the rows' two frequencies. What the slip breaks is
division of the VCO's full swing at the band's low end: at ff_cold, 3.4 GHz, 1.42 V at the pins no longer
divides. Fix: the fault entry named the row large_input; it now names sensitivity_band_edges, which fails
at the same point (a point whose large input fails prints no least input) in 8 runs of the sensitivity
bench instead of 16. The patched copy, 4 ps steps, ff_cold, 3.4 GHz: large_input_divides 0 and no
vin_min_mv (`signoff sim signoff/pinqo.toml sensitivity --corner ff_cold --at fin=3.4e9`, 2026-12-25).

**The model bench failed in CI on the settled phase measurement.** Symptom: the CI run of 2049b16 gave
model_tuning no value at any corner: "meas/iq_phase.tcl failed". Cause: since the settled-window check,
meas/iq_phase.tcl needs two windows of 20 LO periods, and the model's record run is 16 ns, about 32 LO
periods. Fix: the model bench asks for windows of 10 periods (the script's PERIODS argument); its phase
figure is a parameter of the model, not a row.

**CI took 57 minutes with both buffers extracted.** Symptom: the CI run of 2049b16 took 57 min on this
machine (2714 s in the CI on record), against the 30-minute aim. Cause: the extracted buffers (112 MOSFET
instances each, one per finger, 82 of them the tail mirror's) and the core (189) made every whole-chain run
about 1.1 s per simulated ns at tt, three quarters of it device evaluation; the chain's VTUNE search took
nine 12 ns runs before its 48 ns final run, in each of the 34 chain runs; every run took 2 ps steps. Fix
(benches only, no device changed): the chain's search starts warm at the VTUNE where the chain lands at tt
and steps locally (two or three 10 ns runs for the mismatch samples and the corners), runs that read only
the tank's frequency, swing and division take 4 ps steps at most (f_VCO 0.04 % lower; the least input the
same at two of three points checked and one bisection step apart at the third), the start-up run is 70 ns,
and the control-pair fault runs the 8-point band-edge row. The chain's final run keeps 2 ps steps and 48 ns.
One device change came with it: the buffer's tail mirror in one-finger units, 64 instances a buffer instead
of 112 (section "Output buffer layout"), a chain run 23 % shorter. Times in doc/ci-time.md.

**Mirror devices with m= drew one small device's mismatch.** Symptom: pinqo_bias gave its m=4 mirror
devices the mismatch of a single 8 um finger. Cause: the kit scales the mismatch by the instance's `mult`,
not by `m`. Fix: `mult` beside every `m` in pinqo_bias, as in the buffer's tail. The 50 ohm deck's 100
samples moved from -2.66 to 2.40 to -2.66 to 2.39 deg, so the bias block is not a lever.

## Comparison with a conventional latch

These notes come from the comparison runs of doc/sweeps.md (schematic of both dividers, 2026-12-25).

**The conventional latch with Pinqo's loads never matched Pinqo's sensitivity.** Symptom: with Pinqo's
5.73 x 26.5 um loads, a conventional tail of 10 to 36 fingers at tt needed at best 150.0 mV at 4.6 GHz
(19 fingers), against Pinqo's worst in-band 70.1 mV; above 22 fingers it got worse, and 36 fingers did not
divide at the 400 mV bracket top (sensitivity_scl, build/sweep/try.scl2 to try.scl4). Cause: the loads were
sized for Pinqo's 7-finger hold current, so they set a slow output time constant; more tail current only
widens the swing (19 fingers into 1.57 kohm would be 1.5 V) and drives the pairs toward triode, and the
latch gets no faster. Fix: a second series whose loads shorten in proportion to the tail, so that the swing
stays at Pinqo's hold swing (parameter swingloads of benches/compare/sensitivity_scl.sp); 11 and 12 fingers
bracket Pinqo there. The series with Pinqo's loads stays recorded at its best tail.

**The pair-current measure's known answer gives no figure at ss_hot.** Symptom: pair_currents_scl printed
nothing at ss_hot (build/sweep/pair_currents.ss_hot). Cause: the conventional divider of 13 fingers with
Pinqo's loads does not divide at 4.2 GHz and 200 mV at ss_hot. Not fixed: the case stays in as a listed miss;
at the other three corners it reads 0.95 to 0.97 against Pinqo's 0.37 to 0.38.

**The first comparison set differently centred curves side by side.** Symptom: on the schematic the
conventional dividers' sensitivity minima lay below 3.4 GHz and Pinqo's above 4.6 GHz, so "equal worst
in-band input" compared a divider tuned low with one tuned high. Cause: each divider kept loads chosen for
another purpose (Pinqo's for the extracted core, the conventional ones for Pinqo's swing), not for the band.
Fix: the fronts of doc/sweeps.md, where every tail (and Pinqo's I_X split) gets the load that gives the least
worst input over the band and the four corners (`make sweep-fronts`).

**The load search stopped at a length that divided at neither band edge.** Symptom: in the first run of
`make sweep-fronts`, Pinqo's topology at 10 fingers with I_X of 6 stepped from 44.20 to 62.51 um, divided at
neither 3.4 nor 4.6 GHz there, stopped, and kept 44.20 um (76.4 mV). Cause: the bisection's rule (longer
when the low edge is worse, shorter when the high edge is) has no answer when neither edge divides, and it
stopped. Fix: such a length sends the search toward the best length so far (benches/compare/fronts.tcl,
test bisect-back); the run was stopped and started again, and chose 48.20 um (70.2 mV).

**The conventional divider's search walked away from its best load.** Symptom: at 10 fingers the
conventional divider needed 37.6 and 234.9 mV at the band edges with 10.40 um loads; the search, seeing the
high edge worse, went shorter, and every shorter length was worse at both edges, down to no division at all
(5.43 um and below). Cause: at 0.5 mA a latch, shorter loads cost the latch its swing and gain before they
make it faster, so the rule that a worse high edge wants a shorter load does not hold there. Fix: a local
check after each search (1.15 times above and below the choice, then on the better way while it improves,
at most four more lengths; fronts.tcl refine, tests descend-*). Its results are in doc/sweeps.md.

**The search gave up on the smallest split at its first length.** Symptom: Pinqo's topology at 14 fingers
with I_X of 2 divided at neither band edge at the first length, 31.57 um, and the search stopped there with
no figure. Cause: the first guess scales Pinqo's own split (34 um at 13 fingers) with the tail alone, and a
smaller I_X wants a much shorter load (19.60 um at I_X of 4); with no length that had divided, the search
had no side to turn to. Fix: while no length has divided, the search goes shorter (test bisect-none-first);
no earlier configuration had met this case, so their searches are unchanged.
## Phase measurement, band switch and pushing

**Fundamental of the plain test records off by hundredths of a degree.** Symptom: meas/iq_phase.tcl read the
fundamental's error of iq_lag92.txt as 1.9886 deg and of iq_nonuniform.txt as 1.9712 deg, where the
trapezoids' own answer is 2 (both edge errors read 2.0000). Cause: those records hold 16 samples a period,
and the straight line between samples cuts the trapezoid's corners differently for I and Q; the sampled
shape's fundamental is not the trapezoid's. Fix: the generator adds a sample at every corner of both
signals for the cases that test the fundamental (tests/cases/make_iq_cases.tcl, `corners` set), which then
read their exact answers within 0.0001 deg; the tests on the plain records keep a 0.05 deg tolerance.

**Band-switch bench lost the tank's common mode.** Symptom: "&cmstart: no such variable" and "Wrong format in
line 'alterparam cm0='" (signoff sim benches/sweep.toml bandswitch, tt). Cause: the vector that kept the
common mode was made while the restart's transient plot was current, and `destroy all` removed it, as in
the chain search before. Fix: the vector is made before the first analysis and assigned afterwards.

## Phase noise

**The noise bench could not see the varactors' FM noise (review findings E2, E3).** Symptom: benches/noise.sp
printed −115.6 dBc/Hz at 1 MHz (band 1, VTUNE 1.25 V), while the varactor gates carry about 43 nV/√Hz of
common-mode noise at 1 MHz at tt, which at the steep part of the tuning law alone gives about −92 dBc/Hz.
Cause: the Leeson estimate takes its excess-noise factor from .noise across the tank at f0. Noise at
baseband on the gates, which the varactors turn into FM, never shows there in a small-signal run. Fix: for each band the bench finds the steepest 0.1 V step of f_VCO from seven 10 ns runs over
VTUNE 1.0–1.6 V. The model sweep puts the step at 1.22–1.39 V in every band and corner, and a band whose
steepest step is the sweep's first or last fails. The bench reads the signed K_VCO there. It reads S_v,
the half-sum of xtop.xvco.gp and gn through two 0.5-gain controlled sources (a bench instrument), from
.noise at 1 MHz at the middle of that step. It prints L_FM = K_VCO² S_v / (2 f_m²) beside the Leeson term
at the same band and VTUNE. pn_1mhz_dbc is the largest sum over the bands. The deck also reads the gate
resistor xrgp's noise current from .noise (input-referred to a probe across it) and its resistance at the
corner's temperature (from its voltage step at 1 µA DC). It prints both as voltage densities, and fails
a band when they differ by 5 % or more, or when the gate resistors' share at f0 is zero. In the runs below
the two agree to the printed digits (19.98 nV/√Hz for 24.07 kΩ at tt).

Two scratch copies showed that the deck fails when the resistors are silent (`signoff sim ... noise
--corner tt`, 2d7a30c's deck; not kept as planted faults). In the first copy xrgp and xrgn were the kit's
fixed-width res_high_po_0p69 (l = 50), as an extraction would emit. In the second they were a local
subcircuit whose rhead and rbody carry noisy=0. In both, ngspice gave the resistors no noise vectors, every
band failed, and the run printed no pn_1mhz_dbc: "not measured" for the row.

The stretch row phase_noise (at most −110 dBc/Hz) is now missed at every corner; the FM term is some 24 dB
above the Leeson term. Band 0, the steepest, is the worst everywhere. The VCO's quieter gate bias and evened
tuning law are its next step (architecture step 5). Schematic VCO, bias and inductor with the generic res_high_po; extracted divider core
and buffers loading the tank; `signoff sim signoff/pinqo.toml noise --corner C --samples 0` on the deck of
2d7a30c (runs of 2026-12-25, one a corner):

| Corner | Band | Steepest step at VTUNE (V) | K_VCO (MHz/V) | S_v (nV/√Hz) | Leeson (dBc/Hz) | FM (dBc/Hz) | Sum (dBc/Hz) | Sum, bands 1 / 2 / 3 |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.35 | −856.1 | 43.08 | −115.72 | −91.68 | −91.66 | −92.50 / −93.30 / −94.00 |
| ss_cold | 0 | 1.45 | −910.1 | 31.06 | −117.69 | −93.99 | −93.97 | −94.93 / −95.80 / −96.61 |
| ss_hot | 0 | 1.25 | −835.8 | 43.23 | −115.34 | −91.85 | −91.83 | −92.72 / −93.54 / −94.36 |
| ff_cold | 0 | 1.45 | −884.1 | 40.15 | −116.38 | −92.01 | −91.99 | −92.77 / −93.54 / −94.22 |

Both terms are estimates from the balanced operating point. Neither the gates' bias shift with the swing
nor the cyclostationary noise of the switching pairs is in them, and both hold only in the 1/f² region.

## Model

The model (model/pinqo_lo.sv) is fitted at each corner by benches/model.tcl: C = C_0 + (2·B1 + B0)·C_unit +
C_varactor·(1 + tanh((VTUNE − centre)/width))/2 with L fixed at the tank's 2 nH, by least squares in
relative capacitance over a grid of centre and width. One tanh step with binary bank weights follows the
transistors within 0.55 % at every corner, so no second term was added.

- Symptom: the first version of the bench could not start its two transistor decks side by side (Tcl
  refuses to read a pipe whose output is redirected). Cause: ngspice's output was sent to the log by the
  shell. Fix: each run's output is read from its pipe as it comes and written to the log, both pipes served
  by one event loop.
- Symptom: the largest check-point error at tt moved from 0.48 % to 0.37 % when the check points were
  moved from the end of each band's list into VTUNE order, with nothing else changed. Cause: a run's
  frequency depends by about 0.1 % on the tank common mode that it starts from, because the varactor gates
  are AC-coupled and settle slowly (benches/control/tank_restart.ctl); in the first order a check point
  started from the common mode of the band's 1.6 V point, about 25 mV from its own. Fix: each band's points run in rising
  VTUNE, so that every run starts from its neighbour's common mode.

## Open observations (no row missed)

**Tuning curve steep only at the top of VTUNE.** In band 1 at tt the VCO moves 29 MHz from VTUNE 0.2 V to
0.9 V and 240 MHz from 1.2 V to 1.6 V; the steepest 0.1 V step is at 1.45 V (820 MHz/V) at tt, 1.25 V at
ss_hot and 1.55 V at ff_cold (signoff sim tuning at each corner). The plan put the C–V step at
VTUNE ≈ 0.9–1.3 V. Cause: the varactor gate is held at about 0.28 V, not at VSS, so that |V_GS| stays under
1.95 V at VTUNE = 1.6 V with full swing (worst 1.80 V, ss_cold); with the n-well on VDD the body effect
raises |V_tp| further at low VTUNE. Every band edge and overlap row is met at every corner; the uneven
K_VCO is left for the PLL design to judge and is not yet traded against the V_GS limit. (Figures from the
tuning runs before the common-mode start above; after it the steepest step is at 1.35 V at tt, 1.45 V at
ss_cold, 1.25 V at ss_hot and 1.45 V at ff_cold, and the worst |V_GS| is 1.80 V.)

**Supply steps reach the varactor gates.** Symptom: with all three supplies stepped 90 mV low in 1 ns on
the running chain, f_LO moves by 2.36 to 2.95 times the static pushing figure 30 ns after the step and still
1.56 to 2.02 times 300 ns after it, against an aim of 1.5 times (benches/supplystep.sp, `make
sweep-supplystep`, doc/sweeps.md "Supply step on the running chain"; extracted core and buffers, schematic
VCO and bias). Cause: the tank's common mode follows VDD_VCO (−82 to −84 mV), and the 3.9 pF coupling
capacitors carry it onto the varactor gates (−65 to −70 mV at 30 ns), which relax through about 23 kohm and
the gate-bias node over microseconds; at DC the gates sit at VDD/6.3 and move by only −14 to −16 mV. Not
fixed: the VCO is not redesigned here. A fix makes the gate bias follow the tank's common mode, so that a
step and a static change agree, or holds the gates on a bias that ignores it; either must keep the gates'
noise low (review E2).

**Supply ripple of the divider core.** The div block bench prints a VDD_DIV ripple of about 400 uA
peak-to-peak at tt (signoff sim div, tt) against a core current of 1.52 mA, although the control pair keeps
the tail currents constant; the ripple is presumably the capacitive current of the loads and gates at the
input frequency. No row covers it; it is not analysed yet.

## Planted faults

**The control-pair fault does not fail buffer_swing.** Symptom: the first CI run of the whole sign-off
(clean clone, 2026-12-24 22:38 UTC) reported "no item of spec:buffer_swing went from pass to fail" for the
patch that swaps the control pair's clock gates. Cause: with I_X = I_M/2 the swap puts 2 I_X = I_M into the
holding latch's sample pair against the I_M of its hold pair; the hold is weakened, not lost, so the divider
still divides and only the swing falls (drive bench on a patched copy: 650.8 to 428.9 mV at tt, 574.8 to
317.2 mV at ff_cold, 485.1 and 492.1 mV at the ss corners; with 1.2 V at the pins 444.6 and 375.2 mV at tt
and ff_cold). The 300 mV row has room for a third of the swing to go. Not fixed: the design is not weakened
for the fault. The same patch is a second [[fault]] entry against the plan's 450 mV buffer target (project
row buffer_swing_target), which it fails at tt and ff_cold; the miss against buffer_swing is listed in
signoff/pending. Since the core is drawn, the patch swaps the gates in the layout script as
well; on the extracted core the swing falls from 616.3 to 453.1 mV at tt and from 576.0 to 395.8 mV at
ff_cold (drive bench on the extracted core of a patched copy), so the 450 mV entry is now failed at ff_cold
only.

This note describes the first cut and the first drawn core. After the latch was retuned for the band, the
slip no longer moves the swing below either bound; it breaks division of small inputs instead, and its one
fault entry names the sensitivity row (note "The control-pair fault no longer moves the buffer swing"
above). The CI run of commit 305172b caught it (faults 2 of 2, extracted core); the second entry and the
pending row are gone.


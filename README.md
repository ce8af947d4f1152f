# Pinqo

Pinqo is the quadrature LO generator of a direct-conversion receiver's PLL, on SKY130 at 1.8 V
(1.71–1.89 V, −40 to 85 C). A 3.4–4.6 GHz LC VCO with a two-bit capacitor bank and MOS varactors drives a
static CML divide-by-two; each of its two latches carries a clock-driven control pair in the tail, so the
hold pair runs on less current than the sample pair while the supply current stays constant. Two CML buffers
deliver I and Q at 1.90–2.10 GHz (Q lagging I by 90°) into 100 fF per side of mixer gates.

```
 IBIAS ─► pinqo_bias ──refs──┬──────────────┬──────────────┬────────────┐
                             ▼              ▼              ▼            ▼
 VTUNE ─► ┌───────────┐ TP  ┌─────────────────────────┐ I ┌────────┐ ┌────────┐
 B1 B0 ─► │ pinqo_vco │────►│ pinqo_div               │──►│buf I   │►│LOI P/N │ 100 fF/side
          │ pinqo_band│ TN  │ AC coupling, VCK, NB     │ Q ├────────┤ ├────────┤
          │ pinqo_ind │────►│ master latch ◄► slave    │──►│buf Q   │►│LOQ P/N │ 100 fF/side
          └───────────┘     └─────────────────────────┘   └────────┘ └────────┘
```

Cells (cells/, one block a file, hand-written SPICE): pinqo_bias, pinqo_ind (the specification's lumped
2 nH with the series R for Q = 10 at 4.0 GHz; the kit has no inductor), pinqo_vco, pinqo_band, pinqo_latch,
pinqo_div, pinqo_buf, and pinqo (top level, wiring and estimated wire loads between blocks). The divider
core pinqo_div and the output buffer pinqo_buf are drawn (see Layout); the other blocks are schematics.
model/pinqo_lo.sv is a real-number SystemVerilog model of the whole block (tuning, divider phase, output
swing), fitted to the transistors at each corner by the model bench.

The datasheet, with every row at each corner, the tuning curves, K_VCO, sensitivity, I/Q phase error,
start-up, band switching, supply pushing, power and the control pair's comparison with a conventional latch,
is [doc/datasheet.md](doc/datasheet.md).

## Results

Every row of the specification (signoff/pinqo.limits.toml, locked), the drawn blocks' rows
(signoff/pinqo_div.limits.toml and signoff/pinqo_buf.limits.toml, locked) and the project's own rows. The
figures come from the CI run `.ci/run` on a clean clone of commit ff7ae2f with an empty HOME, 2026-12-25
16:00 UTC, on this machine (exit 0 in 19 min 36 s; build/signoff/NAME/spec/table.md of that run; verdicts
SIGNOFF PASS for pinqo, pinqo_div and pinqo_buf). The CI run of d5ec0dd, 15:01 UTC, before the noise bench
counted the varactors' FM term, gave every other figure the same to the digit, and so did the CI run of
ee2300a, 16:37 UTC (exit 0 in 18 min 2 s), after the decks' frequency readings moved into one tested
fragment, and so did the CI run of b7b5ebd, 2026-12-26 02:51 UTC (exit 0 in 50 min 47 s, doc/ci-time.md),
whose verdict for pinqo is SIGNOFF OPEN: the specification now holds five rows of the band-select
calibration logic (cal_bench, cal_reset, cal_route, cal_slack_slow, cal_slack_fast), which is not built, so
they have no value and stand in signoff/pending. The datasheet gives every row at each corner from the
run of b7b5ebd. Each figure is the worst over the corners the row names. Every bench of the chain simulates the divider
core and both buffers extracted from their layouts in the same run (capacitance only); the VCO and the bias
block are hand-written schematics with junction areas and estimated wire loads. Note that signoff's report
words every row "met on the schematic" in this configuration of kind models, also where the bench's netlist
holds the extracted core and buffers (the run folders' cells.spice show them); the Netlist column below
says what was simulated.

| Row | Limit | Worst figure | Corner | Netlist | Status |
|---|---|---|---|---|---|
| main_typical | div_ratio 1.99–2.01 | 2.0000 (1.99999) | tt | extracted core and buffers, schematic rest | met |
| main | div_ratio 1.99–2.01 | 2.0000 (1.99998) | ss_cold | extracted core and buffers, schematic rest | met |
| lo_low | ≤ 1.90 GHz | 1.735 GHz | ff_cold | extracted core and buffers, schematic rest | met |
| lo_high | ≥ 2.10 GHz | 2.179 GHz | ss_hot | extracted core and buffers, schematic rest | met |
| band_overlap | ≥ 0 MHz | 106.4 MHz | ss_cold | extracted core and buffers, schematic rest | met |
| sensitivity | ≤ 200 mV at 3.8 and 4.2 GHz | 66.0 mV at 4.2 GHz | ss_hot | extracted core and buffers, schematic bias | met |
| iq_mismatch | −3 to 3 deg, mean ± 3σ of 30 | −1.84 to 2.04 deg | tt | extracted core and buffers, schematic rest | met (target ±2.4 deg) |
| iq_nominal | −1 to 1 deg | −0.0192 deg | ss_hot | extracted core and buffers, schematic rest | met |
| buffer_swing | ≥ 300 mV | 485.5 mV | ss_hot | extracted core and buffers, schematic rest | met |
| vco_startup | ≤ 50 ns | 13.6 ns | ss_cold | schematic VCO, extracted core and buffers | met |
| vco_starts | ≤ 50 ns | 18.3 ns | ss_hot | schematic VCO, extracted core and buffers | met |
| divider_current | ≤ 2.5 mA | 1.939 mA | ff_cold | extracted core and buffers | met |
| power | ≤ 30 mW | 15.41 mW | tt | extracted core and buffers, schematic rest | met |
| model_tuning | ≤ 2 % | 0.564 % | ss_cold | model against the whole chain's transistors, extracted core and buffers | met |
| phase_noise (stretch) | ≤ −110 dBc/Hz | −91.66 dBc/Hz (Leeson term −115.72 plus the varactors' FM term −91.68, band 0 at its steepest step, VTUNE 1.35 V) | tt | schematic VCO, extracted core and buffers loading it | missed at every corner (−93.97 to −91.66); stretch, gates nothing; listed |
| cal_bench | calibration bench failures ≤ 0 | no value | – | not built (the calibration logic) | open; listed |
| cal_reset | output bits X or Z after reset ≤ 0 | no value | – | not built | open; listed |
| cal_route | routing DRC and antenna violations ≤ 0 | no value | – | not built | open; listed |
| cal_slack_slow | ≥ 0 ns | no value | – | not built | open; listed |
| cal_slack_fast | ≥ 0 ns | no value | – | not built | open; listed |
| core_current (pinqo_div.toml) | ≤ 2.5 mA | 1.890 mA | ff_cold | extracted core, schematic buffers as its load | met |
| buffer_swing (pinqo_buf.toml) | ≥ 300 mV | 451.5 mV | ss_hot | extracted buffer alone, driven as by the divider | met |
| bias_reference (project) | 47.5–52.5 uA | 51.45 uA | ff_cold | schematic bias block, extracted core and buffers | met |
| buffer_swing_target (project, the plan's target) | ≥ 450 mV | 485.5 mV | ss_hot | extracted core and buffers, schematic rest | met |
| startup_loop_gain (project) | ≥ 3 | 3.12 | ss_hot | schematic VCO | met |
| divider_free_running (project, tt) | 3.4–4.6 GHz | 4.485 GHz | tt | extracted core and buffers | met |
| lock_test_free_runner (project) | zero_input_divides ≤ 0 | 0 | every corner | extracted core and buffers | met |
| sensitivity_band_edges (project) | ≤ 200 mV at 3.4 and 4.6 GHz | 153.4 mV at 4.6 GHz | ss_hot | extracted core and buffers, schematic bias | met |
| large_input (project) | large_input_divides ≥ 1 at 3.4–4.6 GHz | 1 at all 16 points (1413–1421 mV at the pins) | every corner | extracted core and buffers, schematic bias | met |
| iq_settled (project) | phase_drift_deg −0.05 to 0.05 | −0.0047 deg | ss_cold | extracted core and buffers, schematic rest | met |
| iq_settled_mismatch (project) | phase_drift_deg −0.05 to 0.05 in each of 30 samples | 0.0088 deg | tt, sample 18 | extracted core and buffers, schematic rest | met |
| duty_i_mismatch (project, stretch) | 49.5–50.5 % in each of 30 samples | 49.37 % | tt, sample 3 | extracted core and buffers, schematic rest | missed in 1 of 30; stretch, gates nothing; listed |
| duty_q_mismatch (project, stretch) | 49.5–50.5 % in each of 30 samples | 50.52 % | tt, sample 14 | extracted core and buffers, schematic rest | missed in 1 of 30; stretch, gates nothing; listed |

Over the 30 mismatch samples the rising-edge I/Q error reads 0.101 ± 0.647 deg (1σ), the falling-edge
error 0.084 ± 0.596 deg (of opposite sign in 23 of 30) and the fundamental's 0.113 ± 0.231 deg; the duty
cycles 49.98 ± 0.24 % (I) and 49.98 ± 0.18 % (Q). The same 30 seeds drew −1.71 to 1.73 deg with the tail
mirror of two-finger units, and 30 other seeds −1.33 to 1.46 deg (doc/design-notes.md, Output buffer
layout): each netlist draws its own samples, and a sigma from 30 samples is uncertain by about 13 %.

The free-running frequency x 2 of the extracted core, loaded by the extracted buffers, is 4.485 GHz at tt,
3.847 at ss_hot, 4.393 at ss_cold and 5.134 at ff_cold (freerun bench, same run). The model bench's check
points read 0.373 % (tt), 0.564 % (ss_cold), 0.402 % (ss_hot) and 0.467 % (ff_cold). The least input over
3.4–4.6 GHz is at most 153.4 mV at the four corners (ss_hot, 4.6 GHz): the design's aim of 100 mV, which the
plan let yield to the I/Q row, is missed there. The crossings of the ranges are in doc/crossings.md.

Planted faults (tests/faults/, each a patch applied to a copy by the sign-off), all caught in the CI run
above: the VCO tail mirror's gate tied to VSS fails vco_starts (t90_ns reads the run length, 70 ns); the latch control pair's clock gates swapped
(in the schematic and the layout script alike) fails sensitivity_band_edges, because the holding latch's
sample pair then outruns its hold pair and at ff_cold the VCO's full swing no longer divides at 3.4 GHz
(the large-input check, which leaves that point without a least input); the band bank's bits swapped in
the VCO (the single cell on B1, the pair on B0) fails model_tuning, because no binary-weighted model follows
it (4.68–6.10 % over the four corners); one finger of a sample pair dropped in layout/pinqo_div.tcl fails LVS (signoff/pinqo_div.toml); one
finger of the buffer's input pair dropped in layout/pinqo_buf.tcl fails LVS (signoff/pinqo_buf.toml).

Open items are in signoff/pending, which CI prints: the report's netlist wording (a tool row), the duty-cycle
stretch rows' misses, the phase-noise stretch row's miss once the varactors' FM term is counted, the supply
step's miss of its aim (outside CI), the CI time's aim of 30 minutes missed in the last run, and the parts of
the plan not built yet (the VCO's layout, its tuning law, power-down, the model's K_VCO, the band-select
calibration with its five rows cal_*). Design notes (failures met,
with cause and fix, and the sizing attempts): doc/design-notes.md. Review findings and the runs that cover
them: doc/design_review.rst and doc/review.md. Crossings of the ranges: doc/crossings.md. CI time:
doc/ci-time.md.

## Layout

The divider core (both latches with their control pairs, the shared tail mirror row, the clock coupling
capacitors and their bias resistors, the VCK replica and the NB capacitor) is drawn by layout/pinqo_div.tcl,
a Magic script that places the kit's device generators and draws the wires itself. Every device size and
finger count is a variable at its top, as in cells/pinqo_latch.spice and cells/pinqo_div.spice; placement
follows from the generated cells' boxes and finger pitch. The master latch is the mirror image of the
slave about the core's axis. Each pair is interdigitated A B A B with a dummy at each row end, on its own
diffusion and wholly on ground, so that each row turned about its centre is itself with the pair swapped;
every track follows that turn, so both nets of a pair see the same wires. The data links run in one band,
each between two ground shields, and a ground shield runs in every gap between rows. The tails of both
latches and the reference finger share one mirror row, its far half the mirror image of the near one with
master and slave swapped; the clock feeds join each clock link at its midpoint, so both latches see equal
paths; the loads stand side by side with a dummy at each end; one substrate ring, with tap straps above the
tail row, between the latches and at their outer edges, surrounds the core. The loads are 5.73 um wide
poly resistors, 14 um long, so that twice the latch's free-running frequency lies near 4.48 GHz at tt with
the drawn buffers as its load and 4.6 GHz still divides at ss_hot (doc/design-notes.md).

![Divider core layout](doc/plots/pinqo_div_layout.png)

| Item | Result (CI run of ff7ae2f, signoff/pinqo_div.toml) |
|---|---|
| Size | 81.8 um x 104.3 um (GDS bounding box), pinqo_div.area_um2 = 8534.7 um² |
| DRC | Magic full rules and the kit's KLayout deck: no errors |
| LVS | match |
| Extraction | capacitance only, pinqo_div.wiring_fF = 453.0 fF |
| core_current | 1.719–1.890 mA over tt, ss_cold, ss_hot, ff_cold (limit 2.5 mA) |
| Layout fault | one finger of a sample pair dropped: caught by LVS |
| Verdict | SIGNOFF PASS |

The output buffer is drawn by layout/pinqo_buf.tcl; both scripts take their drawing helpers (grid, wires,
vias, generator cells, the MOS row) from layout/draw.tcl. One layout serves the I and the Q buffer. Below
the loads its two halves are mirror images about the buffer's vertical axis with P and N swapped. Each
input is AC-coupled: a 20 x 20 um MIM capacitor from the input (its top plate) to the gate (gp, gn),
3.7 kohm (7 um of 0.69 um poly) from each gate to vcm, and vcm from a divider on the supply (0.71 VDD)
held by a 0.46 pF capacitor. From the bottom edge up: the two coupling capacitors side by side, mirror
images with their bottom plate's contact strips outside, each under its gate's metal 3 trunk; a row of
0.69 um poly columns, the divider's 14 columns of 15 um in series with a gate resistor at each end of the
row; three bias lines across the block (VDD, vcm, VSS); the vcm capacitor on the axis; the input pair;
the tail mirror; the two output buses; the loads. The input pair is one row of 8 um two-finger units, A
and B in turn with MN's unit next to the axis on the left half, and a dummy at each end; each half
stands on its own diffusion, so that the gate contacts, which the generator alternates above and below
the row at L = 0.25 um, mirror as well. On each half one gate takes the inner gate track and the other
the outer one, and the two change tracks at the axis in one crossover above the row (gp on metal 3) and
one below it (gn on metal 3). The tail mirror is three rows of one-finger 4/0.4 um units, common-centroid
about the diode finger at the middle row's centre, with a one-finger dummy at each row end: 14 tail fingers
in each outer row, and in the middle row 6 left of the diode and 7 right of it, since 41 cannot stand
symmetric about one finger. The diode's drain shares no contact with a tail finger, so a diffusion break
on its left moves the left six 0.57 um outward, which nearly evens out the odd finger: the tail's centroid
lies 0.034 um right of the diode's and at its height. LVS merges the 41 fingers into the
schematic's one instance.

Each side's load is two 5.73 x 11 um resistors in parallel. The four stand in one row, P N dummy N P with
a dummy at each end, so that both outputs' loads have their centroid on the axis and each load stands
between a dummy and a load of the other output. Each output's drains on both halves rise on metal 3 to
its bus, 4 um above the tail mirror, and from the bus a riser goes up into the middle of each of its
loads; the buses run at one height over the same span, OUTP's on metal 2 under OUTN's on metal 4. In one
row the P and N wiring cannot be mirror images (mirrored, OUTP's outer loads stay OUTP's): OUTP's loads
stand outside, nearer the ring, and OUTN's inside, nearer RREF, and the buses' layers even out what that
does to the couplings (doc/design-notes.md). A metal 3 strap down each side brings VDD from the outer
load dummies to the VDD line. One substrate ring surrounds the block, and a tap column on each side of
the pair and the mirror keeps every N diffusion within 15 um of a tap. The MIM capacitors keep off every
resistor (capm.10) and keep unrelated metal 3 1.34 um away (capm.11). The inputs enter at the bottom edge
on metal 4, each up the middle of its capacitor's top plate (INP at x = −10.9 um, INN at +10.9 um); OUTP
and OUTN (x = ∓9.315 um, each between its side's N and P loads) and RREF (x = 0) leave at the top edge on
metal 3. The labels gp, gn and vcm name the inner nets, so that benches can start them (v(xbuf.gp)). Every
P/N pair of extracted couplings agrees within 0.1 fF (largest: gn and gp to VSS, 20.930 and 20.836 fF;
OUTP and OUTN to VDD, 1.103 and 1.045 fF; OUTN to gp and OUTP to gn, 1.358 and 1.315 fF); each input
carries 38.4 fF of wiring, 35.9 fF of it to its own gate, and each output 26.3 fF.

A top level places the I buffer left of the core and the Q buffer right of it, as its mirror image about
the core's axis. The I buffer is turned a quarter turn counterclockwise, so that its input edge faces the
core's left edge, with its axis halfway between the core's IP and IN ports (band tracks 1 and 5, 3.2 um
apart); IP then runs to INP and IN to INN (21.8 um apart on metal 4) over wires that are mirror images
about that axis. The Q buffer
faces the core's right edge in the same way, with its axis halfway between QP and QN (tracks 3 and 7),
which lies 1.6 um higher. The Q path from the core's outputs to the buffer's outputs is then the I path
mirrored about the core's axis and raised by those 1.6 um, with every length the same. No top level is
drawn yet.

![Output buffer layout](doc/plots/pinqo_buf_layout.png)

| Item | Result (CI run of ff7ae2f, signoff/pinqo_buf.toml) |
|---|---|
| Size | 49.6 um x 115.7 um (GDS bounding box), pinqo_buf.area_um2 = 5734.0 um² |
| DRC | Magic full rules and the kit's KLayout deck: no errors |
| LVS | match, 15 devices and 7 ports |
| Extraction | capacitance only, pinqo_buf.wiring_fF = 297.7 fF; 64 MOSFET instances, one per finger |
| buffer_swing, tt | 505.3 mV (inputs 279.7 mV peak differential, gates 240.7 mV) |
| buffer_swing, ss_cold | 519.0 mV (inputs 255.3 mV, gates 222.9 mV) |
| buffer_swing, ss_hot | 451.5 mV (inputs 251.1 mV, gates 220.3 mV), the worst (limit 300 mV) |
| buffer_swing, ff_cold | 525.4 mV (inputs 317.6 mV, gates 267.6 mV) |
| Layout fault | layout_pair_finger caught by LVS (xmn W = 40 um against 48 um) |
| Verdict | SIGNOFF PASS |

The swing figures come from the buffer's extracted netlist and the bench benches/buf.sp, which drives
each input through the latch's load resistor (5.73 x 14 um) with trapezoids at the divider's common mode,
swing, period and edge time as the drive bench shows them on the extracted core and buffers (its comment
gives the figures and their run); a first run of 20 periods starts the gates at vcm plus the coupling
ratio's share of the source's differential, and the judged run starts the gates, inputs, outputs, tail and
vcm where the first one ended, so that the gates' mean differential in each period of the judged window
stays well under 1 mV. The gates see 0.85 to 0.88 of the input swing. Every bench of signoff/pinqo.toml
simulates both buffers as extracted from this layout and starts their gates at vcm ± 0.13 V, the coupling's
share of the latches' start.

## Commands

    make sim      # the main job: the whole chain at typical (tuned to f_LO = 2.000 GHz) on the extracted core and buffers
    make test     # the tests: layout, Tcl and fragment tests, the three sign-offs, the open items
    make layout   # the core and the buffer: build/layout/pinqo_div.gds and pinqo_buf.gds from layout/*.tcl
    make sweep    # the long sweeps behind the datasheet, at the four corners (outside CI; doc/sweeps.md)
    make plots    # doc/plots/*.png: the layouts just built and the datasheet's curves from make sweep
    make crossings  # the shortest benches at the crossings of the ranges (outside CI)
    .ci/run       # what CI runs: installs what it uses, then `make test`

`make test` is the test command: it builds both layouts, runs the Tcl tests of meas/iq_phase.tcl
(tests/test_iq_phase.tcl), of the comparison's load search (tests/test_fronts.tcl), of the model fit and of the model in Icarus (tests/test_model.tcl) and of the
division, tank-phase and frequency fragments (tests/test_division.sp), then `signoff run signoff/pinqo_div.toml` (the drawn
core's DRC, LVS, extraction, its current row and its layout fault), then `signoff run signoff/pinqo_buf.toml`
(the same for the drawn buffer, with its swing row), then `signoff run signoff/pinqo.toml` whole (every bench
at tt, ss_cold, ss_hot and ff_cold on the extracted core and buffers, 30 mismatch samples, the planted
faults), then the pending list. `make sim` and `make crossings` build the layout first too.

Benches (benches/, plain ngspice decks): chain, tuning, startup, sensitivity, drive, freerun and noise run in
the sign-off (the sensitivity bench also checks division at 1.4 V peak differential, large_input_divides; the
chain finds the VTUNE for f_LO = 2.000 GHz within 0.2 % by a search that starts at the VTUNE where it lands at
tt and steps locally, falling back to reading the band edges; its 48 ns final run gives meas/iq_phase.tcl two
windows of 20 LO periods, whose difference is phase_drift_deg; runs that read only the tank's frequency,
swing and division take 4 ps steps at most, the final chain run 2 ps; the noise bench adds, in each band at
the steepest 0.1 V step of its tuning law, the varactors' FM term K_VCO² S_v / (2 f_m²) to the Leeson term,
shows the gate resistor's 4kTR in its log and prints no pn_1mhz_dbc when that resistor is silent), with model, a command bench (benches/model.tcl) that simulates the whole chain at 24 fit and
12 check points in every band (benches/model_tank.sp, two decks side by side), fits the model, runs
model/pinqo_lo.sv in Icarus (benches/model_tb.sv) at every point and prints the model's largest LO
frequency error at the check points (freq_err_pct); core is the drawn divider core's own bench (configuration signoff/pinqo_div.toml; the buffers
it loads the core with are taken from their schematic there); buf is the drawn buffer's own bench
(configuration signoff/pinqo_buf.toml); vco and div are block benches for design work (vco also in
`make crossings`) and are not run by CI. The benches share four control fragments in benches/control/: the division test
(division.ctl), the tank's own phase (tank_phase.ctl), the tank's common-mode restart (tank_restart.ctl) and
a signal's frequency from its rising crossings in a window (frequency.ctl),
and one netlist fragment, the 50 ohm generator (generator.sp), whose phase steps by a quarter input cycle
inside the judged window, so that a divider running free near fin/2 fails the division test
(doc/design-notes.md). The long sweeps run through benches/sweep.toml, a configuration outside the sign-off:
the model sweep, sensitivity from 3.0 to 5.0 GHz, start-up envelopes, LO waveforms, the mismatch run's
phase figures, band switching (benches/bandswitch.sp), supply pushing (benches/pushing.sp), a supply step
on the running chain (benches/supplystep.sp) and the comparison with a conventional latch (benches/compare/,
comparison dividers outside the product; the fronts at equal speed, `make sweep-fronts`, searched by
benches/compare/fronts.tcl).

## Needs

Pinqo needs `signoff` (the project's sign-off command), ngspice, tclsh with tcllib, Magic, Icarus Verilog
(iverilog and vvp, for the model) and the SKY130 kit under $PDK_ROOT. `make plots` needs $PYTHON_EXE with
the klayout module and python3 with matplotlib (`python3 -m pip install matplotlib`). Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that all that
failed is on the pending list, and CI accepts it as a landing, not as a sign-off.

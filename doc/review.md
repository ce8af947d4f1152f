# Pinqo review table

The findings of the plan's design review (doc/design_review.rst, R1–R8 and C1–C4), of the review of the
first cut (D1–D8), of the review of the drawn divider core and the model (E1–E9) and of the review of the
plan's later steps (F1–F5), the test or run that covers each, and its result now. Rows R1–R8 and C2–C3 give
the schematic figures of 2026-12-24 (`signoff sim signoff/pinqo.toml BENCH --corner C --samples 0`,
hand-written cells with junction areas and estimated wire loads), unless a line says otherwise. Rows C1,
D1–D3 and D7–D8 give figures of the CI run `.ci/run` on a clean clone of commit 305172b, 2026-12-25
(build/signoff/pinqo/spec of that run), in which every bench simulates the extracted divider core. Rows D4–D6
give figures of the runs named in doc/sweeps.md (2026-12-25, extracted divider core, schematic rest). Those
rows describe the design as it was then: since then the latch was resized and the buffers drawn and
AC-coupled (doc/design-notes.md, "The I/Q path closed on the drawn divider and buffers"). Rows E1, E7 and E9
give the CI run named in the README (`.ci/run` on a clean clone of commit d5ec0dd, 2026-12-25 15:01 UTC, exit 0, SIGNOFF PASS for pinqo, pinqo_div and pinqo_buf), in which every bench simulates the divider core and both
buffers extracted from their layouts, and the `signoff sim` runs named in them. Row E8 gives the schematic
runs of `make sweep-fronts` named in doc/sweeps.md. Rows E2, E3 and E5 have their benches (the
`signoff sim` runs named in them), and the misses they show stand in signoff/pending; rows E4, E6 and F1–F5
belong to steps not built yet and stand open there.

| # | Finding | Test or run | Result now |
|---|---|---|---|
| R1 | VCO stack does not fit 1.71 V | startup and chain at ss_cold in CI; vco block bench (tail V_DS, tank CM), run by hand at tt and ss_cold and at the crossings | Met at ss_cold: startup t90 13.8 ns, loop gain 4.03; chain divides (ratio 2.0000, band 1, VTUNE 1.322 V); vco bench: mean tail V_DS 0.35–0.44 V, tank CM 0.96–0.99 V, swing 1.10–1.39 V peak differential over the 8 band edges. Stack written beside the devices. |
| R2 | Varactor C–V step outside 0.2–1.6 V | tuning prints vtune_steep_v and vgs_var_max_v at every corner | Steepest 0.1 V step at VTUNE 1.35 V (tt), 1.45 V (ss_cold), 1.25 V (ss_hot), 1.45 V (ff_cold): inside the range but above the plan's 0.9–1.3 V; worst varactor \|V_GS\| 1.80 V (ss_cold, ss_hot) against the plan's 1.95 V. Every band edge and overlap row met. The flat curve below 0.9 V is an open observation (doc/design-notes.md). |
| R3 | Capacitor corners do not move together | tuning at ss_cold and ss_hot; vco bench at the crossings (passives against transistors) | Least overlap 110.7 MHz (ss_cold), 138.2 MHz (ss_hot), 117.4 MHz (ff_cold), 135.5 MHz (tt), in LO frequency. Crossings in doc/crossings.md: every band edge oscillates; coverage and overlap are read there from the VCO bench (not the whole chain). |
| R4 | Start-up bench passes a dead VCO | planted fault vco_tail_gate_vss must fail vco_starts | The startup bench with the patch applied to a copy, at tt: t90_ns reads the run length (100 ns), swing 0.14 mV, three reasons echoed; without the patch 15.5 ns. The fault is also a [[fault]] entry of signoff/pinqo.toml, run by CI; since the start-up run was cut to 70 ns, t90_ns reads 70 with the patch (CI run of d5ec0dd). |
| R5 | Drive bench passes a stalled divider | the drive deck's own test (swing_mv is 0 unless I and Q pass the shared division test); planted fault latch_control_swap, since the retune judged by the sensitivity row | The stalled-divider case is covered by the deck. With the retuned latch the control-pair slip no longer lowers the buffer swing below 450 mV, but it stops division of small inputs at the low end of the band (313 mV at 3.8 GHz at ff_cold on a patched copy, schematic), and the fault entry now names the sensitivity row: caught in the CI run of 305172b (faults 2 of 2, extracted core). |
| R6 | Sensitivity bisection reads stale values | the sensitivity deck's own bracket check (top divides, 0 mV does not) | Bracket checked at every run; least input for division 112.1 mV at 3.8 GHz (tt, worst of four corners) against 200 mV. |
| R7 | Phase error not measured at 2.0 GHz | chain prints f_lo_ghz beside phase_err_deg, after a counted VTUNE search | f_LO 2.0028 (tt), 2.0013 (ss_cold), 2.0015 (ss_hot), 2.0013 (ff_cold) GHz, after 3 to 5 search steps of 12 ns (and 3 or 4 band-edge runs). Each run starts the tank at the common mode seen before (see design notes): from a fixed 0.975 V start the frequency drifted 1.8 % over 500 ns. Since then the search starts warm at the VTUNE where the chain lands at tt and steps locally in 10 ns runs of 4 ps steps, stopping within 0.2 %: in the CI run of d5ec0dd f_LO read 2.0006 (tt), 2.0038 (ss_cold), 2.0012 (ss_hot), 1.9968 (ff_cold) GHz after one to three runs. |
| R8 | CI time at risk from the model bench | timing table doc/ci-time.md; the model bench runs its 36 transistor points as two decks side by side, one thread each | The model bench takes 2 min 8 s at tt alone (2 min 22 s to 3 min 44 s with other runs sharing the cores); the whole CI run is timed in doc/ci-time.md. With both buffers extracted the CI took 57 min (commit 2049b16); after the benches' time was cut (doc/ci-time.md) the CI run of d5ec0dd took 17 min 33 s, the model bench 4 corners in it beside the others. |
| C1 | Rows locked to the extracted divider can pass on its schematic | pinqo_div's layout key in signoff/pinqo.toml: every bench of the chain's configuration simulates the core extracted in the same run; `make test` builds the layout first | Built: lo_low 1.744 GHz, lo_high 2.197 GHz, band_overlap 107.8 MHz, sensitivity 52.1 mV, iq_nominal -0.113 deg, divider_current 1.371 mA, all met on the extracted core (worst corners). |
| C2 | Buffer swing, core current and sensitivity judged without pinqo_bias | drive and sensitivity include pinqo_bias fed 100 uA with every reference loaded; project row bias_reference | Divider reference 49.5–51.4 uA over the four corners and 49.8–51.6 uA at the crossings (drive bench). |
| C3 | Start-up not tested in the weakest band | startup in band 3 at VTUNE 1.6 V at every corner, window 3.0–4.8 GHz; project row startup_loop_gain (at least 3) | t90 15.5 / 13.8 / 17.8 / 13.0 ns and loop gain 3.93 / 4.03 / 3.19 / 4.91 at tt / ss_cold / ss_hot / ff_cold. Band 3 settles at 3.29 GHz at ss_hot and 3.36 GHz at tt: a 3.4 GHz floor would have rejected it. |
| C4 | The model row can pass without running the SystemVerilog model | the model bench (benches/model.tcl): the fit feeds a parameter file, and model/pinqo_lo.sv itself runs in Icarus (benches/model_tb.sv) at every fit and check point, driving VTUNE, B1 and B0; the frequency compared is counted from the model's own I output; tests/test_model.tcl runs the model with known parameters; the planted fault band_bits_swap | model_tuning 0.37 % (tt), 0.55 % (ss_cold), 0.41 % (ss_hot), 0.46 % (ff_cold) at the check points (`make sweep-model`, doc/sweeps.md); the swapped band bits read 5.31 % at tt (scratch run of the patched copy). |
| D1 | The divider was tuned for 5–7 GHz, not for the VCO's band | freerun bench (project row divider_free_running, tt; printed at every corner); project row sensitivity_band_edges (3.4 and 4.6 GHz at every corner); the sizing attempts in doc/design-notes.md; sensitivity at 3.4–4.6 GHz at the five crossings (`make crossings`, doc/crossings.md) | Free-running frequency x 2 on the extracted core: 4.451 GHz (tt), 3.677 (ss_hot), 4.253 (ss_cold), 5.870 (ff_cold). Least input over 3.4–4.6 GHz: worst 106.8 mV (ss_hot, 4.6 GHz), then 64.3 mV (ff_cold, 3.4 GHz), against 171.6 mV before; the aim of 100 mV is missed at that one point. Core current 1.24–1.37 mA (drive bench, VDD_DIV and its reference) against 1.52–1.54 mA before. |
| D2 | The division test accepted a free-running divider close to fin/2 | freerun bench in the sign-off: free-running frequency, then zero input at twice it with the generator's phase step (project rows divider_free_running, tt only, and lock_test_free_runner); the phase step in every generator-driven bench; the VCO benches' drift test; tests/test_division.sp | Zero input at 5.8024 GHz (tt) and 6.6779 GHz (ff_cold) reads not dividing (spread 0.2509 and 0.2505 input cycles); without the step the same tt case reads dividing (scratch copy, spread 0.0012). The drift test of chain and tuning rejects a free runner more than 0.025 % from fin/2 and cannot tell a closer one (doc/design-notes.md, shared control fragments). With the retuned latch on the extracted core (CI run): free-running x 2 4.451 GHz at tt, and the zero-input case at twice it reads not dividing at all four corners (lock_test_free_runner 0). |
| D3 | The control pair's saving is small as sized | `make sweep-compare` (benches/compare: a conventional SCL divider of the same devices, outside the product; sensitivity at 3.4–4.6 GHz and core current at 4.2 GHz of both dividers at the four corners; hold and sample pair currents), both dividers on the schematic, 2026-12-25, decks of commit 6998a09; doc/sweeps.md | With Pinqo's loads no conventional tail reaches Pinqo's worst in-band 70.1 mV at tt (best 150.0 mV at 19 fingers, 1.825 mA, against Pinqo's 1.294 mA). With loads shortened to keep Pinqo's swing, 11 and 12 fingers bracket it (91.3 and 63.2 mV, 1.125 and 1.218 mA): Pinqo draws 6 to 15 % more at tt. Over the four corners Pinqo's worst is 85.2 mV against 141.4 mV for 12 fingers; at equal worst over the corners (13 and 14 fingers, 100.8 and 69.6 mV at ss_hot) Pinqo saves 1.2 to 7.7 %. Hold / sample pair current 0.375 (tt), 0.376 (ss_cold), 0.379 (ss_hot), 0.371 (ff_cold) at 4.2 GHz, 200 mV; the conventional divider reads 0.95 to 0.97. |
| D4 | The phase-error figure is mostly duty and offset under mismatch | meas/iq_phase.tcl prints the falling-edge error, the fundamental's error and each output's duty cycle beside the rows' rising-edge figure; tests/test_iq_phase.tcl with seven new generated cases of exact answers (tests/cases/make_iq_cases.tcl); the chain's 30 mismatch samples at tt (`make sweep-iq`, commit cbf0cbf) and their histogram | Tests: 50 of 50 pass, no listed miss. Over the 30 samples: rising edges −0.181 ± 1.043° (1σ; mean ± 3σ −3.31 to 2.95°, the row's figure as in CI), falling edges 0.121 ± 1.003°, of opposite sign in 25 of 30; fundamental −0.064 ± 0.332° (mean ± 3σ −1.06 to 0.93°). Duty cycle of I 49.34–50.68 %, of Q 49.21–50.74 %; in every sample the falling error is the rising error plus 3.6° per percent of duty difference, within 0.003°. The row keeps the rising-edge figure. |
| D5 | A band switch is break-before-make | benches/bandswitch.sp in benches/sweep.toml (`make sweep-bandswitch`), band 1 to band 2 at VTUNE 0.9 V, at tt, ss_cold, ss_hot and ff_cold (deck of commit a683a0d) | To within 1 % of the final frequency: 9.75 ns (tt), 13.5 (ss_cold), 15.0 (ss_hot), 6.25 (ff_cold); to within 0.1 %: 19.25, 27.0, 33.25, 11.25 ns. Peak excursion +14.2, +18.0, +15.5, +12.1 % of the final frequency (4.67 GHz at ss_cold). The divider kept dividing and Q kept lagging through the switch at every corner. Stated, not fixed: a band is chosen while the loop is open. |
| D6 | Supply pushing is not stated | benches/pushing.sp in benches/sweep.toml (`make sweep-pushing`), band 1 at VTUNE 1.12 V, each supply alone and all three 90 mV low, at the four corners (deck of commit a683a0d) | f_LO pushing with all three supplies low: 114.4 MHz/V (tt), 88.9 (ss_cold), 125.9 (ss_hot), 85.5 (ff_cold), almost all of it from VDD_VCO (80.5–123.6 MHz/V); VDD_DIV and VDD_BUF alone within ±5.8 MHz/V. I/Q error moved by at most 0.021°. |
| D7 | K_VCO is very uneven inside a band | the model fitted at each corner and swept at 10 mV steps in every band (`make sweep-model`, doc/sweeps.md, doc/plots/kvco.png) | Steepest K_VCO 605–1099 MHz/V at VTUNE 1.22–1.39 V (band 3 lowest, band 0 highest); 19–142 MHz/V at 0.6 V. The cause, the varactor gate held near 0.28 V so that the C–V step sits inside the range with the magnitude of V_GS at most 1.95 V, is stated in the datasheet. |
| D8 | The decks repeated their control code | benches/control/division.ctl, tank_phase.ctl and tank_restart.ctl, included by every deck that uses them; before and after runs of each deck at tt | Same figures at tt except where the new lock test moves them: chain div_ratio 1.99999 to 1.99998, drive icore_ma 1.51669 to 1.51688, sensitivity at 4.2 GHz 93.3694 to 93.3682 mV, and the div block bench's window figures (table in doc/design-notes.md). A missing fragment stops the run (SIGNOFF ERROR). One documentation folder, doc/. |
| E1 | The I/Q spread doubles on extraction, and the last binding row fails there | The split of the two netlists in doc/design-notes.md ("The I/Q path closed on the drawn divider and buffers"): chain, 30 samples, and a 50 ohm deck, 60 samples, at tt on the extracted core, on it with fingers merged, with its wiring dropped, and on the schematic; each group of devices alone with its mismatch on both; the latch outputs' slope and swing. Then attempts 4 to 8 there; project rows duty_i_mismatch and duty_q_mismatch print each sample's duty cycles beside its phase figures | Cause: the wiring that extraction adds (31 fF on each latch output, 6.35 fF across each pair) lowers the latch outputs' slope at the crossing from 9.1 to 7.0 V/ns and their swing from 485 to 383 mV, and every offset reaching the crossings grows by that ratio or more (hold pairs 3.4 times); the per-finger instances are not a consistent cause; the extracted netlist gives the true estimate. Fix: sample pair 30/0.2 um, latches with 0.95 mA each, the buffers AC-coupled with a 48/0.25 um pair and paralleled loads, both buffers drawn. iq_mismatch on the extracted core and buffers in CI: −1.84 to 2.04 deg (σ 0.647, 30 samples at tt; the same seeds drew −1.71 to 1.73 deg before the buffer's tail mirror went to one-finger units, and 30 other seeds −1.33 to 1.46 deg); iq_nominal −0.0192 to 0.0191 deg over the corners; duty cycles 49.37–50.40 % (I) and 49.68–50.52 % (Q), printed beside each sample's phase figures (target ±2.4 deg, limit ±3 deg). |
| E2 | The phase-noise estimate leaves out the varactor bias network's FM noise | The noise bench adds the FM term at each band's steepest 0.1 V step (signed K_VCO, S_v from .noise at 1 MHz) to the Leeson term; pn_1mhz_dbc is the worst sum over the bands (`signoff sim` noise at the four corners, deck of 2d7a30c, doc/design-notes.md). | Bench built. The stretch row phase_noise is missed at every corner (worst −91.66 dBc/Hz, tt, band 0); the VCO's quieter gate bias is not built (architecture step 5). |
| E3 | The kit's fixed-width poly resistor models make no noise in ngspice | The noise bench prints the gate resistor xrgp's noise from .noise against 4kTR from its resistance at the corner's temperature, and fails when they differ by 5 % or the gate resistors' share is zero; two scratch copies with silent gate resistors (the fixed-width model, and noisy=0) printed no pn_1mhz_dbc (doc/design-notes.md). | Built; the silent-resistor copies were scratch runs, not planted faults. |
| E4 | The tuning law is nearly flat over half of VTUNE, and its sign is not stated | Not built: the VCO's retune. The tuning bench prints the steepest 0.1 V step of band 1 only, unsigned. | Open; listed in signoff/pending (vco_tuning_law). |
| E5 | Supply pushing on a running chain is 2.5 times the static figure | benches/supplystep.sp in benches/sweep.toml (`make sweep-supplystep`, outside CI), all three supplies 90 mV low in 1 ns, band 1 at VTUNE 1.12 V, at the four corners (deck of commit 5272c7b, extracted core and buffers, schematic VCO and bias; doc/sweeps.md) | f_LO against an unstepped run: −25.5 / −20.1 MHz at 30 / 300 ns (tt), −23.4 / −16.0 (ss_cold), −26.3 / −17.5 (ss_hot), −19.7 / −11.7 (ff_cold), against static −10.6, −7.9, −11.1, −7.5 MHz: 2.36–2.95 times at 30 ns and 1.56–2.02 times at 300 ns, missing the aim of 1.5 times. Division and Q's lag held. Open; listed in signoff/pending (vco_supply_step); the VCO is not redesigned. |
| E6 | The model's K_VCO is off where a loop needs it, and bad band inputs pass silently | Not built: the model is unchanged (one tanh for every band, X or Z band bits give a valid band). | Open; listed in signoff/pending (model_kvco). |
| E7 | The sensitivity search trusts that division is monotonic in amplitude | benches/sensitivity.sp also runs 1.4 V peak differential at the pins (the largest tank swing over the corners, 1.370 V at ss_cold in the tuning bench, rounded up) at each frequency, prints large_input_divides and no vin_min_mv where it fails; project row large_input at 3.4, 3.8, 4.2 and 4.6 GHz; a scratch copy of the extracted core with 2.5 fF more across QP-QN and IP-IN; the planted fault latch_control_swap | With the first drawn core the 1.4 V case failed at ss_hot, 4.6 GHz (I spread 0.067 input cycles against 0.05); the scratch core passed the old deck (150.55 mV) and failed the new one. With the resized latch and the drawn buffers, CI (d5ec0dd): the 1.4 V case divides at all 16 points (1413–1421 mV at the pins), worst least input over 3.4–4.6 GHz 153.4 mV (ss_hot, 4.6 GHz). The control-pair slip fails it at ff_cold, 3.4 GHz, and the fault entry names the band-edge row, which fails with it (doc/design-notes.md). |
| E8 | The control pair's comparison is not at equal speed | `make sweep-fronts` (benches/compare/fronts.tcl, tests/test_fronts.tcl): Pinqo's topology (ctrl_div, pinqo_div with sizes as parameters) at 10, 14, 19 and 25 fingers a latch with three or four I_X splits, and the conventional latch with its pairs scaled, each at the load length that gives the least worst input over 3.4–4.6 GHz and the four corners (bisection and local check at the band edges, the choice checked at 3.8 and 4.2 GHz); both on the schematic, 2026-12-25, commits d1fdcce to f8b2d64 (doc/sweeps.md); the copy at the product's sizes gave sensitivity_pinqo's figures at tt to the digit; doc/plots/compare_fronts.png | Fronts, worst input and core current at tt, 4.2 GHz: Pinqo's topology 58.0 mV at 1.015 mA, 54.4 at 1.390, 59.4 at 1.846, 62.8 at 2.409; conventional 219.1 mV at 1.032 mA, 78.3 at 1.406, 66.4 at 1.867, 63.7 at 2.421. The control pair pays below about 2 mA (74, 31 and 10 % less input at 1.0, 1.4 and 1.85 mA; at the conventional latch's best, 63.7 mV, at least 58 % less current) and not at 2.4 mA (equal within the 3.1 mV resolution; best split 4 of 25 fingers). Hold / sample at the front points 0.34, 0.57, 0.53–0.55, 0.74. pinqo_div as sized: 85.2 mV at 1.294 mA on the schematic, above the front, its loads set for the extracted core. Layout not included. The fronts were run before the latch was resized and the buffers AC-coupled: both topologies drive the DC-coupled schematic buffers of that time, and pinqo_div's point is the latch of that time (1.294 mA); the resized latch (about 1.9 mA, sized for the I/Q row, not for sensitivity) has not been put on the plot. |
| E9 | The nominal I/Q figure still drifts at the end of the record | meas/iq_phase.tcl prints phase_drift_deg (last 20 LO periods less the 20 before them) and fails a record too short for both; tests/test_iq_phase.tcl with generated drifts of +0.2 and −0.2 deg, a step inside the earlier window, a falling-edge drift, a one-window record; the chain's final run 48 ns; project rows iq_settled (every corner) and iq_settled_mismatch (30 samples) within ±0.05 deg | Tests: 57 of 57 pass, no listed miss (`tclsh tests/test_iq_phase.tcl`). Drift at 24 ns: 0.22–0.37 deg with the first drawn core. CI (d5ec0dd): iq_settled −0.0047 to 0.0039 deg over the four corners, iq_settled_mismatch −0.0036 to 0.0088 deg over the 30 samples. |
| F1 | A 3:1 tuning law over 0.4–1.4 V cannot be met within the oxide limit, and counting at a middle VTUNE picks a band that cannot reach the target | Not built: the VCO's retune (step 5) and the calibration (step 6). | Open; listed in signoff/pending (vco_tuning_law, band_select_calibration). |
| F2 | The count window, resolution, reference range and decision time do not fit together | Not built: the calibration (step 6). | Open; listed in signoff/pending (band_select_calibration). |
| F3 | Wake-up drives the varactors past the oxide limit and leaves f wrong for the bias's time constant | Not built: there is no EN pin and no power-down yet (step 5). | Open; listed in signoff/pending (power_down). |
| F4 | The logic's sign-off as planned is short of the check | Not built: Pinqo has no logic yet (step 6). | Open; listed in signoff/pending (band_select_calibration). |
| F5 | The power-down budget leaves out the clocked logic | Not built (steps 5 and 6). | Open; listed in signoff/pending (power_down, band_select_calibration). |

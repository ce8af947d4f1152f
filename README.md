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
core pinqo_div is drawn (see Layout); the other blocks are schematics.

## Results

Every row of the specification (signoff/pinqo.limits.toml, locked) and the project's own rows. The table
is from the CI run `.ci/run` on a clean clone of commit 3b09421, 2026-12-24 22:48 UTC, on this machine
(build/signoff/pinqo/spec/table.md of that run; verdict SIGNOFF OPEN), before the divider core was drawn:
all its figures come from the hand-written schematics (junction areas and estimated wire loads) simulated
in ngspice, and the six rows specified on the extracted core were then judged on its schematic under the
pending key extracted_divider. The core is now drawn, that key is gone, and the sign-off simulates the
core's extracted netlist in every bench; the table is renewed by the next CI run. Each figure is the worst
over the corners the row names. The same figures came from `signoff sim signoff/pinqo.toml BENCH --corner C`
runs of each bench before it.

| Row | Limit | Worst figure | Corner | Netlist | Status |
|---|---|---|---|---|---|
| main_typical | div_ratio 1.99–2.01 | 2.0000 | tt | schematic | met |
| main | div_ratio 1.99–2.01 | 2.0000 (1.99998) | ss_hot | schematic | met |
| lo_low | ≤ 1.90 GHz | 1.761 GHz | ff_cold | schematic; specified extracted | met on the schematic, listed (extracted_divider) |
| lo_high | ≥ 2.10 GHz | 2.234 GHz | ss_hot | schematic; specified extracted | met on the schematic, listed (extracted_divider) |
| band_overlap | ≥ 0 MHz | 110.7 MHz | ss_cold | schematic; specified extracted | met on the schematic, listed (extracted_divider) |
| sensitivity | ≤ 200 mV | 112.1 mV at 3.8 GHz | tt | schematic; specified extracted | met on the schematic, listed (extracted_divider) |
| iq_mismatch | −3 to 3 deg, mean ± 3σ of 30 | −1.86 to 2.16 deg | tt | schematic | met |
| iq_nominal | −1 to 1 deg | 0.080 deg | ff_cold | schematic; specified extracted | met on the schematic, listed (extracted_divider) |
| buffer_swing | ≥ 300 mV | 574.8 mV | ff_cold | schematic | met |
| buffer_swing_target (project, the plan's target) | ≥ 450 mV | 574.8 mV | ff_cold | schematic | met |
| vco_startup | ≤ 50 ns | 13.8 ns | ss_cold | schematic | met |
| vco_starts | ≤ 50 ns | 17.8 ns | ss_hot | schematic | met |
| divider_current | ≤ 2.5 mA | 1.544 mA | ff_cold | schematic; specified extracted | met on the schematic, listed (extracted_divider) |
| power | ≤ 30 mW | 15.05 mW | tt | schematic | met |
| model_tuning | ≤ 2 % | none: the model is not built | – | model | pending |
| divider_free_running (project, tt) | 3.4–4.6 GHz | 5.802 GHz | tt | schematic | missed, listed: the divider is not yet retuned (review D1) |
| lock_test_free_runner (project) | zero_input_divides ≤ 0 | 0 | tt, ff_cold | schematic | met at the two corners run |
| sensitivity_band_edges (project) | ≤ 200 mV at 3.4 and 4.6 GHz | 127.7 mV at 3.4 GHz | tt | schematic; later extracted | met at the two corners run (tt, ff_cold) |
| phase_noise (stretch) | ≤ −110 dBc/Hz | −115.4 dBc/Hz (Leeson estimate from .noise) | tt | schematic | met; stretch, gates nothing |
| bias_reference (project) | 47.5–52.5 uA | 51.45 uA | ff_cold | schematic | met |
| startup_loop_gain (project) | ≥ 3 | 3.19 | ss_hot | schematic | met |

Planted faults (tests/faults/, each a patch applied to a copy by the sign-off): the VCO tail mirror's gate
tied to VSS fails vco_starts (t90 reads the 100 ns run length). The latch control pair's clock gates swapped
(in the schematic and the layout script alike) does not fail buffer_swing: the divider still divides and
the weaker buffer swing falls to 396–512 mV over the corners on the extracted core, above the 300 mV row; it
fails the plan's 450 mV target at ff_cold instead, and the miss stands in the pending list. One finger of the
sample pair dropped in the layout script fails LVS (signoff/pinqo_div.toml).

Open items are in signoff/pending, which CI prints: the model and its row, the core's own current row
(its bench benches/core.sp is not in the tree yet), the datasheet, and the control-pair fault that
buffer_swing does not catch.
Design notes (failures met, with cause and fix): doc/design-notes.md. Review findings and the runs that
cover them: doc/design_review.rst and doc/review.md. Crossings of the ranges: doc/crossings.md.

## Layout

The divider core (both latches with their control pairs, the shared tail mirror row, the clock coupling
capacitors and their bias resistors, the VCK replica and the NB capacitor) is drawn by layout/pinqo_div.tcl,
a Magic script that places the kit's device generators and draws the wires itself. Every device size and
finger count is a variable at its top, as in cells/pinqo_latch.spice and cells/pinqo_div.spice; placement
follows from the generated cells' boxes and finger pitch. The master latch is the mirror image of the
slave about the core's axis. Each pair is interdigitated A B A B with a dummy at each row end, on its own
diffusion and wholly on ground, so that each row turned about its centre is itself with the pair swapped;
every track follows that turn, so both nets of a pair see the same wires (the two centroids lie about 1 um
apart). The data rows lie next to the channel with their trunks over them in mirror order; the data links
run in one band, each between two ground shields, and each pair of links shares one extent; a ground
shield runs in every gap between rows. The tails of both latches and the reference finger share one mirror
row, its far half the mirror image of the near one with master and slave swapped (each device's centroid
within about a finger pitch of the reference); the clock feeds join each clock link at its midpoint, so
both latches see equal paths; the loads stand side by side with a dummy at each end; one substrate ring,
with tap straps above the tail row and between the latches, surrounds the core. doc/design-notes.md gives
the reasons and the figures before and after.

![Divider core layout](doc/plots/pinqo_div_layout.png)

| Item | Result (signoff run signoff/pinqo_div.toml --only drc,lvs,pex, 2026-12-25 01:15 UTC) |
|---|---|
| Size | 65.92 um x 103.33 um (GDS bounding box), pinqo_div.area_um2 = 6811.0 um² |
| DRC | Magic full rules: no errors; KLayout deck sky130A_mr.drc: 0 items |
| LVS | circuits match uniquely (netgen: 42 devices on each side, 9 ports) |
| Extraction | capacitance only, 376.4 fF of wiring (pinqo_div.wiring_fF) |

Figures at tt on the extracted core against the schematic, from `signoff sim signoff/pinqo.toml BENCH
--corner tt --samples 0` (with `--schematic` for the schematic column), and the chain's 30 mismatch samples
from `signoff sim signoff/pinqo.toml chain --corner tt`, 2026-12-25, on the layout as now drawn. The schematic
column has no wire estimates inside the core, as the cells now stand; its iq_mismatch was not rerun.

| Figure | Schematic | Extracted core |
|---|---|---|
| drive.swing_mv | 699.2 | 636.6 |
| drive.icore_ma | 1.335 | 1.331 |
| sensitivity.vin_min_mv at 3.4, 3.8, 4.2, 4.6 GHz | 67.1, 54.9, 42.8, 30.5 | 43.1, 27.9, 16.0, 22.6 |
| chain.phase_err_deg | not rerun | -0.013 |
| iq_mismatch, mean ± 3 sigma of 30 (deg) | not rerun | -3.11 to 2.77 (sigma 0.98): misses -3 by 0.11 |
| freerun.free_ghz | not rerun | 4.391 |

## Commands

    make sim      # the main job: the whole chain at typical (tuned to f_LO = 2.000 GHz), its figures and table
    make layout   # the divider core: build/layout/pinqo_div.gds from layout/pinqo_div.tcl
    make plots    # doc/plots/pinqo_div_layout.png from that layout
    .ci/run       # what CI runs: installs what it uses, make layout, then `make test`

`make test` is the test command: the Tcl tests of meas/iq_phase.tcl, the tests of the division fragment
(tests/test_division.sp), then `signoff run signoff/pinqo.toml` whole (every bench at tt, ss_cold, ss_hot
and ff_cold, 30 mismatch samples, both planted faults), then the pending list. `make crossings` runs the shortest benches at the crossings of the ranges, outside CI.

Benches (benches/, plain ngspice decks): chain, tuning, startup, sensitivity, drive, freerun and noise run in
the sign-off; core is the drawn divider core's own bench (configuration signoff/pinqo_div.toml, which comes
with its layout); vco, div and buf are block benches for design work (vco also in `make crossings`) and are
not run by CI. The benches share three control fragments in benches/control/: the division test
(division.ctl), the tank's own phase (tank_phase.ctl) and the tank's common-mode restart (tank_restart.ctl).
Generator-driven benches step the generator's phase by a quarter input cycle inside the judged window, so
that a divider running free near fin/2 fails the division test (doc/design-notes.md).

## Needs

Pinqo needs `signoff` (the project's sign-off command), ngspice, tclsh with tcllib, Magic, and the SKY130 kit
under $PDK_ROOT; `make plots` needs $PYTHON_EXE with the klayout module. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that all that
failed is on the pending list, and CI accepts it as a landing, not as a sign-off.

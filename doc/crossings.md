# Crossings of the specification's ranges

Each block's shortest bench, run once outside CI at the crossings that the specification's ranges allow
beyond the four sign-off corners (architecture: ff at 85 C and 1.71 V; tt with passives high and low; ss
with passives low; ff with passives high). Configuration benches/crossings.toml (the locked corners and rows
plus these five corners), `make crossings`, run on 2026-12-24 with the hand-written schematics
(`signoff sim benches/crossings.toml BENCH --corner C --samples 0`, one run each). Nothing broke, so nothing
was mended and no row was added for them.

| Crossing | process, VDD, T, passives |
|---|---|
| ff_hot_lowv | ff, 1.71 V, 85 C, low |
| tt_passives_high | tt, 1.8 V, 27 C, high |
| tt_passives_low | tt, 1.8 V, 27 C, low |
| ss_passives_low | ss, 1.71 V, -40 C, low |
| ff_passives_high | ff, 1.89 V, -40 C, high |

## VCO and bias: startup (band 3, VTUNE 1.6 V, from tank noise)

| Crossing | t90 (ns) | final swing (V pk diff) | f_VCO (GHz) | loop gain |
|---|---|---|---|---|
| ff_hot_lowv | 17.92 | 0.909 | 3.364 | 3.58 |
| tt_passives_high | 15.78 | 0.977 | 3.291 | 3.74 |
| tt_passives_low | 15.25 | 1.045 | 3.426 | 4.12 |
| ss_passives_low | 12.98 | 1.138 | 3.517 | 4.42 |
| ff_passives_high | 13.55 | 1.028 | 3.310 | 4.49 |

Every crossing starts within 50 ns with a loop gain above 3 and at least 0.8 V of settled swing.

## VCO: vco bench (VCO with bias and a divider-input stand-in, kicked, 30 ns a band edge)

VCO frequencies at the band edges (VTUNE 0.2 V and 1.6 V), read as LO frequency (half): coverage and the
least overlap of adjacent bands. The vco bench loads the tank with a stand-in of the divider input, not the
divider itself, so these are checks of the tank against the passives, not figures of the lo rows.

| Crossing | LO top (GHz) | LO bottom (GHz) | least overlap (MHz, LO) | tail V_DS (V) | tank CM (V) | least swing (V) |
|---|---|---|---|---|---|---|
| ff_hot_lowv | 2.216 | 1.704 | 162 | 0.52–0.62 | 1.07–1.13 | 0.93 |
| tt_passives_high | 2.260 | 1.677 | 125 | 0.51–0.61 | 1.10–1.15 | 1.00 |
| tt_passives_low | 2.268 | 1.745 | 152 | 0.51–0.60 | 1.10–1.14 | 1.07 |
| ss_passives_low | 2.331 | 1.796 | 141 | 0.35–0.42 | 0.96–0.99 | 1.17 |
| ff_passives_high | 2.268 | 1.702 | 93 | 0.61–0.72 | 1.20–1.26 | 1.06 |

The range 1.90–2.10 GHz is covered at every crossing. The least overlap, 93 MHz at ff with passives high,
is where the MIM bank step is largest against the varactor's range (review finding R3).

## Divider, buffers and bias: drive (4.2 GHz, 0.6 V peak differential at the pins from 50 ohm)

| Crossing | buffer swing (mV) | core current (mA) | divider reference (uA) |
|---|---|---|---|
| ff_hot_lowv | 537.4 | 1.515 | 51.64 |
| tt_passives_high | 727.3 | 1.504 | 50.77 |
| tt_passives_low | 545.9 | 1.533 | 51.09 |
| ss_passives_low | 532.8 | 1.488 | 49.78 |
| ff_passives_high | 754.0 | 1.514 | 51.10 |

The divider divides at every crossing (a swing is printed only from a run that divides).

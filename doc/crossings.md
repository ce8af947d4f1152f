# Crossings of the specification's ranges

Each block's shortest bench, run once outside CI at the crossings that the specification's ranges allow
beyond the four sign-off corners (architecture: ff at 85 C and 1.71 V; tt with passives high and low; ss
with passives low; ff with passives high). Configuration benches/crossings.toml (the locked corners and rows
plus these five corners, with the divider core's layout key), `make crossings` on commit 305172b,
2026-12-25 02:20 UTC (10 min 57 s, exit 0; `signoff sim benches/crossings.toml BENCH --corner C --samples 0`,
one run each). The divider core is the netlist extracted from its layout in the same runs; the VCO, bias
block and buffers are schematics. The vco bench loads the tank with a stand-in of the divider input, not the
core, so its figures did not change with the drawn core. Nothing broke, so nothing was mended and no row was
added for them.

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
| ff_hot_lowv | 18.02 | 0.901 | 3.334 | 3.53 |
| tt_passives_high | 15.81 | 0.967 | 3.260 | 3.69 |
| tt_passives_low | 15.39 | 1.038 | 3.394 | 4.07 |
| ss_passives_low | 12.87 | 1.129 | 3.481 | 4.36 |
| ff_passives_high | 13.49 | 1.020 | 3.279 | 4.42 |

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
| ff_hot_lowv | 565.0 | 1.339 | 51.63 |
| tt_passives_high | 683.9 | 1.311 | 50.77 |
| tt_passives_low | 575.5 | 1.346 | 51.08 |
| ss_passives_low | 556.3 | 1.292 | 49.78 |
| ff_passives_high | 735.5 | 1.340 | 51.10 |

The divider divides at every crossing (a swing is printed only from a run that divides).

## Divider: free-running frequency and sensitivity across the band

Free-running frequency x 2 (freerun bench; the zero-input case at twice it read not dividing at every
crossing) and the least peak differential input that divides from 50 ohm (sensitivity bench at 3.4, 3.8, 4.2
and 4.6 GHz).

| Crossing | free-running x 2 (GHz) | 3.4 GHz (mV) | 3.8 GHz (mV) | 4.2 GHz (mV) | 4.6 GHz (mV) |
|---|---|---|---|---|---|
| ff_hot_lowv | 4.682 | 61.8 | 43.4 | 28.1 | 25.3 |
| tt_passives_high | 4.160 | 30.9 | 15.7 | 16.4 | 28.9 |
| tt_passives_low | 4.850 | 61.7 | 43.2 | 27.9 | 19.1 |
| ss_passives_low | 4.960 | 55.3 | 43.2 | 27.8 | 19.0 |
| ff_passives_high | 5.083 | 39.7 | 30.7 | 21.6 | 12.6 |

Every point is under the design's aim of 100 mV, the worst 61.8 mV at ff_hot_lowv, 3.4 GHz (171.6 mV before
the retune).

# Crossings of the specification's ranges

Each block's shortest bench, run once outside CI at the crossings that the specification's ranges allow
beyond the four sign-off corners (architecture: ff at 85 C and 1.71 V; tt with passives high and low; ss
with passives low; ff with passives high). Configuration benches/crossings.toml (the locked corners and rows
plus these five corners, with the divider core's and the buffer's layout keys). The runs are `make
crossings`'s commands, `signoff sim benches/crossings.toml BENCH --corner C --samples 0` (sensitivity with
`--at fin=F` one frequency a run), seven side by side, on a clone of commit 5269e5f, 2026-12-25 13:57 UTC
(45 runs in 423 s; the vco bench there lacked its step limit and failed at two crossings, and was run again
at those two with the fix of the next commit). The divider core and the buffers are the netlists extracted
from their layouts in the same runs; the VCO and the bias block are schematics. The vco bench loads the tank
with a stand-in of the divider input, not the core, so its figures did not change with the drawn core and
buffers. Nothing broke, so nothing was mended and no row was added for them; one behaviour is new (the
divider does not run free at ff_hot_lowv, below).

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
| ff_hot_lowv | 18.11 | 0.897 | 3.318 | 3.51 |
| tt_passives_high | 16.08 | 0.963 | 3.244 | 3.66 |
| tt_passives_low | 15.49 | 1.033 | 3.377 | 4.04 |
| ss_passives_low | 13.10 | 1.125 | 3.463 | 4.34 |
| ff_passives_high | 13.99 | 1.015 | 3.262 | 4.38 |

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
| ff_hot_lowv | 467.8 | 1.897 | 51.64 |
| tt_passives_high | 594.1 | 1.867 | 50.77 |
| tt_passives_low | 498.7 | 1.908 | 51.09 |
| ss_passives_low | 501.3 | 1.835 | 49.78 |
| ff_passives_high | 672.1 | 1.900 | 51.10 |

The divider divides at every crossing (a swing is printed only from a run that divides).

## Buffer alone: buf (2.1 GHz, driven through the latch's load resistor as by the divider, 100 fF a side)

| Crossing | swing (mV pk diff) | tail current (mA) | gates (mV pk diff) | coupling ratio | output CM (V) |
|---|---|---|---|---|---|
| ff_hot_lowv | 469.8 | 1.953 | 255.4 | 0.850 | 1.413 |
| tt_passives_high | 476.2 | 1.956 | 207.1 | 0.876 | 1.416 |
| tt_passives_low | 488.2 | 1.966 | 261.5 | 0.850 | 1.511 |
| ss_passives_low | 497.5 | 1.907 | 266.7 | 0.849 | 1.437 |
| ff_passives_high | 528.1 | 1.978 | 204.2 | 0.871 | 1.511 |

Every crossing holds the buffer_swing row (300 mV) and the plan's 450 mV target; the least is ff_hot_lowv.

## Divider: free-running frequency and sensitivity across the band

Free-running frequency x 2 (freerun bench; the zero-input case at twice it, or at the deck's 4.2 GHz where
the divider does not run free, read not dividing at every crossing) and the least peak differential input
that divides from 50 ohm (sensitivity bench at 3.4, 3.8, 4.2 and 4.6 GHz; at every point the 1.4 V large
input divided too).

| Crossing | free-running x 2 (GHz) | 3.4 GHz (mV) | 3.8 GHz (mV) | 4.2 GHz (mV) | 4.6 GHz (mV) |
|---|---|---|---|---|---|
| ff_hot_lowv | does not run free | 77.6 | 56.0 | 43.8 | 56.4 |
| tt_passives_high | 4.203 | 40.1 | 25.0 | 22.5 | 44.3 |
| tt_passives_low | 4.852 | 83.6 | 62.0 | 43.6 | 31.4 |
| ss_passives_low | 5.054 | 80.4 | 61.9 | 46.6 | 31.3 |
| ff_passives_high | 4.439 | 36.5 | 24.6 | 16.1 | 19.7 |

Every point is under the design's aim of 100 mV, the worst 83.6 mV at tt_passives_low, 3.4 GHz. At
ff_hot_lowv the resized latch does not oscillate at zero input (I crosses zero with 61 mV of swing from 4 to
12 ns, freerun bench), most likely because hot and at 1.71 V its loop gain with the clock at rest falls
short of what self-oscillation needs (not analysed further). A static divider needs no free-running oscillation to
divide, and no row asks for it away from tt; the sensitivity at that crossing has no hole over the band. It
is written here and not made a row.

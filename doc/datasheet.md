# Pinqo datasheet

Pinqo is the quadrature LO generator of a direct-conversion receiver's PLL on SKY130 at 1.8 V. A
3.4–4.6 GHz LC VCO with a two-bit capacitor bank and MOS varactors drives a static CML divide-by-two. Each of
the divider's two latches carries a clock-driven control pair in its tail: while a latch holds, its share of
that current serves the other latch, which samples, so the hold pair runs on less current than the sample
pair and the supply current stays constant. Two CML buffers deliver I and Q at 1.90–2.10 GHz, Q lagging I by
90°, into 100 fF per side of mixer gates. The divider core is drawn; the VCO, bias block and buffers are
schematics.

```
 IBIAS ─► pinqo_bias ──refs──┬──────────────┬──────────────┬────────────┐
                             ▼              ▼              ▼            ▼
 VTUNE ─► ┌───────────┐ TP  ┌─────────────────────────┐ I ┌────────┐ ┌────────┐
 B1 B0 ─► │ pinqo_vco │────►│ pinqo_div (drawn)       │──►│buf I   │►│LOI P/N │ 100 fF/side
          │ pinqo_band│ TN  │ AC coupling, VCK, NB     │ Q ├────────┤ ├────────┤
          │ pinqo_ind │────►│ master latch ◄► slave    │──►│buf Q   │►│LOQ P/N │ 100 fF/side
          └───────────┘     └─────────────────────────┘   └────────┘ └────────┘
```

Every figure below names the netlist that made it: the extracted divider core (capacitance only) with the
other blocks as schematics, the schematic alone, or the real-number model; and the run that made it.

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
<!-- end of results -->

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
in layout/pinqo_div.tcl as well, and both fault entries rebuild the layout (build = "make layout").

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

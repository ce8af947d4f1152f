# CI time

Wall time of one run of each bench at tt on this machine (8 cores, one ngspice thread a run), from
`signoff sim signoff/pinqo.toml BENCH --corner tt --samples 0` on 2026-12-24, schematic netlists. Other runs
shared the cores during most of these, so they are upper figures for a bench alone.

| Bench | What one run does | Wall time at tt |
|---|---|---|
| chain | band-edge runs and a counted VTUNE search of 12 ns runs (at most 8 steps), then 24 ns judged; Tcl phase post | 26 s (19 s with the machine idle) |
| chain, 30 mismatch samples | the row iq_mismatch, samples side by side | 132 s for all 30 |
| tuning | 8 band-edge cases of 30 ns (a case runs again when the tank common mode misses its start by 20 mV), 15 tuning points of 15 ns | 92 s (121–127 s at the other corners with six runs side by side) |
| startup | three AC runs, one .noise, 100 ns from the bias step | 33 s |
| noise | per band seven 10 ns tuning points, a 12 ns swing run, two AC runs and two .noise runs; two operating points | 150 s alone at tt (2d7a30c, 2026-12-25; 156–167 s at the other corners with three runs side by side) |
| sensitivity | counted amplitude bisection at 3.8 and 4.2 GHz (two runs) | 24 s for both |
| drive | AC set-up and one 13.5 ns run at 4.2 GHz | 4 s |
| vco | 8 band-edge cases of 30 ns | 28 s |
| model | 36 points of 16 ns (the whole chain) as two decks side by side, the fit, Icarus at every point | 128 s to 180 s at tt, 224 s at ss_hot, with other runs sharing the cores |

The heaviest single bench (tuning) stays under the 5-minute cap at every corner. The model bench (review
finding R8) is the longest in wall time, so it runs its points as two ngspice processes of one thread each.
Its row was timed separately on 2026-12-25 with `signoff sim signoff/pinqo.toml model --corner tt --samples 0`
on the extracted core.

## Whole CI run

`.ci/run` on a clean clone of commit 3b09421 with an empty HOME, 2026-12-24 22:48 UTC, machine otherwise
idle: 267 s wall in all, exit 0, verdict SIGNOFF OPEN. Of that, the spec check (every bench at the four
corners and the 30 mismatch samples) took 206 s and the faults check (three planted-fault entries, each
rerunning its row at every corner on a patched copy) 61 s. The first clean-clone run, of commit ea83db9 at
22:38 UTC, took 229 s and failed on the uncaught control-pair fault (doc/design-notes.md).

## Whole CI run with the drawn core

`.ci/run` on a clean clone of commit 305172b with an empty HOME, 2026-12-25 02:10 UTC, on this machine
(8 cores, no other run at the time): 8 min 52 s wall in all, exit 0. It builds the layout (about 1 s), runs
the Tcl and fragment tests, then `signoff run signoff/pinqo_div.toml` (DRC, LVS, extraction, the core bench
at four corners and the layout fault: about 20 s; verdict SIGNOFF PASS) and `signoff run signoff/pinqo.toml`
(spec check 442 s with every bench at four corners on the extracted core, the band-edge sensitivity points
and the 30 mismatch samples; faults check 77 s; verdict SIGNOFF OPEN). The heaviest single bench is still
tuning.

## Whole CI run with the model

`.ci/run` on a clean clone of commit 1213753 with an empty HOME, 2026-12-25 04:06 UTC, on this machine
(8 cores; three helper worktrees were idle, no other simulation ran): 14 min 46 s wall in all, exit 0. The
pinqo_div sign-off took about 20 s as before (SIGNOFF PASS). In `signoff run signoff/pinqo.toml` the spec
check took 604 s, with the model bench at the four corners beside the other benches, and the faults check
269 s, of which the band-bit fault reruns the model bench at every corner on a patched copy; verdict
SIGNOFF OPEN (iq_mismatch pending). The first clean-clone run, of d0ee226 at 04:06 UTC, stopped after 4 s in
tests/test_model.tcl, because the point records it reads were named *.log, which the repository does not
keep; they are .txt cases now.

## Chain and sensitivity after the settled window and the large input

On 2026-12-25 the chain's final run went from 24 ns to 48 ns (two settled windows of 20 LO periods, review
E9) and the sensitivity bench gained one run at 1.4 V per frequency (review E7). Timed with `signoff sim` on
the extracted core while other work loaded the machine (load average 10 to 13 on 8 cores), so these are upper
figures:

| Run | Wall time |
|---|---|
| chain at tt, one job: 24 ns final run (`--at tfinal=24e-9`) against 48 ns (the deck's default), side by side | 57 s against 67 s |
| chain at the four corners, `--samples 0 -j 2` | 2 min 34 s |
| chain, 30 mismatch samples and the nominal run at tt, `--samples 30 -j 2` | 16 min 22 s |
| sensitivity at tt, its four frequencies, `-j 2` | 1 min 37 s |

At two jobs the mismatch run takes longer than its 10-minute budget; CI's `signoff run` was not timed with the
longer chain. Its 31 chain runs of about 67 s each come to about 4.5 min on 8 cores (four rounds of eight), an
estimate, not a measurement: the next whole CI run should time it and replace this line.

## Whole CI run with the drawn buffers, and what it took to come back under 30 minutes

`.ci/run` on a clean clone of commit 2049b16 with an empty HOME, 2026-12-25, on this machine (8 cores, no
other simulation running): 57 min wall, exit 2 (model_tuning gave no value; doc/design-notes.md). The
pinqo_div and pinqo_buf sign-offs took well under a minute each; in `signoff run signoff/pinqo.toml` the
spec check took 2133 s and the faults check 842 s. The CI on record for the same commit took 2714 s. With
eight runs side by side each run took (the run folders' file times):

| Bench | Runs | Each, with eight side by side |
|---|---|---|
| chain | 4 corners, 30 samples | 263–276 s at the corners, 174–280 s a sample |
| tuning | 4 | 720–732 s |
| model (two decks side by side) | 4 | 517–613 s |
| sensitivity | 16 | 124–235 s |
| startup | 4 | 239–283 s |
| noise, freerun, drive | 4 each | 47–64, 46–59, 14–19 s |

Cause: both buffers are extracted now, and the whole chain runs at about 1.1 s per simulated ns at tt
with the machine idle (14 ns of the chain: 16.0 s, of which 75 % loading the devices' equations; ngspice's
KLU solver saved 8 %, so it was left out). The chain's VTUNE search took nine 12 ns runs before its 48 ns
final run.

What changed, benches only (doc/design-notes.md, "CI took 57 minutes with both buffers extracted"):

| Change | Effect, one run alone at tt (`signoff sim signoff/pinqo.toml BENCH --corner tt --samples 0`) |
|---|---|
| runs that read only the tank's frequency, swing and division (search, tuning, model, sensitivity) take 4 ps steps at most instead of 2 ps | 14 ns of the chain: 10.9 s against 16.0 s |
| the chain's search starts warm at band 1, VTUNE 1.08 V, and steps locally, in 10 ns runs | chain at tt: 60 s against 152 s; a mismatch sample takes two or three 10 ns runs before its final run |
| the tuning sweep's 15 points run 10 ns instead of 15 | tuning at tt: 241 s |
| the start-up run is 70 ns instead of 100 | startup at ss_cold: t90 14.12 ns against 14.26 ns |
| the control-pair fault runs the 8-point band-edge row instead of the 16-point large-input row | half the fault's runs |
| the buffer's tail mirror in one-finger units: 64 MOSFET instances a buffer instead of 112 (doc/design-notes.md, Output buffer layout) | chain at tt: 49.1 and 43.4 s against 63.8 and 56.2 s, two pairs side by side; 30 samples: 21 min of processor time against 31.5 |

The model bench at tt took 182 s, the sensitivity bench 54–70 s a point. A shorter final chain run was
tried and not kept: at 36 ns (`--at tfinal=36e-9`) the drift between the two windows read −0.0181 deg at tt
and −0.0466 deg at ss_hot, too near the 0.05 deg bound; the final run stays 48 ns with 2 ps steps.

## Whole CI run after the cut

`.ci/run` on a clean clone of commit d5ec0dd with an empty HOME, 2026-12-25 15:01 UTC, on this machine
(8 cores, no other simulation running): 17 min 33 s wall in all (1053 s), exit 0, SIGNOFF PASS for
pinqo_div, pinqo_buf and pinqo. The Tcl, model and fragment tests and the two block sign-offs took about a
minute together; in `signoff run signoff/pinqo.toml` the spec check took 728 s and the faults check 292 s.
With eight runs side by side each run took (the run folders' file times):

| Bench | Runs | Each, with eight side by side |
|---|---|---|
| chain | 4 corners, 30 samples | 57–72 s at the corners, 44–68 s a sample |
| tuning | 4 | 217–241 s |
| model (two decks side by side) | 4 | 235–269 s |
| sensitivity | 16 | 42–91 s |
| startup | 4 | 132–164 s |
| noise, freerun, drive | 4 each | 21–25, 23–35, 10–14 s |

The longest single runs are the model's and the tuning bench's, about four minutes each.

## Whole CI run with the FM term in the noise bench

`.ci/run` on a clean clone of commit ff7ae2f with an empty HOME, 2026-12-25 16:00 UTC, on this machine
(8 cores, no other simulation running): 19 min 36 s wall in all (1176 s), exit 0, SIGNOFF PASS for
pinqo_div, pinqo_buf and pinqo. The spec check took 816 s and the faults check 328 s. The noise bench now
sweeps each band's tuning law and runs .noise at its steepest step: 228–254 s a run with eight side by side,
as long as the tuning and model benches (228–238 and 248–259 s); chain runs took 55–66 s at the corners and
43–69 s a sample, sensitivity 48–64 s, start-up 116–143 s, freerun 20–25 s, drive 11–12 s.

## Whole CI run after the shared frequency fragment

`.ci/run` on a clean clone of commit ee2300a with an empty HOME, 2026-12-25 16:37 UTC, on this machine (no
other simulation running): 18 min 2 s wall in all (1082 s), exit 0, SIGNOFF PASS for pinqo_div, pinqo_buf
and pinqo; spec check 762 s, faults check 291 s; every figure of the three sign-offs the same as in the run
of ff7ae2f.

## Whole CI run after the calibration logic's rows were locked

`.ci/run` on a clean clone of commit b7b5ebd with an empty HOME, 2026-12-26 02:51 UTC, on this machine (8
cores, no other simulation running): 50 min 47 s wall in all (3047 s; 358 min of processor time), exit 0,
SIGNOFF PASS for pinqo_div and pinqo_buf, SIGNOFF OPEN for pinqo (its only failures are the five rows of
the calibration logic, not built, on the pending list). The spec check took 2142 s and the faults check 832
s. Every figure of the three sign-offs is the same as in the runs of ff7ae2f and ee2300a. The benches and
cells simulated are those of ee2300a (18 min 2 s): between the two commits only comments of
benches/startup.sp changed. Each run took 2.2 to 2.9 times as long as in the run of ff7ae2f (from the first
to the last file time in each run folder, eight runs side by side): chain 123–194 s, tuning 617–685 s,
model 576–644 s, noise 567–596 s, start-up 322–398 s, sensitivity 109–182 s, freerun 64–82 s, drive 31–33
s. The startup bench alone at tt took 3 min 14 s the same morning, against 116–143 s with eight runs side
by side in the run of ff7ae2f. The cause was not found: this checkout is on a fresh machine of the same
kind (8 cores, Intel Xeon at 2.00 GHz), and no bench's circuit or control code changed. The aim of 30
minutes is missed in this run; it stands in signoff/pending (ci_time).

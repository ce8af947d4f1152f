# I/Q phase error over the mismatch samples
# Data: `make sweep-iq` (the chain bench, 30 fixed-seed samples at tt, extracted core and buffers) writes
# build/sweep/chain_mc; this script reads each sample's post.log from meas/iq_phase.tcl.
import glob
import math
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUN = "build/sweep/chain_mc/spec/chain"
OUTPUT = "doc/plots/iq_phase_hist.png"
FIGURES = [
    ("phase_err_deg", "Rising edges"),
    ("phase_err_fall_deg", "Falling edges"),
    ("phase_err_fund_deg", "Fundamental"),
]
DUTIES = ["duty_i_pct", "duty_q_pct"]


# figures of one sample's post.log
def read_figures(path):
    values = {}
    with open(path) as log:
        for line in log:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def statistics(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma


# samples only; the run's nominal folder is left out
paths = sorted(glob.glob(f"{RUN}/tt_sample_*/post.log"))
if not paths:
    sys.exit(f"iq_phase_hist: no samples under {RUN}; run make sweep-iq first")
samples = [read_figures(path) for path in paths]
names = [name for name, _ in FIGURES] + DUTIES
for path, sample in zip(paths, samples):
    missing = [name for name in names if name not in sample]
    if missing:
        sys.exit(f"iq_phase_hist: {path} lacks {', '.join(missing)}")

# statistics for doc/sweeps.md
print(f"iq_phase_hist: {len(samples)} samples")
for name in names:
    values = [sample[name] for sample in samples]
    mean, sigma = statistics(values)
    print(
        f"{name}: mean {mean:.4f} sigma {sigma:.4f} min {min(values):.4f} max {max(values):.4f} "
        f"mean-3sigma {mean - 3 * sigma:.4f} mean+3sigma {mean + 3 * sigma:.4f}"
    )
opposite = sum(1 for s in samples if s["phase_err_deg"] * s["phase_err_fall_deg"] < 0)
print(f"rising and falling errors of opposite sign: {opposite} of {len(samples)}")

# three histograms on one scale
figure, axes = plt.subplots(1, 3, figsize=(7, 4.5), dpi=100, sharex=True, sharey=True)
every = [sample[name] for sample in samples for name, _ in FIGURES]
limit = max(3.0, math.ceil(max(abs(v) for v in every) * 2) / 2)
bins = [-limit + k * limit / 10 for k in range(21)]
for axis, (name, title) in zip(axes, FIGURES):
    values = [sample[name] for sample in samples]
    mean, sigma = statistics(values)
    axis.hist(values, bins=bins, color="#1e50dc", edgecolor="white")
    axis.axvline(-3, color="#d23c3c", linestyle="--", linewidth=1)
    axis.axvline(3, color="#d23c3c", linestyle="--", linewidth=1, label="row limit on mean ± 3σ")
    axis.set_title(f"{title}\n{mean:+.2f} ± {sigma:.2f} deg (1σ)", fontsize=9)
    axis.set_xlabel("I/Q phase error (deg)")
    axis.grid(alpha=0.3)
axes[0].set_ylabel(f"samples of {len(samples)}")
axes[0].legend(loc="upper left", fontsize=7)
figure.suptitle("I/Q phase error, 30 mismatch samples at tt, 2.0 GHz (extracted core and buffers)", fontsize=10)
figure.tight_layout()
figure.savefig(OUTPUT, dpi=100)
print(f"iq_phase_hist: wrote {OUTPUT}")

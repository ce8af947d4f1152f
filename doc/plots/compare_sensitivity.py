# Sensitivity of Pinqo's divider and the conventional divider against input frequency, tt
# Data: `make sweep-compare` (build/sweep/sensitivity_*.tt). Plot: `make plot-compare`.

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SWEEP = pathlib.Path("build/sweep")
CURVES = [
    ("sensitivity_pinqo.tt", {}, "Pinqo (I_M 7, I_X 6 fingers)", "k", "o"),
    ("sensitivity_scl.tt", {"fingers": 19.0}, "conventional, Pinqo's loads, 19 fingers", "tab:red", "s"),
    ("sensitivity_scl_swing.tt", {"fingers": 11.0}, "conventional, loads at Pinqo's swing, 11 fingers", "tab:blue", "v"),
    ("sensitivity_scl_swing.tt", {"fingers": 12.0}, "conventional, loads at Pinqo's swing, 12 fingers", "tab:blue", "^"),
]


def read_points(run, wanted):
    """Least input (mV) against input frequency (GHz) from each run folder of one sweep."""
    folders = sorted((SWEEP / run / "spec").glob("*/tt_fin_*"))
    if not folders:
        sys.exit(f"compare_sensitivity: no runs under {SWEEP / run}")
    points = []
    for folder in folders:
        fields = folder.name.split("_")[1:]
        values = {fields[k]: float(fields[k + 1]) for k in range(0, len(fields) - 1, 2)}
        if any(values.get(name) != value for name, value in wanted.items()):
            continue
        found = re.search(r"^vin_min_mv = (\S+)$", (folder / "run.log").read_text(), re.M)
        if found:
            points.append((values["fin"] / 1e9, float(found.group(1))))
    if not points:
        sys.exit(f"compare_sensitivity: no vin_min_mv in {run} for {wanted}")
    return sorted(points)


figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
for run, wanted, label, colour, marker in CURVES:
    points = read_points(run, wanted)
    axes.plot([p[0] for p in points], [p[1] for p in points], color=colour, marker=marker, label=label)
axes.set_xlabel("Input frequency (GHz)")
axes.set_ylabel("Least input for division (mV peak differential)")
axes.set_title("Divider sensitivity from 50 ohm, schematic, tt")
axes.grid(True, alpha=0.3)
axes.legend(fontsize=8)
figure.tight_layout()
figure.savefig(sys.argv[1] if len(sys.argv) > 1 else "doc/plots/compare_sensitivity.png")

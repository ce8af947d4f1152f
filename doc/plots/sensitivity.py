# Sensitivity curve plot
# Data: make sweep-sensitivity (build/sweep/sensitivity.CORNER/spec/sensitivity/*/run.log)
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
POINTS_GHZ = [3.0, 3.2, 3.4, 3.6, 3.8, 4.0, 4.2, 4.4, 4.6, 4.8, 5.0]
LIMIT_MV = 200
BAND_GHZ = (3.4, 4.6)
TOP_MV = 400
FIGURE = re.compile(r"^vin_min_mv = (\S+)$", re.MULTILINE)


def read_corner(folder, corner):
    # one run folder a point, named CORNER_fin_HZ; signoff's values.csv leaves a corner out whole when a point fails
    runs = sorted((Path(folder) / f"sensitivity.{corner}" / "spec" / "sensitivity").glob(f"{corner}_fin_*/run.log"))
    if not runs:
        sys.exit(f"sensitivity.py: no runs for {corner} under {folder}; run make sweep-sensitivity")
    figures, holes, large = {}, [], []
    for run in runs:
        try:
            fin_ghz = round(float(run.parent.name[len(corner) + 5:]) / 1e9, 3)
        except ValueError:
            sys.exit(f"sensitivity.py: unread run folder {run.parent}")
        if fin_ghz not in POINTS_GHZ or fin_ghz in figures or fin_ghz in holes or fin_ghz in large:
            sys.exit(f"sensitivity.py: unexpected or repeated point {fin_ghz} GHz in {run.parent}")
        log = run.read_text()
        match = FIGURE.search(log)
        if match:
            figures[fin_ghz] = float(match.group(1))
        elif "bracket check failed (top divides 0" in log:
            holes.append(fin_ghz)
        elif re.search(r"^large_input_divides = 0$", log, re.MULTILINE):
            large.append(fin_ghz)
        else:
            sys.exit(f"sensitivity.py: {run} has neither vin_min_mv nor a failed bracket or large input")
    missing = [f for f in POINTS_GHZ if f not in figures and f not in holes and f not in large]
    if missing:
        sys.exit(f"sensitivity.py: {corner} has no run at {missing} GHz")
    return figures, holes, large


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: sensitivity.py SWEEP_FOLDER PLOT.png")
    folder, png = sys.argv[1], sys.argv[2]

    # gather each corner's points
    curves = {corner: read_corner(folder, corner) for corner in CORNERS}
    for corner, (figures, holes, large) in curves.items():
        if holes:
            print(f"sensitivity.py: {corner} does not divide at {TOP_MV} mV at {holes} GHz")
        if large:
            print(f"sensitivity.py: {corner} does not divide the large input at {large} GHz")

    # draw
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    axes.axvspan(*BAND_GHZ, color="0.92", label="VCO band 3.4-4.6 GHz")
    axes.axhline(LIMIT_MV, color="crimson", linestyle="--", label="limit 200 mV")
    marked = False
    marked_large = False
    for corner, (figures, holes, large) in curves.items():
        points = sorted(figures)
        line, = axes.plot(points, [figures[f] for f in points], marker="o", markersize=4, label=corner)
        if holes:
            label = None if marked else f"no division at {TOP_MV} mV"
            axes.plot(holes, [LIMIT_MV * 1.08] * len(holes), "x", color=line.get_color(), markersize=9,
                      markeredgewidth=2, label=label)
            marked = True
        if large:
            label = None if marked_large else "no division at 1.4 V"
            axes.plot(large, [LIMIT_MV * 1.08] * len(large), "+", color=line.get_color(), markersize=10,
                      markeredgewidth=2, label=label)
            marked_large = True
    axes.set_xlabel("Input frequency (GHz)")
    axes.set_ylabel("Least input that divides (mV peak differential)")
    axes.set_title("Divider sensitivity from 50 ohm, extracted core and buffers")
    axes.set_xlim(POINTS_GHZ[0] - 0.05, POINTS_GHZ[-1] + 0.05)
    axes.set_ylim(0, LIMIT_MV * 1.15)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper center", ncol=3, fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    print(f"sensitivity.py: wrote {png}")


if __name__ == "__main__":
    main()

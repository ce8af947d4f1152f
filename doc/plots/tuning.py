# Tuning curves and K_VCO from the model sweep
# Data: make sweep-model (benches/model.tcl --sweep at each corner, build/sweep/model.CORNER).
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red"]


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names):
                sys.exit(f"tuning.py: {path} line {number}: {len(fields)} fields, {len(names)} expected")
            rows.append(dict(zip(names, fields)))
    if not rows:
        sys.exit(f"tuning.py: {path} holds no rows")
    return rows


def corner_file(build, corner, name):
    found = glob.glob(os.path.join(build, f"model.{corner}", "spec", "*", corner, name))
    if len(found) != 1:
        sys.exit(f"tuning.py: {name} of corner {corner} not found once under {build} (make sweep-model)")
    return found[0]


def finish(figure, axes, ylabel, legend_loc, title, png):
    """Label a 2x2 figure of the four corners and write it."""
    for axis, corner in zip(axes.flat, CORNERS):
        axis.set_title(corner, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    for axis in axes[1]:
        axis.set_xlabel("VTUNE (V)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel(ylabel, fontsize=8)
    axes[0, 0].legend(fontsize=6, loc=legend_loc)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    print(f"tuning.py: wrote {png}")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: tuning.py BUILD_SWEEP TUNING.png KVCO.png")
    build, tuning_png, kvco_png = sys.argv[1:]

    # read each corner's model sweep and transistor points
    data = {}
    for corner in CORNERS:
        sweep = read_table(corner_file(build, corner, "model_sweep.txt"))
        points = read_table(corner_file(build, corner, "transistor_points.txt"))
        data[corner] = (sweep, points)
        print(f"tuning.py: {corner}: {len(sweep)} model points, {len(points)} transistor points")

    # tuning curves: f_LO against VTUNE, model lines and transistor points
    figure, axes = plt.subplots(2, 2, figsize=(7, 4.5), dpi=100, sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, CORNERS):
        sweep, points = data[corner]
        for band, colour in enumerate(COLOURS):
            line = [row for row in sweep if int(row["band"]) == band]
            axis.plot([float(row["vtune_v"]) for row in line], [float(row["flo_hz"]) / 1e9 for row in line],
                      color=colour, linewidth=1, label=f"band {band}")
            for kind, marker in (("fit", "o"), ("check", "x")):
                chosen = [row for row in points if int(row["band"]) == band and row["kind"] == kind]
                axis.plot([float(row["vtune_v"]) for row in chosen],
                          [float(row["flo_hz"]) / 1e9 for row in chosen],
                          marker, color=colour, markersize=3, fillstyle="none")
        axis.axhspan(1.90, 2.10, color="0.9", zorder=0)
    finish(figure, axes, "f_LO (GHz)", "lower left",
           "Tuning: model lines, transistor fit (o) and check (x) points; shaded 1.90-2.10 GHz", tuning_png)

    # K_VCO: slope of f_VCO = 2 f_LO between neighbouring model points
    figure, axes = plt.subplots(2, 2, figsize=(7, 4.5), dpi=100, sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, CORNERS):
        sweep, _ = data[corner]
        for band, colour in enumerate(COLOURS):
            line = [row for row in sweep if int(row["band"]) == band]
            volts = [float(row["vtune_v"]) for row in line]
            hertz = [2 * float(row["flo_hz"]) for row in line]
            centres = [(a + b) / 2 for a, b in zip(volts, volts[1:])]
            slopes = [-(fb - fa) / (vb - va) / 1e6 for va, vb, fa, fb in zip(volts, volts[1:], hertz, hertz[1:])]
            axis.plot(centres, slopes, color=colour, linewidth=1, label=f"band {band}")
    finish(figure, axes, "|K_VCO| (MHz/V)", "upper left",
           "K_VCO of f_VCO from the model sweep (frequency falls as VTUNE rises)", kvco_png)


if __name__ == "__main__":
    main()

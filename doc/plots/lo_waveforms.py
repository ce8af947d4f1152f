# LO output waveform plot
# Data: make sweep-waveforms (build/sweep/chain.tt/spec/chain/*/iq.txt, run.log and post.log)
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

PERIODS = 3
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_folder(folder):
    runs = sorted((Path(folder) / "chain.tt" / "spec" / "chain").glob("*/iq.txt"))
    if len(runs) != 1:
        sys.exit(f"lo_waveforms.py: {len(runs)} chain records under {folder}/chain.tt; run make sweep-waveforms")
    return runs[0].parent


def read_figures(run):
    # the deck's figures in run.log, the phase measurement's in post.log
    figures = {}
    for name in ("run.log", "post.log"):
        for line in (run / name).read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = match.group(2)
    try:
        return float(figures["f_lo_ghz"]), float(figures["phase_err_deg"]), float(figures["div_ratio"])
    except (KeyError, ValueError):
        sys.exit(f"lo_waveforms.py: {run} has no f_lo_ghz or phase_err_deg in post.log, or no div_ratio in run.log")


def read_record(run):
    path = run / "iq.txt"
    lines = path.read_text().split("\n")
    if lines[0].split() != ["time", "vi", "vq"]:
        sys.exit(f"lo_waveforms.py: {path} does not begin with the columns time vi vq")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            time, i, q = (float(word) for word in line.split())
        except ValueError:
            sys.exit(f"lo_waveforms.py: {path}: unread line {number}")
        rows.append((time, i, q))
    if len(rows) < 1000:
        sys.exit(f"lo_waveforms.py: {path} holds only {len(rows)} points")
    return rows


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: lo_waveforms.py SWEEP_FOLDER PLOT.png")
    folder, png = sys.argv[1], sys.argv[2]
    run = run_folder(folder)
    f_lo_ghz, phase_deg, ratio = read_figures(run)
    if ratio < 1.99 or ratio > 2.01:
        sys.exit(f"lo_waveforms.py: the chain run does not divide (div_ratio {ratio})")

    # last periods of the record
    rows = read_record(run)
    start = rows[-1][0] - PERIODS / (f_lo_ghz * 1e9)
    shown = [row for row in rows if row[0] >= start]
    times = [(row[0] - start) * 1e9 for row in shown]

    # draw
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    axes.plot(times, [row[1] * 1e3 for row in shown], label="I (LOIP - LOIN)")
    axes.plot(times, [row[2] * 1e3 for row in shown], label="Q (LOQP - LOQN)")
    axes.axhline(0, color="0.5", linewidth=0.6)
    axes.set_xlabel(f"Time (ns), last {PERIODS} LO periods of the run")
    axes.set_ylabel("Differential output (mV)")
    axes.set_title(f"LO outputs at tt, f_LO {f_lo_ghz:.3f} GHz, I/Q error {phase_deg:+.2f} deg, 100 fF per side")
    axes.set_xlim(0, times[-1])
    axes.grid(True, alpha=0.3)
    axes.set_ylim(-900, 900)
    axes.legend(loc="upper center", ncol=2, fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    print(f"lo_waveforms.py: f_LO {f_lo_ghz:.4f} GHz, I/Q phase error {phase_deg:+.3f} deg, wrote {png}")


if __name__ == "__main__":
    main()

# Start-up envelope plot
# Data: make sweep-startup (build/sweep/startup.CORNER/spec/startup/*/tank.txt and run.log)
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sweep_runs import read_figures, run_folder

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
LIMIT_NS = 50


def read_tank(run):
    path = run / "tank.txt"
    if not path.is_file():
        sys.exit(f"startup.py: {path} is missing; the run needs --at tankrecord=1")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["time", "vd"]:
        sys.exit(f"startup.py: {path} does not begin with the columns time vd")
    times, voltages = [], []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            time, voltage = (float(word) for word in line.split())
        except ValueError:
            sys.exit(f"startup.py: {path}: unread line {number}")
        times.append(time)
        voltages.append(voltage)
    if len(times) < 1000:
        sys.exit(f"startup.py: {path} holds only {len(times)} points")
    return times, voltages


def envelope(times, voltages):
    # peak of |vd| in each whole half cycle, between zero crossings
    peaks_t, peaks_v = [], []
    start = 0
    for index in range(1, len(voltages)):
        if (voltages[index] >= 0) != (voltages[index - 1] >= 0):
            segment = range(start, index)
            top = max(segment, key=lambda k: abs(voltages[k]))
            peaks_t.append(times[top])
            peaks_v.append(abs(voltages[top]))
            start = index
    return peaks_t, peaks_v


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: startup.py SWEEP_FOLDER PLOT.png")
    folder, png = sys.argv[1], sys.argv[2]

    # draw each corner's envelope with its 90 % point
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    for corner in CORNERS:
        run = run_folder("startup.py", folder, "startup", corner, "sweep-startup")
        figures = read_figures("startup.py", run, ["t90_ns", "final_swing_v"])
        t90_ns, final_v = figures["t90_ns"], figures["final_swing_v"]
        times, voltages = read_tank(run)
        peaks_t, peaks_v = envelope(times, voltages)
        line, = axes.plot([t * 1e9 for t in peaks_t], peaks_v, linewidth=1.2,
                          label=f"{corner}: 90 % at {t90_ns:.1f} ns")
        axes.plot([t90_ns], [0.9 * final_v], "o", color=line.get_color(), markersize=6)
        axes.axvline(t90_ns, color=line.get_color(), linestyle=":", linewidth=0.8)
        print(f"startup.py: {corner} t90 {t90_ns:.2f} ns, final {final_v:.3f} V peak differential")

    axes.axvline(LIMIT_NS, color="crimson", linestyle="--", label="limit 50 ns")
    axes.set_xlabel("Time from the bias step (ns)")
    axes.set_ylabel("Tank envelope (V peak differential)")
    axes.set_title("VCO start-up from tank noise, band 3, VTUNE 1.6 V")
    axes.set_xlim(0, 100)
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    print(f"startup.py: wrote {png}")


if __name__ == "__main__":
    main()

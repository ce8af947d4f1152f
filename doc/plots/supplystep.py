# Supply-step plot
# Data: make sweep-supplystep (build/sweep/supplystep.CORNER/spec/supplystep/*/flo.txt and run.log)
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sweep_runs import read_figures, run_folder

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
NEEDED = ["static_shift_mhz", "shift_30ns_ref_mhz", "shift_late_ref_mhz", "late_after_ns"]


def read_trace(run):
    path = run / "flo.txt"
    if not path.is_file():
        sys.exit(f"supplystep.py: {path} is missing")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["t_after_step_ns", "f_lo_ghz", "f_lo_nostep_ghz"]:
        sys.exit(f"supplystep.py: {path} does not begin with the columns t_after_step_ns f_lo_ghz f_lo_nostep_ghz")
    times, shifts = [], []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            time, freq, nostep = (float(word) for word in line.split())
        except ValueError:
            sys.exit(f"supplystep.py: {path}: unread line {number}")
        # skip windows with too few crossings (the deck writes -1)
        if freq > 0 and nostep > 0:
            times.append(time)
            shifts.append((freq - nostep) * 1e3)
    if len(times) < 20:
        sys.exit(f"supplystep.py: {path} holds only {len(times)} windows")
    return times, shifts


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: supplystep.py SWEEP_FOLDER PLOT.png")
    folder, png = sys.argv[1], sys.argv[2]

    # draw each corner's shift against the unstepped run, with its static shift dashed
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    for corner in CORNERS:
        run = run_folder("supplystep.py", folder, "supplystep", corner, "sweep-supplystep")
        figures = read_figures("supplystep.py", run, NEEDED)
        times, shifts = read_trace(run)
        kept = [(t, s) for t, s in zip(times, shifts) if t >= -15]
        line, = axes.plot([t for t, _ in kept], [s for _, s in kept], linewidth=1.2,
                          label=f"{corner}: static {figures['static_shift_mhz']:.1f} MHz")
        axes.axhline(figures["static_shift_mhz"], color=line.get_color(), linestyle="--", linewidth=0.8)
        print(f"supplystep.py: {corner} static {figures['static_shift_mhz']:.2f} MHz, "
              f"30 ns {figures['shift_30ns_ref_mhz']:.2f} MHz, "
              f"{figures['late_after_ns']:.0f} ns {figures['shift_late_ref_mhz']:.2f} MHz")

    axes.set_xlabel("Time from the supply step (ns)")
    axes.set_ylabel("f_LO against the unstepped run (MHz), 5 ns windows")
    axes.set_title("Supplies 90 mV low in 1 ns, band 1, VTUNE 1.12 V (extracted core and buffers)", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    print(f"supplystep.py: wrote {png}")


if __name__ == "__main__":
    main()

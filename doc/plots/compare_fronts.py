# Fronts of Pinqo's divider topology and the conventional latch: least worst in-band input against core current
# Data: `make sweep-fronts` (FRONTS_DIR/fronts.txt). Plot: `make plot-fronts`.

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ["config", "topology", "tail", "im", "ix", "loadlength_um", "worst_mv", "worst_at", "icore_tt_ma",
           "icore_ma", "hold_sample", "edge", "front"]


def number(text, what):
    """A figure of the table, or None where the run gave none."""
    if text == "none":
        return None
    try:
        return float(text)
    except ValueError:
        sys.exit(f"compare_fronts: {what} '{text}' is not a number")


def read_table(path):
    """The rows of fronts.txt as dicts; a missing file, header or field stops the script."""
    if not path.is_file():
        sys.exit(f"compare_fronts: no {path} (run make sweep-fronts)")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split() != COLUMNS:
        sys.exit(f"compare_fronts: {path} does not start with the header {' '.join(COLUMNS)}")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(COLUMNS):
            sys.exit(f"compare_fronts: {path} has a garbled line '{line}'")
        row = dict(zip(COLUMNS, fields))
        row["worst"] = number(row["worst_mv"], f"{row['config']} worst_mv")
        row["icore"] = number(row["icore_tt_ma"], f"{row['config']} icore_tt_ma")
        rows.append(row)
    if not any(row["topology"] == "pinqo_div" for row in rows):
        sys.exit(f"compare_fronts: {path} has no pinqo_div row")
    return rows


folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/sweep/fronts")
output = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/compare_fronts.png"
rows = read_table(folder / "fronts.txt")

figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
top = max(row["worst"] for row in rows if row["worst"] is not None) * 1.15
failed = []
for topology, label, colour, marker in [("ctrl", "control pair (Pinqo's topology)", "k", "o"),
                                        ("scl", "conventional latch", "tab:red", "s")]:
    members = [row for row in rows if row["topology"] == topology]
    if not members:
        sys.exit(f"compare_fronts: no {topology} rows in {folder / 'fronts.txt'}")
    front = sorted((row for row in members if row["front"] == "1" and row["worst"] is not None
                    and row["icore"] is not None), key=lambda row: row["icore"])
    axes.plot([row["icore"] for row in front], [row["worst"] for row in front], color=colour, marker=marker,
              label=f"{label}, best load" + (" and split" if topology == "ctrl" else ""))
    if topology == "ctrl":
        for row in front:
            axes.annotate(f"I_X {row['ix']}/{row['tail']}", (row["icore"], row["worst"]), textcoords="offset points",
                          xytext=(0, -14), ha="center", fontsize=7)
    others = [row for row in members if row["front"] != "1" and row["worst"] is not None
              and row["icore"] is not None]
    if others:
        axes.plot([row["icore"] for row in others], [row["worst"] for row in others], linestyle="none",
                  marker=marker, markerfacecolor="none", color=colour, alpha=0.5,
                  label="control pair, other I_X splits")
    failed += [row for row in members if row["worst"] is None or row["icore"] is None]

# configurations without a figure, drawn at the top
for row in failed:
    x = row["icore"] if row["icore"] is not None else None
    if x is not None:
        axes.plot([x], [top], marker="x", color="tab:gray", linestyle="none")
    print(f"compare_fronts: {row['config']} has no figure (worst {row['worst_mv']}, current {row['icore_tt_ma']})")

product = next(row for row in rows if row["topology"] == "pinqo_div")
if product["worst"] is None or product["icore"] is None:
    sys.exit("compare_fronts: pinqo_div's own point has no figure")
axes.plot([product["icore"]], [product["worst"]], marker="*", markersize=14, color="tab:blue", linestyle="none",
          label="pinqo_div as sized (I_M 7, I_X 6, loads 26.5 um)")

axes.set_xlabel("Core current at tt, 4.2 GHz, 200 mV at the pins (mA)")
axes.set_ylabel("Worst least input, 3.4-4.6 GHz, four corners (mV)")
axes.set_title("Dividers at equal speed, schematic, 50 ohm source")
axes.set_ylim(0, top * 1.05)
axes.grid(True, alpha=0.3)
axes.legend(fontsize=8)
figure.tight_layout()
figure.savefig(output)

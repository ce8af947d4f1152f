# Run folders and printed figures of the sweeps' runs, shared by the plot scripts
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_folder(script, folder, bench, corner, target):
    """The one run folder of BENCH at CORNER under FOLDER (make TARGET writes it)."""
    runs = sorted((Path(folder) / f"{bench}.{corner}" / "spec" / bench).glob("*/run.log"))
    if len(runs) != 1:
        sys.exit(f"{script}: {len(runs)} {bench} runs for {corner} under {folder}; run make {target}")
    return runs[0].parent


def read_figures(script, run, names):
    """The figures NAMES that the run's log prints as 'name = number', as floats."""
    figures = {}
    for line in (run / "run.log").read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    try:
        return {name: float(figures[name]) for name in names}
    except (KeyError, ValueError):
        sys.exit(f"{script}: {run}/run.log lacks one of {', '.join(names)}")

"""Core-minutes of every testbench under a signoff output folder, against the verification budget.

A plain deck is one ngspice run on one core, so its core time is its wall time, taken from its files:
signoff writes the deck (run.sp) just before the run starts, and the last log is the last file written.
A command bench starts several simulations side by side and prints its own children's processor time
as cpu_minutes in its command.log.
"""

import re
import sys
from pathlib import Path

# the verification budget in core-minutes, by group of benches
BUDGET = {"stage": 120, "agreement": 90, "model": 20, "offset and weight": 45, "other": 25}
GROUPS = {"stage": "stage", "agreement": "agreement", "model": "model", "offset": "offset and weight",
          "weight": "offset and weight"}


def run_minutes(folder):
    """Core-minutes of one run folder, and how they were found."""
    command = folder / "command.log"
    if command.is_file():
        found = re.findall(r"(?m)^cpu_minutes = ([0-9.eE+-]+)$", command.read_text(errors="replace"))
        if found:
            return float(found[-1]), "cpu"
    deck = folder / "run.sp" if (folder / "run.sp").is_file() else folder / "header.spice"
    ends = [path.stat().st_mtime for path in folder.glob("**/*.log")]
    if not deck.is_file() or not ends:
        return None, "no log"
    return (max(ends) - deck.stat().st_mtime) / 60, "wall"


def main(argv):
    folder = Path(argv[0] if argv else "build/signoff/ansdft4") / "spec"
    runs = sorted(path for path in folder.glob("*/*") if path.is_dir())
    if not runs:
        print(f"no testbench runs under {folder}")
        return 1
    totals = {group: 0.0 for group in BUDGET}
    missing = 0
    for run in runs:
        bench = run.parent.name
        minutes, how = run_minutes(run)
        label = f"{bench:10s} {run.name:24s}"
        if minutes is None:
            print(f"{label} {how}")
            missing += 1
            continue
        totals[GROUPS.get(bench, "other")] += minutes
        print(f"{label} {minutes:8.1f} core-minutes ({how})")
    print(f"{'group':20s} {'core-minutes':>12s} {'budget':>8s}")
    for group, budget in BUDGET.items():
        print(f"{group:20s} {totals[group]:12.1f} {budget:8d}")
    print(f"{'all':20s} {sum(totals.values()):12.1f} {sum(BUDGET.values()):8d}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

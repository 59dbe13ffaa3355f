"""Print the wall time of every testbench run under a signoff output folder.

A run's time is taken from its files: signoff writes the deck (run.sp), or for a command bench the
corner's header (header.spice), just before the run starts, and the last log is the last file written.
"""

import sys
from pathlib import Path


def main(argv):
    folder = Path(argv[0] if argv else "build/signoff/ansdft4") / "spec"
    runs = sorted([*folder.glob("*/*/run.sp"), *folder.glob("*/*/header.spice")])
    if not runs:
        print(f"no testbench runs under {folder}")
        return 1
    total = 0.0
    for deck in runs:
        ends = [path.stat().st_mtime for path in deck.parent.glob("**/*.log")]
        label = f"{deck.parent.parent.name:10s} {deck.parent.name:24s}"
        if not ends:
            print(f"{label} no log")
            continue
        seconds = max(ends) - deck.stat().st_mtime
        total += seconds
        print(f"{label} {seconds:8.1f} s")
    print(f"{'all':10s} {'':24s} {total:8.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

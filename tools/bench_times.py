"""Print the simulation time of every bench run under a signoff output folder."""

import re
import sys
from pathlib import Path


def main(argv):
    folder = Path(argv[0] if argv else "build/signoff/ansdft4") / "spec"
    if not folder.is_dir():
        print(f"no bench runs under {folder}")
        return 1
    total = 0.0
    for log in sorted(folder.glob("*/*/run.log")):
        found = re.findall(r"Total elapsed time \(seconds\) = +([\d.]+)", log.read_text(errors="replace"))
        seconds = sum(map(float, found))
        total += seconds
        bench, point = log.parent.parent.name, log.parent.name
        print(f"{bench:10s} {point:24s} {seconds:8.1f} s" if found else f"{bench:10s} {point:24s} no time in the log")
    print(f"{'all':10s} {'':24s} {total:8.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

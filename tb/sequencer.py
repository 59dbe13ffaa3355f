import sys

from model import sequence
from tb import icarus

BENCH = icarus.ROOT / "tb" / "sequencer_tb.sv"
OUTPUTS = 7


def main():
    folder = icarus.work_folder("sequencer")
    vectors = folder / "sequencer.vec"
    steps = sequence.write_vectors(vectors)

    failures = 0
    for view, (defines, sources) in icarus.views(folder).items():
        output = icarus.simulate(folder, view, defines, [*sources, BENCH], [f"+vectors={vectors}"])
        for line in output.splitlines():
            if line.startswith("fail at"):
                print(f"{view}: {line}")

        read = icarus.figure(output, "steps")
        checks = icarus.figure(output, "checks")
        if read != steps or checks != OUTPUTS * steps:
            raise SystemExit(f"{view}: {read} steps and {checks} checks, of {steps} steps written")
        print(f"{view}_failures = {icarus.figure(output, 'failures')}")
        failures += icarus.figure(output, "failures")

    print(f"steps = {steps}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    sys.exit(main())

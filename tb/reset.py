import sys

from tb import icarus

BENCH = icarus.ROOT / "tb" / "reset_tb.sv"


def main():
    folder = icarus.work_folder("reset")

    unknowns = 0
    for view, (defines, sources) in icarus.views(folder).items():
        for powerup_pd in (1, 0):
            name = f"{view}_pd{powerup_pd}"
            output = icarus.simulate(folder, name, defines, [*sources, BENCH], [f"+powerup_pd={powerup_pd}"])
            for line in output.splitlines():
                if line.startswith("unknown at"):
                    print(f"{name}: {line}")
            if icarus.figure(output, "checks") == 0:
                raise SystemExit(f"{name}: no output was checked")
            unknowns += icarus.figure(output, "unknowns")

    print(f"unknowns = {unknowns}")


if __name__ == "__main__":
    sys.exit(main())

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
CELL_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# cell models without timing, each gate 10 ps, so the netlist's own order of events holds
CELL_DEFINES = ["-DCELLS", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.01"]


def work_folder(name):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "tb" / name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def views(folder):
    """The RTL, and the kit-cell netlist that the stage simulates, synthesised afresh by rtl/synth.tcl."""
    netlist = folder / "cells.v"
    environment = {**os.environ, "SYNTH_OUTPUT": str(netlist), "TMPDIR": "/tmp"}
    result = subprocess.run(["yosys", "-q", "-l", str(folder / "synth.log"), "-c", "rtl/synth.tcl"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    if result.returncode != 0 or not netlist.is_file():
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"synthesis failed, see {folder / 'synth.log'}")
    cells = [CELL_VERILOG / "primitives.v", CELL_VERILOG / "sky130_fd_sc_hd.v", netlist,
             ROOT / "tb" / "sequencer_cells.sv"]
    return {"rtl": ([], [RTL]), "cells": (CELL_DEFINES, cells)}


def simulate(folder, name, defines, sources, plusargs=()):
    """Compile and run one testbench, and return its output. Any error stops the run."""
    binary = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", str(binary), *map(str, sources)], folder / f"{name}_compile.log")
    return run(["vvp", "-n", str(binary), *plusargs], folder / f"{name}.log")


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "error" in result.stderr.lower():
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        raise SystemExit(f"{command[0]} failed (exit {result.returncode}), see {log}")
    return result.stdout


def figure(output, name):
    """The one value printed as 'name = N'. A missing or repeated figure stops the run."""
    values = re.findall(rf"^{name} = (\d+)$", output, flags=re.MULTILINE)
    if len(values) != 1:
        raise SystemExit(f"the testbench printed {len(values)} values of {name}")
    return int(values[0])

"""Run the sequencer alone as kit cells and co-simulated, loaded by the delay line, and compare the phase edges.

Run as `python3 -m tools.sequencer_check FOLDER [--reuse] [CORNER ...]` from the project's root. With
--reuse it compares the runs already in FOLDER without simulating them again.
"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from ansdft4 import logic
from ansdft4.measure import MeasureError
from ansdft4.record import read_columns

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
FORMS = ("cells", "cosim")
PHASES = ("la0", "la0b", "la1", "la1b", "la2", "la2b", "la3", "la3b", "lb0", "lb0b", "lb1", "lb1b",
          "lb2", "lb2b", "lb3", "lb3b", "ra", "rab", "rb", "rbb", "qe", "qeb")
FLAGS = ("sel0", "sel1", "sel2", "sel3", "valid")
STOP_NS = 720
# the Icarus shim's time reversals are counted and printed, not taken as a failed run
SPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)(?!: time reversal)|timestep too small|simulation\(s\) aborted|"
                         r"unable to open|could not find|undefined parameter|too (few|many) parameters|"
                         r"cannot open|d_cosim failed|SDF ERROR")
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"

BENCH = """vsup vdd 0 {{vdd}}

* clock through 100 ohm with 0.2 ns edges, pd released with the clock low, and ready 200 ns later
vclk clksrc 0 pulse(0 {{vdd}} 9.9n 0.2n 0.2n 4.8n 10n)
rclk clksrc clk 100
vpd pdsrc 0 pwl(0 {{vdd}} 17n {{vdd}} 17.2n 0)
rpd pdsrc pd 1k
vready readysrc 0 pwl(0 0 217n 0 217.2n {{vdd}})
rready readysrc ready 1k
cwready ready 0 10f

* code 2, then code 4
vcoef0 coefsrc0 0 0
vcoef1 coefsrc1 0 pwl(0 {{vdd}} 417n {{vdd}} 417.2n 0)
vcoef2 coefsrc2 0 pwl(0 0 417n 0 417.2n {{vdd}})
rcoef0 coefsrc0 coef0 1k
rcoef1 coefsrc1 coef1 1k
rcoef2 coefsrc2 coef2 1k

vcm cm 0 0.9
rinp cm inp 500
rinn cm inn 500

xdl inp inn r0p r0n r1p r1n r2p r2n r3p r3n ld_a0 ld_a1 ld_a2 ld_a3 ld_b0 ld_b1 ld_b2 ld_b3
+ rd_a rd_b eq pd vdd 0 delay_line
xseq clk pd ready coef0 coef1 coef2 ld_a0 ld_a1 ld_a2 ld_a3 ld_b0 ld_b1 ld_b2 ld_b3
+ rd_a rd_b eq sel0 sel1 sel2 sel3 valid vdd 0 sequencer

* estimated loads: a weight-unit select line with its wire, and the stage's valid load
csel0 sel0 0 28f
csel1 sel1 0 28f
csel2 sel2 0 28f
csel3 sel3 0 28f
cvalid valid 0 200f

.save {saved}
.tran 1n {stop}n 0 0.05n

.control
run
set wr_singlescale
set wr_vecnames
wrdata phases.txt {written}
{unknowns}.endc
.end
"""


def corner_table():
    limits = tomllib.loads((ROOT / "signoff" / "ansdft4.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def corner_header(name, folder):
    """The corner's model lines as signoff writes them for the phase bench, cut before its cells."""
    out = folder / f"signoff_{name}"
    result = subprocess.run(["signoff", "sim", "signoff/ansdft4.toml", "phase", "--corner", name, "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    deck = out / "spec" / "phase" / name / "run.sp"
    if result.returncode != 0 or not deck.is_file():
        raise MeasureError(f"signoff sim gave no phase deck at {name}:\n{result.stdout}{result.stderr}")
    lines = deck.read_text().splitlines()
    if ".include cells.spice" not in lines or not lines[0].startswith("* run at"):
        raise MeasureError(f"{deck} is not laid out as expected")
    header = folder / name / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text("\n".join(lines[:lines.index(".include cells.spice")]) + "\n")
    return header


def deck_text(form, corner, header):
    process, vdd = corner["process"], corner["vdd"]
    lines = [f"ansdft4 sequencer alone, {form}, {corner['name']}", f'.include "{header}"', f".param vdd={vdd}",
             ".option klu trtol=100 reltol=1e-5",
             f'.include "{ROOT / "build/xschem/phase_driver.spice"}"',
             f'.include "{ROOT / "build/xschem/sample_cell.spice"}"',
             f'.include "{ROOT / "spice/delay_line.spice"}"']
    if form == "cells":
        cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        lines += [f'.include "{ROOT / "build/sequencer.spice"}"', f'.include "{cells}"']
        unknowns = ""
    else:
        lines += logic.sequencer_lines(process, vdd)
        unknowns = "eprvcd " + " ".join(f"xseq.d_{port}" for port in logic.OUTPUTS) + " > outputs.vcd\n"
    nodes = [f"v(xdl.{phase})" for phase in PHASES] + [f"v({flag})" for flag in FLAGS]
    bench = BENCH.format(saved=" ".join(nodes), stop=STOP_NS, written=" ".join(nodes), unknowns=unknowns)
    return "\n".join(lines) + "\n\n" + bench


def run_pair(places):
    """Run the decks in places side by side, and write the CPU seconds of each ngspice beside its deck."""
    started = {}
    for place in places:
        log = (place / "run.log").open("w")
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
        started[process.pid] = (place, log)
    seconds, failed = {}, []
    while started:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in started:
            continue
        place, log = started.pop(pid)
        log.close()
        seconds[place] = usage.ru_utime + usage.ru_stime
        text = (place / "run.log").read_text(errors="replace")
        code = os.waitstatus_to_exitcode(status)
        if code != 0 or SPICE_ERROR.search(text):
            failed.append(f"{place} (exit {code})")
    for place, spent in seconds.items():
        (place / "cpu_seconds.txt").write_text(f"{spent:.1f}\n")
    if failed:
        raise MeasureError(f"ngspice failed in {', '.join(failed)}; see run.log")


def crossings(time, signal, level):
    """Times at which signal crosses level, interpolated, with +1 for a rise and -1 for a fall."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = signal > level
    index = np.flatnonzero(above[:-1] != above[1:])
    at = time[index] + (level - signal[index]) * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])
    return at, np.where(above[index + 1], 1, -1)


def largest_difference(record, reference, names, level):
    """The largest shift of any edge of any node between two records, and the node and time where it is."""
    worst = (0.0, None, None)
    for name in names:
        at, sense = crossings(record["time"], record[name], level)
        at_reference, sense_reference = crossings(reference["time"], reference[name], level)
        if at.size != at_reference.size or np.any(sense != sense_reference):
            raise MeasureError(f"{name} has {at.size} edges against {at_reference.size} in the reference")
        if at.size == 0:
            raise MeasureError(f"{name} never crosses {level} V")
        shift = at - at_reference
        index = int(np.argmax(np.abs(shift)))
        if abs(shift[index]) > abs(worst[0]):
            worst = (float(shift[index]), name, float(at_reference[index]))
    return worst


def unknown_spans(vcd):
    """Every span in which an output of the co-simulation was x or z: (signal, start, end) in seconds."""
    scale = re.search(r"\$timescale\s+1\s*(fs|ps|ns)\s+\$end", vcd)
    ids = dict(re.findall(r"\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end", vcd))
    if not scale or not ids or "$enddefinitions" not in vcd:
        raise MeasureError("the value change dump has no timescale, signals or definitions")
    unit = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9}[scale.group(1)]
    now, opened, spans = 0.0, {}, []
    for token in vcd.split("$enddefinitions", 1)[1].split():
        if token.startswith("#"):
            now = int(token[1:]) * unit
        elif token[0] in "01xXzZ" and token[1:] in ids:
            name = ids[token[1:]]
            if token[0] in "xXzZ":
                opened.setdefault(name, now)
            elif name in opened:
                spans.append((name, opened.pop(name), now))
    spans += [(name, start, float("inf")) for name, start in opened.items()]
    return spans


def simulate(name, corner, folder):
    """Both forms of one corner side by side; each run folder keeps its deck, records and CPU seconds."""
    header = corner_header(name, folder)
    places = []
    for form in FORMS:
        place = folder / name / form
        place.mkdir(parents=True, exist_ok=True)
        (place / ".spiceinit").write_text(SPICE_INIT)
        (place / "run.sp").write_text(deck_text(form, corner, header))
        places.append(place)
    run_pair(places)


def compare(name, corner, folder):
    columns = ["time", *(f"v(xdl.{phase})" for phase in PHASES), *(f"v({flag})" for flag in FLAGS)]
    records, seconds = {}, {}
    for form in FORMS:
        place = folder / name / form
        records[form] = read_columns(place / "phases.txt", columns)
        if not (place / "cpu_seconds.txt").is_file():
            raise MeasureError(f"{place} has no CPU time")
        seconds[form] = float((place / "cpu_seconds.txt").read_text())
    half = corner["vdd"] / 2
    phase = largest_difference(records["cosim"], records["cells"], columns[1:1 + len(PHASES)], half)
    flag = largest_difference(records["cosim"], records["cells"], columns[1 + len(PHASES):], half)
    spans = unknown_spans((folder / name / "cosim" / "outputs.vcd").read_text())
    reversals = time_reversals((folder / name / "cosim" / "run.log").read_text())
    unknown = ", ".join(sorted({signal.split(".d_", 1)[-1] for signal, _, _ in spans})) or "none"
    last = max((end for _, _, end in spans), default=0.0)
    return (f"| {name} | {1e9 * phase[0]:+.3f} ns ({phase[1][2:-1]} at {1e9 * phase[2]:.1f} ns) "
            f"| {1e9 * flag[0]:+.3f} ns ({flag[1][2:-1]} at {1e9 * flag[2]:.1f} ns) "
            f"| {seconds['cells']:.0f} s | {seconds['cosim']:.0f} s | {unknown} | {1e9 * last:.3f} ns "
            f"| {len(reversals)}, largest {1e12 * max(reversals, default=0.0):.1f} ps |")


def time_reversals(log):
    """How far Icarus stood ahead of ngspice each time a rejected step took ngspice back, in seconds."""
    pairs = re.findall(r"time reversal \(([-+.\de]+)->([-+.\de]+)\)", log)
    return [float(ahead) - float(back) for ahead, back in pairs]


def main(argv):
    """FOLDER [--reuse] [CORNER ...]: --reuse compares the runs already in FOLDER without simulating."""
    if not argv:
        print(__doc__)
        return 2
    folder = Path(argv[0]).resolve()
    reuse = "--reuse" in argv[1:]
    names = [name for name in argv[1:] if name != "--reuse"] or CORNERS
    table = corner_table()
    summary = ["| Corner | Largest phase edge shift | Largest sel or valid shift | CPU kit cells | CPU co-simulated "
               "| Unknown outputs | Last unknown ends | Icarus time reversals |",
               "|---|---|---|---|---|---|---|---|"]
    for name in names:
        if not reuse:
            simulate(name, table[name], folder)
        summary.append(compare(name, table[name], folder))
        print(summary[-1], flush=True)

    (folder / "summary.md").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Offset testbench: the stage's blocks with the co-simulated sequencer, zero frames, a known pattern and every
W code. Each lane's output is fitted as gain times the ideal transform plus offset, and the offset is referred
to one input sample by that gain.

The load windows are those that the sequencer and the phase drivers give at the corner, so the gain is the
stage's own. The bias starts from its operating point and the sequencer takes its pd and ready from bench
sources, as in the model's delay-line run. Run as `python3 -m ansdft4.offset` from a signoff command bench.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import stage, stimulus
from .logic import clock_lines, sequencer_lines
from .measure import OUTPUTS, MeasureError
from .record import read_columns, run_command, run_folder

ROOT = Path(__file__).resolve().parent.parent
PART = stimulus.OFFSET_PART
X1R = OUTPUTS.index("x1r")
W = OUTPUTS.index("w")

# the sequencer's release: the ring starts frame 0 on bank A at the third rising edge after ready, 40 ns,
# the start of slot 4
FIRST_EDGE_NS = 10.0
SEQUENCER_PD_NS = 2.5
SEQUENCER_READY_NS = 15.0
FIRST_FRAME_SLOT = 4

# The zero frames read are the lead's last two, one from each bank, and each must agree with the lead frame
# of its bank before it. The bound sits twice above the frame-to-frame scatter of the loose tolerance, up
# to 0.05 mV at ff_hot, and an error of its size moves an offset at the input by under 0.3 mV.
ZERO_FRAMES = 2
SETTLED_MV = 0.1

# held samples are read 4 ns after the frame edge, under eq and before the bank is switched to the lines
HELD_DELAY_NS = 4.0
WHOLE_SAMPLE = 0.2 * stimulus.FULL_RANGE

# Newton tolerance: loose, as the stage's wake-up, and ten times tighter for the rerun that shows it
TOLERANCES = (stage.LOOSE, None)
TIGHT = (stage.TIGHTER, None)

LINES = ("line0", "line1", "line2", "line3")
HOLDS = tuple(f"{bank}{k}" for bank in "ab" for k in range(4))
# eq is an operator in ngspice expressions, so its node is named in quotes
RECORD = [
    ".save v(x0p) v(x0n) v(x1rp) v(x1rn) v(x1ip) v(x1in) v(x2p) v(x2n) v(wp) v(wn) v(valid) v(eq) i(vsupply)",
    *(f".save v(r{k}p) v(r{k}n)" for k in range(4)),
    *(f".save v(xdelay.x{bank}{k}.holdp) v(xdelay.x{bank}{k}.holdn)" for bank in "ab" for k in range(4)),
    ".control",
    "run",
    *(f"let {name} = v({name}p) - v({name}n)" for name in OUTPUTS),
    "let valid = v(valid)",
    'let frame = v("eq")',
    "let supply = i(vsupply)",
    *(f"let line{k} = v(r{k}p) - v(r{k}n)" for k in range(4)),
    *(f"let {bank}{k} = v(xdelay.x{bank}{k}.holdp) - v(xdelay.x{bank}{k}.holdn)" for bank in "ab" for k in range(4)),
    "set wr_singlescale",
    "set wr_vecnames",
    "wrdata stage.txt " + " ".join([*OUTPUTS, "valid", "frame", "supply"]),
    "wrdata lines.txt " + " ".join(LINES + HOLDS),
    ".endc",
]


def deck_text(header, netlist, process, vdd, tolerances):
    """The stage's blocks in the stage's order, so a sample draws the stage's mismatch, then the bench sources,
    the co-simulated sequencer, the run and the record."""
    slots, _ = stimulus.build(PART)
    options, bound = tolerances
    lines = ["ansdft4 offset testbench", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT / "spice/delay_line.spice"}"']
    if not stage.has_drawn_matrix(netlist):
        lines.append(f'.include "{ROOT / "spice/matrix.spice"}"')
    lines += [f'.include "{ROOT / "benches/stage_blocks.spice"}"', "vsupply vdd 0 {vdd}", "vpd_line s_pd_line 0 0"]

    lines += stimulus.input_lines(slots)
    lines += stimulus.code_lines(PART, "s_coef")
    lines += clock_lines(vdd, FIRST_EDGE_NS, stimulus.SLOT_NS, stimulus.EDGE_NS)
    lines.append(stimulus.pwl("vseq_pd", "s_seq_pd", "0", stimulus.steps([(0.0, vdd), (SEQUENCER_PD_NS, 0.0)])))
    lines.append(stimulus.pwl("vseq_ready", "s_seq_ready", "0", stimulus.steps([(0.0, 0.0), (SEQUENCER_READY_NS, vdd)])))
    lines += sequencer_lines(process, vdd)
    lines.append(f'.include "{ROOT / "benches/sequencer_run.spice"}"')

    stop_ns = stimulus.slot_start_ns(len(slots))
    lines += [f".option klu trtol=100 {options}", f".tran 1n {stop_ns:g}n 0{f' {bound}' if bound else ''}"]
    return "\n".join([*lines, *RECORD, ".end"]) + "\n"


def input_edges_ns():
    """Times at which an input of the sequencer crosses half the supply."""
    slots, _ = stimulus.build(PART)
    stop = stimulus.slot_start_ns(len(slots))
    clock = np.arange(FIRST_EDGE_NS, stop + stimulus.SLOT_NS, stimulus.SLOT_NS / 2)
    return np.sort(np.concatenate([clock, [SEQUENCER_PD_NS, SEQUENCER_READY_NS], stimulus.code_changes_ns(PART)]))


def simulate(folder, vdd, tolerances):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    place = folder / PART
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(deck_text(header, netlist, os.environ.get("SIGNOFF_PROCESS", ""), vdd, tolerances))
    with (place / "run.log").open("w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
    text = (place / "run.log").read_text(errors="replace")
    if code != 0 or stage.SPICE_ERROR.search(text):
        raise MeasureError("ngspice failed; see offset/run.log")
    return stage.check_reversals(stage.reversals(text), input_edges_ns())


def fit(values, ideal):
    """values = gain * ideal + offset, by least squares: (gain, offset)."""
    values, ideal = np.asarray(values, float), np.asarray(ideal, float)
    if values.shape != ideal.shape or values.size < 2 or np.ptp(ideal) < 0.1 * np.max(np.abs(ideal)):
        raise MeasureError("too few frames, or frames whose ideal outputs barely differ, for a gain and an offset")
    gain, offset = np.polyfit(ideal, values, 1)
    if not gain > 0:
        raise MeasureError(f"the fitted gain is {gain:g}")
    return gain, offset


def lane(part, frames, output, regressor=None):
    """Per-sample gain, and offset in mV at one input sample. Each output carries half the transform, and one
    sample enters X/2 with a weight of a half."""
    gain, offset = fit(part.values[frames, output], part.ideal[frames, output if regressor is None else regressor])
    return gain / 2, 1e3 * offset / (gain / 2)


def section_frames(part, name):
    frames = part.whole_frames(name)
    if frames.size == 0:
        raise MeasureError(f"no whole frame in the {name} section")
    return frames


def zero_frames(part):
    """The lead's last frames, each settled against the lead frame of the same bank before it."""
    lead = section_frames(part, "lead")
    if lead.size < ZERO_FRAMES + 2:
        raise MeasureError("too few lead frames")
    drift = 1e3 * np.abs(part.values[lead[-ZERO_FRAMES:]] - part.values[lead[-ZERO_FRAMES - 2:-2]])
    if np.max(drift) > SETTLED_MV:
        raise MeasureError(f"the zero frames still move by {np.max(drift):.4f} mV from the frames before them")
    return lead[-ZERO_FRAMES:]


def line_shares(part, folder):
    """r of each read line, 1 + r being a held sample over the same sample on its line once shared, from a frame
    of the pattern whose four samples are all large."""
    record = read_columns(folder / PART / "lines.txt", ["time", *LINES, *HOLDS])
    time_ns = record["time"] * 1e9
    for index in section_frames(part, "pattern4"):
        edge = part.edges[index]
        held = {bank: np.array([np.interp(edge + HELD_DELAY_NS, time_ns, record[f"{bank}{k}"]) for k in range(4)])
                for bank in "ab"}
        bank = max(held, key=lambda name: np.min(np.abs(held[name])))
        if np.min(np.abs(held[bank])) < WHOLE_SAMPLE:
            continue
        shared = np.array([np.interp(edge + stage.SAMPLE_DELAY_NS, time_ns, record[name]) for name in LINES])
        return held[bank] / shared - 1
    raise MeasureError("no frame of the pattern holds four large samples")


def measure(folder, vdd):
    part = stage.Part(PART, folder, vdd)
    if part.first_slot[part.inside][0] % stimulus.FRAME_SLOTS != FIRST_FRAME_SLOT % stimulus.FRAME_SLOTS:
        raise MeasureError("the sequencer's frames do not start on the stimulus frames")

    frames = np.concatenate([zero_frames(part), section_frames(part, "pattern4")])
    figures = {}
    for index, name in enumerate(OUTPUTS):
        gain, offset = lane(part, frames, index, X1R if index == W else None)
        figures |= {f"{name}_gain": gain, f"{name}_mv": offset}

    # W at codes 1 to 3, each referred to its own gain
    for code in stimulus.OFFSET_W_CODES:
        frames = np.concatenate([section_frames(part, f"zero{code}"), section_frames(part, f"pattern{code}")])
        if np.any(part.codes[frames] != code):
            raise MeasureError(f"a frame of code {code} was read at another code")
        gain, offset = lane(part, frames, W, X1R)
        figures |= {f"w{code}_gain": gain, f"w{code}_mv": offset}

    figures |= {f"r{k}": share for k, share in enumerate(line_shares(part, folder))}
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ansdft4.offset")
    parser.add_argument("--tight", action="store_true", help="at the tighter tolerances of its rerun")
    options = parser.parse_args(argv)
    folder = run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasureError("SIGNOFF_VDD is not set")
    ahead = simulate(folder, vdd, TIGHT if options.tight else TOLERANCES)
    stage.report(measure(folder, vdd) | {"logic_ahead_ns": ahead})
    return 0


if __name__ == "__main__":
    sys.exit(run_command(lambda: main(sys.argv[1:]), "offset"))

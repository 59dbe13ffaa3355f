"""Stage testbench: its parts run side by side, each from its own release, then wake-up, frame error,
bin isolation and power from their records.

Run as `python3 -m ansdft4.stage PART ...` from a signoff command bench, which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import stimulus
from .measure import OUTPUTS, MeasureError, frame_error_pct, ideal_outputs, isolation_db, rising_edges, sample, wake_ns
from .record import read_columns, run_command, run_folder

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("spice/ansdft4.spice", "spice/delay_line.spice", "spice/matrix.spice")
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOGIC_FORMS = ("cosim", "cells")
COLUMNS = ["time", *OUTPUTS, "valid", "frame", "supply"]
SPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)(?!: time reversal \()|timestep too small|"
                         r"simulation\(s\) aborted|unable to open|could not find|undefined parameter|"
                         r"too (few|many) parameters|impossible delay|in the past")

# The Icarus shim reports a time reversal when ngspice abandons a step that the logic had already run past.
# The logic then waits for ngspice to catch up, so an input edge inside that interval would reach it late.
# No logic input may change within REVERSAL_MARGIN_NS of an interval.
REVERSAL = re.compile(r"(?m)^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!\s*$")
REVERSAL_MARGIN_NS = 0.1

SAMPLE_DELAY_NS = 35.0
SETTLED_FRAMES = 4
SETTLED_AGREEMENT = 0.0005
TONE_FRAMES_USED = 2
FULL_RANGE_X0 = 2 * stimulus.FULL_RANGE

# Tolerances of each part's deck: the options and step bound it starts with, then the options from each
# time on. xtrtol takes the place of trtol once a deck holds the co-simulated logic (design notes, Stage
# verification cost).
#
# At reltol 1e-4 each floating hold gathers Newton error near 1e-4 of its common mode, up to 0.5% of a
# held sample, which is as large as the wake-up criterion. The function deck, whose wake-up, settling
# check, reload memory and frame error read frames from the release on, runs tight throughout. The tone
# deck runs loose through the wake-up and tightens before the first frame it reads is loaded, which
# gives 75 dB at tt against 81 dB at TIGHT. The ramp part reads only when valid rises against when its
# outputs settle.
LOOSE = "reltol=1e-4 xtrtol=100"
TIGHTER = "reltol=1e-5 xtrtol=10"
TIGHT = (TIGHTER, "0.05n", ())
TONE_READ_NS = 880.0
TOLERANCES = {
    "function": TIGHT,
    "ramp": (LOOSE, None, ()),
    "tone": (LOOSE, None, ((TONE_READ_NS, TIGHTER),)),
}

RECORD = """let x0 = v(x0p) - v(x0n)
let x1r = v(x1rp) - v(x1rn)
let x1i = v(x1ip) - v(x1in)
let x2 = v(x2p) - v(x2n)
let w = v(wp) - v(wn)
let valid = v(valid)
let frame = v(xdut.eq)
let supply = i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata stage.txt x0 x1r x1i x2 w valid frame supply"""


def control_lines(switches):
    """The run, stopped at each switch time to take the new options, then the record.

    ngspice names the frame-start vector frame, because a vector named eq turns wrdata's list into a comparison."""
    lines = [".control"]
    for index, (time_ns, options) in enumerate(switches):
        lines += [f"stop when time > {time_ns:g}n", "resume" if index else "run", f"option {options}", "delete all"]
    lines += ["resume" if switches else "run", *RECORD.splitlines(), ".endc"]
    return lines


def has_drawn_matrix(netlist):
    """A drawn matrix comes with the cells, as its extraction."""
    return re.search(r"(?im)^\.subckt\s+matrix\s", Path(netlist).read_text()) is not None


def logic_lines(form):
    """The sequencer as the kit's cells, or co-simulated in Icarus with the corner's cell delays."""
    if form == "cells":
        return [f'.include "{ROOT / "build/sequencer.spice"}"',
                f'.include "{Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS}"']
    if form == "cosim":
        from .logic import sequencer_lines
        return sequencer_lines(os.environ.get("SIGNOFF_PROCESS", ""), float(os.environ.get("SIGNOFF_VDD", "nan")))
    raise MeasureError(f"no logic form {form!r}")


def deck_text(part, header, netlist, logic="cosim", tolerances=None, extra=()):
    """One part's deck: the corner, the cells as signoff gives them, the levels above, the bench, the part's
    stimulus, its tolerances and run, and any extra lines (a second control block, say)."""
    options, bound, switches = tolerances or TOLERANCES[part]
    lines = [f"ansdft4 stage testbench, {part} part", f'.include "{header}"', f'.include "{netlist}"']

    drawn = has_drawn_matrix(netlist)
    lines += [f'.include "{ROOT / level}"' for level in LEVELS if not (drawn and level.endswith("matrix.spice"))]
    lines += logic_lines(logic)
    lines += [f'.include "{ROOT / "benches/stage_bench.spice"}"', f'.include "{ROOT / stimulus.stimulus_path(part)}"']
    lines += [f".option klu trtol=100 {options}", f".tran 1n {{stop_ns*1n}} 0{f' {bound}' if bound else ''}"]
    lines += [*control_lines(switches), *extra, ".end"]
    return "\n".join(lines) + "\n"


def reversals(text):
    """Intervals in ns, earliest first, over which the co-simulated logic ran ahead of an abandoned step."""
    return [(1e9 * float(to), 1e9 * float(start)) for start, to in REVERSAL.findall(text)]


def input_edges_ns(part):
    """Times at which a logic input crosses half the supply: every clock edge, the release and each code change."""
    slots, sections = stimulus.build(part)
    stop = stimulus.slot_start_ns(len(slots))
    clock = np.arange(stimulus.SLOT_NS, stop + stimulus.SLOT_NS, stimulus.SLOT_NS / 2)
    return np.sort(np.concatenate([clock, [stimulus.RELEASE_NS], stimulus.code_changes_ns(part)]))


def check_reversals(intervals, edges):
    """Fail if an input edge lies within REVERSAL_MARGIN_NS of an interval the logic had already run past."""
    edges = np.asarray(edges, float)
    for begin, end in intervals:
        if end < begin:
            raise MeasureError(f"a time reversal from {end:.4f} to {begin:.4f} ns runs backwards")
        near = edges[(edges >= begin - REVERSAL_MARGIN_NS) & (edges <= end + REVERSAL_MARGIN_NS)]
        if near.size:
            raise MeasureError(f"the logic ran ahead from {begin:.4f} to {end:.4f} ns, over an input edge at {near[0]:.2f} ns")
    return max((end - begin for begin, end in intervals), default=0.0)


def simulate(parts, folder, logic="cosim", extra=(), tolerances=None):
    """Run every part's deck in its own folder, one ngspice each, side by side; the longest interval in ns
    that the co-simulated logic ran ahead of ngspice."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    runs = {}
    for part in parts:
        place = folder / part
        place.mkdir(parents=True, exist_ok=True)
        (place / "run.sp").write_text(deck_text(part, header, netlist, logic, tolerances, extra))
        with (place / "run.log").open("w") as log:
            runs[part] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log,
                                          stderr=subprocess.STDOUT)
    failed, ahead = [], 0.0
    for part, process in runs.items():
        code = process.wait()
        text = (folder / part / "run.log").read_text(errors="replace")
        if code != 0 or SPICE_ERROR.search(text):
            failed.append(part)
        else:
            ahead = max(ahead, check_reversals(reversals(text), input_edges_ns(part)))
    if failed:
        raise MeasureError(f"ngspice failed in the {', '.join(failed)} part; see its run.log")
    return ahead


def frames_of(record, vdd):
    """Every frame the sequencer read: its start edge, sample instant, slots, outputs and valid."""
    time_ns = record["time"] * 1e9
    starts = rising_edges(time_ns, record["frame"], vdd / 2)
    if starts.size < 8:
        raise MeasureError(f"eq rose only {starts.size} times")
    edges = np.round(starts / stimulus.SLOT_NS) * stimulus.SLOT_NS
    if np.max(np.abs(starts - edges)) > 2:
        raise MeasureError("eq does not follow the clock edges")
    if np.any(np.diff(edges) != 4 * stimulus.SLOT_NS):
        raise MeasureError("eq rose other than once a frame")
    instants = edges + SAMPLE_DELAY_NS
    keep = instants <= time_ns[-1]
    edges, instants = edges[keep], instants[keep]
    values = np.column_stack([sample(time_ns, record[name], instants) for name in OUTPUTS])
    valid = sample(time_ns, record["valid"], instants) > vdd / 2
    first_slot = (edges / stimulus.SLOT_NS).astype(int) - 4
    return edges, instants, first_slot, values, valid


class Part:
    """One part's record, cut into frames, with the ideal outputs of every frame."""

    def __init__(self, name, folder, vdd):
        self.name = name
        self.record = read_columns(folder / name / "stage.txt", COLUMNS)
        self.slots, self.sections = stimulus.build(name)
        stop = stimulus.slot_start_ns(len(self.slots))
        if self.record["time"][-1] * 1e9 < stop - 1:
            raise MeasureError(f"the {name} record ends at {self.record['time'][-1] * 1e9:.0f} ns, before {stop:.0f} ns")
        self.edges, self.instants, self.first_slot, self.values, self.valid = frames_of(self.record, vdd)
        self.inside = (self.first_slot >= 0) & (self.first_slot + 4 <= len(self.slots))
        self.codes = np.array([stimulus.code_at(edge, self.sections) for edge in self.edges])
        self.ideal = np.array([ideal_outputs(stimulus.FULL_RANGE * self.slots[first:first + 4], code) if ok else np.full(5, np.nan)
                               for first, code, ok in zip(self.first_slot, self.codes, self.inside)])

    def section(self, name):
        return next(part for part in self.sections if part.name == name)

    def whole_frames(self, name):
        section = self.section(name)
        return np.flatnonzero((self.first_slot >= section.first) & (self.first_slot + 4 <= section.last))

    def settled(self, release_ns):
        """The constant frames before the part's own sections: settled values, wake-up and the first valid frame."""
        constant = self.whole_frames(self.sections[0].name)
        if constant.size < SETTLED_FRAMES + 2:
            raise MeasureError(f"too few constant frames in the {self.name} part")
        last = self.values[constant[-SETTLED_FRAMES:]]
        settled = last.mean(axis=0)
        spread = np.max(np.abs(last - settled), axis=0) / np.abs(settled)
        if np.any(spread > SETTLED_AGREEMENT):
            raise MeasureError(f"the last constant frames of the {self.name} part differ by {100 * spread.max():.3f}%, "
                               "so the outputs have not settled")
        wake_time = wake_ns(self.instants[constant], self.values[constant], settled, release_ns)

        valid_frames = self.valid_frames()
        first_valid = self.instants[valid_frames[0]] - release_ns
        if first_valid < wake_time:
            raise MeasureError(f"valid rose {first_valid:.0f} ns after release in the {self.name} part, "
                               f"before the outputs settled at {wake_time:.0f} ns")
        return settled, wake_time, first_valid

    def valid_frames(self):
        frames = np.flatnonzero(self.valid & self.inside)
        if frames.size == 0:
            raise MeasureError(f"valid never rose in the {self.name} part")
        after = self.valid[frames[0]:][self.inside[frames[0]:]]
        if np.any(~after):
            raise MeasureError(f"valid fell after it rose in the {self.name} part")
        return frames

    def write_frames(self, folder, gain):
        with (folder / self.name / "frames.txt").open("w") as table:
            table.write("start_ns code valid " + " ".join(f"{name}_mv ideal_{name}_mv" for name in OUTPUTS) + "\n")
            for index in range(self.edges.size):
                pairs = " ".join(f"{1e3 * self.values[index, k]:8.3f} {1e3 * gain * self.ideal[index, k]:8.3f}" for k in range(5))
                table.write(f"{self.edges[index]:8.1f} {self.codes[index]} {int(self.valid[index])} {pairs}\n")


def alternating_difference_pct(part, settled, gain):
    """Largest difference of a frame reloaded at alternating sign from the settled repeating frame of that sign."""
    alternating = part.section("alternating")
    block = (part.first_slot - alternating.first) // 8
    same_block = (part.first_slot - alternating.first) % 8 <= 4
    reloads = np.intersect1d(part.whole_frames("alternating"), np.flatnonzero(same_block & (block >= 1)))
    if reloads.size == 0:
        raise MeasureError("no whole frame inside the alternating blocks")
    sign = np.where(block[reloads] % 2, -1.0, 1.0)[:, None]
    memory = (part.values[reloads] - sign * settled) / gain
    worst = np.unravel_index(np.argmax(np.abs(memory)), memory.shape)
    return 100 * memory[worst] / FULL_RANGE_X0


def memory_pct(part):
    """Share of the previous frame carried into the next: each output fitted as v = a I + b I' + c over the
    last lead frames and the alternating blocks, with I the ideal transform of the frame and I' that of the
    frame before, and the median of b / a over the outputs.

    The pattern cannot tell a lane's own memory from leakage of the other lanes of the same frame, so the
    median keeps one leaking lane from reading as memory."""
    alternating = part.section("alternating")
    frames = np.flatnonzero((part.first_slot >= alternating.first - 4 * SETTLED_FRAMES)
                            & (part.first_slot + 4 <= alternating.last) & part.valid)
    frames = frames[frames > 0]
    if frames.size < 8:
        raise MeasureError("too few valid frames around the alternating blocks")
    memory = []
    for index in range(len(OUTPUTS)):
        terms = np.column_stack([part.ideal[frames, index], part.ideal[frames - 1, index], np.ones(frames.size)])
        if np.linalg.matrix_rank(terms) < 3 or np.ptp(part.ideal[frames, index]) == 0:
            continue
        (now, before, _), *_ = np.linalg.lstsq(terms, part.values[frames, index], rcond=None)
        memory.append(before / now)
    if not memory:
        raise MeasureError("no output separates the frame from the one before it")
    return 100 * float(np.median(memory))


def tone_frames(part):
    """The frames of each tone phase that isolation reads: the last whole frames of the phase, after the
    first whole frame that follows a change of phase is dropped. Every one of them must be valid."""
    frames = {}
    for phase in stimulus.TONE_PHASES:
        name = f"tone{phase}"
        whole = part.whole_frames(name)
        if part.sections.index(part.section(name)) > 0:
            whole = whole[1:]
        if whole.size < TONE_FRAMES_USED:
            raise MeasureError(f"fewer than {TONE_FRAMES_USED} whole frames at tone phase {phase} after the first is dropped")
        frames[phase] = whole[-TONE_FRAMES_USED:]
        if not np.all(part.valid[frames[phase]]):
            raise MeasureError(f"valid is low in a tone frame at phase {phase} of the {part.name} part")
    return frames


def tone_isolation_db(part):
    tone = {name: {} for name in OUTPUTS}
    for phase, frames in tone_frames(part).items():
        for index, name in enumerate(OUTPUTS):
            tone[name][phase] = part.values[frames, index].mean()
    return isolation_db(tone)


def tone_power_mw(part, vdd):
    """Mean supply power from the first tone frame read to the last."""
    read = np.concatenate(list(tone_frames(part).values()))
    time_ns = part.record["time"] * 1e9
    window = (time_ns >= part.edges[read.min()]) & (time_ns <= part.instants[read.max()])
    current = np.trapezoid(part.record["supply"][window], time_ns[window]) / (time_ns[window][-1] - time_ns[window][0])
    return -current * vdd * 1e3


def read_frames(part):
    """The valid frames of a part whose first sample loads after its deck has tightened: the tone deck's
    frames during its loose wake-up carry Newton error near the figures they would feed."""
    frames = part.valid_frames()
    switches = TOLERANCES.get(part.name, TIGHT)[2]
    tight_from = switches[-1][0] if switches and switches[-1][1] == TIGHTER else 0.0
    frames = frames[part.first_slot[frames] * stimulus.SLOT_NS >= tight_from]
    if frames.size == 0:
        raise MeasureError(f"no valid frame of the {part.name} part loads at the tight tolerances")
    return frames


def measure(names, folder, vdd):
    """Figures of the stage from the records of the parts named."""
    figures = {}
    if stimulus.RAMP_PART in names:
        _, wake_time, first_valid = Part(stimulus.RAMP_PART, folder, vdd).settled(0.0)
        figures |= {"ramp_wake_ns": wake_time, "ramp_valid_ns": first_valid, "ramp_margin_ns": first_valid - wake_time}
    parts = {name: Part(name, folder, vdd) for name in names if name != stimulus.RAMP_PART}
    if not parts:
        return figures

    settled = {name: part.settled(stimulus.RELEASE_NS) for name, part in parts.items() if part.sections[0].name == "lead"}
    if "function" in parts:
        _, wake_time, first_valid = settled["function"]
        figures |= {"wake_ns": wake_time, "valid_ns": first_valid, "valid_spare_ns": first_valid - wake_time}

    # one gain over every valid frame of every part that its deck loads at the tight tolerances
    valid = {name: read_frames(part) for name, part in parts.items()}
    measured = np.concatenate([part.values[valid[name]] for name, part in parts.items()])
    ideal = np.concatenate([part.ideal[valid[name]] for name, part in parts.items()])
    error, gain = frame_error_pct(measured, ideal, FULL_RANGE_X0)
    figures |= {"gain": gain, "frame_error_pct": error}

    if "function" in parts:
        function = parts["function"]
        random = np.intersect1d(valid["function"], function.whole_frames("random"))
        figures["random_codes"] = "".join(str(code) for code in function.codes[random])
        figures["alternating_difference_pct"] = alternating_difference_pct(function, settled["function"][0], gain)
        figures["memory_pct"] = memory_pct(function)
    if stimulus.TONE_PART in parts:
        tone = parts[stimulus.TONE_PART]
        figures["isolation_db"] = tone_isolation_db(tone)
        figures["power_mw"] = tone_power_mw(tone, vdd)

    for part in parts.values():
        part.write_frames(folder, gain)
    return figures


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, str) else f"{name} = {value:.4f}")


def parts_at(words, corner):
    """The parts to run at this corner: PART runs at every corner, PART:CORNER at that one alone."""
    names = []
    for word in words:
        name, _, only = word.partition(":")
        stimulus.build(name)
        if not only or only == corner:
            names.append(name)
    return names


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ansdft4.stage")
    parser.add_argument("parts", nargs="*", default=list(stimulus.PARTS))
    parser.add_argument("--logic", choices=LOGIC_FORMS, default="cosim")
    pace = parser.add_mutually_exclusive_group()
    pace.add_argument("--tight", action="store_true", help="every part at the tighter tolerances of its rerun")
    pace.add_argument("--quick", action="store_true", help="every part at the loose tolerances of its wake-up")
    options = parser.parse_args(argv)
    names = parts_at(options.parts, os.environ.get("SIGNOFF_CORNER", ""))
    folder = run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasureError("SIGNOFF_VDD is not set")
    tolerances = TIGHT if options.tight else (LOOSE, None, ()) if options.quick else None
    ahead = simulate(names, folder, options.logic, tolerances=tolerances)
    report(measure(names, folder, vdd) | {"logic_ahead_ns": ahead})
    return 0


if __name__ == "__main__":
    sys.exit(run_command(lambda: main(sys.argv[1:]), "stage"))

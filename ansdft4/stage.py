"""Stage testbench: its parts run side by side, each from its own release, then wake-up, frame error,
bin isolation and power from their records.

Run as `python3 -m ansdft4.stage PART ...` from a signoff command bench, which sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import stimulus
from .measure import OUTPUTS, MeasureError, frame_error_pct, ideal_outputs, isolation_db, rising_edges, sample, wake_ns
from .record import read_columns, run_folder, run_post

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("spice/ansdft4.spice", "spice/delay_line.spice", "spice/matrix.spice", "build/sequencer.spice")
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COLUMNS = ["time", *OUTPUTS, "valid", "frame", "supply"]
SPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                         r"unable to open|could not find|undefined parameter|too (few|many) parameters")

SAMPLE_DELAY_NS = 35.0
SETTLED_FRAMES = 4
SETTLED_AGREEMENT = 0.0005
TONE_FRAMES_USED = 2
FULL_RANGE_X0 = 2 * stimulus.FULL_RANGE


def has_drawn_matrix(netlist):
    """A drawn matrix comes with the cells, as its extraction."""
    return re.search(r"(?im)^\.subckt\s+matrix\s", Path(netlist).read_text()) is not None


def deck_text(part, header, netlist):
    """One part's deck: the corner, the cells as signoff gives them, the levels above, the bench and the part's stimulus."""
    lines = [f"ansdft4 stage testbench, {part} part", f'.include "{header}"', f'.include "{netlist}"']

    drawn = has_drawn_matrix(netlist)
    lines += [f'.include "{ROOT / level}"' for level in LEVELS if not (drawn and level.endswith("matrix.spice"))]
    lines.append(f'.include "{Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS}"')
    lines += [f'.include "{ROOT / "benches/stage_bench.spice"}"', f'.include "{ROOT / stimulus.stimulus_path(part)}"', ".end"]
    return "\n".join(lines) + "\n"


def simulate(parts, folder):
    """Run every part's deck in its own folder, one ngspice each, side by side."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    runs = {}
    for part in parts:
        place = folder / part
        place.mkdir(parents=True, exist_ok=True)
        (place / "run.sp").write_text(deck_text(part, header, netlist))
        with (place / "run.log").open("w") as log:
            runs[part] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log,
                                          stderr=subprocess.STDOUT)
    failed = []
    for part, process in runs.items():
        code = process.wait()
        text = (folder / part / "run.log").read_text(errors="replace")
        if code != 0 or SPICE_ERROR.search(text):
            failed.append(part)
    if failed:
        raise MeasureError(f"ngspice failed in the {', '.join(failed)} part; see its run.log")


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


def tone_isolation_db(part):
    tone = {name: {} for name in OUTPUTS}
    for phase in stimulus.TONE_PHASES:
        frames = part.whole_frames(f"tone{phase}")[-TONE_FRAMES_USED:]
        if frames.size < TONE_FRAMES_USED:
            raise MeasureError(f"fewer than {TONE_FRAMES_USED} whole frames at tone phase {phase}")
        for index, name in enumerate(OUTPUTS):
            tone[name][phase] = part.values[frames, index].mean()
    return isolation_db(tone)


def tone_power_mw(part, vdd):
    time_ns = part.record["time"] * 1e9
    begin = stimulus.slot_start_ns(part.section("tone0").first)
    end = stimulus.slot_start_ns(part.section("tone270").last)
    window = (time_ns >= begin) & (time_ns <= end)
    current = np.trapezoid(part.record["supply"][window], time_ns[window]) / (time_ns[window][-1] - time_ns[window][0])
    return -current * vdd * 1e3


def measure(names, folder, vdd):
    """Figures of the stage from the records of the parts named."""
    figures = {}
    if stimulus.RAMP_PART in names:
        _, wake_time, first_valid = Part(stimulus.RAMP_PART, folder, vdd).settled(0.0)
        figures |= {"ramp_wake_ns": wake_time, "ramp_valid_ns": first_valid, "ramp_margin_ns": first_valid - wake_time}
    parts = {name: Part(name, folder, vdd) for name in names if name != stimulus.RAMP_PART}
    if not parts:
        return figures

    settled = {name: part.settled(stimulus.RELEASE_NS) for name, part in parts.items()}
    if "function" in parts:
        _, wake_time, first_valid = settled["function"]
        figures |= {"wake_ns": wake_time, "valid_ns": first_valid, "valid_spare_ns": first_valid - wake_time}

    # one gain over every valid frame of every part
    valid = {name: part.valid_frames() for name, part in parts.items()}
    measured = np.concatenate([part.values[valid[name]] for name, part in parts.items()])
    ideal = np.concatenate([part.ideal[valid[name]] for name, part in parts.items()])
    error, gain = frame_error_pct(measured, ideal, FULL_RANGE_X0)
    figures |= {"gain": gain, "frame_error_pct": error}

    if "function" in parts:
        function = parts["function"]
        random = np.intersect1d(valid["function"], function.whole_frames("random"))
        figures["random_codes"] = "".join(str(code) for code in function.codes[random])
        figures["alternating_difference_pct"] = alternating_difference_pct(function, settled["function"][0], gain)
        figures["isolation_db"] = tone_isolation_db(function)
        figures["power_mw"] = tone_power_mw(function, vdd)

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
    names = parts_at(argv or list(stimulus.PARTS), os.environ.get("SIGNOFF_CORNER", ""))
    folder = run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasureError("SIGNOFF_VDD is not set")
    simulate(names, folder)
    report(measure(names, folder, vdd))
    return 0


if __name__ == "__main__":
    sys.exit(run_post(lambda: main(sys.argv[1:]), "stage"))

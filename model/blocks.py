"""Block runs of the model: short decks of the delay line, the matrix and the weight unit through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the parameters fitted to their records.

Every deck holds the stage's blocks in the stage's order, so a mismatch sample draws the same values in
each of them as in the stage."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ansdft4 import stimulus
from ansdft4.logic import clock_lines, sequencer_lines
from ansdft4.stage import SPICE_ERROR, check_reversals, has_drawn_matrix, reversals
from ansdft4.measure import MeasureError, rising_edges, sample
from ansdft4.record import read_columns

from .parameters import CODES, Parameters

ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent
BENCHES = ROOT / "benches"

SLOT_NS = stimulus.SLOT_NS
FRAME_NS = stimulus.FRAME_SLOTS * SLOT_NS
EDGE_NS = stimulus.EDGE_NS
START_NS = 20.0
FULL_RANGE = stimulus.FULL_RANGE
COMMON_MODE = stimulus.COMMON_MODE

# The sequencer drives the delay-line run from its own release. Its pd falls and then its ready rises
# between clock edges, and the ring starts frame 0 on bank A at the third rising edge after ready.
FIRST_EDGE_NS = 10.0
SEQUENCER_PD_NS = 2.5
SEQUENCER_READY_NS = 5.0
EQ_LATE_NS = 3.0

# Frame 0 loads zero into bank A, whose holds no eq has cleared before it, and is not fitted. Then the frames
# alternate between the banks, and each bank loads the rows of a Hadamard matrix at full range, so that
# each line's neighbours change sign apart from it.
PRIMING_FRAMES = 1
HADAMARD = np.array([[1, 1, 1, 1], [1, -1, 1, -1], [1, 1, -1, -1], [1, -1, -1, 1]], dtype=float)
BANK_ROWS = ((0, 1, 2, 3), (1, 3, 0, 2))

# then bank B loads zero three times, after frames of bank A whose outputs differ in every lane, so that
# what a zero frame reads beyond its own offset is the memory of the frame before; these frames also give
# every cell a second level
MEMORY_PATTERN = np.array(stimulus.WAKE_PATTERN) / max(stimulus.WAKE_PATTERN)
MEMORY_FRAMES = (np.zeros(4), -MEMORY_PATTERN, np.zeros(4), MEMORY_PATTERN, np.zeros(4))
HOLD_PATTERN = np.array([np.zeros(4)] + [HADAMARD[row] for pair in zip(BANK_ROWS[1], BANK_ROWS[0]) for row in pair]
                        + list(MEMORY_FRAMES))
MEMORY_SPREAD = 0.01

# a load window closes a clock-to-output and driver delay after its rising edge, later at ss_cold, and the
# hold then keeps its sample until rd of the next frame closes, 5 ns after the next frame starts
HOLD_SETTLE_NS = 4.0
READ_LEAD_NS = 0.5
READ_SETTLE_NS = 30.0
EQ_NS = SLOT_NS / 2

# read-line levels of the matrix run, differential; the lines take the rows of a Hadamard matrix, so every
# lane is driven at every state and each lane's gain and cube still separate
LINE_SMALL = 0.010
LINE_FULL = 0.074
CHECKS = {"tone0": (1, 0, -1, 0), "tone90": (0, -1, 0, 1)}
STATE_NS = FRAME_NS
DRIFT_LIMIT = 2e-4
WEIGHT_LINES = np.array([1.0, 0.0, -1.0, 0.0])

SEGMENTS = {0: 0b0000, 1: 0b0001, 2: 0b0011, 3: 0b0111, 4: 0b1111}
STAGE_BLOCKS = BENCHES / "stage_blocks.spice"
LINE_SOURCES = "line_sources.spice"
PHASE_SOURCES = "phase_sources.spice"
SEQUENCER = BENCHES / "sequencer_run.spice"

# devices whose threshold draw each deck prints, and how they print
KIT_PREFIX = "sky130_fd_pr__"
PAIR_DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
DRAW_LABELS = ("switch", "pair", "weight", "follower")
DRAW = re.compile(r"(?m)^draw_(\w+)\s*=\s*(\S+)\s*$")
LANE_COLUMNS = ["time", "l0", "l1", "l2", "l3", "a0", "a1r", "a1i", "a2", "a1c", "x0", "x1r", "x1i", "x2"]
HOLD_COLUMNS = ["time", "ha0", "ha1", "ha2", "ha3", "hb0", "hb1", "hb2", "hb3", "l0", "l1", "l2", "l3", "a0", "a1r", "a1i", "a2",
                "frame"]
WEIGHT_COLUMNS = ["time", "a1r", "aw", "w"]
ADDERS = ("a0", "a1r", "a1i", "a2")
FOLLOWERS = ("x0", "x1r", "x1i", "x2")


def pwl(name, plus, minus, steps):
    """A source holding each (time_ns, value) from its time on, with EDGE_NS edges."""
    points = [(0.0, steps[0][1])]
    for time, value in steps[1:]:
        if value == points[-1][1]:
            continue
        points += [(time - EDGE_NS / 2, points[-1][1]), (time + EDGE_NS / 2, value)]
    body = " ".join(f"{time:.7g}n {value:.7g}" for time, value in points)
    return f"{name} {plus} {minus} pwl({body})"


def level(vdd, high):
    return vdd if high else 0.0


def signoff_files():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    return header, netlist


def deck_text(title, bodies, stimulus_lines, stop_ns):
    """The stage's blocks first, then the bench sources, then each body with the run's own kit devices and
    its analysis, and last the lines that print the draws."""
    header, netlist = signoff_files()
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']

    lines.append(f'.include "{ROOT / "spice/delay_line.spice"}"')
    if not has_drawn_matrix(netlist):
        lines.append(f'.include "{ROOT / "spice/matrix.spice"}"')
    lines += [f'.include "{STAGE_BLOCKS}"', "vsupply vdd 0 {vdd}", f".param stop_time={stop_ns:.6g}n", *stimulus_lines]
    lines += [f'.include "{HERE / body}"' for body in bodies]
    lines += [*draw_lines(netlist), ".end"]
    return "\n".join(lines) + "\n"


def sources(nodes, value):
    """A bench source at a fixed value on the source side of each node."""
    return [f"v{node} s_{node} 0 {value:.6g}" for node in nodes]


def selects(code, vdd):
    return [f"vsel{bit} s_sel{bit} 0 {level(vdd, SEGMENTS[code] >> bit & 1):.6g}" for bit in range(4)]


def idle_delay_line(vdd):
    """The delay line in power-down with every phase low, so each switch is open, and its input at the common mode."""
    phases = [f"ld_{bank}{slot}" for bank in "ab" for slot in range(4)] + ["rd_a", "rd_b", "eq"]
    return [f"vpd_line s_pd_line 0 {vdd:.6g}", *sources(phases, 0), f"vinp srcp 0 {COMMON_MODE}", f"vinn srcn 0 {COMMON_MODE}"]


# delay line run

def first_frame_ns():
    """The rising clock edge at which the sequencer starts frame 0: the third after its ready rises."""
    first_after_ready = FIRST_EDGE_NS + SLOT_NS * max(np.ceil((SEQUENCER_READY_NS - FIRST_EDGE_NS) / SLOT_NS), 0)
    return first_after_ready + 2 * SLOT_NS


def frame_start(frame):
    return first_frame_ns() + FRAME_NS * frame


def sequencer_edges_ns(stop_ns):
    """Every time at which an input of the sequencer crosses half the supply."""
    clock = np.arange(FIRST_EDGE_NS, stop_ns + SLOT_NS / 2, SLOT_NS / 2)
    return np.sort(np.concatenate([clock, [SEQUENCER_PD_NS, SEQUENCER_READY_NS]]))


def delay_line_stimulus(vdd, process):
    """Input stream, clock and the sequencer's release: frame n loads bank A (n even) or B (n odd) and reads the other bank."""
    frames = HOLD_PATTERN.shape[0]
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        steps = [(0.0, COMMON_MODE)]
        for frame in range(frames):
            for slot in range(4):
                steps.append((frame_start(frame) + SLOT_NS * slot + SLOT_NS / 2,
                              COMMON_MODE + sign * FULL_RANGE * HOLD_PATTERN[frame, slot] / 2))
        steps.append((frame_start(frames) + SLOT_NS / 2, COMMON_MODE))
        lines.append(pwl(f"vin{side}", f"src{side}", "0", steps))

    lines += clock_lines(vdd, FIRST_EDGE_NS, SLOT_NS, EDGE_NS)
    lines.append(pwl("vseq_pd", "s_seq_pd", "0", [(0.0, vdd), (SEQUENCER_PD_NS, 0.0)]))
    lines.append(pwl("vseq_ready", "s_seq_ready", "0", [(0.0, 0.0), (SEQUENCER_READY_NS, vdd)]))
    lines += [f"vcoef{bit} s_coef{bit} 0 {level(vdd, stimulus.WAKE_CODE >> bit & 1):.6g}" for bit in range(3)]
    lines += ["vpd_line s_pd_line 0 0", *sequencer_lines(process, vdd)]
    return lines, frame_start(frames) + READ_SETTLE_NS + EQ_NS + 1.0


def check_frames(time_ns, frame, vdd):
    """Fail unless eq rises once at each frame start, at most EQ_LATE_NS after it; the latest, in ns.

    The ring leaves reset on its last bit, so eq also marks frame 0, though neither bank is read then."""
    rises = rising_edges(time_ns, frame, vdd / 2)
    count = int((time_ns[-1] - EQ_LATE_NS - first_frame_ns()) // FRAME_NS)
    if count < HOLD_PATTERN.shape[0]:
        raise MeasureError(f"the delay line record ends at {time_ns[-1]:.1f} ns, before its last frame is read")
    expected = frame_start(np.arange(count + 1))
    if rises.size != expected.size:
        raise MeasureError(f"eq rose {rises.size} times, where the frames make {expected.size} starts")
    late = rises - expected
    if np.any(late < 0) or np.any(late > EQ_LATE_NS):
        raise MeasureError(f"eq rose {late.min():.2f} to {late.max():.2f} ns after the frame starts")
    return float(late.max())


def hold_capacitance(log_text):
    found = {}
    for bank in "ab":
        for slot in range(4):
            for side in "pn":
                name = f"cap_{bank}{slot}{side}"
                match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log_text)
                if not match:
                    raise MeasureError(f"the delay line run printed no {name}")
                found[name] = float(match.group(1))
    capacitance = np.array([[[found[f"cap_{bank}{slot}{side}"] for side in "pn"] for slot in range(4)] for bank in "ab"])
    if not np.all((capacitance > 0.1e-12) & (capacitance < 10e-12)):
        raise MeasureError(f"hold capacitance out of range: {capacitance.min():.3g} to {capacitance.max():.3g} F")
    return capacitance


def fit_delay_line(record, log_text):
    """Per cell: held = g x + o, its droop until the read, and the read line's share of the hold.

    What the line takes from elsewhere during the read (the other holds, the samples that the other bank loads)
    is left in the residual, which is returned.
    """
    time_ns = record["time"] * 1e9
    frames = HOLD_PATTERN.shape[0]
    fits = {key: np.zeros((2, 4)) for key in ("gain", "offset", "droop_gain", "droop_offset", "share_offset")}
    fits["share"] = np.zeros((2, 4, 4))
    residuals = []
    for bank, name in enumerate("ab"):
        loads = [frame for frame in range(bank, frames, 2) if frame >= PRIMING_FRAMES]
        for slot in range(4):
            sampled = [frame_start(frame) + SLOT_NS * (slot + 1) + HOLD_SETTLE_NS for frame in loads]
            before = [frame_start(frame + 1) + EQ_NS - READ_LEAD_NS for frame in loads]
            read = [frame_start(frame + 1) + EQ_NS + READ_SETTLE_NS for frame in loads]
            held = sample(time_ns, record[f"h{name}{slot}"], sampled)
            kept = sample(time_ns, record[f"h{name}{slot}"], before)
            shared = sample(time_ns, record[f"l{slot}"], read)
            fits["gain"][bank, slot], fits["offset"][bank, slot] = np.polyfit(FULL_RANGE * HOLD_PATTERN[loads, slot], held, 1)
            fits["droop_gain"][bank, slot], fits["droop_offset"][bank, slot] = np.polyfit(held, kept - held, 1)

            (fits["share"][bank, slot, slot], fits["share_offset"][bank, slot]), residual, *_ = \
                np.polyfit(kept, shared, 1, full=True)
            residuals.append(residual[0] / len(loads))

    own = np.diagonal(fits["share"], axis1=1, axis2=2)
    if not np.all((fits["gain"] > 0.5) & (fits["gain"] < 1.2)):
        raise MeasureError(f"hold gain out of range: {fits['gain'].min():.4f} to {fits['gain'].max():.4f}")
    if not np.all((own > 0.3) & (own < 1.0)):
        raise MeasureError(f"read-line share out of range: {own.min():.4f} to {own.max():.4f}")
    fits["capacitance"] = hold_capacitance(log_text)
    fits["share_residual"] = float(np.sqrt(np.mean(residuals)))
    return fits


def read_instant(frame):
    """Where the frame that loaded in this frame is read, in the frame after it."""
    return frame_start(frame + 1) + EQ_NS + READ_SETTLE_NS


def fit_memory(record):
    """Each lane's share of the previous frame's output that its next frame carries.

    The zero frames of one bank differ only in the frame read before each, so within that group a lane's
    output less its mean is the memory times what the frame before read, less its own mean.
    """
    time_ns = record["time"] * 1e9
    zero = [frame for frame in range(PRIMING_FRAMES + 1, HOLD_PATTERN.shape[0]) if not np.any(HOLD_PATTERN[frame])]
    memory, residuals = np.zeros(len(ADDERS)), []
    for lane, name in enumerate(ADDERS):
        now, before = [], []
        for bank in range(2):
            group = [frame for frame in zero if frame % 2 == bank]
            if len(group) < 2:
                continue
            read = sample(time_ns, record[name], [read_instant(frame) for frame in group])
            previous = sample(time_ns, record[name], [read_instant(frame - 1) for frame in group])
            now.append(read - read.mean())
            before.append(previous - previous.mean())
        if not now:
            raise MeasureError("no bank loads zero twice in the delay line run")
        now, before = np.concatenate(now), np.concatenate(before)
        if np.ptp(before) < MEMORY_SPREAD * FULL_RANGE:
            raise MeasureError(f"the frames before the zero frames moved {name} by only {1e3 * np.ptp(before):.2f} mV")
        memory[lane] = np.dot(now, before) / np.dot(before, before)
        residuals.append(now - memory[lane] * before)
    return memory, float(np.max(np.abs(np.concatenate(residuals))))


# matrix run

def matrix_states():
    """Zero, the Hadamard rows at +small, +full and -full, two tone phases to check, and zero again."""
    states = [("zero", np.zeros(4))]
    for label, scale in (("+small", LINE_SMALL), ("+full", LINE_FULL), ("-full", -LINE_FULL)):
        states += [(f"row{row}{label}", scale * HADAMARD[row]) for row in range(4)]
    states += [(name, LINE_FULL * np.array(pattern, float)) for name, pattern in CHECKS.items()]
    states.append(("zero_end", np.zeros(4)))
    return states


def state_start(index):
    return START_NS + STATE_NS * index


def line_stimulus(values):
    """Line sources that sit at zero for EQ_NS at each state start, as eq leaves them, then at the state's values."""
    lines = []
    for line in range(4):
        for side, sign in (("p", 1), ("n", -1)):
            steps = [(0.0, COMMON_MODE)]
            for index, value in enumerate(values):
                steps += [(state_start(index), COMMON_MODE), (state_start(index) + EQ_NS, COMMON_MODE + sign * value[line] / 2)]
            lines.append(pwl(f"vr{line}{side}", f"r{line}{side}_src", "0", steps))
    return lines, state_start(len(values)) + 1.0


def settled_states(record, count, names):
    instants = [state_start(index) + EQ_NS + READ_SETTLE_NS for index in range(count)]
    time_ns = record["time"] * 1e9
    return {name: sample(time_ns, record[name], instants) for name in names}


def fit_polynomial(inputs, outputs):
    """Cubic from input to output by least squares, lowest order first."""
    if np.ptp(inputs) < 1e-3:
        raise MeasureError("an output's input did not move")
    return np.polynomial.polynomial.polyfit(inputs, outputs, 3)


def lane_terms(lines):
    """Columns of one adder's fit: each line, each line cubed, and the lines' mean square."""
    return np.column_stack([lines, lines ** 3, (lines ** 2).mean(axis=1)])


def fit_matrix(record):
    """Each adder: offset, a gain and a cube from every line, and an even term shared by its lanes."""
    states = matrix_states()
    names = [name for name, _ in states]
    settled = settled_states(record, len(states), LANE_COLUMNS[1:])
    drift = max(abs(settled[name][-1] - settled[name][0]) for name in ADDERS)
    if drift > DRIFT_LIMIT:
        raise MeasureError(f"an adder moved by {1e3 * drift:.3f} mV between the first and last zero states")

    lines = np.column_stack([settled[f"l{line}"] for line in range(4)])
    lines -= lines[0]
    driven = [index for index, name in enumerate(names) if name.startswith("row")]
    checks = [names.index(name) for name in CHECKS]
    if np.min(np.abs(lines[driven])) < 0.5 * LINE_SMALL:
        raise MeasureError("a read line did not follow its source")

    offset = np.array([settled[name][0] for name in ADDERS])
    gain, cube, square = np.zeros((4, 4)), np.zeros((4, 4)), np.zeros((4, 4))
    for lane, name in enumerate(ADDERS):
        solution, *_ = np.linalg.lstsq(lane_terms(lines[driven]), settled[name][driven] - offset[lane], rcond=None)
        gain[lane], cube[lane], square[lane] = solution[:4], solution[4:8], solution[8] / 4

    predicted = offset + lines[checks] @ gain.T + lines[checks] ** 3 @ cube.T + lines[checks] ** 2 @ square.T
    measured = np.column_stack([settled[name][checks] for name in ADDERS])
    superposition = np.max(np.abs(predicted - measured)) / np.max(np.abs(measured))

    follower = np.array([fit_polynomial(settled[name], settled[out]) for name, out in zip(ADDERS, FOLLOWERS)])
    common_mode = settled["a1c"][0]
    return {"lane_gain": gain, "lane_square": square, "lane_cube": cube, "lane_offset": offset,
            "follower": follower, "superposition": superposition, "common_mode": common_mode}


# weight run

def weight_states(small, full):
    """Code 0 at zero, then codes 1 to 4 each with the lines at zero, +-small and +-full, and code 4 at zero again."""
    states = [(0, 0.0)]
    for code in range(1, 5):
        states += [(code, value) for value in (0.0, small, -small, full, -full)]
    states.append((4, 0.0))
    return states


def weight_stimulus(states, vdd):
    """Re X(1) from its own adder, with r0 and r2 driven apart, and the segments of each state's code."""
    lines, stop = line_stimulus([value * WEIGHT_LINES for _, value in states])
    lines += idle_delay_line(vdd)
    for bit in range(4):
        steps = [(0.0, level(vdd, SEGMENTS[states[0][0]] >> bit & 1))]
        steps += [(state_start(index), level(vdd, SEGMENTS[code] >> bit & 1)) for index, (code, _) in enumerate(states)]
        lines.append(pwl(f"vsel{bit}", f"s_sel{bit}", "0", steps))
    return lines, stop


def fit_weight(record, states):
    """Each code: W at the unit's output as a cubic of Re X(1), and the W follower."""
    settled = settled_states(record, len(states), WEIGHT_COLUMNS[1:])
    if abs(settled["aw"][-1] - settled["aw"][len(states) - 6]) > DRIFT_LIMIT:
        raise MeasureError("the weight unit moved between the first and last zero states at code 4")
    weight = np.zeros((CODES, 4))
    weight[0, 0] = settled["aw"][0]
    for code in range(1, CODES):
        index = [i for i, (c, _) in enumerate(states) if c == code][:5]
        weight[code] = fit_polynomial(settled["a1r"][index], settled["aw"][index])
    follower = fit_polynomial(settled["aw"], settled["w"])
    return {"weight": weight, "follower": follower}


def run_decks(decks, folder):
    """One ngspice per deck, at most two at a time, each in its own folder; the log text and CPU seconds of each."""
    def one(item):
        name, text = item
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / "run.sp").write_text(text)
        with (place / "run.log").open("w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        log_text = (place / "run.log").read_text(errors="replace")
        if process.returncode != 0 or SPICE_ERROR.search(log_text):
            raise MeasureError(f"ngspice failed in the {name} run; see {place / 'run.log'}")
        return log_text, usage.ru_utime + usage.ru_stime

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip([name for name, _ in decks], pool.map(one, decks)))


# draw check

def subcircuits(text):
    """Element lines of every subcircuit, split into words with continuations joined, by lower-case name."""
    found, name = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1].lower()
            found[name] = []
        elif key == ".ends":
            name = None
        elif name is not None and not key.startswith("."):
            found[name].append(words)
    return found


def instance(cells, cell, name):
    """The nets and the subcircuit or kit device of one instance inside cell."""
    for words in cells.get(cell, []):
        if words[0].lower() == name:
            for index, word in enumerate(words[1:], 1):
                if word.lower() in cells or word.lower().startswith(KIT_PREFIX):
                    return [net.lower() for net in words[1:index]], word.lower()
            raise MeasureError(f"{name} in {cell} is neither a kit device nor a known subcircuit")
    raise MeasureError(f"no instance {name} in {cell}")


def device_path(cells, names):
    """The path of a kit device from the stage's top level down through the named instances."""
    cell = "ansdft4"
    for name in names[:-1]:
        _, cell = instance(cells, cell, name)
    _, device = instance(cells, cell, names[-1])
    if not device.startswith(KIT_PREFIX):
        raise MeasureError(f"{'.'.join(names)} is not a kit device")
    return ".".join(names) + ".m" + device


def drawn_pair(cells):
    """The first finger of the X(0) adder's pair on r0p in the extracted matrix."""
    for words in cells["matrix"]:
        nets = [net.lower() for net in words[1:5]]
        if len(words) > 5 and words[5].lower() == PAIR_DEVICE and nets[1] == "r0p" and \
                any(net.startswith("xadd0_") for net in (nets[0], nets[2])):
            return f"xmatrix.{words[0].lower()}.m{PAIR_DEVICE}"
    raise MeasureError("the extracted matrix has no X(0) pair device on r0p")


def draw_devices(netlist):
    """Kit devices whose draws the model depends on, by path from the stage's top level."""
    text = "\n".join((ROOT / level).read_text() for level in ("spice/ansdft4.spice", "spice/delay_line.spice", "spice/matrix.spice"))
    cells = subcircuits(text) | subcircuits(Path(netlist).read_text())
    devices = {"switch": device_path(cells, ["xdelay", "xa0", "xmnp2"])}
    if any(words[0].lower() == "xadd0" for words in cells.get("matrix", [])):
        devices["pair"] = device_path(cells, ["xmatrix", "xadd0", "xm1"])
    else:
        devices["pair"] = drawn_pair(cells)
    devices["weight"] = device_path(cells, ["xweight", "xm1001"])
    devices["follower"] = device_path(cells, ["xfw", "xm1"])
    return devices


def draw_lines(netlist, prefix=""):
    """A .control block that prints the threshold draw of each device; prefix is the path of the stage, such as xdut."""
    lines = [".control"]
    for label, path in draw_devices(netlist).items():
        lines += [f"let draw_{label} = @m.{prefix}{path}[delvto]", f"print draw_{label}"]
    return lines + [".endc"]


def draw_values(log_text):
    values = {}
    for label, text in DRAW.findall(log_text):
        try:
            values[label] = float(text)
        except ValueError:
            raise MeasureError(f"draw_{label} printed {text!r}") from None
        if not np.isfinite(values[label]):
            raise MeasureError(f"draw_{label} printed {text!r}")
    return values


def same_draws(logs, labels=DRAW_LABELS):
    """The draws of every deck's log, which must all print each device with the same value."""
    if not logs:
        raise MeasureError("no deck to compare draws across")
    found = {}
    for deck, text in logs.items():
        values = draw_values(text)
        missing = [label for label in labels if label not in values]
        if missing:
            raise MeasureError(f"the {deck} deck printed no draw of {', '.join(missing)}")
        for label in labels:
            found.setdefault(label, {})[deck] = values[label]
    for label, printed in found.items():
        if len(set(printed.values())) > 1:
            listed = ", ".join(f"{deck} {value:.10g}" for deck, value in printed.items())
            raise MeasureError(f"the decks drew different values for {label}: {listed}")
    return {label: next(iter(printed.values())) for label, printed in found.items()}


def temperature_kelvin():
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP is not set") from None


def fit(folder):
    """Run the blocks at this corner in folder and return the model's parameters."""
    folder = Path(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasureError("SIGNOFF_VDD is not set")

    # the three runs, two at a time
    hold_lines, hold_stop = delay_line_stimulus(vdd, os.environ.get("SIGNOFF_PROCESS", ""))
    matrix_lines, matrix_stop = line_stimulus([value for _, value in matrix_states()])
    matrix_lines += idle_delay_line(vdd) + selects(4, vdd)
    states = weight_states(LINE_SMALL, LINE_FULL)
    weight_lines, weight_stop = weight_stimulus(states, vdd)
    runs = run_decks([
        ("delay_line", deck_text("ansdft4 model block run: delay line", [SEQUENCER, "delay_line_run.spice"], hold_lines, hold_stop)),
        ("matrix", deck_text("ansdft4 model block run: matrix lanes", [PHASE_SOURCES, LINE_SOURCES, "matrix_run.spice"],
                             matrix_lines, matrix_stop)),
        ("weight", deck_text("ansdft4 model block run: weight unit", [PHASE_SOURCES, LINE_SOURCES, "weight_run.spice"],
                             weight_lines, weight_stop)),
    ], folder)
    logs = {name: log_text for name, (log_text, _) in runs.items()}
    draws = same_draws(logs)
    ahead = check_reversals(reversals(logs["delay_line"]), sequencer_edges_ns(hold_stop))

    record = read_columns(folder / "delay_line" / "delay_line.txt", HOLD_COLUMNS)
    eq_late = check_frames(record["time"] * 1e9, record["frame"], vdd)
    hold = fit_delay_line(record, logs["delay_line"])
    memory, memory_residual = fit_memory(record)
    lanes = fit_matrix(read_columns(folder / "matrix" / "lanes.txt", LANE_COLUMNS))
    weight = fit_weight(read_columns(folder / "weight" / "weight.txt", WEIGHT_COLUMNS), states)

    return Parameters(
        hold_gain=hold["gain"], hold_offset=hold["offset"],
        droop_gain=hold["droop_gain"], droop_offset=hold["droop_offset"],
        share=hold["share"], share_offset=hold["share_offset"], hold_capacitance=hold["capacitance"],
        lane_gain=lanes["lane_gain"], lane_square=lanes["lane_square"], lane_cube=lanes["lane_cube"],
        lane_offset=lanes["lane_offset"], follower=np.vstack([lanes["follower"], weight["follower"]]),
        weight=weight["weight"], temperature=temperature_kelvin(), superposition=lanes["superposition"],
        share_residual=hold["share_residual"], memory=memory, memory_residual=memory_residual,
        draws=draws, run_seconds={name: seconds for name, (_, seconds) in runs.items()},
        logic_ahead_ns=ahead, eq_late_ns=eq_late)

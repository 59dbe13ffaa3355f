"""Input streams of the stage testbench, one for each part, and the sample and code that each slot carries.

Run as a module to write benches/stage_PART.spice for every part.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SLOT_NS = 10.0
FRAME_SLOTS = 4
EDGE_NS = 0.2
RELEASE_NS = 100.0
COMMON_MODE = 0.9
FULL_RANGE = 0.1
RANDOM_SEED = 20261219

# constant frame with X0, X1r, X1i and X2 all at 0.45 of full range
WAKE_PATTERN = (0.9, -0.45, 0.0, 0.45)
LEAD_NS = 900.0
TONE_LEAD_NS = 900.0
RAMP_NS = 1000.0
RAMP_WAKE_NS = 1800.0
ALTERNATING_BLOCKS = 3
RANDOM_FRAMES = 9
TONE_PHASES = (0, 180, 90, 270)
TONE_FRAMES = 4
TWO_TONE_FRAMES = 6
TWO_TONE_MHZ = (25.0, 10.0)
TAIL_SLOTS = 8
WAKE_CODE = 4

# offset part: zero frames while the holds and read lines settle from the operating point, the pattern
# on both banks at code 4, then a zero frame and a pattern frame at each of codes 1 to 3 for W
OFFSET_LEAD_NS = 480.0
OFFSET_PATTERN = (1.0, -0.5, -0.25, 0.5)
OFFSET_PATTERN_FRAMES = 2
OFFSET_W_CODES = (1, 2, 3)

# The function part holds the wake-up lead, the reloads, every code and two half-scale tones; the tone part
# runs the 25 MHz tone from its release, so its first phase doubles as its lead. The ramp part powers up with
# pd low at ss_cold.
PARTS = ("function", "tone")
TONE_PART = "tone"
RAMP_PART = "ramp"
OFFSET_PART = "offset"


@dataclass(frozen=True)
class Section:
    name: str
    first: int
    last: int
    code: int | None = None


def _constant_slots(duration_ns):
    count = int(duration_ns / SLOT_NS)
    if count % FRAME_SLOTS:
        raise ValueError(f"{duration_ns} ns of constant pattern is not a whole number of frames")
    return [WAKE_PATTERN[k % FRAME_SLOTS] for k in range(count)]


def _tone(phase, frames):
    return [round(math.cos(math.pi * k / 2 + math.radians(phase)), 12) for k in range(frames * FRAME_SLOTS)]


def build(part):
    """Slot values (fractions of full range) of one part, and its sections."""
    if part == RAMP_PART:
        slots = _constant_slots(RAMP_WAKE_NS)
        sections = [Section("wake", 0, len(slots))]
    elif part == "function":
        slots = _constant_slots(RELEASE_NS + LEAD_NS)
        sections = [Section("lead", 0, len(slots))]
    elif part == TONE_PART:
        slots = _tone(TONE_PHASES[0], int((RELEASE_NS + TONE_LEAD_NS) / SLOT_NS) // FRAME_SLOTS)
        sections = [Section(f"tone{TONE_PHASES[0]}", 0, len(slots))]
    elif part == OFFSET_PART:
        slots = [0.0] * int(OFFSET_LEAD_NS / SLOT_NS)
        sections = [Section("lead", 0, len(slots), WAKE_CODE)]
        for name, code, values in [("pattern4", WAKE_CODE, OFFSET_PATTERN * OFFSET_PATTERN_FRAMES),
                                   *[(f"{kind}{code}", code, pattern) for code in OFFSET_W_CODES
                                     for kind, pattern in (("zero", (0.0,) * FRAME_SLOTS), ("pattern", OFFSET_PATTERN))]]:
            sections.append(Section(name, len(slots), len(slots) + len(values), code))
            slots += list(values)
    else:
        raise ValueError(f"no stage part {part!r}")

    if part == "function":
        # sign flips every two frames, so each cell reloads with the opposite sign
        start = len(slots)
        for block in range(ALTERNATING_BLOCKS):
            sign = -1 if block % 2 else 1
            slots += [sign * WAKE_PATTERN[k % FRAME_SLOTS] for k in range(2 * FRAME_SLOTS)]
        sections.append(Section("alternating", start, len(slots)))

        start = len(slots)
        rng = np.random.default_rng(RANDOM_SEED)
        slots += list(np.round(rng.uniform(-1, 1, RANDOM_FRAMES * FRAME_SLOTS), 4))
        sections.append(Section("random", start, len(slots)))

    if part == TONE_PART:
        for phase in TONE_PHASES[1:]:
            start = len(slots)
            slots += _tone(phase, TONE_FRAMES)
            sections.append(Section(f"tone{phase}", start, len(slots)))

    if part == "function":
        # two half-scale tones, so the peaks reach full range
        start = len(slots)
        time_us = SLOT_NS * 1e-3 * np.arange(TWO_TONE_FRAMES * FRAME_SLOTS)
        two_tone = sum(0.5 * np.cos(2 * np.pi * mhz * time_us) for mhz in TWO_TONE_MHZ)
        slots += list(np.round(two_tone, 12))
        sections.append(Section("two_tone", start, len(slots)))

    slots += [0.0] * TAIL_SLOTS
    return np.array(slots, dtype=float), sections


def slot_start_ns(k):
    """Each slot's value is applied at the falling clock edge inside slot k."""
    return k * SLOT_NS + SLOT_NS / 2


def code_at(time_ns, sections):
    """The coefficient code on the pins for the frame loaded before time_ns: the code of its section, 0 to 7
    across the random frames, WAKE_CODE elsewhere. The pins change 2.5 slots into the loading frame and are
    registered at the edge that starts its read, and both times name the same frame."""
    loaded = FRAME_SLOTS * math.floor((time_ns - slot_start_ns(2)) / (FRAME_SLOTS * SLOT_NS))
    section = next((section for section in sections if section.first <= loaded < section.last), None)
    if section is None:
        return WAKE_CODE
    if section.code is not None:
        return section.code
    if section.name == "random" and (loaded - section.first) // FRAME_SLOTS < 8:
        return (loaded - section.first) // FRAME_SLOTS
    return WAKE_CODE


def code_changes_ns(part):
    """Times at which the coefficient pins may change: between clock edges, once a frame."""
    slots, _ = build(part)
    return np.arange(SLOT_NS * 2.5, slot_start_ns(len(slots)), FRAME_SLOTS * SLOT_NS)


def pwl(name, plus, minus, points, level=lambda value: f"{value:.6g}"):
    body = " ".join(f"{time:.7g}n {level(value)}" for time, value in points)
    return f"{name} {plus} {minus} pwl({body})"


def steps(values_at):
    points = []
    for time, value in values_at:
        if points and value == points[-1][1]:
            continue
        if points:
            points.append((time - EDGE_NS / 2, points[-1][1]))
        points.append((time + EDGE_NS / 2 if points else 0.0, value))
    return points


def input_lines(slots, plus="srcp", minus="srcn"):
    """The differential input, each slot's sample from the falling clock edge inside its slot."""
    lines = []
    for name, node, sign in (("vinp", plus, 1), ("vinn", minus, -1)):
        values = [(slot_start_ns(k), COMMON_MODE + sign * FULL_RANGE * value / 2) for k, value in enumerate(slots)]
        lines.append(pwl(name, node, "0", steps(values)))
    return lines


def code_lines(part, node="coefsrc"):
    """The coefficient pins, changed between clock edges so that each frame start sees one code."""
    slots, sections = build(part)
    changes = [0.0, *code_changes_ns(part)]
    lines = []
    for bit in range(3):
        values = [(time, ((code_at(time + 1, sections) >> bit) & 1)) for time in changes]
        lines.append(pwl(f"vcoef{bit}", f"{node}{bit}", "0", steps(values), lambda value: "{vdd}" if value else "0"))
    return lines


def spice_text(part):
    slots, sections = build(part)
    lines = ["* generated by python3 -m ansdft4.stimulus; do not edit"]

    # supply and power-down
    if part == RAMP_PART:
        lines.append(f"vsupply vdd 0 pwl(0 0 {RAMP_NS:g}n {{vdd}})")
        lines.append("vpd pdsrc 0 0")
    else:
        lines.append("vsupply vdd 0 {vdd}")
        lines.append(f"vpd pdsrc 0 pwl(0 {{vdd}} {RELEASE_NS - EDGE_NS / 2:g}n {{vdd}} {RELEASE_NS + EDGE_NS / 2:g}n 0)")

    lines += input_lines(slots)
    lines += code_lines(part)
    lines.append(f".param stop_ns={slot_start_ns(len(slots)):g}")
    return "\n".join(lines) + "\n"


def stimulus_path(part):
    return Path("benches") / f"stage_{part}.spice"


def main():
    for part in (*PARTS, RAMP_PART):
        stimulus_path(part).write_text(spice_text(part))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Cycle model of the sequencer, and the vector file that its testbench checks the RTL against.

Run as a module to write the vectors of the standard record.
"""

import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

STEP_PS = 2500
SLOT_STEPS = 4
FRAME_SLOTS = 4
FRAME_STEPS = SLOT_STEPS * FRAME_SLOTS
SYNC_EDGES = 2
WAKE_FRAMES = 9
CODES = range(8)
BANKS = ("a", "b")

COLUMNS = ("step", "clk", "pd", "ready", "coef", "ld_a", "ld_b", "rd_a", "rd_b", "eq", "sel", "valid")


def segments(code):
    """Weight segments selected by a code, sel0 (9 units) in bit 0 to sel3 (2 units) in bit 3."""
    return (1 << min(code, 4)) - 1


def clock_level(step):
    return 1 if step % SLOT_STEPS < SLOT_STEPS // 2 else 0


@dataclass(frozen=True)
class Inputs:
    pd: int
    ready: int
    coef: int


@dataclass(frozen=True)
class Outputs:
    ld_a: int = 0
    ld_b: int = 0
    rd_a: int = 0
    rd_b: int = 0
    eq: int = 0
    sel: int = 0
    valid: int = 0


class Sequencer:
    """The phases as the timing table gives them, one step (a quarter slot) at a time."""

    def __init__(self, wake_frames=WAKE_FRAMES):
        self.wake_frames = wake_frames
        self.clear()

    def clear(self):
        self.sync_edges = 0
        self.slot = None
        self.frame = 0
        self.read_bank = None
        self.sel = 0
        self.valid = 0

    @property
    def loading_bank(self):
        return BANKS[self.frame % 2]

    def step(self, step, inputs):
        clk = clock_level(step)
        if inputs.pd or not inputs.ready:
            self.clear()
            return Outputs()

        rising = step % SLOT_STEPS == 0
        falling = step % SLOT_STEPS == SLOT_STEPS // 2
        if rising:
            if self.sync_edges < SYNC_EDGES:
                self.sync_edges += 1
            else:
                self._next_slot(inputs.coef)
        if falling and self.slot == 0:
            self.read_bank = BANKS[(self.frame + 1) % 2]

        if self.slot is None:
            return Outputs()
        load = 0 if clk else 1 << self.slot
        return Outputs(
            ld_a=load if self.loading_bank == "a" else 0,
            ld_b=load if self.loading_bank == "b" else 0,
            rd_a=int(self.read_bank == "a"),
            rd_b=int(self.read_bank == "b"),
            eq=int(self.slot == 0 and clk == 1),
            sel=self.sel,
            valid=self.valid,
        )

    def _next_slot(self, coef):
        if self.slot is None:
            self.slot = 0
        else:
            self.slot = (self.slot + 1) % FRAME_SLOTS
            if self.slot == 0:
                self.frame += 1
        if self.slot == 0:
            self.sel = segments(coef)
            self.valid = int(self.frame >= self.wake_frames)


class Record:
    """Input steps of a record. Inputs change only between clock edges, at odd steps."""

    def __init__(self, pd=1, ready=0, coef=0):
        self.inputs = [Inputs(pd, ready, coef)]
        self.events = []
        self.frame_origin = 0

    @property
    def step(self):
        return len(self.inputs) - 1

    def run(self, steps):
        self.inputs += [self.inputs[-1]] * steps

    def run_to(self, offset, period=FRAME_STEPS):
        """Run on to the next odd step at offset within a period of steps."""
        if offset % 2 == 0:
            raise ValueError("inputs change between clock edges, at odd steps")
        self.run(1 + (offset - self.step - 1) % period)

    def set(self, **changes):
        if self.step % 2 == 0:
            raise ValueError("inputs change between clock edges, at odd steps")
        current = self.inputs[-1]
        fields = {"pd": current.pd, "ready": current.ready, "coef": current.coef, **changes}
        self.inputs[-1] = Inputs(**fields)
        for name, value in changes.items():
            if getattr(current, name) != value:
                self.events.append((self.step, name, getattr(current, name), value))

    def release(self, ready_after_slots=20):
        """pd falls in a low clock phase, and ready follows as the bias settles."""
        self.run_to(3, SLOT_STEPS)
        self.set(pd=0)
        self.run(ready_after_slots * SLOT_STEPS)
        self.set(ready=1)

        # two synchroniser edges, then frame 0 starts on the third rising edge
        self.frame_origin = (self.step + 1 + SYNC_EDGES * SLOT_STEPS) % FRAME_STEPS


def code_tour():
    """Every ordered pair of distinct codes once, as one walk (an Euler circuit of the complete graph)."""
    unused = {code: [other for other in CODES if other != code] for code in CODES}
    stack, tour = [0], []
    while stack:
        code = stack[-1]
        if unused[code]:
            stack.append(unused[code].pop())
        else:
            tour.append(stack.pop())
    return tour[::-1]


def standard_record():
    record = Record(pd=1, ready=0, coef=0)
    record.run(10 * SLOT_STEPS)
    record.release()
    record.run(2 * FRAME_STEPS)

    # every code change at every odd step of the frame, one change a frame
    tour = code_tour()
    for offset in range(1, FRAME_STEPS, 2):
        for code in tour[1:]:
            record.run_to(record.frame_origin + offset)
            record.set(coef=code)
        record.run(FRAME_STEPS)

    # two changes in one frame, where only the last one counts
    for first, second in itertools.pairwise(tour[:9]):
        record.run_to(record.frame_origin + 3)
        record.set(coef=first)
        record.run_to(record.frame_origin + 9)
        record.set(coef=second)

    # pd pulses of 5 ns to 1 us, rising in either clock phase and falling with the clock low
    for rise, steps in ((1, 2), (3, 4), (1, 6), (3, 8), (1, 42), (3, 40), (1, 402), (3, 400)):
        record.run_to(rise, SLOT_STEPS)
        record.run(7 * FRAME_STEPS)
        record.set(pd=1)
        record.run(steps)
        record.set(pd=0)
        record.run(14 * FRAME_STEPS)

    # a pd pulse during the wake-up count
    record.run_to(1)
    record.set(pd=1)
    record.run(6)
    record.set(pd=0)
    record.run(5 * FRAME_STEPS)
    record.set(pd=1)
    record.run(8)
    record.set(pd=0)
    record.run(12 * FRAME_STEPS)

    # ready drops with pd low, short and long, in both clock phases
    for steps in (2, 6, 80):
        for phase in (1, 3):
            record.run_to(phase, SLOT_STEPS)
            record.run(4 * FRAME_STEPS)
            record.set(ready=0)
            record.run(steps)
            record.set(ready=1)
            record.run(12 * FRAME_STEPS)

    # ready drops inside power-down and rises after or before pd falls, or with it
    for ready_lead in (40, -40, 0):
        record.run_to(1, SLOT_STEPS)
        record.set(pd=1)
        record.run(2)
        record.set(ready=0)
        record.run(40)
        if ready_lead > 0:
            record.set(ready=1)
            record.run(ready_lead)
            record.set(pd=0)
        elif ready_lead < 0:
            record.set(pd=0)
            record.run(-ready_lead)
            record.set(ready=1)
        else:
            record.set(pd=0, ready=1)
        record.run(12 * FRAME_STEPS)

    record.run(FRAME_STEPS)
    return record


def expected(record, wake_frames=WAKE_FRAMES):
    sequencer = Sequencer(wake_frames)
    return [sequencer.step(step, inputs) for step, inputs in enumerate(record.inputs)]


def vector_lines(record, wake_frames=WAKE_FRAMES):
    yield "# " + " ".join(COLUMNS)
    for step, (inputs, outputs) in enumerate(zip(record.inputs, expected(record, wake_frames))):
        yield (f"{step} {clock_level(step)} {inputs.pd} {inputs.ready} {inputs.coef} "
               f"{outputs.ld_a:04b} {outputs.ld_b:04b} {outputs.rd_a} {outputs.rd_b} {outputs.eq} "
               f"{outputs.sel:04b} {outputs.valid}")
    yield f"end {len(record.inputs)}"


def write_vectors(path, record=None, wake_frames=WAKE_FRAMES):
    record = record or standard_record()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(vector_lines(record, wake_frames)) + "\n")
    return len(record.inputs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    parser.add_argument("--wake-frames", type=int, default=WAKE_FRAMES)
    arguments = parser.parse_args(argv)
    count = write_vectors(arguments.output, wake_frames=arguments.wake_frames)
    print(f"{count} steps written to {arguments.output}")


if __name__ == "__main__":
    sys.exit(main())

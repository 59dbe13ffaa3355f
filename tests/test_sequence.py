import itertools

import pytest

from model import sequence

UNITS = (9, 8, 5, 2)


@pytest.fixture(scope="module")
def record():
    return sequence.standard_record()


@pytest.fixture(scope="module")
def outputs(record):
    return sequence.expected(record)


def frame_starts(outputs):
    """Steps at which eq rises, the rising edge that starts each frame."""
    return [step for step in range(1, len(outputs)) if outputs[step].eq and not outputs[step - 1].eq]


def changes(record, name):
    return [(step, before, after) for step, event, before, after in record.events if event == name]


def test_segments_give_the_unit_counts():
    counts = [sum(units for bit, units in enumerate(UNITS) if sequence.segments(code) >> bit & 1) for code in range(8)]
    assert counts == [0, 9, 17, 22, 24, 24, 24, 24]


def test_inputs_change_between_edges(record):
    steps = [step for step, *_ in record.events]
    assert steps and all(step % 2 == 1 for step in steps)
    changed = [step for step in range(1, len(record.inputs)) if record.inputs[step] != record.inputs[step - 1]]
    assert changed == sorted(set(steps))


def test_pd_falls_with_the_clock_low(record):
    for step, before, after in changes(record, "pd"):
        if after == 0 and record.inputs[step].ready:
            assert sequence.clock_level(step) == 0


def test_every_code_change_at_every_position(record, outputs):
    starts = frame_starts(outputs)
    seen = set()
    for step, before, after in changes(record, "coef"):
        start = max((first for first in starts if first <= step), default=None)
        if start is not None and step - start < sequence.FRAME_STEPS:
            seen.add((before, after, step - start))
    wanted = {(before, after, offset) for before, after in itertools.permutations(sequence.CODES, 2)
              for offset in range(1, sequence.FRAME_STEPS, 2)}
    assert wanted <= seen


def test_pd_pulses_of_every_length_in_both_phases(record):
    rises = {step: sequence.clock_level(step) for step, before, after in changes(record, "pd") if after == 1}
    falls = [step for step, before, after in changes(record, "pd") if after == 0]
    pulses = set()
    for rise, clock in rises.items():
        fall = min(step for step in falls if step > rise)
        pulses.add(((fall - rise) * sequence.STEP_PS // 1000, clock))
    for length_ns in (5, 15, 105, 1005):
        assert (length_ns, 1) in pulses
    for length_ns in (10, 20, 100, 1000):
        assert (length_ns, 0) in pulses


def test_ready_drops_and_release_orders(record):
    drops = [step for step, before, after in changes(record, "ready") if after == 0]
    assert len(drops) >= 9
    pd_low = [step for step in drops if not record.inputs[step].pd]
    assert len(pd_low) == 6


def test_frame_zero_starts_on_the_third_edge():
    record = sequence.Record(pd=1, ready=0, coef=2)
    record.run(8)
    record.release(ready_after_slots=3)
    released = record.step
    record.run(30 * sequence.FRAME_STEPS)
    outputs = sequence.expected(record)
    first = frame_starts(outputs)[0]
    assert first - released == 1 + 2 * sequence.SLOT_STEPS
    assert (first - record.frame_origin) % sequence.FRAME_STEPS == 0
    assert outputs[first].sel == 0b0011
    assert all(output.sel == 0 for output in outputs[:first])


def test_valid_after_wake_frames():
    record = sequence.Record(pd=1, ready=0, coef=4)
    record.run(8)
    record.release(ready_after_slots=3)
    record.run(20 * sequence.FRAME_STEPS)
    outputs = sequence.expected(record)
    starts = frame_starts(outputs)
    rise = next(step for step, output in enumerate(outputs) if output.valid)
    assert rise == starts[sequence.WAKE_FRAMES]
    assert all(output.valid for output in outputs[rise:])


def test_phases_of_one_frame():
    record = sequence.Record(pd=1, ready=0, coef=0)
    record.run(8)
    record.release(ready_after_slots=3)
    record.run(12 * sequence.FRAME_STEPS)
    outputs = sequence.expected(record)
    starts = frame_starts(outputs)

    # frame 1 loads bank B and reads bank A from the falling edge of its slot 0
    frame = outputs[starts[1]:starts[2]]
    assert [output.ld_b for output in frame] == [0, 0, 1, 1, 0, 0, 2, 2, 0, 0, 4, 4, 0, 0, 8, 8]
    assert all(output.ld_a == 0 for output in frame)
    assert [output.eq for output in frame] == [1, 1] + [0] * 14
    assert [output.rd_a for output in frame] == [0, 0] + [1] * 14
    assert [output.rd_b for output in frame] == [1, 1] + [0] * 14

    # frame 0 reads nothing until its first falling edge, then bank B
    frame = outputs[starts[0]:starts[1]]
    assert [output.ld_a for output in frame][:4] == [0, 0, 1, 1]
    assert [output.rd_b for output in frame] == [0, 0] + [1] * 14


def test_reset_clears_at_once():
    record = sequence.Record(pd=1, ready=0, coef=7)
    record.run(8)
    record.release(ready_after_slots=3)
    record.run(12 * sequence.FRAME_STEPS + 2)
    record.set(ready=0)
    record.run(3)
    outputs = sequence.expected(record)
    assert outputs[-5] != sequence.Outputs()
    assert outputs[-4:] == [sequence.Outputs()] * 4


def test_inputs_change_only_at_odd_steps():
    record = sequence.Record()
    record.run(2)
    with pytest.raises(ValueError):
        record.set(pd=0)
    with pytest.raises(ValueError):
        record.run_to(4)


def test_vector_file(tmp_path, record, outputs):
    path = tmp_path / "sequencer.vec"
    steps = sequence.write_vectors(path, record)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#") and lines[-1] == f"end {steps}"
    body = [line.split() for line in lines[1:-1]]
    assert len(body) == steps == len(record.inputs)
    assert all(len(fields) == len(sequence.COLUMNS) for fields in body)
    assert [int(fields[0]) for fields in body] == list(range(steps))

    step = frame_starts(outputs)[20] + 2
    fields = dict(zip(sequence.COLUMNS, body[step]))
    output = outputs[step]
    assert fields["clk"] == "0"
    assert int(fields["ld_a"], 2) == output.ld_a and int(fields["ld_b"], 2) == output.ld_b
    assert int(fields["sel"], 2) == output.sel and fields["valid"] == str(output.valid)
    assert (output.ld_a | output.ld_b) == 1

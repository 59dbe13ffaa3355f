import math

import numpy as np
import pytest

from ansdft4 import stage, stimulus
from ansdft4.measure import ideal_outputs

VDD = 1.8
FIRST_FRAME_NS = 170.0
VALID_FRAME = 6
GAIN = 0.9
LEAK = 0.01
SETTLE_NS = 40.0
CURRENT = -2.5e-3


def synthetic_record(folder, part, leak=LEAK, valid_frame=VALID_FRAME, settle_ns=SETTLE_NS, glitch_ns=None, memory=0.0,
                     first_frame_ns=FIRST_FRAME_NS, stop_ns=None):
    """Outputs that follow the ideal transform of what one part loaded, with a first-order wake-up,
    X(0) leaking a share of Re X(1), a share of the previous frame carried into each frame, and the
    frame signal and valid as the sequencer gives them."""
    slots, sections = stimulus.build(part)
    stop = stop_ns or stimulus.slot_start_ns(len(slots))
    time = np.arange(0.0, stop + 0.5, 0.5)
    outputs = np.zeros((time.size, 5))
    frame = np.zeros(time.size)
    valid = np.zeros(time.size)
    start = first_frame_ns
    index = 0
    previous = np.zeros(5)
    while start + 40 < stop:
        first = int(start // 10) - 4
        if first >= 0:
            ideal = ideal_outputs(stimulus.FULL_RANGE * slots[first:first + 4], stimulus.code_at(start, sections))
            ideal[0] += leak * ideal[1]
            held = (time >= start + 10) & (time < start + 50)
            outputs[held] = GAIN * (ideal + memory * previous)
            previous = ideal
        frame[(time >= start) & (time < start + 5)] = VDD
        if index >= valid_frame:
            valid[time >= start] = VDD
        start += 40
        index += 1
    if glitch_ns is not None:
        frame[(time >= glitch_ns) & (time < glitch_ns + 1)] = VDD
    outputs *= (1 - np.exp(-np.clip(time - first_frame_ns, 0, None) / settle_ns))[:, None]
    columns = np.column_stack([time * 1e-9, outputs, valid, frame, np.full(time.size, CURRENT)])
    (folder / part).mkdir(exist_ok=True)
    with (folder / part / "stage.txt").open("w") as handle:
        handle.write("time x0 x1r x1i x2 w valid frame supply\n")
        np.savetxt(handle, columns)


@pytest.fixture
def records(tmp_path):
    for part in stimulus.PARTS:
        synthetic_record(tmp_path, part)
    return tmp_path


def measured(folder, parts=stimulus.PARTS):
    return stage.measure(list(parts), folder, VDD)


def test_known_records(records):
    found = measured(records)
    assert found["isolation_db"] == pytest.approx(40.0, abs=0.05)
    assert found["power_mw"] == pytest.approx(-CURRENT * VDD * 1e3, rel=1e-6)
    assert found["gain"] == pytest.approx(GAIN, rel=0.01)
    assert found["frame_error_pct"] < 0.6
    # exp(-t/40) falls under 0.5% after 212 ns, and the first sample past that is at 35 + 40 k after the first frame
    expected = FIRST_FRAME_NS + 35 + 40 * math.ceil((SETTLE_NS * math.log(200) - 35) / 40) - stimulus.RELEASE_NS
    assert found["wake_ns"] == pytest.approx(expected)
    assert found["valid_spare_ns"] == pytest.approx(FIRST_FRAME_NS + 35 + 40 * VALID_FRAME - stimulus.RELEASE_NS - expected)
    assert found["random_codes"].startswith("0123456")


def test_later_valid_gives_more_spare(records):
    synthetic_record(records, "function", valid_frame=VALID_FRAME + 2)
    assert measured(records)["valid_spare_ns"] == pytest.approx(
        FIRST_FRAME_NS + 35 + 40 * (VALID_FRAME + 2) - stimulus.RELEASE_NS - measured(records)["wake_ns"])


@pytest.mark.parametrize("part, damage, words", [
    ("function", {"valid_frame": 1}, "function part, before the outputs settled"),
    ("function", {"settle_ns": 400.0}, "not settled"),
    ("function", {"stop_ns": 1200.0}, "before"),
    ("function", {"glitch_ns": 1020.0}, "once a frame"),
])
def test_damaged_record_fails(records, part, damage, words):
    synthetic_record(records, part, **damage)
    with pytest.raises(stage.MeasureError, match=words):
        measured(records)


def test_garbled_record_fails(records):
    (records / "function" / "stage.txt").write_text("time x0\n0 1\n")
    with pytest.raises(stage.MeasureError):
        measured(records)


def test_missing_part_fails(records):
    (records / "function" / "stage.txt").unlink()
    with pytest.raises(stage.MeasureError, match="missing"):
        measured(records)


def test_record_cut_short_fails(records):
    synthetic_record(records, "function", stop_ns=1200.0)
    with pytest.raises(stage.MeasureError, match="before"):
        measured(records)


def test_frame_memory_shows_in_alternating_difference(records):
    # 1% of the last frame: a repeated frame reads 1.01 P and a sign flip -0.99 P, so the
    # largest difference is 2% of the 0.45 full-range outputs, 0.45% of the X(0) full range of 2
    synthetic_record(records, "function", memory=0.01)
    assert abs(measured(records)["alternating_difference_pct"]) == pytest.approx(0.45, rel=0.03)


def test_no_memory_gives_no_alternating_difference(records):
    assert abs(measured(records)["alternating_difference_pct"]) < 0.005


def test_ramp_margin_is_valid_less_wake(tmp_path):
    synthetic_record(tmp_path, stimulus.RAMP_PART, first_frame_ns=1100.0, valid_frame=10)
    found = stage.measure([stimulus.RAMP_PART], tmp_path, VDD)
    expected_wake = 1100.0 + 35 + 40 * math.ceil((SETTLE_NS * math.log(200) - 35) / 40)
    assert found["ramp_wake_ns"] == pytest.approx(expected_wake)
    assert found["ramp_valid_ns"] == pytest.approx(1100.0 + 35 + 40 * 10)
    assert found["ramp_margin_ns"] == pytest.approx(found["ramp_valid_ns"] - expected_wake)


def test_ramp_valid_before_settling_fails(tmp_path):
    synthetic_record(tmp_path, stimulus.RAMP_PART, first_frame_ns=1100.0, valid_frame=1)
    with pytest.raises(stage.MeasureError, match="before the outputs settled"):
        stage.measure([stimulus.RAMP_PART], tmp_path, VDD)


def test_deck_includes_the_drawn_matrix_once(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt adder ib\n.ends\n")
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".subckt matrix ib0\n.ends\n")
    assert "spice/matrix.spice" in stage.deck_text("function", "header.spice", schematic)
    deck = stage.deck_text("function", "header.spice", drawn)
    assert "spice/matrix.spice" not in deck
    assert "stage_function.spice" in deck and "header.spice" in deck and "drawn.spice" in deck


def test_unknown_part_fails():
    with pytest.raises(ValueError):
        stimulus.build("nokit")


def test_ramp_part_alongside_the_others(records):
    synthetic_record(records, stimulus.RAMP_PART, first_frame_ns=1100.0, valid_frame=10)
    found = measured(records, [*stimulus.PARTS, stimulus.RAMP_PART])
    assert found["ramp_margin_ns"] == pytest.approx(found["ramp_valid_ns"] - found["ramp_wake_ns"])
    assert found["isolation_db"] == pytest.approx(40.0, abs=0.05)


def test_parts_at_a_corner():
    words = ["function", "ramp:ss_cold"]
    assert stage.parts_at(words, "ss_cold") == ["function", "ramp"]
    assert stage.parts_at(words, "tt") == ["function"]
    with pytest.raises(ValueError):
        stage.parts_at(["nokit:tt"], "tt")

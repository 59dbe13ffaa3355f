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
    assert abs(measured(records)["memory_pct"]) < 0.005


@pytest.mark.parametrize("memory", [0.01, -0.003])
def test_frame_memory_is_read_back(records, memory):
    synthetic_record(records, "function", memory=memory)
    assert measured(records)["memory_pct"] == pytest.approx(100 * memory, rel=0.02)


def test_tone_frames_after_a_change_are_dropped(records):
    # a large memory mixes the first frame after each phase change; the frames read repeat their
    # predecessor, so the memory acts only as gain and isolation stays at the leak's 40 dB
    synthetic_record(records, stimulus.TONE_PART, memory=0.2)
    assert measured(records)["isolation_db"] == pytest.approx(40.0, abs=0.05)


def test_tone_read_before_valid_fails(records):
    synthetic_record(records, stimulus.TONE_PART, valid_frame=30)
    with pytest.raises(stage.MeasureError, match="valid is low in a tone frame"):
        measured(records)


def test_deck_takes_its_part_tolerances(tmp_path):
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".subckt matrix ib0\n.ends\n")
    deck = stage.deck_text("tone", "header.spice", drawn, "cells", ("reltol=1e-4", None, ()))
    assert ".option klu trtol=100 reltol=1e-4" in deck and ".tran 1n {stop_ns*1n} 0\n" in deck
    assert "\nrun\n" in deck and "resume" not in deck and "wrdata stage.txt" in deck
    deck = stage.deck_text("tone", "header.spice", drawn, "cells", ("reltol=1e-5", "0.05n", ()))
    assert ".tran 1n {stop_ns*1n} 0 0.05n" in deck


def test_tolerance_switches_run_in_order(tmp_path):
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".subckt matrix ib0\n.ends\n")
    switches = ((800, "reltol=1e-5"), (1240, "reltol=1e-4"))
    deck = stage.deck_text("function", "header.spice", drawn, "cells", ("reltol=1e-4", None, switches), [".control", "echo x", ".endc"])
    control = deck[deck.index(".control"):]
    expected = ["stop when time > 800n", "run", "option reltol=1e-5", "delete all",
                "stop when time > 1240n", "resume", "option reltol=1e-4", "delete all", "resume"]
    assert control.splitlines()[1:10] == expected
    assert control.index("wrdata") < control.index("echo x") < control.index(".end\n")
    with pytest.raises(stage.MeasureError):
        stage.deck_text("tone", "header.spice", drawn, "nokit")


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
    assert "spice/matrix.spice" in stage.deck_text("function", "header.spice", schematic, "cells")
    deck = stage.deck_text("function", "header.spice", drawn, "cells")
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


REVERSAL_LOG = """Note: something
Error: time reversal (2.9104e-07->2.910042e-07) in Icarus Shim VPI!
Error: time reversal (3.30744e-07->3.307e-07) in Icarus Shim VPI!
"""


def test_reversals_read_from_the_log():
    found = stage.reversals(REVERSAL_LOG)
    assert found == [pytest.approx((291.0042, 291.04)), pytest.approx((330.7, 330.744))]
    assert stage.SPICE_ERROR.search(REVERSAL_LOG) is None
    assert stage.SPICE_ERROR.search("Error: no such vector\n")


def test_reversal_clear_of_input_edges_gives_its_length():
    edges = stage.input_edges_ns("tone")
    assert 300.0 in edges and 305.0 in edges and stimulus.RELEASE_NS in edges
    assert stage.check_reversals(stage.reversals(REVERSAL_LOG), edges) == pytest.approx(0.044)
    assert stage.check_reversals([], edges) == 0.0


@pytest.mark.parametrize("interval", [(304.95, 305.02), (299.85, 299.95), (304.0, 306.0)])
def test_reversal_over_an_input_edge_fails(interval):
    with pytest.raises(stage.MeasureError, match="over an input edge"):
        stage.check_reversals([interval], stage.input_edges_ns("tone"))


def test_reversal_running_backwards_fails():
    with pytest.raises(stage.MeasureError, match="backwards"):
        stage.check_reversals([(10.5, 10.4)], [])


def test_unknown_logic_form_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit):
        stage.main(["tone", "--logic", "nokit"])


def test_every_part_has_its_tolerances():
    for part in (*stimulus.PARTS, stimulus.RAMP_PART):
        options, bound, switches = stage.TOLERANCES[part]
        assert "reltol=" in options and all(time > 0 for time, _ in switches)
    assert "reltol=1e-5" in stage.TIGHT[0] and stage.TIGHT[1]


def test_tone_tightens_before_its_first_frame_read_loads():
    _, sections = stimulus.build(stimulus.TONE_PART)
    lead = sections[0]
    # the earliest frame read ends the lead's last two whole frames at any grid offset
    earliest = lead.last - stimulus.FRAME_SLOTS * stage.TONE_FRAMES_USED - 3
    switches = stage.TOLERANCES[stimulus.TONE_PART][2]
    assert switches[0][0] <= stimulus.SLOT_NS * earliest


def test_function_runs_tight_from_its_release():
    options, bound, switches = stage.TOLERANCES["function"]
    assert (options, bound, switches) == stage.TIGHT and "reltol=1e-5" in options

def test_frame_error_reads_the_tone_deck_once_it_is_tight(records):
    part = stage.Part(stimulus.TONE_PART, records, VDD)
    read = stage.read_frames(part)
    assert read.size and np.all(part.first_slot[read] * stimulus.SLOT_NS >= stage.TONE_READ_NS)
    assert np.all(np.isin(read, part.valid_frames()))
    every = stage.read_frames(stage.Part("function", records, VDD))
    assert np.array_equal(every, stage.Part("function", records, VDD).valid_frames())

import math
import os

import numpy as np
import pytest

from ansdft4 import stage, stimulus
from ansdft4.measure import MeasureError, ideal_outputs
from ansdft4.record import run_post
from model import agreement, parameters
from test_model import CELLS, FLAT_MATRIX
from test_stage import GAIN, LEAK, VDD, synthetic_record


def model_frames(slots, codes, leak=LEAK, noise=0.0, seed=1):
    """Frames as the synthetic record holds them: the ideal transform with X(0) leaking a share of Re X(1)."""
    generator = np.random.default_rng(seed)
    frames = []
    for index, code in enumerate(codes):
        held = stimulus.FULL_RANGE * slots[4 * index:4 * index + 4] + noise * generator.standard_normal(4)
        ideal = ideal_outputs(held, code)
        ideal[0] += leak * ideal[1]
        frames.append(GAIN * ideal)
    return np.array(frames)


@pytest.fixture
def part(tmp_path):
    synthetic_record(tmp_path, agreement.PART)
    return stage.Part(agreement.PART, tmp_path, VDD)


def figures(part, leak=LEAK, noise=0.0):
    _, slots, codes, _ = agreement.aligned_slots(part)
    return agreement.compare(part, model_frames(slots, codes, leak), model_frames(slots, codes, leak, noise=noise))


def test_model_equal_to_record_agrees(part):
    found = figures(part)
    assert found["transistor_isolation_db"] == pytest.approx(40.0, abs=0.05)
    assert found["agreement_db"] == pytest.approx(0.0, abs=1e-6)
    assert found["tone_difference_pct"] < 1e-6
    assert found["gain"] == pytest.approx(GAIN, rel=0.01)


def test_known_leak_gives_its_difference(part):
    found = figures(part, leak=LEAK / 10)
    assert found["model_isolation_db"] == pytest.approx(60.0, abs=0.05)
    assert found["agreement_db"] == pytest.approx(20.0, abs=0.05)

    # only X(0) differs, by the leak the model lacks times the largest Re X(1) of the frames read
    read = np.concatenate(list(stage.tone_frames(part).values()))
    largest = max(abs(part.ideal[frame, 1]) for frame in read)
    expected = (LEAK - LEAK / 10) * largest / (2 * stimulus.FULL_RANGE)
    assert found["tone_difference_pct"] == pytest.approx(100 * expected, rel=1e-3)
    assert found["tone_difference_db"] == pytest.approx(20 * math.log10(expected), abs=0.01)


def test_gain_error_is_not_leakage(part):
    _, slots, codes, _ = agreement.aligned_slots(part)
    quiet = 1.02 * model_frames(slots, codes)
    found = agreement.compare(part, quiet, quiet)
    assert found["agreement_db"] == pytest.approx(0.0, abs=1e-6)
    assert found["model_gain_ratio"] == pytest.approx(1.02, rel=1e-6)
    read = np.concatenate(list(stage.tone_frames(part).values()))
    largest = np.max(np.abs(part.values[read]))
    assert found["tone_difference_pct"] == pytest.approx(100 * 0.02 * largest / (found["gain"] * 2 * stimulus.FULL_RANGE))


def test_offset_is_not_leakage(part):
    _, slots, codes, _ = agreement.aligned_slots(part)
    quiet = model_frames(slots, codes) + np.array([2e-3, -1e-3, 1e-3, 3e-3, 0.0])
    found = agreement.compare(part, quiet, quiet)
    assert found["agreement_db"] == pytest.approx(0.0, abs=1e-6)
    assert found["tone_difference_pct"] == pytest.approx(100 * 3e-3 / (GAIN * 2 * stimulus.FULL_RANGE), rel=0.01)


def test_noise_moves_only_the_noisy_figure(part):
    found = figures(part, noise=2e-4)
    assert found["agreement_db"] == pytest.approx(0.0, abs=1e-6)
    assert found["model_noise_isolation_db"] != pytest.approx(found["model_isolation_db"], abs=0.01)


def test_model_one_frame_late_disagrees(part):
    _, slots, codes, _ = agreement.aligned_slots(part)
    # two frames late, so the first frame read of each phase meets a frame that straddles the change
    late = np.roll(model_frames(slots, codes), 2, axis=0)
    assert agreement.compare(part, late, late)["tone_difference_pct"] > 10


def test_model_frames_follow_the_record(part):
    first, slots, codes, first_bank = agreement.aligned_slots(part)
    assert first == part.first_slot[part.inside][0]
    assert slots.size % 4 == 0
    # the first frame read is the one bank B never loaded
    assert first_bank == 1
    twin = agreement.model_part(part, model_frames(slots, codes))
    tone = part.whole_frames("tone90")
    assert np.allclose(twin.values[tone], part.values[tone], atol=1e-9)


def test_first_frame_outside_the_stimulus_moves_the_bank(tmp_path):
    synthetic_record(tmp_path, agreement.PART, first_frame_ns=10.0)
    first, _, _, first_bank = agreement.aligned_slots(stage.Part(agreement.PART, tmp_path, VDD))
    assert (first, first_bank) == (1, 0)


def test_model_call_gives_every_frame(part):
    _, slots, codes, first_bank = agreement.aligned_slots(part)
    quiet = agreement.model_outputs(parameters.ideal(), slots, codes, first_bank, noise=False)
    noisy = agreement.model_outputs(parameters.ideal(), slots, codes, first_bank, noise=True)
    assert quiet.shape == noisy.shape == (slots.size // 4, 5)
    assert 0 < np.std(noisy - quiet) < 1e-3
    assert agreement.model_part(part, quiet).values[part.whole_frames("tone90")].shape[1] == 5


def test_model_of_wrong_length_fails(part):
    _, slots, codes, _ = agreement.aligned_slots(part)
    with pytest.raises(MeasureError, match="shape"):
        agreement.compare(part, model_frames(slots, codes)[:-1], model_frames(slots, codes))


def test_model_without_output_in_a_tone_frame_fails(part):
    _, slots, codes, _ = agreement.aligned_slots(part)
    quiet = model_frames(slots, codes)
    quiet[-12] = np.nan
    with pytest.raises(MeasureError, match="no number"):
        agreement.compare(part, quiet, quiet)


def test_valid_low_in_the_tone_fails(tmp_path):
    synthetic_record(tmp_path, agreement.PART, valid_frame=40)
    part = stage.Part(agreement.PART, tmp_path, VDD)
    with pytest.raises(MeasureError, match="valid"):
        figures(part)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The bench's environment, with an ngspice on the path that prints what the test asks and writes nothing."""
    (tmp_path / "header.spice").write_text("* corner\n")
    (tmp_path / "cells.spice").write_text(CELLS + FLAT_MATRIX)
    tools = tmp_path / "tools"
    tools.mkdir()
    environment = {"SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_HEADER": tmp_path / "header.spice",
                   "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "PATH": f"{tools}:{os.environ['PATH']}"}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))

    def fake(text, code=0):
        script = tools / "ngspice"
        script.write_text(f"#!/bin/sh\nprintf '%b\\n' '{text}'\nexit {code}\n")
        script.chmod(0o755)
    return fake


@pytest.mark.parametrize("text, code, words", [
    ("Error: unknown subckt: matrix", 0, "ngspice failed"),
    ("run simulation(s) aborted", 0, "ngspice failed"),
    ("Note: no errors", 0, "printed no draw"),
    ("draw_switch = 1e-3\\ndraw_pair = 2e-3\\ndraw_weight = 3e-3\\ndraw_follower = 4e-3", 0, "missing"),
    ("", 1, "ngspice failed"),
])
def test_bench_without_records_fails_without_figure(bench, capsys, text, code, words):
    bench(text, code)
    assert run_post(agreement.main, "agreement") == 1
    printed = capsys.readouterr()
    assert "agreement_db" not in printed.out
    assert words in printed.err


def test_transistor_deck_must_draw_what_the_block_runs_drew():
    printed = "draw_switch = 1e-3\ndraw_pair = 2e-3\ndraw_weight = 3e-3\ndraw_follower = 4e-3\n"
    drawn = {"switch": 1e-3, "pair": 2e-3, "weight": 3e-3, "follower": 4e-3}
    agreement.check_draws(printed, drawn)
    with pytest.raises(MeasureError, match="other values"):
        agreement.check_draws(printed, drawn | {"pair": 2.5e-3})
    with pytest.raises(MeasureError):
        agreement.check_draws(printed.replace("draw_weight = 3e-3\n", ""), drawn)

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


def synthetic_record(path, leak=LEAK, valid_frame=VALID_FRAME, settle_ns=SETTLE_NS, glitch_ns=None, memory=0.0):
    """Outputs that follow the ideal transform of what was loaded, with a first-order wake-up,
    X(0) leaking a share of Re X(1), a share of the previous frame carried into each frame, and the
    frame signal and valid as the sequencer gives them."""
    slots, sections = stimulus.build()
    stop = stimulus.slot_start_ns(len(slots))
    time = np.arange(0.0, stop, 0.5)
    outputs = np.zeros((time.size, 5))
    frame = np.zeros(time.size)
    valid = np.zeros(time.size)
    start = FIRST_FRAME_NS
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
    outputs *= (1 - np.exp(-np.clip(time - FIRST_FRAME_NS, 0, None) / settle_ns))[:, None]
    columns = np.column_stack([time * 1e-9, outputs, valid, frame, np.full(time.size, CURRENT)])
    with path.open("w") as handle:
        handle.write("time x0 x1r x1i x2 w valid frame supply\n")
        np.savetxt(handle, columns)


def figures(capsys):
    return {name.strip(): value.strip() for name, value in
            (line.split("=", 1) for line in capsys.readouterr().out.splitlines() if "=" in line)}


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_known_record(run_folder, capsys):
    synthetic_record(run_folder / "stage.txt")
    assert stage.main() == 0
    found = figures(capsys)
    assert float(found["isolation_db"]) == pytest.approx(40.0, abs=0.05)
    assert float(found["power_mw"]) == pytest.approx(-CURRENT * VDD * 1e3, rel=1e-6)
    assert float(found["gain"]) == pytest.approx(GAIN, rel=0.01)
    assert float(found["frame_error_pct"]) < 0.6
    # exp(-t/40) falls under 0.5% after 212 ns, and the first sample past that is at 35 + 40 k after the first frame
    expected = FIRST_FRAME_NS + 35 + 40 * math.ceil((SETTLE_NS * math.log(200) - 35) / 40) - stimulus.RELEASE_NS
    assert float(found["wake_ns"]) == pytest.approx(expected)
    assert found["random_codes"].startswith("0123456")


def test_valid_before_settling_fails(run_folder):
    synthetic_record(run_folder / "stage.txt", valid_frame=1)
    with pytest.raises(stage.MeasureError, match="before the outputs settled"):
        stage.main()


def test_unsettled_end_fails(run_folder):
    synthetic_record(run_folder / "stage.txt", settle_ns=400.0)
    with pytest.raises(stage.MeasureError, match="not settled"):
        stage.main()


def test_garbled_record_fails(run_folder):
    (run_folder / "stage.txt").write_text("time x0\n0 1\n")
    with pytest.raises(stage.MeasureError):
        stage.main()


def test_extra_frame_pulse_fails(run_folder):
    synthetic_record(run_folder / "stage.txt", glitch_ns=1020.0)
    with pytest.raises(stage.MeasureError, match="once a frame"):
        stage.main()


def test_frame_memory_shows_in_alternating_difference(run_folder, capsys):
    # 1% of the last frame: a repeated frame reads 1.01 P and a sign flip -0.99 P, so the
    # largest difference is 2% of the 0.45 full-range outputs, 0.45% of the X(0) full range of 2
    synthetic_record(run_folder / "stage.txt", memory=0.01)
    assert stage.main() == 0
    assert abs(float(figures(capsys)["alternating_difference_pct"])) == pytest.approx(0.45, rel=0.03)


def test_no_memory_gives_no_alternating_difference(run_folder, capsys):
    synthetic_record(run_folder / "stage.txt")
    assert stage.main() == 0
    assert abs(float(figures(capsys)["alternating_difference_pct"])) < 0.005

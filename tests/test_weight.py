import math

import numpy as np
import pytest

from ansdft4 import weight
from ansdft4.measure import CODE_WEIGHTS, MeasureError


def write_record(path, gains, x_step=0.1, offset=0.003):
    """Piecewise-constant Re X(1) and W at the testbench's state timing, with the given gain per code and swing."""
    states = []
    for code in range(weight.CODES):
        for swing in range(len(weight.SWINGS)):
            step = x_step if weight.SWINGS[swing] == "full" else x_step / 10
            for sign in (1, -1):
                states.append((sign * step / 2 + offset, gains[code, swing] * sign * step / 2 - offset))
    time = np.arange(0.0, weight.START_NS + weight.STATE_NS * len(states), 1.0)
    index = np.clip(((time - weight.START_NS) // weight.STATE_NS).astype(int), 0, len(states) - 1)
    values = np.array(states)[index]
    with path.open("w") as handle:
        handle.write("time x1 w\n")
        np.savetxt(handle, np.column_stack([time * 1e-9, values]))


def ideal_gains():
    return np.repeat(np.array(CODE_WEIGHTS)[:, None], len(weight.SWINGS), axis=1)


def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return weight.main()


def test_known_gain_is_recovered(tmp_path):
    gains = ideal_gains()
    gains[3, 1] = 0.9100
    write_record(tmp_path / "weight.txt", gains)
    record = np.loadtxt(tmp_path / "weight.txt", skiprows=1)
    measured = weight.gains(record[:, 0] * 1e9, record[:, 1], record[:, 2])
    assert measured[3, 1] == pytest.approx(0.9100, abs=1e-6)
    assert measured[1, 0] == pytest.approx(math.cos(3 * math.pi / 8), abs=1e-6)
    assert weight.worst_error(measured) == (3, "full", pytest.approx(0.9100 - math.cos(math.pi / 8), abs=1e-6))


def test_sign_and_scale_are_caught():
    gains = ideal_gains()
    gains[4, 0] = -1.0
    assert weight.worst_error(gains) == (4, "small", pytest.approx(-2.0))
    gains[4, 0] = 2.0
    assert weight.worst_error(gains)[2] == pytest.approx(1.0)


@pytest.mark.parametrize("first, second, expected", [
    (0.010, -0.012, (2, "full", -0.012)),
    (-0.012, 0.010, (1, "small", -0.012)),
])
def test_worst_of_two_in_either_order(first, second, expected):
    gains = ideal_gains()
    gains[1, 0] += first
    gains[2, 1] += second
    assert weight.worst_error(gains) == (expected[0], expected[1], pytest.approx(expected[2], abs=1e-12))


def test_figures_printed(tmp_path, monkeypatch, capsys):
    gains = ideal_gains()
    gains[2, 1] += 0.004
    write_record(tmp_path / "weight.txt", gains)
    assert run(tmp_path, monkeypatch) == 0
    out = capsys.readouterr().out
    assert "error = 0.00400" in out
    assert "swing_difference_pct = 0.4000" in out


def test_missing_record_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch)


@pytest.mark.parametrize("text", ["", "time x1 w\n0 1 0\n", "time x1 w\n0 0.1 abc\n1e-9 0.1 0.1\n",
                                  "time x1 w\n0 nan 0\n1 0 0\n", "time x1 w\n0 0.1 0.1\n1e-7 0.1 0.1\n"])
def test_garbled_or_short_record_fails(tmp_path, monkeypatch, text):
    (tmp_path / "weight.txt").write_text(text)
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch)

import math

import numpy as np
import pytest

from ansdft4.measure import (MeasureError, frame_error_pct, ideal_outputs, isolation_db, rising_edges, sample,
                             wake_ns)


def tone_record(lane_gains, phase_offset=0.0, amplitude=0.1):
    """Settled outputs of a stage whose four lanes have the given gains, for a bin-1 tone at four phases."""
    settled = {name: {} for name in ("x0", "x1r", "x1i", "x2", "w")}
    for phase in (0, 90, 180, 270):
        samples = [lane_gains[k] * amplitude * math.cos(math.pi * k / 2 + math.radians(phase + phase_offset)) for k in range(4)]
        for name, value in zip(settled, ideal_outputs(samples, 4)):
            settled[name][phase] = value
    return settled


def test_frame_error_known_answer():
    rng = np.random.default_rng(1)
    ideal = rng.uniform(-0.2, 0.2, (12, 5))
    deviation = np.zeros_like(ideal)
    deviation[3, 2], deviation[7, 1] = 0.004, -0.002
    deviation[5, 0] = -(deviation * ideal).sum() / ideal[5, 0]
    error, gain = frame_error_pct(0.5 * (ideal + deviation), ideal, 0.2)
    assert gain == pytest.approx(0.5, rel=1e-12)
    assert error == pytest.approx(100 * max(0.004, abs(deviation[5, 0])) / 0.2, rel=1e-9)


def test_frame_error_rejects_inverted_output():
    ideal = np.array([[0.1, -0.05, 0.02, 0.0, 0.1]])
    with pytest.raises(MeasureError):
        frame_error_pct(-ideal, ideal, 0.2)


@pytest.mark.parametrize("measured", [np.full((2, 5), np.nan), np.zeros((3, 5)), np.zeros((0, 5))])
def test_frame_error_rejects_garbled(measured):
    with pytest.raises(MeasureError):
        frame_error_pct(measured, np.ones((2, 5)), 0.2)


def test_ideal_outputs_signs_and_weight():
    x0, x1r, x1i, x2, w = ideal_outputs([0.9, -0.45, 0.0, 0.45], 2)
    assert (x0, x1r, x1i, x2) == pytest.approx((0.45, 0.45, 0.45, 0.45))
    assert w == pytest.approx(0.45 * math.cos(math.pi / 4))
    assert ideal_outputs([0.0, 0.1, 0.0, 0.0], 4)[2] == pytest.approx(-0.05)


def test_isolation_known_answer():
    settled = tone_record([1, 1, 1, 1])
    for phase in settled["x0"]:
        settled["x0"][phase] += 0.01 * settled["x1r"][phase]
    assert isolation_db(settled) == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("worse", ["x0", "x2"])
def test_isolation_takes_the_worse_bin(worse):
    settled = tone_record([1, 1, 1, 1])
    for phase in settled["x0"]:
        settled[worse][phase] += 0.01 * settled["x1r"][phase]
        settled["x2" if worse == "x0" else "x0"][phase] += 0.001 * settled["x1r"][phase]
    assert isolation_db(settled) == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("weak", ["x1r", "x1i"])
def test_isolation_takes_the_smaller_x1(weak):
    settled = tone_record([1, 1, 1, 1], phase_offset=0)
    leak = tone_record([1.01, 1, 0.99, 1])["x0"]
    settled["x0"] = leak
    settled[weak] = {phase: value * 0.5 for phase, value in settled[weak].items()}
    reference = tone_record([1, 1, 1, 1])
    reference["x0"] = leak
    assert isolation_db(settled) == pytest.approx(isolation_db(reference) - 20 * math.log10(2), abs=1e-6)


def test_lane_gradient_direction_does_not_move_isolation():
    figures = []
    for angle in (0, 30, 45, 90):
        direction = math.radians(angle)
        gains = [1 + 0.005 * math.cos(direction), 1 + 0.005 * math.sin(direction),
                 1 - 0.005 * math.cos(direction), 1 - 0.005 * math.sin(direction)]
        figures.append(isolation_db(tone_record(gains, phase_offset=17)))
    assert max(figures) - min(figures) < 0.1
    assert figures[0] == pytest.approx(20 * math.log10(1 / 0.005), abs=0.05)


def test_isolation_rejects_missing_output():
    settled = tone_record([1.01, 1, 1, 1])
    del settled["x2"]
    with pytest.raises(MeasureError):
        isolation_db(settled)


def test_rising_edges_ignore_falling():
    time = np.arange(0, 10, 1.0)
    signal = np.array([0, 0, 2, 2, 0, 0, 0, 1, 2, 2], float)
    assert rising_edges(time, signal, 1.0) == pytest.approx([1.5, 7.0])


def test_sample_outside_record_fails():
    with pytest.raises(MeasureError):
        sample([0, 1, 2], [0, 1, 2], [2.5])


def test_wake_known_answer_and_late_excursion():
    times = np.arange(100.0, 1000.0, 40.0)
    settled = np.array([0.1, -0.05])
    values = settled * (1 - np.exp(-(times[:, None] - 100.0) / 60.0))
    expected = times[np.flatnonzero(np.exp(-(times - 100.0) / 60.0) > 0.005)[-1] + 1] - 100.0
    assert wake_ns(times, values, settled, 100.0) == pytest.approx(expected)
    values[15, 1] = settled[1] * 1.02
    assert wake_ns(times, values, settled, 100.0) == pytest.approx(times[16] - 100.0)


def test_wake_fails_when_never_settled():
    times = np.arange(5.0)
    values = np.column_stack([np.linspace(0, 1, 5), np.ones(5)])
    values[-1, 0] = 2.0
    with pytest.raises(MeasureError):
        wake_ns(times, values, np.array([1.0, 1.0]), 0.0)

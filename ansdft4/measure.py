"""Figures of the stage taken from sampled outputs."""

import math

import numpy as np

OUTPUTS = ("x0", "x1r", "x1i", "x2", "w")
CODE_WEIGHTS = (0.0, math.cos(3 * math.pi / 8), math.cos(math.pi / 4), math.cos(math.pi / 8), 1.0, 1.0, 1.0, 1.0)


class MeasureError(ValueError):
    """The record cannot give the figure."""


def rising_edges(time, signal, threshold):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = signal > threshold
    edges = np.flatnonzero(~above[:-1] & above[1:])
    return time[edges] + (threshold - signal[edges]) * (time[edges + 1] - time[edges]) / (signal[edges + 1] - signal[edges])


def sample(time, signal, at):
    time = np.asarray(time, float)
    at = np.asarray(at, float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(at, time, np.asarray(signal, float))


def ideal_outputs(samples, code):
    """Half the four-point transform of one frame, and W for the code."""
    x0, x1, x2, x3 = samples
    real_x1 = (x0 - x2) / 2
    return np.array([(x0 + x1 + x2 + x3) / 2, real_x1, (x3 - x1) / 2, (x0 - x1 + x2 - x3) / 2, CODE_WEIGHTS[code] * real_x1])


def frame_error_pct(measured, ideal, full_range):
    """Largest error of any output against the ideal with one least-squares gain, in percent of full_range."""
    measured, ideal = np.asarray(measured, float), np.asarray(ideal, float)
    if measured.shape != ideal.shape or measured.size == 0:
        raise MeasureError("measured and ideal frames differ in shape or are empty")
    if not np.all(np.isfinite(measured)):
        raise MeasureError("a measured output is not a number")
    gain = np.sum(measured * ideal) / np.sum(ideal * ideal)
    if not gain > 0:
        raise MeasureError(f"the fitted gain is {gain:g}")
    return 100 * np.max(np.abs(measured / gain - ideal)) / full_range, gain


def responses(values):
    """A bin's response at each tone phase: half the difference to the phase 180 degrees on."""
    return {phase: (values[phase] - values[(phase + 180) % 360]) / 2 for phase in (0, 90)}


def isolation_db(settled):
    """settled[output][phase] for phases 0, 90, 180, 270. Worst of X(0) and X(2) against the smallest |X(1)|."""
    try:
        response = {name: responses(settled[name]) for name in ("x0", "x1r", "x1i", "x2")}
    except KeyError as missing:
        raise MeasureError(f"no settled value for {missing}") from None
    signal = min(math.hypot(response["x1r"][phase], response["x1i"][phase]) for phase in (0, 90))
    leakage = max(math.hypot(response[name][0], response[name][90]) for name in ("x0", "x2"))
    if signal <= 0:
        raise MeasureError("X(1) has no response to the tone")
    if leakage == 0:
        raise MeasureError("no leakage at all, which no transistor circuit gives")
    return 20 * math.log10(signal / leakage)


def wake_ns(times, values, settled, release, tolerance=0.005):
    """Release until every output stays within tolerance of its settled value (relative), at the sampling instants."""
    times, values, settled = np.asarray(times, float), np.asarray(values, float), np.asarray(settled, float)
    if values.shape != (times.size, settled.size):
        raise MeasureError("samples and settled values differ in shape")
    outside = np.any(np.abs(values - settled) > tolerance * np.abs(settled), axis=1)
    if outside[-1]:
        raise MeasureError("the outputs have not settled by the end of the record")
    last = np.flatnonzero(outside)
    first_inside = times[last[-1] + 1] if last.size else times[0]
    return first_inside - release

"""Bin isolation of the model on long records with tones on bins 0, 1 and 2 and on two half-scale tones."""

import math
from fractions import Fraction

import numpy as np

from ansdft4 import stimulus
from ansdft4.measure import OUTPUTS, MeasureError, ideal_outputs, isolation_db

from .stage import frames

TONE_FRAMES = 1000
TWO_TONE_REPEATS = 400
SAMPLE_RATE_MHZ = 1e3 / stimulus.SLOT_NS
CODE = 4
X0, X1R, X1I, X2 = (OUTPUTS.index(name) for name in ("x0", "x1r", "x1i", "x2"))


def tone_slots(bin_index, phase, count):
    k = np.arange(count * stimulus.FRAME_SLOTS)
    return np.cos(2 * np.pi * bin_index * k / stimulus.FRAME_SLOTS + math.radians(phase))


def two_tone_period():
    """Frames after which the two tones repeat together."""
    period_slots = 1
    for mhz in stimulus.TWO_TONE_MHZ:
        period_slots = math.lcm(period_slots, Fraction(mhz / SAMPLE_RATE_MHZ).limit_denominator(1000).denominator)
    return math.lcm(period_slots, stimulus.FRAME_SLOTS) // stimulus.FRAME_SLOTS


def two_tone_slots(count):
    k = np.arange(count * stimulus.FRAME_SLOTS)
    return sum(0.5 * np.cos(2 * np.pi * mhz / SAMPLE_RATE_MHZ * k) for mhz in stimulus.TWO_TONE_MHZ)


def settled_tone(parameters, bin_index, phases, count, noise, rng):
    settled = {name: {} for name in OUTPUTS}
    for phase in phases:
        values = frames(parameters, tone_slots(bin_index, phase, count), CODE, noise=noise, seed=rng.integers(2 ** 32))
        for index, name in enumerate(OUTPUTS):
            settled[name][phase] = values[:, index].mean()
    return settled


def real_bin_isolation_db(settled, own):
    """A tone at bin 0 or 2, at phases 0 and 180: its own bin against the worse of the other two."""
    response = {name: (settled[name][0] - settled[name][180]) / 2 for name in OUTPUTS}
    signal = abs(response[own])
    other = "x2" if own == "x0" else "x0"
    leakage = max(abs(response[other]), math.hypot(response["x1r"], response["x1i"]))
    if signal <= 0:
        raise MeasureError(f"{own} has no response to its own tone")
    if leakage == 0:
        return math.inf
    return 20 * math.log10(signal / leakage)


def tone_isolation_db(parameters, bin_index, count=TONE_FRAMES, noise=True, rng=None):
    """Isolation of a full-range tone on bin 0, 1 or 2, each output averaged over the frames of one tone phase.

    Bin 1 is judged as the stage judges its 25 MHz tone. Bins 0 and 2 carry a real tone only at phases 0 and 180.
    """
    rng = rng if rng is not None else np.random.default_rng(0)
    if bin_index == 1:
        settled = settled_tone(parameters, 1, stimulus.TONE_PHASES, count, noise, rng)
        if all(settled[name][phase] == settled[name][(phase + 180) % 360] for name in ("x0", "x2") for phase in (0, 90)):
            return math.inf
        return isolation_db(settled)
    if bin_index in (0, 2):
        settled = settled_tone(parameters, bin_index, (0, 180), count, noise, rng)
        return real_bin_isolation_db(settled, "x0" if bin_index == 0 else "x2")
    raise MeasureError(f"no real tone at bin {bin_index}; bin 3 is the conjugate of bin 1")


def two_tone_isolation_db(parameters, repeats=TWO_TONE_REPEATS, noise=True, rng=None):
    """Two half-scale tones: rms X(1) against the worse rms of what X(0) and X(2) carry beyond their ideal.

    The tones repeat every few frames, so each frame of the period is averaged over the repeats, and half the
    difference from the negated record leaves the odd part of every output, as the 180 degree phase does for a
    tone. Each of X(0) and X(2) has its own gain times its ideal taken out before its rms is formed.
    """
    rng = rng if rng is not None else np.random.default_rng(0)
    period = two_tone_period()
    slots = two_tone_slots(period * repeats)
    shape = (repeats, period, len(OUTPUTS))
    plus = frames(parameters, slots, CODE, noise=noise, seed=rng.integers(2 ** 32)).reshape(shape).mean(axis=0)
    minus = frames(parameters, -slots, CODE, noise=noise, seed=rng.integers(2 ** 32)).reshape(shape).mean(axis=0)
    odd = (plus - minus) / 2

    ideal = np.array([ideal_outputs(stimulus.FULL_RANGE * slots[stimulus.FRAME_SLOTS * frame:stimulus.FRAME_SLOTS * (frame + 1)], CODE)
                      for frame in range(period)])
    signal = np.sqrt(np.mean(odd[:, X1R] ** 2 + odd[:, X1I] ** 2))
    leakage = 0.0
    for index in (X0, X2):
        gain = np.sum(odd[:, index] * ideal[:, index]) / np.sum(ideal[:, index] ** 2)
        leakage = max(leakage, np.sqrt(np.mean((odd[:, index] - gain * ideal[:, index]) ** 2)))
    if not signal > 0:
        raise MeasureError("X(1) has no response to the two tones")
    return 20 * math.log10(signal / leakage) if leakage > 0 else math.inf


def isolation_figures(parameters, noise=True, seed=0):
    """Isolation of every record, and the worst of them."""
    rng = np.random.default_rng(seed)
    figures = {f"isolation_bin{bin_index}_db": tone_isolation_db(parameters, bin_index, noise=noise, rng=rng) for bin_index in (0, 1, 2)}
    figures["isolation_two_tone_db"] = two_tone_isolation_db(parameters, noise=noise, rng=rng)
    figures["isolation_db"] = min(figures.values())
    return figures

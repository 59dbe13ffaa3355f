"""The stage frame by frame: four held samples, the read lines, the four adders, W and the followers."""

import numpy as np

from ansdft4.stimulus import FRAME_SLOTS, FULL_RANGE

from .parameters import CODES

BOLTZMANN = 1.380649e-23


def polynomial(coefficients, value):
    """coefficients[..., order] lowest order first, applied to value element by element."""
    result = np.zeros_like(value)
    for order in range(coefficients.shape[-1] - 1, -1, -1):
        result = result * value + coefficients[..., order]
    return result


def hold_sigma(parameters):
    """kT/C of each cell's hold, differential, one independent draw on each side."""
    return np.sqrt(BOLTZMANN * parameters.temperature * (1 / parameters.hold_capacitance).sum(axis=-1))


def line_sigma(parameters):
    """kT/C left on each read line as eq opens, differential, after it shares charge with the hold."""
    ratio = parameters.line_ratio()
    line_capacitance = ratio * parameters.hold_capacitance.mean(axis=-1)
    return np.sqrt(2 * BOLTZMANN * parameters.temperature / line_capacitance) * ratio / (1 + ratio)


def input_noise(parameters):
    """Both kT/C terms referred to one input sample, the rms over the eight cells."""
    referred = np.hypot(hold_sigma(parameters), line_sigma(parameters) / (parameters.own_share() * parameters.hold_gain))
    return float(np.sqrt(np.mean(referred ** 2)))


def frames(parameters, slots, codes, noise=False, seed=0, first_bank=0):
    """The five differential outputs (x0, x1r, x1i, x2, w) in volts of every frame.

    slots are the samples in order as fractions of full range (ansdft4.stimulus), frame k taking slots 4k to 4k + 3;
    codes is one code for every frame, or a list with one for each; first_bank is 0 if bank A loads frame 0.
    """
    slots = np.asarray(slots, float)
    if slots.ndim != 1 or slots.size % FRAME_SLOTS or slots.size == 0:
        raise ValueError(f"{slots.size} slots are not a whole number of frames")
    count = slots.size // FRAME_SLOTS
    codes = np.broadcast_to(np.asarray(codes, int), (count,))
    if np.any((codes < 0) | (codes > 7)):
        raise ValueError("a code lies outside 0 to 7")
    p = parameters
    rng = np.random.default_rng(seed)

    # held samples, with droop until the read
    sample = FULL_RANGE * slots.reshape(count, FRAME_SLOTS)
    bank = (first_bank + np.arange(count)) % 2
    held = p.hold_gain[bank] * sample + p.hold_offset[bank]
    if noise:
        held += rng.standard_normal(held.shape) * hold_sigma(p)[bank]
    held += p.droop_gain[bank] * held + p.droop_offset[bank]

    # read lines, each zeroed by eq before it shares charge with its hold
    line = np.einsum("fji,fi->fj", p.share[bank], held) + p.share_offset[bank]
    if noise:
        line += rng.standard_normal(line.shape) * line_sigma(p)[bank]

    # adders, each lane compressing its own line and carrying a share of the frame before
    adders = p.lane_offset + line @ p.lane_gain.T + line ** 2 @ p.lane_square.T + line ** 3 @ p.lane_cube.T
    adders[1:] += p.memory * (adders[:-1] - p.lane_offset)

    # W from the Re X(1) adder at each frame's code, then the five followers
    weighted = polynomial(p.weight[np.minimum(codes, CODES - 1)], adders[:, 1])
    into_followers = np.column_stack([adders, weighted])
    return polynomial(p.follower[np.newaxis, :, :], into_followers)

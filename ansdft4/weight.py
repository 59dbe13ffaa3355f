"""Post script of the weight testbench: W gain against Re X(1) at every code and swing."""

import sys

import numpy as np

from .measure import CODE_WEIGHTS, MeasureError, sample
from .record import read_columns, run_folder, run_post

# state timing of benches/weight.sp: each code at small then full swing, each at + then -
START_NS = 100.0
STATE_NS = 40.0
SAMPLE_NS = 30.0
CODES = 8
SWINGS = ("small", "full")


def gains(time_ns, x1, w):
    """Gain W/Re X(1) for every code and swing, from the settled + and - states, so offset drops out."""
    instants = START_NS + STATE_NS * np.arange(CODES * len(SWINGS) * 2) + SAMPLE_NS
    shape = (CODES, len(SWINGS), 2)
    x1_settled = sample(time_ns, x1, instants).reshape(shape)
    w_settled = sample(time_ns, w, instants).reshape(shape)
    step = x1_settled[..., 0] - x1_settled[..., 1]
    if np.any(np.abs(step) < 1e-4):
        raise MeasureError("Re X(1) did not move in every state")
    return (w_settled[..., 0] - w_settled[..., 1]) / step


def worst_error(gain):
    """The code, swing and signed error of the largest |gain - ideal|."""
    error = np.asarray(gain) - np.array(CODE_WEIGHTS)[:, None]
    code, swing = np.unravel_index(np.argmax(np.abs(error)), error.shape)
    return int(code), SWINGS[swing], float(error[code, swing])


def main():
    record = read_columns(run_folder() / "weight.txt", ["time", "x1", "w"])
    gain = gains(record["time"] * 1e9, record["x1"], record["w"])
    for code in range(CODES):
        small, full = gain[code]
        print(f"code {code}: gain {small:.5f} small, {full:.5f} full, ideal {CODE_WEIGHTS[code]:.5f}")
    difference = gain[:, 1] - gain[:, 0]
    code, swing, error = worst_error(gain)
    print(f"worst: code {code} at {swing} swing")
    print(f"swing_difference_pct = {100 * difference[np.argmax(np.abs(difference))]:.4f}")
    print(f"error = {error:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(run_post(main, "weight"))

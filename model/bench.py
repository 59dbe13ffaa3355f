"""Model testbench: the block runs at this corner, the fitted parameters, and the model's bin isolation
on long records with noise.

Run as `python3 -m model.bench` from a signoff command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP.
"""

import sys

import numpy as np

from ansdft4.record import run_folder, run_post

from . import blocks
from .isolation import isolation_figures
from .stage import input_noise

NOISE_SEED = 20261221
LANES = ("x0", "x1r", "x1i", "x2")


def parameter_figures(parameters):
    """Lane gains from every read line, offsets and full-range compression of each adder, and the noise used."""
    figures = {}
    for lane, name in enumerate(LANES):
        for line in range(4):
            figures[f"gain_{name}_r{line}"] = parameters.lane_gain[lane, line]
    for lane, name in enumerate(LANES):
        figures[f"offset_{name}_mv"] = 1e3 * parameters.lane_offset[lane]

    # each lane's gain at full range against its gain at small signal
    driven = np.abs(parameters.lane_gain) > 0.1
    compression = 100 * parameters.lane_cube * blocks.LINE_FULL ** 2 / np.where(driven, parameters.lane_gain, np.inf)
    for lane, name in enumerate(LANES):
        figures[f"compression_{name}_pct"] = compression[lane][driven[lane]].min()
    for code in range(1, parameters.weight.shape[0]):
        figures[f"weight_code{code}"] = parameters.weight[code, 1]
    figures["follower_gain"] = parameters.follower[:, 1].mean()
    figures["hold_gain"] = parameters.hold_gain.mean()
    figures["line_ratio"] = parameters.line_ratio().mean()
    figures["share_residual_uv"] = 1e6 * parameters.share_residual
    figures["hold_pf"] = 1e12 * parameters.hold_capacitance.mean()
    figures["superposition_pct"] = 100 * parameters.superposition
    figures["noise_uv"] = 1e6 * input_noise(parameters)

    # one-frame memory of each lane, and the lane that carries the most
    for lane, name in enumerate(LANES):
        figures[f"memory_{name}_pct"] = 100 * parameters.memory[lane]
    figures["memory_pct"] = 100 * parameters.memory[np.argmax(np.abs(parameters.memory))]
    figures["memory_residual_uv"] = 1e6 * parameters.memory_residual
    figures["logic_ahead_ns"] = parameters.logic_ahead_ns
    figures["eq_late_ns"] = parameters.eq_late_ns
    for name, seconds in parameters.run_seconds.items():
        figures[f"cpu_{name}_s"] = seconds
    return figures


def main():
    parameters = blocks.fit(run_folder() / "blocks")
    figures = parameter_figures(parameters) | isolation_figures(parameters, noise=True, seed=NOISE_SEED)
    figures["isolation_noiseless_db"] = isolation_figures(parameters, noise=False)["isolation_db"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(run_post(main, "model"))

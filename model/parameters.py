"""Parameters of the stage model, in volts and farads, as the block runs give them."""

from dataclasses import dataclass, field

import numpy as np

from ansdft4.measure import CODE_WEIGHTS

# the adders' rows of coefficients: X0 = r0 + r1 + r2 + r3, X1r = r0 - r2, X1i = r3 - r1, X2 = r0 - r1 + r2 - r3
IDEAL_LANES = np.array([
    [1, 1, 1, 1],
    [1, 0, -1, 0],
    [0, -1, 0, 1],
    [1, -1, 1, -1],
], dtype=float)

# distinct segment states: codes 5 to 7 select every segment, as code 4 does
CODES = 5


@dataclass
class Parameters:
    """Cells are indexed [bank, slot] with bank 0 for A, the read-line shares [bank, line, hold], lanes [adder, line],
    and polynomials lowest order first. memory is each adder's share of its previous frame's output."""

    hold_gain: np.ndarray
    hold_offset: np.ndarray
    droop_gain: np.ndarray
    droop_offset: np.ndarray
    share: np.ndarray
    share_offset: np.ndarray
    hold_capacitance: np.ndarray
    lane_gain: np.ndarray
    lane_square: np.ndarray
    lane_cube: np.ndarray
    lane_offset: np.ndarray
    follower: np.ndarray
    weight: np.ndarray
    temperature: float
    superposition: float = field(default=0.0)
    share_residual: float = field(default=0.0)
    memory: np.ndarray = field(default_factory=lambda: np.zeros(4))
    memory_residual: float = field(default=0.0)
    draws: dict = field(default_factory=dict)
    run_seconds: dict = field(default_factory=dict)
    logic_ahead_ns: float = field(default=0.0)
    eq_late_ns: float = field(default=0.0)

    def own_share(self):
        """Each read line's share of its own hold, [bank, line]."""
        return np.diagonal(self.share, axis1=1, axis2=2)

    def line_ratio(self):
        """r = C_line / C_hold of each cell, from its share of charge with the read line."""
        return 1 / self.own_share() - 1


def ideal(hold_capacitance=1.5e-12, line_ratio=0.35, temperature=300.0):
    """A stage with no error: unity holds, every lane exactly its coefficient, linear followers, exact W.

    The read-line share is 1 / (1 + r), so the outputs carry half the transform times that share.
    """
    share = 1 / (1 + line_ratio)
    cells = np.ones((2, 4))
    weight = np.zeros((CODES, 4))
    weight[:, 1] = CODE_WEIGHTS[:CODES]
    follower = np.zeros((5, 4))
    follower[:, 1] = 1.0
    return Parameters(
        hold_gain=cells.copy(), hold_offset=0 * cells,
        droop_gain=0 * cells, droop_offset=0 * cells,
        share=share * np.stack([np.eye(4)] * 2), share_offset=0 * cells,
        hold_capacitance=np.full((2, 4, 2), hold_capacitance),
        lane_gain=IDEAL_LANES / 2, lane_square=np.zeros((4, 4)), lane_cube=np.zeros((4, 4)),
        lane_offset=np.zeros(4), follower=follower, weight=weight, temperature=temperature)

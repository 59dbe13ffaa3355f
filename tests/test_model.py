import math
import re

import numpy as np
import pytest

from ansdft4 import stimulus
from ansdft4.measure import MeasureError, ideal_outputs
from model import blocks, isolation
from model.blocks import fit_polynomial, lane_terms
from model.parameters import IDEAL_LANES, ideal
from model.stage import BOLTZMANN, frames, hold_sigma, input_noise, line_sigma

RATIO = 0.35
SHARE = 1 / (1 + RATIO)


def random_record(count, seed=3):
    rng = np.random.default_rng(seed)
    return rng.uniform(-1, 1, count * 4), rng.integers(0, 8, count)


def test_ideal_parameters_give_the_ideal_transform():
    slots, codes = random_record(50)
    outputs = frames(ideal(line_ratio=RATIO), slots, codes)
    expected = np.array([ideal_outputs(stimulus.FULL_RANGE * slots[4 * k:4 * k + 4], code) for k, code in enumerate(codes)])
    assert outputs == pytest.approx(SHARE * expected, abs=1e-15)


def test_codes_above_four_weigh_as_four():
    slots, _ = random_record(8)
    high = frames(ideal(), slots, 7)[:, 4]
    assert high == pytest.approx(frames(ideal(), slots, 4)[:, 4], abs=1e-15)
    assert high == pytest.approx(frames(ideal(), slots, 4)[:, 1], abs=1e-15)


def test_ideal_isolation_with_noise_above_100_db():
    figures = {bin_index: isolation.tone_isolation_db(ideal(), bin_index, count=20000, noise=True,
                                                      rng=np.random.default_rng(5)) for bin_index in (0, 1, 2)}
    assert min(figures.values()) > 100
    assert isolation.two_tone_isolation_db(ideal(), repeats=40000, noise=True, rng=np.random.default_rng(6)) > 100


def test_ideal_isolation_without_noise_lies_at_the_rounding_floor():
    assert isolation.isolation_figures(ideal(), noise=False)["isolation_db"] > 200


@pytest.mark.parametrize("line, error", [(3, 0.01), (1, -0.02), (0, 0.005)])
def test_coefficient_error_gives_the_expected_leakage(line, error):
    # X(0)/2 takes half of one lane's error e, against the whole of |X(1)/2|
    parameters = ideal()
    parameters.lane_gain[0, line] *= 1 + error
    expected = 20 * math.log10(2 / abs(error))
    assert isolation.tone_isolation_db(parameters, 1, count=4, noise=False) == pytest.approx(expected, abs=1e-6)


def test_the_worse_of_x0_and_x2_sets_isolation():
    for worse, better in ((0, 3), (3, 0)):
        parameters = ideal()
        parameters.lane_gain[worse, 1] *= 1.02
        parameters.lane_gain[better, 1] *= 1 - 0.004
        assert isolation.tone_isolation_db(parameters, 1, count=4, noise=False) == pytest.approx(20 * math.log10(2 / 0.02), abs=1e-6)


def test_bin_zero_leaks_a_lane_error_into_x1():
    parameters = ideal()
    parameters.lane_gain[1, 0] *= 1.01
    expected = 20 * math.log10(4 / 0.01)
    assert isolation.tone_isolation_db(parameters, 0, count=4, noise=False) == pytest.approx(expected, abs=1e-6)


def test_compression_shows_on_two_tones_and_not_on_the_bin_tone():
    parameters = ideal()
    line_full = SHARE * stimulus.FULL_RANGE
    parameters.lane_cube = -0.01 * parameters.lane_gain / line_full ** 2
    assert isolation.tone_isolation_db(parameters, 1, count=4, noise=False) > 200
    two_tone = isolation.two_tone_isolation_db(parameters, repeats=2, noise=False)
    assert 40 < two_tone < 70
    parameters.lane_cube *= 4
    assert isolation.two_tone_isolation_db(parameters, repeats=2, noise=False) == pytest.approx(two_tone - 20 * math.log10(4), abs=0.5)


def test_noise_on_a_fixed_seed_gives_the_kt_over_c_sigma():
    parameters = ideal(hold_capacitance=1.5e-12, line_ratio=RATIO, temperature=300.0)
    count = 20000
    zero = np.zeros(4 * count)
    noisy = frames(parameters, zero, 4, noise=True, seed=11)
    assert np.array_equal(noisy, frames(parameters, zero, 4, noise=True, seed=11))

    # each held sample has kT/C on both sides, and each line its own kT/C shared with the hold
    hold = math.sqrt(2 * BOLTZMANN * 300.0 / 1.5e-12)
    line = math.sqrt(2 * BOLTZMANN * 300.0 / (RATIO * 1.5e-12)) * RATIO / (1 + RATIO)
    per_line = math.hypot(SHARE * hold, line)
    assert hold_sigma(parameters) == pytest.approx(np.full((2, 4), hold))
    assert line_sigma(parameters) == pytest.approx(np.full((2, 4), line))
    assert input_noise(parameters) == pytest.approx(per_line / SHARE)

    # X(0) carries half the sum of four independent lines, X(1) half the difference of two
    assert np.std(noisy[:, 0]) == pytest.approx(per_line, rel=0.02)
    assert np.std(noisy[:, 1]) == pytest.approx(per_line / math.sqrt(2), rel=0.02)
    assert np.std(frames(parameters, zero, 4, noise=True, seed=12)[:, 0] - noisy[:, 0]) > 0


def test_noise_grows_with_temperature_and_falls_with_capacitance():
    cold = input_noise(ideal(hold_capacitance=1e-12, temperature=233.15))
    hot = input_noise(ideal(hold_capacitance=1e-12, temperature=358.15))
    large = input_noise(ideal(hold_capacitance=4e-12, temperature=358.15))
    assert hot / cold == pytest.approx(math.sqrt(358.15 / 233.15))
    assert hot / large == pytest.approx(2.0)


def test_banks_alternate_from_the_first():
    parameters = ideal()
    parameters.hold_gain[1] *= 1.1
    slots = np.ones(8)
    first_a = frames(parameters, slots, 4, first_bank=0)[:, 0]
    first_b = frames(parameters, slots, 4, first_bank=1)[:, 0]
    assert first_a[1] / first_a[0] == pytest.approx(1.1)
    assert first_b[0] / first_b[1] == pytest.approx(1.1)


@pytest.mark.parametrize("slots", [np.ones(6), np.ones((2, 4)), np.array([])])
def test_record_not_whole_frames_fails(slots):
    with pytest.raises(ValueError):
        frames(ideal(), slots, 4)


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        frames(ideal(), np.ones(4), 8)


def test_lane_fit_recovers_gain_and_cube():
    rng = np.random.default_rng(2)
    lines = np.vstack([0.01 * np.eye(4), 0.074 * np.eye(4), -0.074 * np.eye(4), 0.03 * rng.uniform(-1, 1, (4, 4))])
    gain, cube, square = np.array([0.66, 0.65, -0.67, 0.001]), np.array([-0.8, -0.7, 0.9, 0.0]), 0.04
    outputs = lines @ gain + lines ** 3 @ cube + square * (lines ** 2).mean(axis=1)
    solution, *_ = np.linalg.lstsq(lane_terms(lines), outputs, rcond=None)
    assert solution[:4] == pytest.approx(gain, abs=1e-9)
    assert solution[4:8] == pytest.approx(cube, abs=1e-6)


def test_follower_fit_needs_a_moving_input():
    with pytest.raises(MeasureError):
        fit_polynomial(np.full(5, 0.2), np.linspace(0, 1, 5))


def test_two_tone_period():
    assert isolation.two_tone_period() == 5
    slots = isolation.two_tone_slots(10)
    assert slots[:20] == pytest.approx(slots[20:40])
    assert np.max(np.abs(slots)) == pytest.approx(1.0)


def matrix_record(gain, cube, stuck_line=None, drift=0.0):
    """A matrix run's record with every state held flat, from known lanes."""
    states = blocks.matrix_states()
    time_ns = np.arange(0.0, blocks.state_start(len(states)), 0.5)
    index = np.clip(((time_ns - blocks.START_NS) // blocks.STATE_NS).astype(int), 0, len(states) - 1)
    lines = np.array([value for _, value in states])[index]
    if stuck_line is not None:
        lines[:, stuck_line] = 0.0
    adders = 1e-3 + lines @ gain.T + lines ** 3 @ cube.T
    adders[:, 0] += drift * time_ns / time_ns[-1]
    record = {"time": 1e-9 * time_ns, "a1c": np.full_like(time_ns, 1.4)}
    for line in range(4):
        record[f"l{line}"] = lines[:, line]
    for lane, (adder, follower) in enumerate(zip(blocks.ADDERS, blocks.FOLLOWERS)):
        record[adder] = adders[:, lane]
        record[follower] = 0.85 * adders[:, lane] - 0.002 * adders[:, lane] ** 3
    return record


def test_matrix_fit_recovers_every_lane():
    gain = 0.66 * IDEAL_LANES * (1 + 0.01 * np.arange(16).reshape(4, 4) / 16)
    cube = -0.8 * IDEAL_LANES
    fitted = blocks.fit_matrix(matrix_record(gain, cube))
    assert fitted["lane_gain"] == pytest.approx(gain, abs=1e-9)
    assert fitted["lane_cube"] == pytest.approx(cube, abs=1e-5)
    assert fitted["lane_offset"] == pytest.approx(np.full(4, 1e-3))
    assert fitted["follower"][:, 1] == pytest.approx(np.full(4, 0.85))
    assert fitted["superposition"] < 1e-9


def test_matrix_fit_rejects_a_stuck_line_and_a_drifting_bias():
    with pytest.raises(MeasureError):
        blocks.fit_matrix(matrix_record(0.66 * IDEAL_LANES, 0 * IDEAL_LANES, stuck_line=2))
    with pytest.raises(MeasureError):
        blocks.fit_matrix(matrix_record(0.66 * IDEAL_LANES, 0 * IDEAL_LANES, drift=1e-3))


def test_read_line_coupling_leaks_into_x0_and_x2_alike():
    # r0 and r2 each take c of r3 - r1, so X(0) and X(2) move together at 90 degrees
    parameters = ideal(line_ratio=RATIO)
    coupling = 1e-3
    for bank in range(2):
        parameters.share[bank, 0, 3] = parameters.share[bank, 2, 3] = coupling * SHARE
        parameters.share[bank, 0, 1] = parameters.share[bank, 2, 1] = -coupling * SHARE
    values = frames(parameters, isolation.tone_slots(1, 90, 1), 4)[0]
    assert values[0] == pytest.approx(values[3], rel=1e-12)
    assert values[0] == pytest.approx(2 * coupling * SHARE * stimulus.FULL_RANGE, rel=1e-9)
    assert isolation.tone_isolation_db(parameters, 1, count=4, noise=False) == pytest.approx(20 * math.log10(1 / (2 * coupling)), abs=1e-6)



def test_memory_carries_a_share_of_the_frame_before():
    parameters = ideal(line_ratio=RATIO)
    parameters.memory = np.array([0.01, -0.002, 0.0, 0.0])
    slots = np.concatenate([np.ones(4), np.zeros(4), -np.ones(4)])
    outputs = frames(parameters, slots, 4)
    plain = frames(ideal(line_ratio=RATIO), slots, 4)
    assert outputs[0] == pytest.approx(plain[0], abs=1e-15)
    assert outputs[1, 0] == pytest.approx(0.01 * plain[0, 0], rel=1e-12)
    assert outputs[2, 0] == pytest.approx(plain[2, 0], rel=1e-12)
    assert outputs[2, 3] == pytest.approx(plain[2, 3], abs=1e-15)

    # re x(1) carries its own share, and W follows it
    slots = np.array([1, 0, -1, 0, 0, 0, 0, 0], dtype=float)
    outputs, plain = frames(parameters, slots, 4), frames(ideal(line_ratio=RATIO), slots, 4)
    assert outputs[1, 1] == pytest.approx(-0.002 * plain[0, 1], rel=1e-12)
    assert outputs[1, 4] == pytest.approx(outputs[1, 1], rel=1e-12)


def test_memory_is_a_gain_on_a_steady_tone():
    parameters = ideal(line_ratio=RATIO)
    parameters.lane_gain[0, 1] *= 1.01
    plain = isolation.tone_isolation_db(parameters, 1, count=4, noise=False)
    parameters.memory = np.full(4, 0.003)
    assert isolation.tone_isolation_db(parameters, 1, count=4, noise=False) == pytest.approx(plain, abs=1e-6)


def memory_record(memory, offset=(2e-3, -1e-3, 0.5e-3, 1e-3), gain=0.6):
    """Adder outputs of the delay-line run at each read: a gain on the lane's ideal sum of what the frame
    loaded, the lane's offset, and a share of what the frame before read."""
    pattern = blocks.HOLD_PATTERN
    lanes = stimulus.FULL_RANGE * pattern @ IDEAL_LANES.T
    outputs = np.zeros_like(lanes)
    previous = np.zeros(4)
    for frame in range(pattern.shape[0]):
        outputs[frame] = gain * lanes[frame] + np.asarray(memory) * previous
        previous = outputs[frame]
    outputs += np.asarray(offset)
    time_ns = np.array([0.0] + [blocks.read_instant(frame) for frame in range(pattern.shape[0])] + [blocks.read_instant(pattern.shape[0])])
    record = {"time": 1e-9 * time_ns}
    for lane, name in enumerate(blocks.ADDERS):
        record[name] = np.concatenate([[offset[lane]], outputs[:, lane], [outputs[-1, lane]]])
    return record


def test_memory_fit_recovers_each_lane():
    memory = np.array([1e-3, -4e-4, 2e-4, 0.0])
    fitted, residual = blocks.fit_memory(memory_record(memory))
    assert fitted == pytest.approx(memory, abs=1e-9)
    assert residual < 1e-9


def test_memory_fit_needs_frames_before_that_differ():
    record = memory_record(np.full(4, 1e-3), gain=0.0)
    with pytest.raises(MeasureError, match="moved"):
        blocks.fit_memory(record)


def draw_log(values):
    return "Circuit: block run\n" + "".join(f"draw_{label} = {value}\n" for label, value in values.items())


DRAWS = {"switch": "1.2345678901e-03", "pair": "-2.100000000e-04", "weight": "4.4e-04", "follower": "-9.87654321e-05"}


def test_equal_draws_pass():
    found = blocks.same_draws({"delay_line": draw_log(DRAWS), "matrix": draw_log(DRAWS), "stage": draw_log(DRAWS)})
    assert found == {label: float(value) for label, value in DRAWS.items()}


@pytest.mark.parametrize("order", [0, 1])
def test_unequal_draws_fail_in_either_order(order):
    other = DRAWS | {"pair": "-2.100000001e-04"}
    logs = [draw_log(DRAWS), draw_log(other)][::1 - 2 * order]
    with pytest.raises(MeasureError, match="pair"):
        blocks.same_draws({"delay_line": logs[0], "weight": logs[1]})


@pytest.mark.parametrize("text", ["", draw_log({label: DRAWS[label] for label in ("switch", "pair", "weight")}),
                                  draw_log(DRAWS | {"weight": "nan"}), draw_log(DRAWS | {"weight": "4.4e-0x4"})])
def test_missing_or_garbled_draw_fails(text):
    with pytest.raises(MeasureError):
        blocks.same_draws({"delay_line": draw_log(DRAWS), "matrix": text})


def test_no_deck_fails():
    with pytest.raises(MeasureError):
        blocks.same_draws({})


CELLS = """
.subckt sample_cell inp inn outp outn ld ldb rd rdb vdd vss
XMNp1 holdp ld inp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
XMNp2 outp rd holdp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40
.ends
.subckt weight_unit ib inp inn sel0 sel1 sel2 sel3 outp outn vdd vss
XM1001 outn g0p u0p vss sky130_fd_pr__nfet_01v8_lvt L=1 W=5
.ends
.subckt follower ib inp inn outp outn vdd vss
XM1 vdd inp outp vss sky130_fd_pr__nfet_01v8 L=0.5 W=20
.ends
"""

FLAT_MATRIX = """
.subckt matrix ib0 ib1 ib2 ib3 vcm r0p r0n r1p r1n r2p r2n r3p r3n x0p x0n x1rp x1rn x1ip x1in x2p x2n vdd vss
X0 xadd1_s0p r0p xadd1_d0p vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.75
X3 xadd0_s2p r2p xadd0_d2p vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.75
X45 xadd0_s0p r0p xadd0_d0p vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.75
X108 xadd0_s0p r0p xadd0_d0p vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.75
.ends
"""

ADDER = """
.subckt matrix ib0 ib1 ib2 ib3 vcm r0p r0n r1p r1n r2p r2n r3p r3n x0p x0n x1rp x1rn x1ip x1in x2p x2n vdd vss
xadd0 ib0 r0p r0n r1p r1n r2p r2n r3p r3n x0p x0n vdd vss adder
.ends
.subckt adder ib in0p in0n in1p in1n in2p in2n in3p in3n outp outn vdd vss
XM0 ib ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=4.67
XM1 d0p in0p s0p vss sky130_fd_pr__nfet_01v8_lvt L=0.75 W=80 nf=8
.ends
"""


@pytest.mark.parametrize("matrix, pair", [(FLAT_MATRIX, "xmatrix.x45.msky130_fd_pr__nfet_01v8_lvt"),
                                          (ADDER, "xmatrix.xadd0.xm1.msky130_fd_pr__nfet_01v8_lvt")])
def test_draw_devices_follow_the_netlist(tmp_path, matrix, pair):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS + matrix)
    assert blocks.draw_devices(netlist) == {
        "switch": "xdelay.xa0.xmnp2.msky130_fd_pr__nfet_01v8_lvt", "pair": pair,
        "weight": "xweight.xm1001.msky130_fd_pr__nfet_01v8_lvt", "follower": "xfw.xm1.msky130_fd_pr__nfet_01v8"}
    lines = blocks.draw_lines(netlist, prefix="xdut.")
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert f"let draw_pair = @m.xdut.{pair}[delvto]" in lines
    assert "print draw_follower" in lines


def test_draw_devices_missing_from_the_netlist_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.replace("XM1001", "XM1009") + FLAT_MATRIX)
    with pytest.raises(MeasureError, match="xm1001"):
        blocks.draw_devices(netlist)
    netlist.write_text(CELLS + FLAT_MATRIX.replace("xadd0_", "xadd2_"))
    with pytest.raises(MeasureError, match="X\\(0\\)"):
        blocks.draw_devices(netlist)


def test_sequencer_starts_frame_zero_at_the_third_edge_after_ready():
    assert blocks.first_frame_ns() == pytest.approx(30.0)
    assert blocks.frame_start(2) == pytest.approx(110.0)
    edges = blocks.sequencer_edges_ns(60.0)
    assert list(edges[:4]) == pytest.approx([blocks.SEQUENCER_PD_NS, blocks.SEQUENCER_READY_NS, 10.0, 15.0])
    assert edges[-1] == pytest.approx(60.0)


def test_delay_line_stimulus_runs_the_pattern_on_the_frame_grid():
    lines, stop = blocks.delay_line_stimulus(1.8, "tt")
    assert stop == pytest.approx(blocks.frame_start(blocks.HOLD_PATTERN.shape[0]) + 36.0)
    assert "vclka clksrc clkmid pulse(0 0.9 9.9n 0.1n 0.1n 4.9n 10n)" in lines
    assert "vclkb clkmid 0 pulse(0 0.9 10n 0.1n 0.1n 4.9n 10n)" in lines
    assert "vcoef2 s_coef2 0 1.8" in lines and "vcoef0 s_coef0 0 0" in lines
    assert any(line.startswith("xsequencer") or "sequencer_logic" in line for line in lines)

    # the first input step is slot 0 of frame 1, on bank B, at the falling edge of that slot
    points = re.findall(r"([-0-9.e+]+)n ([-0-9.e+]+)", next(line for line in lines if line.startswith("vinp ")))
    first = next((float(time), float(value)) for time, value in points if float(value) != stimulus.COMMON_MODE)
    assert first[0] == pytest.approx(blocks.frame_start(1) + 5 + stimulus.EDGE_NS / 2)
    assert first[1] - stimulus.COMMON_MODE == pytest.approx(stimulus.FULL_RANGE / 2 * blocks.HOLD_PATTERN[1, 0])


def test_hold_pattern_primes_bank_a_and_gives_each_bank_every_hadamard_row():
    pattern = blocks.HOLD_PATTERN
    assert not np.any(pattern[:blocks.PRIMING_FRAMES])
    hadamard = np.arange(blocks.PRIMING_FRAMES, blocks.PRIMING_FRAMES + 8)
    for bank in range(2):
        rows = pattern[hadamard[hadamard % 2 == bank]]
        assert rows @ rows.T == pytest.approx(4 * np.eye(4))
    zero = [frame for frame in range(blocks.PRIMING_FRAMES + 1, pattern.shape[0]) if not np.any(pattern[frame])]
    assert len(zero) == 3 and len({frame % 2 for frame in zero}) == 1


def eq_record(late=0.8, skip=None, extra=None, end_frame=None):
    frames = blocks.HOLD_PATTERN.shape[0] + 1 if end_frame is None else end_frame
    time_ns = np.arange(0.0, blocks.frame_start(frames) + 36.0, 0.05)
    frame = np.zeros_like(time_ns)
    for number in range(frames + 1):
        if number != skip:
            begin = blocks.frame_start(number) + late
            frame[(time_ns >= begin) & (time_ns < begin + 5)] = 1.8
    if extra is not None:
        frame[(time_ns >= extra) & (time_ns < extra + 0.5)] = 1.8
    return time_ns, frame


def test_frame_check_gives_the_eq_delay():
    assert blocks.check_frames(*eq_record(0.8), 1.8) == pytest.approx(0.8, abs=0.06)
    assert blocks.check_frames(*eq_record(2.1), 1.8) == pytest.approx(2.1, abs=0.06)


@pytest.mark.parametrize("record", [eq_record(skip=3), eq_record(extra=blocks.frame_start(5) + 20), eq_record(late=-1.0),
                                    eq_record(late=blocks.EQ_LATE_NS + 1), eq_record(end_frame=6),
                                    (np.arange(0.0, 700.0, 0.05), np.zeros(14000))])
def test_frame_check_fails_on_a_missing_extra_early_or_late_frame(record):
    with pytest.raises(MeasureError):
        blocks.check_frames(*record, 1.8)


def hold_record(gain, offset, share, share_offset, droop=-2e-4):
    """A delay-line record whose holds and lines are flat between events, from known cells."""
    pattern = blocks.HOLD_PATTERN
    frames = pattern.shape[0]
    time_ns = np.arange(0.0, blocks.frame_start(frames + 1) + 1.0, 0.1)
    record = {"time": 1e-9 * time_ns}
    for bank, name in enumerate("ab"):
        for slot in range(4):
            hold, line = np.zeros_like(time_ns), np.zeros_like(time_ns)
            for frame in range(bank, frames, 2):
                held = gain[bank, slot] * stimulus.FULL_RANGE * pattern[frame, slot] + offset[bank, slot]
                closed = blocks.frame_start(frame) + 10 * (slot + 1)
                read = blocks.frame_start(frame + 1)
                hold[time_ns >= closed] = held
                hold[time_ns >= read + blocks.EQ_NS - blocks.READ_LEAD_NS - 0.25] = held * (1 + droop)
                if frame >= blocks.PRIMING_FRAMES:
                    window = (time_ns >= read + 10) & (time_ns < read + 40)
                    line[window] = share[bank, slot] * held * (1 + droop) + share_offset[bank, slot]
            record[f"h{name}{slot}"] = hold
            record[f"l{slot}"] = record.get(f"l{slot}", 0) + line
    return record


CAPACITANCE_LOG = "".join(f"cap_{bank}{slot}{side} = 1.48e-12\n" for bank in "ab" for slot in range(4) for side in "pn")


def test_delay_line_fit_recovers_every_cell():
    rng = np.random.default_rng(4)
    gain = 0.99 + 0.004 * rng.standard_normal((2, 4))
    offset = 1e-4 * rng.standard_normal((2, 4))
    share = 0.7 + 0.01 * rng.standard_normal((2, 4))
    share_offset = -2e-4 * np.ones((2, 4))
    fits = blocks.fit_delay_line(hold_record(gain, offset, share, share_offset), CAPACITANCE_LOG)
    assert fits["gain"] == pytest.approx(gain, abs=1e-9)
    assert fits["offset"] == pytest.approx(offset, abs=1e-12)
    assert fits["droop_gain"] == pytest.approx(np.full((2, 4), -2e-4), abs=1e-9)
    assert np.diagonal(fits["share"], axis1=1, axis2=2) == pytest.approx(share, abs=1e-9)
    assert fits["share_offset"] == pytest.approx(share_offset, abs=1e-12)
    assert fits["capacitance"] == pytest.approx(np.full((2, 4, 2), 1.48e-12))


def test_delay_line_fit_fails_without_a_capacitance():
    record = hold_record(np.ones((2, 4)), np.zeros((2, 4)), np.full((2, 4), 0.7), np.zeros((2, 4)))
    with pytest.raises(MeasureError, match="cap_b3n"):
        blocks.fit_delay_line(record, CAPACITANCE_LOG.replace("cap_b3n", "cap_b3x"))

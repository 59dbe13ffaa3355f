import math

import numpy as np
import pytest

from ansdft4 import offset, stimulus
from ansdft4.measure import OUTPUTS, MeasureError, ideal_outputs

VDD = 1.8
GAINS = np.array([0.78, 0.80, 0.76, 0.82, 0.74])
OFFSETS = np.array([1.2e-3, -0.9e-3, 0.5e-3, -1.6e-3, 2.1e-3])
SHARES = (0.40, 0.41, 0.42, 0.43)


def synthetic_records(folder, offsets=OFFSETS, first_edge_ns=40.0, drift=0.0, w_offsets=None, loaded_bank="ab"):
    """Outputs that follow gain times the ideal transform of what was loaded, plus an offset, read from the
    frame edge on; a drift that halves every frame; and holds and read lines whose ratio is 1 + r."""
    slots, sections = stimulus.build(offset.PART)
    stop = stimulus.slot_start_ns(len(slots))
    time = np.arange(0.0, stop + 0.5, 0.5)
    outputs = np.zeros((time.size, 5))
    frame = np.zeros(time.size)
    edge = first_edge_ns
    while edge + 40 <= stop + 40:
        first = int(edge // 10) - 4
        code = stimulus.code_at(edge, sections)
        ideal = ideal_outputs(stimulus.FULL_RANGE * slots[first:first + 4], code) if first >= 0 else np.zeros(5)
        shifted = np.array(offsets, float)
        if w_offsets is not None and code in w_offsets:
            shifted[4] = w_offsets[code]
        read = (time >= edge + 10) & (time < edge + 50)
        outputs[read] = GAINS * ideal + shifted + drift * 0.5 ** (edge / 40)
        frame[(time >= edge) & (time < edge + 5)] = VDD
        edge += 40
    columns = np.column_stack([time * 1e-9, outputs, np.full(time.size, VDD), frame, np.full(time.size, -2e-3)])
    place = folder / offset.PART
    place.mkdir(parents=True, exist_ok=True)
    with (place / "stage.txt").open("w") as handle:
        handle.write("time x0 x1r x1i x2 w valid frame supply\n")
        np.savetxt(handle, columns)

    pattern = stimulus.FULL_RANGE * np.array(stimulus.OFFSET_PATTERN)
    holds = np.concatenate([pattern if bank in loaded_bank else 0.01 * pattern for bank in "ab"])
    lines = pattern / (1 + np.array(SHARES))
    rows = np.column_stack([time * 1e-9, np.tile(lines, (time.size, 1)), np.tile(holds, (time.size, 1))])
    with (place / "lines.txt").open("w") as handle:
        handle.write("time " + " ".join(offset.LINES + offset.HOLDS) + "\n")
        np.savetxt(handle, rows)
    return folder


def test_offsets_referred_by_their_own_gains(tmp_path):
    found = offset.measure(synthetic_records(tmp_path), VDD)
    for index, name in enumerate(OUTPUTS):
        assert found[f"{name}_gain"] == pytest.approx(GAINS[index] / 2, rel=1e-6)
        assert found[f"{name}_mv"] == pytest.approx(1e3 * OFFSETS[index] / (GAINS[index] / 2), rel=1e-6)


def test_w_codes_take_their_own_gain_and_offset(tmp_path):
    w_offsets = {1: 0.3e-3, 2: -0.6e-3, 3: 0.9e-3}
    found = offset.measure(synthetic_records(tmp_path, w_offsets=w_offsets), VDD)
    for code, level in w_offsets.items():
        weight = math.cos((4 - code) * math.pi / 8)
        assert found[f"w{code}_gain"] == pytest.approx(GAINS[4] * weight / 2, rel=1e-5)
        assert found[f"w{code}_mv"] == pytest.approx(1e3 * level / (GAINS[4] * weight / 2), rel=1e-5)


@pytest.mark.parametrize("bank", ["a", "b"])
def test_read_line_shares_from_the_bank_that_holds_the_pattern(tmp_path, bank):
    found = offset.measure(synthetic_records(tmp_path, loaded_bank=bank), VDD)
    assert [found[f"r{k}"] for k in range(4)] == pytest.approx(SHARES, rel=1e-9)


def test_unsettled_lead_fails(tmp_path):
    synthetic_records(tmp_path, drift=1.0)
    with pytest.raises(MeasureError, match="still move"):
        offset.measure(tmp_path, VDD)


def test_frames_off_the_stimulus_fail(tmp_path):
    synthetic_records(tmp_path, first_edge_ns=50.0)
    with pytest.raises(MeasureError, match="do not start"):
        offset.measure(tmp_path, VDD)


def test_missing_line_record_fails(tmp_path):
    synthetic_records(tmp_path)
    (tmp_path / offset.PART / "lines.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        offset.measure(tmp_path, VDD)


def test_garbled_record_fails(tmp_path):
    synthetic_records(tmp_path)
    (tmp_path / offset.PART / "stage.txt").write_text("time x0\n0 1\nx y\n")
    with pytest.raises(MeasureError):
        offset.measure(tmp_path, VDD)


@pytest.mark.parametrize("values, ideal", [([1.0], [1.0]), ([1.0, 1.0], [0.5, 0.5]), ([1.0, 0.5], [0.5, 1.0])])
def test_fit_needs_two_different_frames_and_a_positive_gain(values, ideal):
    with pytest.raises(MeasureError):
        offset.fit(values, ideal)


def test_fit_recovers_gain_and_offset():
    ideal = np.array([0.0, 0.02, 0.05, -0.03])
    assert offset.fit(0.7 * ideal - 0.001, ideal) == pytest.approx((0.7, -0.001), rel=1e-9)

import math

import numpy as np
import pytest

from ansdft4 import stimulus


@pytest.mark.parametrize("part", [*stimulus.PARTS, stimulus.RAMP_PART])
def test_committed_stimulus_is_current(part):
    assert stimulus.stimulus_path(part).read_text() == stimulus.spice_text(part)


def test_sections_and_codes():
    names = {part: [section.name for section in stimulus.build(part)[1]] for part in stimulus.PARTS}
    assert names == {"function": ["lead", "alternating", "random", "two_tone"],
                     "tone": ["tone0", "tone180", "tone90", "tone270"]}
    slots, sections = stimulus.build("function")
    assert np.max(np.abs(slots)) <= 1.0
    random = sections[2]
    begin = stimulus.slot_start_ns(random.first) + 20
    codes = [stimulus.code_at(begin + 40 * frame + 5, sections) for frame in range(-1, 9)]
    assert codes == [4, 0, 1, 2, 3, 4, 5, 6, 7, 4]
    assert stimulus.code_at(500.0, sections) == stimulus.WAKE_CODE
    assert stimulus.code_at(stimulus.slot_start_ns(sections[3].first), sections) == stimulus.WAKE_CODE


def test_tone_phases_hold_their_frames():
    slots, sections = stimulus.build(stimulus.TONE_PART)
    for section in sections[1:]:
        assert section.last - section.first == stimulus.TONE_FRAMES * stimulus.FRAME_SLOTS
        phase = int(section.name[4:])
        expected = [math.cos(math.pi * k / 2 + math.radians(phase)) for k in range(4)]
        assert slots[section.first:section.first + 4] == pytest.approx(expected, abs=1e-12)
    assert sections[0].first == 0 and stimulus.slot_start_ns(sections[0].last) > stimulus.RELEASE_NS + 800


def test_parts_start_from_release():
    for part in stimulus.PARTS:
        assert "pwl(0 {vdd} 99.9n {vdd} 100.1n 0)" in stimulus.spice_text(part)
    ramp = stimulus.spice_text(stimulus.RAMP_PART)
    assert "vpd pdsrc 0 0" in ramp and "vsupply vdd 0 pwl(0 0 1000n {vdd})" in ramp


def test_two_tones_reach_full_range():
    slots, sections = stimulus.build("function")
    two_tone = slots[sections[-1].first:sections[-1].last]
    assert np.max(np.abs(two_tone)) == pytest.approx(1.0)
    assert np.max(np.abs(slots)) <= 1.0

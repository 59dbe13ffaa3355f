from pathlib import Path

import numpy as np

from ansdft4 import stimulus


def test_committed_stimulus_is_current():
    assert Path("benches/stage_stimulus.spice").read_text() == stimulus.spice_text()


def test_sections_and_codes():
    slots, sections = stimulus.build()
    assert np.max(np.abs(slots)) <= 1.0
    names = [section.name for section in sections]
    assert names == ["wake", "alternating", "random", "tone0", "tone180", "tone90", "tone270"]
    random = sections[2]
    begin = stimulus.slot_start_ns(random.first) + 20
    codes = [stimulus.code_at(begin + 40 * frame + 5, sections) for frame in range(-1, 9)]
    assert codes == [4, 0, 1, 2, 3, 4, 5, 6, 7, 4]

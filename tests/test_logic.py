import re

import numpy as np
import pytest

from ansdft4 import logic
from ansdft4.measure import MeasureError
from tools.sequencer_check import crossings, largest_difference, time_reversals, unknown_spans


def built_folder(folder, processes=("tt", "ss", "ff"), edges=None):
    folder.mkdir(exist_ok=True)
    (folder / "sequencer.vvp").write_text("#! vvp\n")
    for process in processes:
        (folder / f"sequencer_{process}.sdf").write_text("(DELAYFILE)\n")
        rows = edges or [f"{port} 0.12 0.06" for port in ("ld_a[0]", "ld_a[1]", "ld_a[2]", "ld_a[3]", "ld_b[0]",
                                                         "ld_b[1]", "ld_b[2]", "ld_b[3]", "rd_a", "rd_b", "eq",
                                                         "sel[0]", "sel[1]", "sel[2]", "sel[3]", "valid")]
        (folder / f"sequencer_{process}.edges").write_text("port rise_ns fall_ns\n" + "\n".join(rows) + "\n")
    return folder


def test_process_maps_to_its_liberty():
    assert logic.liberty_corner("tt") == "tt_025C_1v80"
    assert logic.liberty_corner("ss") == "ss_n40C_1v76"
    assert logic.liberty_corner("ff") == "ff_100C_1v95"
    with pytest.raises(MeasureError):
        logic.liberty_corner("nokit")


def test_lines_name_the_corner_files(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "BUILT", built_folder(tmp_path / "cosim"))
    text = "\n".join(logic.sequencer_lines("ss", 1.7))
    assert f"{tmp_path}/cosim/sequencer.vvp" in text
    assert f"+sdf{tmp_path}/cosim/sequencer_ss.sdf" in text
    assert "sequencer_tt.sdf" not in text and "ss_n40C_1v76" in text
    assert "in_low=0.85 in_high=0.85" in text
    assert text.count("dac_bridge") == 16
    assert text.rstrip().endswith(f'.include "{logic.SUBCIRCUIT}"')


def test_edges_scale_to_a_full_ramp(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "BUILT", built_folder(tmp_path / "cosim"))
    line = next(line for line in logic.sequencer_lines("tt", 1.8) if "sequencer_drive_ld_a0 " in line)
    rise = float(re.search(r"t_rise=(\S+)", line).group(1))
    fall = float(re.search(r"t_fall=(\S+)\)", line).group(1))
    assert rise == pytest.approx(0.12e-9 / 0.6, rel=1e-3)
    assert fall == pytest.approx(0.06e-9 / 0.6, rel=1e-3)
    assert "out_high=1.8 out_undef=0.9" in line


@pytest.mark.parametrize("missing", ["sequencer.vvp", "sequencer_ff.sdf", "sequencer_ff.edges"])
def test_a_missing_built_file_fails(tmp_path, monkeypatch, missing):
    folder = built_folder(tmp_path / "cosim")
    (folder / missing).unlink()
    monkeypatch.setattr(logic, "BUILT", folder)
    with pytest.raises(MeasureError, match="missing"):
        logic.sequencer_lines("ff", 1.9)


def test_garbled_or_short_edges_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "BUILT", built_folder(tmp_path / "short", edges=["ld_a[0] 0.1 0.1"]))
    with pytest.raises(MeasureError, match="not the sequencer's outputs"):
        logic.sequencer_lines("tt", 1.8)
    monkeypatch.setattr(logic, "BUILT", built_folder(tmp_path / "garbled", edges=["ld_a[0] fast 0.1"]))
    with pytest.raises(MeasureError, match="cannot read"):
        logic.sequencer_lines("tt", 1.8)


def test_crossings_of_a_known_wave():
    time = np.linspace(0, 10, 101)
    signal = np.interp(time, [0, 2, 4, 6, 8, 10], [0, 0, 2, 2, 0, 0])
    at, sense = crossings(time, signal, 0.5)
    assert at == pytest.approx([2.5, 7.5])
    assert list(sense) == [1, -1]


def test_largest_difference_keeps_sign_and_worst_node():
    time = np.linspace(0, 10, 1001)
    reference = {"time": time, "a": (time > 3).astype(float), "b": (time > 5).astype(float)}
    later = {"time": time, "a": (time > 3.2).astype(float), "b": (time > 4.5).astype(float)}
    shift, node, at = largest_difference(later, reference, ["a", "b"], 0.5)
    assert (shift, node) == (pytest.approx(-0.5, abs=0.011), "b")
    assert at == pytest.approx(5.0, abs=0.011)
    shift, node, _ = largest_difference(reference, later, ["b", "a"], 0.5)
    assert (shift, node) == (pytest.approx(0.5, abs=0.011), "b")


def test_missing_edges_fail():
    time = np.linspace(0, 10, 101)
    reference = {"time": time, "a": (time > 3).astype(float)}
    with pytest.raises(MeasureError):
        largest_difference({"time": time, "a": np.zeros_like(time)}, reference, ["a"], 0.5)


VCD = """$timescale 1 fs $end
$var wire 1 ! xseq.d_eq $end
$var wire 1 " xseq.d_valid $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#77000
x!
#255000
0!
#9000000
z"
"""


def test_unknown_spans_of_a_known_dump():
    spans = unknown_spans(VCD)
    assert spans[0] == ("xseq.d_eq", pytest.approx(77e-12), pytest.approx(255e-12))
    assert spans[1] == ("xseq.d_valid", pytest.approx(9e-9), float("inf"))
    assert unknown_spans(VCD.replace("x!", "1!").replace('z"', '1"')) == []


def test_garbled_dump_fails():
    with pytest.raises(MeasureError):
        unknown_spans(VCD.replace("$timescale 1 fs $end", ""))


def test_time_reversals_read_from_the_log():
    log = ("Error: time reversal (6.03236e-07->6.032223702e-07) in Icarus Shim VPI!\n"
           "Error: time reversal (2.54e-10->2.505782699e-10) in Icarus Shim VPI!\n")
    assert time_reversals(log) == [pytest.approx(13.6298e-12, rel=1e-4), pytest.approx(3.4217301e-12, rel=1e-6)]
    assert time_reversals("No. of Data Rows : 45826\n") == []

import pytest

from tools import datasheet

SIGMA_ROW = {"name": "offset_x0", "samples": 20, "statistic": "sigma"}


@pytest.mark.parametrize("where, corner", [("tt", "tt"), ("ss_cold sample 3", "ss_cold"),
                                           ("ff_hot, sigma of 20 samples", "ff_hot")])
def test_corner_of_each_place(where, corner):
    assert datasheet.corner_of(where) == corner


def test_sigma_row_prints_the_judged_sigma_at_its_corner():
    values = [{"where": "tt, sigma of 20 samples", "value": "3.0526"}]
    assert datasheet.corner_text("ansdft4", SIGMA_ROW, values, "tt") == "3.05 (sigma)"
    assert datasheet.corner_text("ansdft4", SIGMA_ROW, values, "ss_cold") == "--"


def test_sigma_row_at_named_corners():
    row = SIGMA_ROW | {"corners": ["ss_cold", "ff_hot"]}
    values = [{"where": "ff_hot, sigma of 20 samples", "value": "2.9"},
              {"where": "ss_cold, sigma of 20 samples", "value": "3.2"}]
    assert [datasheet.corner_text("ansdft4", row, values, corner) for corner in datasheet.CORNERS] == \
        ["--", "3.2 (sigma)", "2.9 (sigma)"]


def test_two_sigmas_at_one_corner_fail():
    values = [{"where": "tt, sigma of 20 samples", "value": "3.0"}, {"where": "tt, sigma of 20 samples", "value": "4.0"}]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_text("ansdft4", SIGMA_ROW, values, "tt")


def test_pending_row_of_another_configuration_is_not_this_tables(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(
        "ansdft4:spec:offset_x2   reason one\n"
        "offset_schematic:spec:offset_x0   reason two\n"
        "ci_time   reason three\n")
    monkeypatch.chdir(tmp_path)
    assert datasheet.pending_keys() == {"offset_x2": "reason one", "ci_time": "reason three"}

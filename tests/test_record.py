import pytest

from ansdft4.measure import MeasureError
from ansdft4.record import read_columns


def test_reads_named_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time x0\n0 1\n1e-9 2\n")
    columns = read_columns(path, ["time", "x0"])
    assert list(columns["x0"]) == [1, 2]


@pytest.mark.parametrize("text", ["time x0\n0 1\n1e-9 two\n", "time x0\n0 1\n", "time\n0 1\n1 2\n", "time x0\n0 nan\n1 2\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_columns(path, ["time", "x0"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "absent.txt", ["time"])
    path = tmp_path / "run.txt"
    path.write_text("time x1\n0 1\n1 2\n")
    with pytest.raises(MeasureError):
        read_columns(path, ["time", "x0"])

"""Table reader tests."""

import numpy as np
import pytest

from measure.errors import TableError
from measure.table import column, read_table, real_column
from synth import replace_line, write_wrdata

NGSPICE_SAMPLE = (
    " frequency       v(a)            v(a)            v(b)            v(b)           \n"
    " 1.00000000e+03  1.00000000e+00  0.00000000e+00  9.99960523e-01 -6.28293727e-03 \n"
    " 5.05000000e+04  1.00000000e+00  0.00000000e+00  9.08529409e-01 -2.88277161e-01 \n"
)


def test_reads_ngspice_sample(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(NGSPICE_SAMPLE)
    table = read_table(path)
    assert list(table) == ["frequency", "v(a)", "v(b)"]
    assert not np.iscomplexobj(table["frequency"])
    assert table["frequency"][1] == 5.05e4
    assert table["v(b)"][0] == complex(9.99960523e-01, -6.28293727e-03)


def test_round_trip_real_and_complex(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    phasor = np.array([1 + 2j, -3 - 4j, 5j, -6, 7 - 8j])
    path = write_wrdata(tmp_path / "t.dat", [("time", time), ("x", phasor), ("y", -time)])
    table = read_table(path)
    assert np.allclose(table["time"], time, rtol=1e-8)
    assert np.allclose(table["x"], phasor, rtol=1e-8)
    assert np.allclose(table["y"], -time, rtol=1e-8)


def test_doubled_scale_of_new_plot(tmp_path):
    # let vector as scale
    path = tmp_path / "levels.dat"
    path.write_text(
        " index           index           amplitude      \n"
        " 0.00000000e+00  0.00000000e+00  1.00000000e-01 \n"
        " 1.00000000e+00  1.00000000e+00  2.00000000e-01 "
    )
    assert list(real_column(read_table(path), "amplitude")) == [0.1, 0.2]


def test_repeated_scale_with_same_data_is_merged(tmp_path):
    path = write_wrdata(
        tmp_path / "t.dat",
        [("time", [0.0, 1.0]), ("a", [2.0, 3.0]), ("time", [0.0, 1.0]), ("b", [4.0, 5.0])],
    )
    assert list(read_table(path)) == ["time", "a", "b"]


def _failure(path, fragment):
    with pytest.raises(TableError) as caught:
        read_table(path)
    message = str(caught.value)
    assert str(path) in message
    assert fragment in message


def test_missing_file(tmp_path):
    _failure(tmp_path / "absent.dat", "not found")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("\n  \n")
    _failure(path, "empty")


def test_header_without_data(tmp_path):
    path = tmp_path / "header.dat"
    path.write_text(" time            in             \n")
    _failure(path, "no data")


def test_header_missing(tmp_path):
    path = tmp_path / "bare.dat"
    path.write_text(" 0.0 1.0\n 1.0 2.0\n")
    _failure(path, "header")


@pytest.mark.parametrize(
    "row, fragment",
    [
        (" 1.00000000e-09  2.00000000e+00", "2 fields"),
        (" 1.00000000e-09  2.00000000e+00  3.0  4.0", "4 fields"),
        (" 1.00000000e-09  2.0000x000e+00  3.0", "not a number"),
        (" 1.00000000e-09  nan  3.0", "not finite"),
        (" 1.00000000e-09  3.0  -inf", "not finite"),
    ],
)
def test_garbled_row(tmp_path, row, fragment):
    path = write_wrdata(tmp_path / "t.dat", [("time", [0.0, 1e-9]), ("a", [1.0, 2.0]),
                                             ("b", [3.0, 4.0])])
    replace_line(path, 3, row)
    _failure(path, fragment)
    # line number in the message
    with pytest.raises(TableError, match="line 3"):
        read_table(path)


def test_tripled_name(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" a a a\n 1 2 3\n")
    _failure(path, "3 times")


def test_missing_column_named(tmp_path):
    path = write_wrdata(tmp_path / "t.dat", [("time", [0.0, 1.0]), ("in", [0.0, 1.0])])
    table = read_table(path)
    with pytest.raises(TableError) as caught:
        column(table, "outp")
    assert "'outp'" in str(caught.value)
    assert str(path) in str(caught.value)


def test_real_column_rejects_complex(tmp_path):
    path = write_wrdata(tmp_path / "t.dat", [("frequency", np.array([1 + 1j, 2 + 0j]))])
    with pytest.raises(TableError, match="must be real"):
        real_column(read_table(path), "frequency")

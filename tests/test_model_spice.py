import numpy as np
import pytest

from model import spice


def test_real_table_splits_into_vectors(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("0 1 0 4\n1e-9 2 1e-9 5\n2e-9 3 2e-9 6\n")
    sweep, (first, second) = spice.read_table(path, 2)
    assert list(sweep) == [0, 1e-9, 2e-9]
    assert list(first) == [1, 2, 3]
    assert list(second) == [4, 5, 6]


def test_complex_table_gives_complex_vectors(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("10 1 -1 10 0 2\n20 3 0.5 20 4 0\n")
    sweep, (first, second) = spice.read_table(path, 2)
    assert list(sweep) == [10, 20]
    assert list(first) == [1 - 1j, 3 + 0.5j]
    assert list(second) == [2j, 4]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("0 1 0\n1 2 1\n", "columns"),
    ("0 1 0 4\n1 2 2 5\n", "share one sweep"),
    ("1 1 1 4\n0 2 0 5\n", "does not rise"),
    ("0 nan 0 4\n1 2 1 5\n", "not finite"),
    ("0 1 0 4\ntime 2 1 5\n", "not a table"),
])
def test_garbled_tables_are_refused(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_table(path, 2)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such file"):
        spice.read_table(tmp_path / "none.txt", 1)


def test_figures_are_read_once_each():
    log = "peak_mv = 1.4243550000e+02\npeak_ns = 32.075\n"
    assert spice.figures(log, ["peak_mv", "peak_ns"]) == {"peak_mv": pytest.approx(142.4355), "peak_ns": 32.075}


@pytest.mark.parametrize("log, message", [
    ("peak_mv = 1\npeak_mv = 2\n", "2 times"),
    ("other = 1\n", "0 times"),
    ("peak_mv = nan\n", "no number"),
    ("peak_mv = high\n", "no number"),
])
def test_figures_refuse_a_missing_or_garbled_value(log, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.figures(log, ["peak_mv"])


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xshaper.sum)",
    "meas tran peak max v(sh) from=3e-07 to=4.2e-07 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 3.1e-07",
    "Warning: singular matrix:  check nodes amp and in",
    "Warning : Nodeset on non-existent node - xshaper.rf1, ignored",
])
def test_log_with_trouble_is_refused(line):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.check_log(f"Circuit: thalpix model\n{line}\n", 0)


def test_clean_log_with_an_exit_code_is_refused():
    spice.check_log("Circuit: thalpix model\n", 0)
    with pytest.raises(spice.SpiceError, match="exit code 1"):
        spice.check_log("Circuit: thalpix model\n", 1)


def test_table_of_floats_survives_a_round_trip(tmp_path):
    path = tmp_path / "tran.txt"
    values = np.column_stack([np.linspace(0, 1e-6, 11), np.linspace(0.5, 0.6, 11)])
    np.savetxt(path, values)
    sweep, (wave,) = spice.read_table(path, 1)
    assert np.allclose(wave, values[:, 1])

import pytest

from measure import spicelog

LOG = "Doing analysis at TEMP = 27\ngain_uv_per_e = 5.9297e+01\ntrip_0              =  5.167590e-01\n"


def test_figures_are_read():
    assert spicelog.figures(LOG, ["gain_uv_per_e", "trip_0"]) == {"gain_uv_per_e": 59.297, "trip_0": 0.516759}


def test_missing_or_twice_printed_figure_fails():
    with pytest.raises(spicelog.SpiceLogError, match="trip_1 is printed 0 times"):
        spicelog.figures(LOG, ["trip_1"])
    with pytest.raises(spicelog.SpiceLogError, match="printed 2 times"):
        spicelog.figures(LOG + "trip_0 = 0.5\n", ["trip_0"])


@pytest.mark.parametrize("value", ["nan", "inf", "oops", ""])
def test_garbled_figure_fails(value):
    with pytest.raises(spicelog.SpiceLogError, match="no number"):
        spicelog.figures(f"trip_0 = {value}\n", ["trip_0"])


def test_a_deck_runs_in_its_folder_and_keeps_its_log(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = "spicelog test\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    path, log, returncode = spicelog.run_deck(tmp_path, "probe", deck)
    assert path == tmp_path / "probe.sp" and path.read_text() == deck
    assert returncode == 0
    assert (tmp_path / "probe.log").read_text() == log
    assert spicelog.figures(log, ["v(a)"]) == {"v(a)": 1.0}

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

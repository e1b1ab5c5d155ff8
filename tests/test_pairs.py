import math

import pytest

from measure import pairs

VDD = 1.2
DECK = """thalpix pairs
Iiso 0 in pulse(0 {q_hit/5n} {t_iso} 1n 1n 4n 1 1)
Ipair100 0 in pulse(0 {q_hit/5n} 2u 1n 1n 4n 100n 2)
Ipair040 0 in pulse(0 {q_hit/5n} 1u 1n 1n 4n 40n 2)
"""


def crrc(time, start, amplitude, tau=10e-9):
    """A CR-RC pulse that peaks at `amplitude`, tau after `start`."""
    if time < start:
        return 0.0
    x = (time - start) / tau
    return amplitude * x * math.exp(1 - x)


def waveforms(hits, fires, end=3.2e-6, rest=0.5):
    """sh from (time, amplitude) hits, and fired high for 40 ns from each fire time."""
    times = [index * 0.5e-9 for index in range(round(end / 0.5e-9) + 1)]
    shaper = [rest + sum(crrc(time, start, amplitude) for start, amplitude in hits) for time in times]
    fired = [VDD if any(start <= time < start + 40e-9 for start in fires) else 0.0 for time in times]
    return times, shaper, fired


# deck

def test_pairs_are_read_in_time_order():
    assert pairs.read_pairs(DECK) == [pytest.approx((1e-6, 40e-9)), pytest.approx((2e-6, 100e-9))]


@pytest.mark.parametrize("line, message", [
    ("Ipair100 0 in pulse(0 {q_hit/5n} 2u 1n 1n 4n 100n 3)", "3 pulses"),
    ("Ipair100 0 in pulse(0 {q_hit/5n} 2u 1n 1n 4n 100n)", "7 fields"),
    ("Ipair100 0 in pulse(0 {q_hit/5n} 2x 1n 1n 4n 100n 2)", "no SPICE number"),
    ("Ipair100 0 in pulse(0 {q_hit/5n} 1.5u 1n 1n 4n 100n 2)", "before the next"),
])
def test_bad_pair_sources_fail(line, message):
    deck = DECK.replace("Ipair100 0 in pulse(0 {q_hit/5n} 2u 1n 1n 4n 100n 2)", line)
    with pytest.raises(pairs.PairError, match=message):
        pairs.read_pairs(deck)


def test_deck_without_pairs_fails():
    with pytest.raises(pairs.PairError, match="no Ipair"):
        pairs.read_pairs("thalpix\nIiso 0 in pulse(0 1 0.3u 1n 1n 4n 1 1)\n")


# measurement

def test_known_pairs():
    # 40 ns pair: the second hit is 70 % of the isolated pulse and is not counted.
    # 100 ns pair: both are full and counted.
    hits = [(0.3e-6, 0.14), (1e-6, 0.14), (1.04e-6, 0.7 * 0.14), (2e-6, 0.14), (2.1e-6, 0.14)]
    times, shaper, fired = waveforms(hits, fires=[0.31e-6, 1.01e-6, 2.01e-6, 2.11e-6])
    amplitude, rows = pairs.analyse(times, shaper, fired, VDD, pairs.read_pairs(DECK))
    assert amplitude == pytest.approx(0.14, rel=1e-3)
    assert [row["counts"] for row in rows] == [1, 2]
    # Over the second hit the first pulse's tail still adds to it.
    combined = max(crrc(1.04e-6 + step * 1e-10, 1e-6, 1.0) + crrc(1.04e-6 + step * 1e-10, 1.04e-6, 0.7) for step in range(1000))
    assert combined == pytest.approx(0.795, abs=0.005)
    assert rows[0]["second_dev_pct"] == pytest.approx(100 * (combined - 1), abs=0.5)
    assert abs(rows[1]["second_dev_pct"]) < 0.5
    assert pairs.shortest_resolved(rows) == 100


def test_low_second_peak_is_negative():
    hits = [(0.3e-6, 0.14), (1e-6, 0.14), (1.04e-6, 0.0), (2e-6, 0.14), (2.1e-6, 0.5 * 0.14)]
    times, shaper, fired = waveforms(hits, fires=[0.31e-6, 1.01e-6, 2.01e-6, 2.11e-6])
    _, rows = pairs.analyse(times, shaper, fired, VDD, pairs.read_pairs(DECK))
    assert rows[1]["second_dev_pct"] == pytest.approx(-50, abs=0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_shortest_resolved_stops_at_the_first_miss_from_above(order):
    rows = [{"spacing_ns": spacing, "counts": counts, "second_dev_pct": 0.0}
            for spacing, counts in [(50, 2), (100, 1), (200, 2), (250, 2)]][::order]
    assert pairs.shortest_resolved(rows) == 200


def test_undershoot_of_a_known_dip():
    # A pulse of 140 mV, then a dip of 70 mV centred 110 ns after the hit.
    times, shaper, _ = waveforms([(0.3e-6, 0.14), (0.4e-6, -0.07)], fires=[])
    deepest_pct, after_125ns_mv = pairs.undershoot(times, shaper, 0.5, 0.14)
    assert deepest_pct == pytest.approx(-50, abs=0.5)
    assert after_125ns_mv == pytest.approx(1000 * (crrc(0.425e-6, 0.3e-6, 0.14) + crrc(0.425e-6, 0.4e-6, -0.07)), abs=0.05)
    assert -45 < after_125ns_mv < -35


def test_nothing_resolved_gives_none():
    rows = [{"spacing_ns": 250, "counts": 1, "second_dev_pct": 0.0}, {"spacing_ns": 50, "counts": 2, "second_dev_pct": 0.0}]
    assert pairs.shortest_resolved(rows) is None


def test_run_too_short_for_a_window_fails():
    hits = [(0.3e-6, 0.14), (1e-6, 0.14)]
    times, shaper, fired = waveforms(hits, fires=[0.31e-6], end=1.05e-6)
    with pytest.raises((pairs.PairError, pairs.EdgeError), match="no samples|no level"):
        pairs.analyse(times, shaper, fired, VDD, pairs.read_pairs(DECK))


# files

def test_missing_wrdata_fails(tmp_path):
    deck = tmp_path / "pairs.spice"
    deck.write_text(DECK)
    with pytest.raises(SystemExit, match="no such file"):
        pairs.main(["measure", str(tmp_path / "none.txt"), "--deck", str(deck), "--vdd", "1.2"])


def test_garbled_wrdata_fails(tmp_path):
    deck = tmp_path / "pairs.spice"
    deck.write_text(DECK)
    data = tmp_path / "pairs.txt"
    data.write_text("0 0.5 0 0\n1e-9 0.5 1e-9 oops\n")
    with pytest.raises(SystemExit, match="not a numeric line"):
        pairs.main(["measure", str(data), "--deck", str(deck), "--vdd", "1.2"])


def test_csv_round_trip_and_bad_header(tmp_path):
    rows = [{"spacing_ns": 40.0, "counts": 1, "second_dev_pct": -12.5}]
    pairs.write_csv(tmp_path / "pairs.csv", rows)
    assert pairs.read_csv(tmp_path / "pairs.csv") == rows
    (tmp_path / "bad.csv").write_text("spacing,counts\n40,1\n")
    with pytest.raises(pairs.PairError, match="header"):
        pairs.read_csv(tmp_path / "bad.csv")
    with pytest.raises(pairs.PairError, match="no such file"):
        pairs.read_csv(tmp_path / "none.csv")

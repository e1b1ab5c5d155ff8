import numpy as np
import pytest

from measure import loopgain


def break_point(frequency, gain, driver_impedance, load_impedance):
    """The three probe vectors of an amplifier (output -gain * vx behind driver_impedance) driving load_impedance."""
    denominator = 1 + gain + driver_impedance / load_impedance
    vx1 = 1 / denominator
    vy1 = vx1 - 1
    idrv2 = driver_impedance / denominator / load_impedance - 1
    return vx1, vy1, idrv2


def write(path, frequency, vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def two_pole(frequency, dc_gain, first, second):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


FREQUENCY = np.logspace(3, 10, 701)


def test_tian_recovers_the_loop_through_a_loaded_break():
    gain = two_pole(FREQUENCY, 1000, 1e4, 1e8)
    driver = 5e3 / (1 + 2j * np.pi * FREQUENCY * 5e3 * 1e-13)
    load = 1 / (2j * np.pi * FREQUENCY * 3e-14) + 2e3
    loop = loopgain.return_ratio(*break_point(FREQUENCY, gain, driver, load))
    np.testing.assert_allclose(loop, gain * load / (driver + load), rtol=1e-9)


def test_known_margin_of_a_two_pole_loop(tmp_path):
    # A0 = 1000, poles 10 kHz and 10 MHz: crossing near 7.86 MHz, margin 51.8 degrees.
    gain = two_pole(FREQUENCY, 1000, 1e4, 1e7)
    load = np.full_like(FREQUENCY, 1e12, dtype=complex)
    path = tmp_path / "loop.txt"
    write(path, FREQUENCY, break_point(FREQUENCY, gain, np.full_like(load, 1.0), load))
    crossing, margin = loopgain.worst_margin(path)
    assert crossing == pytest.approx(7.86e6, rel=0.02)
    assert margin == pytest.approx(51.8, abs=0.5)


def test_factor_of_two_in_gain_moves_the_margin():
    gain = two_pole(FREQUENCY, 1000, 1e4, 1e7)
    (_, single), = loopgain.phase_margins(FREQUENCY, gain)
    (_, double), = loopgain.phase_margins(FREQUENCY, 2 * gain)
    assert single - double > 10


def test_inverted_loop_has_no_margin_left():
    gain = two_pole(FREQUENCY, 1000, 1e4, 1e7)
    (_, margin), = loopgain.phase_margins(FREQUENCY, -gain)
    assert margin == pytest.approx(51.8 - 180, abs=0.5)


def test_worst_of_two_crossings_in_either_order(tmp_path):
    s = 2j * np.pi * FREQUENCY

    def pole(frequency):
        return 1 / (1 + s / (2 * np.pi * frequency))

    def zero(frequency):
        return 1 + s / (2 * np.pi * frequency)

    # |T| falls through 1, rises again and falls for good: first the late crossing is the worse one, then the early one.
    late_worse = 10 * pole(1e4) * zero(4e5) ** 2 * pole(1e7) ** 2
    early_worse = 10 * pole(1e4) * pole(3e4) * zero(3e5) ** 3 * pole(1e8) ** 2
    for loop, worst_crossing, worst, other in ((late_worse, 6.1e7, 107.9, 124.0), (early_worse, 5.2e4, 70.4, 100.3)):
        margins = loopgain.phase_margins(FREQUENCY, loop)
        assert len(margins) == 2
        assert sorted(margin for _, margin in margins) == pytest.approx([worst, other], abs=0.5)
        path = tmp_path / "loop.txt"
        load = np.full_like(loop, 1e12)
        write(path, FREQUENCY, break_point(FREQUENCY, loop, np.ones_like(loop), load))
        crossing, margin = loopgain.worst_margin(path)
        assert crossing == pytest.approx(worst_crossing, rel=0.05)
        assert margin == pytest.approx(worst, abs=0.5)


def test_no_crossing_fails():
    with pytest.raises(loopgain.LoopError, match="never falls"):
        loopgain.phase_margins(FREQUENCY, 0.5 * two_pole(FREQUENCY, 1, 1e4, 1e7))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(loopgain.LoopError, match="no such file"):
        loopgain.read(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("1e3 0.5 0.1 x 1 2 3 4 5\n")
    with pytest.raises(loopgain.LoopError, match="not a table"):
        loopgain.read(bad)
    short = tmp_path / "short.txt"
    short.write_text("1e3 0.5 0.1\n2e3 0.4 0.1\n")
    with pytest.raises(loopgain.LoopError, match="columns"):
        loopgain.read(short)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(loopgain.LoopError):
        loopgain.read(empty)
    assert loopgain.main([str(bad)]) == 1

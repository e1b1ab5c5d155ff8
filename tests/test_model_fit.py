import numpy as np
import pytest

from model import fit

# Known answers, away from every fit's first guess
KRUM = (9.5e-15, 1.5e-9, 0.07, 4e-15, 2e-15)
SHAPER = (80e3, 160e-15, 5e-15, 11e-15, 1.2e6, 77e-15, 66e-6, 45e-15, 1.9e-9)
SOURCE = 25e3


def recovery(parameters, start, charge, settled=20e-9, length=3e-6, points=300):
    time = np.linspace(start + settled, start + length, points)
    return start, charge, time, fit.krummenacher_drop(parameters, start, charge, time)


# level and crossing

def test_crossing_is_interpolated_and_keeps_its_direction():
    time = np.linspace(0, 100e-9, 101)
    wave = np.where(time < 40e-9, 0.0, 1.0) * np.clip((time - 40e-9) / 10e-9, 0, 1)
    assert fit.crossing(time, wave, 0.5, True) == pytest.approx(45e-9)
    with pytest.raises(fit.FitError, match="falling"):
        fit.crossing(time, wave, 0.5, False)


def test_crossing_after_a_start():
    time = np.linspace(0, 100e-9, 101)
    wave = np.sin(2 * np.pi * time / 50e-9)
    assert fit.crossing(time, wave, 0, True, 10e-9) == pytest.approx(50e-9, abs=1e-10)


def test_level_refuses_an_empty_window():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(fit.FitError, match="fewer than 2"):
        fit.level(time, time, 2e-6, 3e-6)


def test_waveforms_must_be_finite_and_rise_in_time():
    time = np.linspace(0, 1e-6, 100)
    wave = np.ones(100)
    wave[50] = np.nan
    with pytest.raises(fit.FitError, match="finite"):
        fit.level(time, wave, 0, 1e-6)
    with pytest.raises(fit.FitError, match="rise"):
        fit.level(time[::-1], np.ones(100), 0, 1e-6)
    with pytest.raises(fit.FitError, match="length"):
        fit.level(time, np.ones(99), 0, 1e-6)


# Krummenacher

def test_krummenacher_recovers_known_parameters():
    hits = [recovery(KRUM, 0, 384e-18), recovery(KRUM, 0, 1602e-18)]
    found = fit.krummenacher(hits)
    for name, value in zip(("Cf", "Ikrum", "Vk", "Ckc", "Cgs_kfb"), KRUM):
        assert found[name] == pytest.approx(value, rel=0.02), name
    assert found["rms"] < 1e-6


def test_krummenacher_drop_saturates_at_half_the_tail():
    # a drop of 10 Vk: the sink takes Ikrum/2, so amp climbs at Ikrum / (2 Cf)
    cf, ikrum, vk, ckc, cgs = KRUM
    time = np.linspace(200e-9, 600e-9, 50)
    drop = fit.krummenacher_drop(KRUM, 0, 10 * vk * cf, time)
    gradient = np.polyfit(time, drop, 1)[0]
    assert gradient == pytest.approx(-ikrum / (2 * cf), rel=0.01)


def test_krummenacher_needs_two_charges():
    hit = recovery(KRUM, 0, 384e-18)
    with pytest.raises(fit.FitError, match="two hits"):
        fit.krummenacher([hit, hit])


def test_krummenacher_refuses_a_drop_above_rest():
    start, charge, time, drop = recovery(KRUM, 0, 384e-18)
    with pytest.raises(fit.FitError, match="below its rest"):
        fit.krummenacher([(start, charge, time, -drop), recovery(KRUM, 0, 1602e-18)])


# CSA loop

def open_loop_run(cf=8.6e-15, cin=64e-15, cc=0.3e-15, gk=16e-9, gm=240e-6, a0=350, ca=15e-15, cp=10e-15, sensor=100e-15):
    """AC run of the loop opened at amp/fb by 1 V in series (fb side positive)."""
    frequency = np.logspace(2, 8.3, 64)
    results = []
    for omega in 2 * np.pi * frequency:
        s = 1j * omega
        # unknowns vin, vamp, vfb, current (from the probe into amp)
        matrix = np.array([
            [s * (sensor + cin + cf + cc), -s * cc, -s * cf - gk, 0],
            [gm - s * cc, gm / a0 + s * (ca + cc), 0, -1],
            [-s * cf, 0, s * (cf + cp), 1],
            [0, -1, 1, 0],
        ])
        results.append(np.linalg.solve(matrix, [0, 0, 0, 1]))
    vin, vamp, vfb, current = np.array(results).T
    return frequency, vin, vamp, vfb, current


def test_open_loop_recovers_gain_transconductance_and_input_ratio():
    loop = fit.open_loop(*open_loop_run(), 100e-15)
    assert loop["A0"] == pytest.approx(350, rel=0.01)
    assert loop["gm"] == pytest.approx(240e-6, rel=0.01)
    # the coupling from in shows at amp as a little more capacitance
    assert loop["Ca"] == pytest.approx(15.3e-15, rel=0.02)
    assert loop["input_ratio"] == pytest.approx((100 + 64) / 8.6, rel=0.01)
    assert loop["coupling_ratio"] == pytest.approx(0.3 / 8.6, rel=0.02)
    assert loop["krum_rate"] == pytest.approx(16e-9 / 8.6e-15, rel=0.01)


def test_open_loop_refuses_a_positive_gain():
    frequency, vin, vamp, vfb, current = open_loop_run()
    with pytest.raises(fit.FitError, match="negative real gain"):
        fit.open_loop(frequency, vin, -vamp, vfb, current, 100e-15)


def test_open_loop_refuses_a_garbled_sweep():
    frequency, vin, vamp, vfb, current = open_loop_run()
    with pytest.raises(fit.FitError, match="rise"):
        fit.open_loop(frequency[::-1], vin, vamp, vfb, current, 100e-15)
    with pytest.raises(fit.FitError, match="share"):
        fit.open_loop(frequency, vin[:-1], vamp, vfb, current, 100e-15)


def test_feedback_capacitance_undoes_the_finite_loop_gain():
    cf, cin, sensor, a0 = 8.6e-15, 64e-15, 100e-15, 350
    effective = cf * (1 + (1 + (sensor + cin) / cf) / a0)
    loop = {"input_ratio": (sensor + cin) / cf, "coupling_ratio": 0.0, "A0": a0, "sensor": sensor}
    assert fit.feedback_capacitance(effective, loop) == pytest.approx((cf, cin), rel=1e-9)


def test_csa_load_recovers_the_capacitance_on_amp():
    time = np.arange(-2e-9, 15e-9, 0.05e-9)
    current = np.interp(time, [0, 1e-9, 5e-9, 6e-9], [0, 1, 1, 0], left=0, right=0) * 384e-18 / 5e-9
    known = (8.6e-15, 64e-15, 240e-6, 350, 28e-15, 100e-15)
    drop = -fit.csa_response(known, time, current)[1]
    ca, rms = fit.csa_load(time, drop, current, 8.6e-15, 64e-15, 240e-6, 350, 100e-15)
    assert ca == pytest.approx(28e-15, rel=0.01)
    assert rms < 1e-4


def test_csa_load_refuses_a_rising_amp():
    time = np.arange(0, 15e-9, 0.05e-9)
    with pytest.raises(fit.FitError, match="does not fall"):
        fit.csa_load(time, -np.ones_like(time), np.ones_like(time), 8.6e-15, 64e-15, 240e-6, 350, 100e-15)


# follower and edges

def test_slope_of_a_known_line():
    x = np.linspace(-0.04, 0, 50)
    assert fit.slope(x, 0.86 * x + 0.27) == pytest.approx((0.86, 0.27))


def test_slope_refuses_a_still_input():
    with pytest.raises(fit.FitError, match="does not move"):
        fit.slope(np.zeros(20), np.arange(20.0))


def test_kick_measures_a_step_against_the_ramp_before_it():
    time = np.linspace(0, 40e-9, 401)
    ramp = 0.04 * time / 1e-6
    for step in (-1.1e-3, 0.5e-3):
        wave = ramp + step * (time > 20e-9)
        assert fit.kick(time, wave, 20e-9) == pytest.approx(step, rel=1e-3)


# discharge

def discharge_run(delay=33e-9, width=60e-9, tau=5e-9):
    time = np.linspace(0, 200e-9, 4001)
    fire = 1.2 * ((time > 10e-9) & (time < 40e-9))
    start, end = 10e-9 + delay, 10e-9 + delay + width
    dis_ctl = 1.2 * ((time > start) & (time < end))
    amp = np.full_like(time, -0.04)
    # a kick down at turn-on, then an exponential return to -10 mV
    during = (time >= start) & (time < end)
    amp[during] = -0.01 - 0.035 * np.exp(-(time[during] - start) / tau)
    amp[time >= end] = -0.01
    return time, fire, dis_ctl, amp


def test_discharge_timing_and_time_constant():
    found = fit.discharge(*discharge_run(), 1.2)
    assert found["delay"] == pytest.approx(33e-9, abs=0.1e-9)
    assert found["pulse"] == pytest.approx(60e-9, abs=0.1e-9)
    assert found["tau"] == pytest.approx(5e-9, rel=0.02)
    assert found["settled"] == pytest.approx(-0.01, abs=1e-6)


def test_discharge_refuses_a_pulse_before_fire():
    time, fire, dis_ctl, amp = discharge_run()
    with pytest.raises(fit.FitError, match="crossing"):
        fit.discharge(time, dis_ctl, fire, amp, 1.2)


# shaper

def shaper_run(parameters=SHAPER, step=0.036):
    time = np.arange(0, 250e-9, 0.05e-9)
    source = -step * np.clip((time - 10e-9) / 1e-9, 0, 1)
    mid, summing, sh, _ = fit.shaper_response(parameters, SOURCE, time, source)
    r1 = parameters[0]
    out = (source * r1 + mid * SOURCE) / (SOURCE + r1)
    return time, source, out, mid, summing, sh


def test_shaper_recovers_known_parameters():
    found = fit.shaper(*shaper_run(), SOURCE, 0, 200e-9)
    names = ("R1", "C1", "Cmid", "Cf2", "Rf2", "Csum", "gm_sh", "Csh", "tau_mirror")
    tolerance = {"Cmid": 0.1, "gm_sh": 0.05, "Csh": 0.05, "tau_mirror": 0.1}
    for name, value in zip(names, SHAPER):
        assert found[name] == pytest.approx(value, rel=tolerance.get(name, 0.02)), name
    assert found["C1"] / found["Cf2"] == pytest.approx(SHAPER[1] / SHAPER[3], rel=0.02)
    assert abs(found["peak_error_pct"]) < 0.2


def test_shaper_response_is_a_positive_cr_rc_pulse_for_a_falling_input():
    time, source, out, mid, summing, sh = shaper_run()
    peak = np.argmax(sh)
    assert sh[peak] > 0.1
    assert 20e-9 < time[peak] - 10e-9 < 40e-9
    assert abs(sh[-1]) < 1e-3 * sh[peak]


def test_shaper_refuses_a_still_source():
    time, source, out, mid, summing, sh = shaper_run()
    with pytest.raises(fit.FitError, match="no step"):
        fit.shaper(time, 0 * source, 0 * out, mid, summing, sh, SOURCE, 0, 200e-9)

import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import fit, spice

ROOT = Path(__file__).resolve().parents[1]

# tt figures from the model bench, rounded
PARAMETERS = {
    "Cf": 8.6e-15, "Cin": 64e-15, "gm": 239e-6, "A0": 350, "Ca": 27e-15, "Cfire": 10e-18,
    "in_rest": 0.28, "amp_rest": 0.6, "Ikrum": 1.9e-9, "Vk": 0.06, "Ckc": 4e-15, "Cgs_kfb": 3e-15,
    "Afol": 0.86, "Rfol": 25.7e3, "out_rest": 0.27,
    "Idis": 210e-9, "Vd": 0.06, "dis_offset": -0.01, "delay_time": 33e-9, "pulse_time": 60e-9,
    "R1": 80e3, "C1": 160e-15, "Cmid": 5e-15, "Cf2": 11.4e-15, "Rf2": 1.18e6, "Csum": 77e-15,
    "gm_sh": 66e-6, "Csh": 45e-15, "tau_mirror": 1.9e-9, "sh_rest": 0.5, "disc_delay": 10e-9, "vdd": 1.2,
}
CHARGE = 384e-18
HIT = 50e-9


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "thalpix.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "thalpix.va"), "-o", str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return path


def simulate(folder, osdi, threshold, end, charges=((HIT, CHARGE),), **changes):
    """Run the model alone; return time and in, amp, out, sh, hit, dis_ctl."""
    parameters = {**PARAMETERS, **changes}
    values = "\n".join(f"+ {name}={value:.8g}" for name, value in parameters.items())
    points = " ".join(f"{time:.6g} {value:.6g}" for time, charge in charges for time, value in
                      ((time, 0), (time + 1e-9, charge / 5e-9), (time + 5e-9, charge / 5e-9), (time + 6e-9, 0)))
    deck = f"""thalpix model test
.model chain thalpix
{values}
Nchain in amp out sh vth hit dis_ctl chain
Csensor in 0 100f
Ihit 0 in pwl(0 0 {points})
Vth vth 0 {parameters["sh_rest"] + threshold:.8g}
.nodeset v(in)={parameters["in_rest"]} v(amp)={parameters["amp_rest"]} v(out)={parameters["out_rest"]} v(sh)={parameters["sh_rest"]}
.control
set num_threads=1
pre_osdi {osdi}
op
wrdata op.txt v(in) v(amp) v(out) v(sh) v(hit) v(dis_ctl)
tran 0.05n {end:.6g} 0 0.2n
wrdata tran.txt v(in) v(amp) v(out) v(sh) v(hit) v(dis_ctl)
rusage totalcputime
.endc
.end
"""
    spice.run(folder, "model", deck)
    return spice.read_table(folder / "tran.txt", 6)


def test_operating_point_is_the_rest_levels(tmp_path, osdi):
    simulate(tmp_path, osdi, 0.072, 1e-9)
    data = np.loadtxt(tmp_path / "op.txt")
    levels = data[1::2]
    wanted = [PARAMETERS[name] for name in ("in_rest", "amp_rest", "out_rest", "sh_rest")] + [0, 0]
    assert levels == pytest.approx(wanted, abs=1e-6)


def test_shaper_follows_the_fits_equations(tmp_path, osdi):
    # No hit fires, so sh is the shaper's answer to the follower alone.
    time, (vin, amp, out, sh, hit, dis_ctl) = simulate(tmp_path, osdi, 1.0, 250e-9)
    assert np.max(hit) < 1e-6
    grid = np.arange(0, 250e-9, 0.05e-9)
    source = PARAMETERS["Afol"] * (np.interp(grid, time, amp) - PARAMETERS["amp_rest"])
    shaper = tuple(PARAMETERS[name] for name in ("R1", "C1", "Cmid", "Cf2", "Rf2", "Csum", "gm_sh", "Csh", "tau_mirror"))
    expected = fit.shaper_response(shaper, PARAMETERS["Rfol"], grid, source)[2]
    simulated = np.interp(grid, time, sh) - PARAMETERS["sh_rest"]
    assert np.max(expected) > 0.1
    assert np.max(np.abs(simulated - expected)) < 0.003 * np.max(expected)


def test_krummenacher_follows_the_fits_equations(tmp_path, osdi):
    # With a near-ideal CSA, amp is the charge left on Cf, and a 10 ke hit saturates the sink.
    ideal = {"gm": 1.0, "A0": 1e6, "Cin": 1e-15, "Ca": 1e-15, "Cfire": 0}
    time, (vin, amp, out, sh, hit, dis_ctl) = simulate(tmp_path, osdi, 1.0, 2.5e-6, ((HIT, 1602e-18),), **ideal)
    start = HIT + 3e-9
    check = np.array([start, 100e-9, 300e-9, 1e-6, 2e-6])
    krum = tuple(PARAMETERS[name] for name in ("Cf", "Ikrum", "Vk", "Ckc", "Cgs_kfb"))
    expected = fit.krummenacher_drop(krum, start, 1602e-18, check)
    simulated = PARAMETERS["amp_rest"] - np.interp(check[1:], time, amp)
    assert simulated == pytest.approx(expected[1:], rel=0.01, abs=0.2e-3)
    assert expected[1] > 0.15


def test_discharge_starts_after_the_delay_and_lasts_the_pulse(tmp_path, osdi):
    time, (vin, amp, out, sh, hit, dis_ctl) = simulate(tmp_path, osdi, 0.072, 250e-9)
    fired = fit.crossing(time, hit, 0.6, True)
    start = fit.crossing(time, dis_ctl, 0.6, True, fired)
    end = fit.crossing(time, dis_ctl, 0.6, False, start)
    assert start - fired == pytest.approx(PARAMETERS["delay_time"], abs=1.5e-9)
    assert end - start == pytest.approx(PARAMETERS["pulse_time"], abs=3e-9)

    # amp climbs back to the discharge pair's balance, not beyond it
    before = np.interp(start, time, amp)
    settled = np.interp(end - 1e-9, time, amp)
    assert before < PARAMETERS["amp_rest"] - 0.035
    assert settled == pytest.approx(PARAMETERS["amp_rest"] + PARAMETERS["dis_offset"], abs=1e-3)


def test_fire_couples_its_charge_into_the_input(tmp_path, osdi):
    # Cfire at 20 times its size shows clearly as a step on amp when hit rises. The loop's finite
    # gain makes the step that of Cf (1 + (Cf + Cin + Cs) / (Cf A0)).
    time, (vin, amp, out, sh, hit, dis_ctl) = simulate(tmp_path, osdi, 0.072, 150e-9, Cfire=0.2e-15)
    fired = fit.crossing(time, hit, 0.6, True)
    step = fit.kick(time, amp, fired, before=4e-9, after=10e-9)
    cf, cin, a0 = PARAMETERS["Cf"], PARAMETERS["Cin"], PARAMETERS["A0"]
    assert step == pytest.approx(-0.2e-15 * 1.2 / (cf + (cf + cin + 100e-15) / a0), rel=0.05)

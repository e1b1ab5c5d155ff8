"""The model's parameters from block runs at one corner: the core, then the shaper with the disc."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.netlist import NetlistError, latch_probe  # noqa: E402
from model import fit, spice  # noqa: E402

SENSOR = 100e-15
CHARGE = 384e-18
LARGE_CHARGE = 1602e-18
HALF_THRESHOLD = 0.072

# core run: a 2400 e and a 10 ke hit recover through the Krummenacher alone, and a third
# 2400 e hit is discharged with fire from the bench, 28 ns after it for 30 ns, as in the
# residue bench
HITS = (0.4e-6, 2.6e-6, 6.6e-6)
FIRE_DELAY = 28e-9
FIRE_WIDTH = 30e-9
CORE_END = 6.75e-6

# The Krummenacher fit starts once the CSA has settled, about 20 ns after the charge, and stops
# where amp is within 2 mV of rest, because its rest level is known to about 20 uV.
SETTLED = 20e-9
RECOVERED = 2e-3

# amp's rise is fitted up to 15 ns after the hit, before the Krummenacher has taken much of it.
RISE = 15e-9

# The follower's gain is taken once the shaper's input current has died away, and its output
# resistance over the first 40 ns, while that current flows.
FOLLOWER_GAIN = (0.1e-6, 1.5e-6)
FOLLOWER_EDGE = (2e-9, 40e-9)

# shaper run: a step as the follower gives it for 2400 e, from the follower's output resistance
STEP_TIME = 0.3e-6
SHAPER_FIT = (0.29e-6, 0.5e-6)
SHAPER_END = 0.55e-6


class ParameterError(Exception):
    pass


def pulse(times_charges):
    """A sensor current of 5 ns with 1 ns edges for each (time, charge), as the benches give it."""
    points = [(0, 0)]
    for time, charge in times_charges:
        current = charge / 5e-9
        points += [(time, 0), (time + 1e-9, current), (time + 5e-9, current), (time + 6e-9, 0)]
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def head(title, header, netlist):
    # The fixture brings the channel's files again, and ngspice keeps the first definition of
    # each block, which is the netlist under sign-off.
    return f"""thalpix model: {title}
.include {header}
.include {netlist}
.include {ROOT}/benches/fixture.spice
"""


def core_deck(header, netlist, supply, probe):
    """The extracted core loaded by the shaper, its charge loop opened at amp/fb by a 0 V probe."""
    fire_time = HITS[2] + FIRE_DELAY
    fire = [(0, 0), (fire_time, 0), (fire_time + 1e-9, supply), (fire_time + FIRE_WIDTH, supply),
            (fire_time + FIRE_WIDTH + 1e-9, 0)]
    return head("core", header, netlist) + f"""
Xcore in amp fb out fire fired rst dis_ctl dis_ctl inj vtest_hi vtest_lo vref
+ vb_load vb_casp vb_casn vb_fol vb_krum vb_dis vb_dly vb_pulse vdd 0 core
Vout out shaper_in 0
Xshaper shaper_in sh sh dis_ctl vref_sh vb_sh vb_shp vb_shcasp vb_shcasn vdd 0 shaper
Vloop fb amp dc 0 ac 1

Ihit 0 in {pulse([(HITS[0], CHARGE), (HITS[1], LARGE_CHARGE), (HITS[2], CHARGE)])}
Vfire fire_source 0 pwl({" ".join(f"{time:.6g} {value:.6g}" for time, value in fire)})
Rfire fire_source fire 1k
Cfire fire 0 5f
Vrst rst 0 0
Vinj inj 0 0

* AC analyses start from an operating point alone, so the latch is cleared by a nodeset, and
* amp starts at the Krummenacher's balance.
.nodeset v({probe})=0 v(amp)={{vref_level}} v(fb)={{vref_level}}
.ic v({probe})=0

.control
save v(in) v(amp) v(fb) i(vloop) v(out) i(vout) v(fire) v(dis_ctl)
ac dec 20 10k 200meg
wrdata core_ac.txt v(in) v(amp) v(fb) i(vloop)
tran 0.2n {CORE_END:.6g} 0 1n
wrdata core_tran.txt v(in) v(amp) v(out) i(vout) v(fire) v(dis_ctl)
rusage totalcputime
.endc
.end
"""


def shaper_deck(header, netlist, rest, step, resistance):
    """Shaper loaded by the discriminator and trim DAC as in the channel, fed a step through resistance."""
    source = f"pwl(0 {rest:.6g} {STEP_TIME:.6g} {rest:.6g} {STEP_TIME + 1e-9:.6g} {rest - step:.6g})"
    return head("shaper", header, netlist) + f"""
Xshaper out sh sh 0 vref_sh vb_sh vb_shp vb_shcasp vb_shcasn vdd 0 shaper
Xdisc sh vth hit trim_p trim_n vb_disc vdd 0 disc
Xtrim code0 code1 code2 code3 code4 code5 trim_p trim_n vb_trim vdd 0 trimdac
Vsource source 0 {source}
Rsource source out {resistance:.6g}

.control
save v(source) v(out) v(xshaper.mid) v(xshaper.sum) v(sh) v(hit) v(vth)
tran 0.1n {SHAPER_END:.6g} 0 0.5n
wrdata shaper_tran.txt v(source) v(out) v(xshaper.mid) v(xshaper.sum) v(sh) v(hit) v(vth)
rusage totalcputime
.endc
.end
"""


def window(time, start, stop):
    selected = (time >= start) & (time <= stop)
    if selected.sum() < 10:
        raise ParameterError(f"fewer than 10 points between {start:.4g} and {stop:.4g} s")
    return selected


def core_parameters(folder, supply):
    """Every CSA, Krummenacher, follower and discharge parameter from the core run's tables."""
    frequency, (vin, vamp, vfb, current) = spice.read_table(Path(folder) / "core_ac.txt", 4)
    loop = fit.open_loop(frequency, vin, vamp, vfb, current, SENSOR)

    time, (vin, amp, out, out_current, fire, dis_ctl) = spice.read_table(Path(folder) / "core_tran.txt", 6)
    rest = {name: fit.level(time, wave, HITS[0] - 50e-9, HITS[0] - 1e-9)
            for name, wave in (("in", vin), ("amp", amp), ("out", out))}

    hits = []
    for start, charge, stop in ((HITS[0], CHARGE, HITS[1]), (HITS[1], LARGE_CHARGE, HITS[2])):
        selected = window(time, start + SETTLED, stop - 50e-9)
        drop = rest["amp"] - amp[selected]
        kept = np.nonzero(drop < RECOVERED)[0]
        end = kept[0] if len(kept) else len(drop)
        if end < 20:
            raise ParameterError(f"amp recovered within {RECOVERED * 1e3:g} mV too soon after the hit at {start:.3g} s")
        recovery = time[selected][:end]
        grid = np.linspace(recovery[0], recovery[-1], 300)
        # The charge's centroid is 3 ns after the pulse starts.
        hits.append((start + 3e-9, charge, grid, np.interp(grid, recovery, drop[:end])))
    krum = fit.krummenacher(hits)
    cf, cin = fit.feedback_capacitance(krum["Cf"], loop)

    # The driver's own capacitance is in the AC run, but fb's load is not, so the load on amp
    # and fb together comes from the rise.
    grid = np.arange(HITS[0] - 2e-9, HITS[0] + RISE, 0.05e-9)
    current = np.interp(grid, [HITS[0], HITS[0] + 1e-9, HITS[0] + 5e-9, HITS[0] + 6e-9], [0, 1, 1, 0], left=0, right=0)
    ca, rise_rms = fit.csa_load(grid, rest["amp"] - np.interp(grid, time, amp), current * CHARGE / 5e-9,
                                cf, cin, loop["gm"], loop["A0"], SENSOR)
    # The model puts the Krummenacher's kc on amp through Cgs_kfb in series with Ckc.
    ca -= krum["Cgs_kfb"] * krum["Ckc"] / (krum["Cgs_kfb"] + krum["Ckc"])

    # Fire's edge couples charge into the input, and amp takes it as a small step.
    edge = fit.crossing(time, fire, supply / 2, True, HITS[2])
    cfire = -fit.kick(time, amp, edge) * krum["Cf"] / supply

    selected = window(time, HITS[0] + FOLLOWER_GAIN[0], HITS[0] + FOLLOWER_GAIN[1])
    afol, _ = fit.slope(amp[selected] - rest["amp"], out[selected] - rest["out"])

    # While the shaper's input takes current, out departs from Afol times amp's step by the
    # follower's output resistance times that current.
    selected = window(time, HITS[0] + FOLLOWER_EDGE[0], HITS[0] + FOLLOWER_EDGE[1])
    shortfall = afol * (amp[selected] - rest["amp"]) - (out[selected] - rest["out"])
    rfol, _ = fit.slope(out_current[selected], shortfall)

    selected = window(time, HITS[2] - 50e-9, CORE_END)
    timing = fit.discharge(time[selected], fire[selected], dis_ctl[selected], amp[selected], supply)

    checks = {"gk_check": krum["Ikrum"] / (2 * krum["Vk"]) / (loop["krum_rate"] * cf)}
    for name, value in (("Ca", ca), ("Afol", afol), ("Rfol", rfol), ("tau", timing["tau"]), ("delay", timing["delay"]),
                        ("pulse", timing["pulse"])):
        if not value > 0:
            raise ParameterError(f"{name} = {value:.4g}, not positive")
    return {
        "Cf": cf, "Cin": cin, "gm": loop["gm"], "A0": loop["A0"], "Ca": ca, "Cfire": cfire,
        "in_rest": rest["in"], "amp_rest": rest["amp"],
        "Ikrum": krum["Ikrum"], "Vk": krum["Vk"], "Ckc": krum["Ckc"], "Cgs_kfb": krum["Cgs_kfb"],
        "Afol": afol, "Rfol": rfol, "out_rest": rest["out"],
        # The discharge pair is a weak-inversion PMOS pair like the Krummenacher's, so it gets the
        # same tanh width, and its tail follows from the time constant of amp's return.
        "Idis": 2 * krum["Vk"] * cf / timing["tau"], "Vd": krum["Vk"],
        "dis_offset": timing["settled"] - rest["amp"],
        "delay_time": timing["delay"], "pulse_time": timing["pulse"],
    }, {"Cf_step": krum["Cf"], "krum_rms": krum["rms"], "input_misfit": loop["input_misfit"], "rise_rms": rise_rms,
        "Ca_driver": loop["Ca"],
        "tau_dis": timing["tau"], **checks}


def shaper_parameters(folder, supply, core):
    """The shaper's parameters and the discriminator's delay from the shaper run's table."""
    time, (source, out, mid, summing, sh, hit, vth) = spice.read_table(Path(folder) / "shaper_tran.txt", 7)
    rests = [fit.level(time, wave, STEP_TIME - 50e-9, STEP_TIME - 1e-9) for wave in (source, out, mid, summing, sh)]
    deviations = [wave - rest for wave, rest in zip((source, out, mid, summing, sh), rests)]
    shaped = fit.shaper(time, *deviations, core["Rfol"], *SHAPER_FIT)

    crossed = fit.crossing(time, sh - vth, 0, True, STEP_TIME)
    fired = fit.crossing(time, hit, supply / 2, True, STEP_TIME)
    if fired < crossed:
        raise ParameterError("hit rose before sh crossed vth")
    parameters = {name: shaped[name] for name in ("R1", "C1", "Cmid", "Cf2", "Rf2", "Csum", "gm_sh", "Csh", "tau_mirror")}
    parameters.update({"sh_rest": rests[4], "disc_delay": fired - crossed})
    return parameters, {"shaper_rms": shaped["rms"], "shaper_peak_error_pct": shaped["peak_error_pct"]}


def corner_parameters(folder=None, header=None, netlist=None, supply=None):
    """Block runs at the corner that signoff sets, in its run folder: (parameters, checks, CPU seconds)."""
    folder = Path(folder or os.environ["SIGNOFF_DIR"])
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    supply = float(supply if supply is not None else os.environ["SIGNOFF_VDD"])
    try:
        probe = latch_probe(Path(netlist).read_text())
    except NetlistError as error:
        raise ParameterError(str(error)) from error

    _, core_seconds = spice.run(folder, "core", core_deck(header, netlist, supply, probe))
    core, checks = core_parameters(folder, supply)

    step = core["Afol"] * CHARGE / checks["Cf_step"]
    _, shaper_seconds = spice.run(folder, "shaper", shaper_deck(header, netlist, core["out_rest"], step, core["Rfol"]))
    shaped, shaper_checks = shaper_parameters(folder, supply, core)

    parameters = {**core, **shaped, "vdd": supply}
    for name, value in parameters.items():
        if not np.isfinite(value):
            raise ParameterError(f"{name} = {value}, not finite")
    return parameters, {**checks, **shaper_checks}, core_seconds + shaper_seconds

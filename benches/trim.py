#!/usr/bin/env python3
"""Trim bench: one mismatch sample's threshold at mid code, its trim code, and its threshold after trim."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import spicelog  # noqa: E402
from measure.netlist import NetlistError, latch_probe  # noqa: E402
from measure.runtime import RuntimeLogError, cpu_seconds  # noqa: E402

# The global threshold sits 72 mV above the shaper's designed rest level (vref_sh), about 1200 e.
# Trim aims every pixel at 1200 e, as a calibration from S-curves in injected charge does, so
# the pixel's own gain sets its target in mV.
VREF_SH = 0.5
THRESHOLD_ABOVE = 0.072
TARGET_E = 1200
CHARGE_E = 2400

CODES = 64
MID_CODE = 32

# The first run starts with the gain pulse and the threshold out of reach. Then rst holds the
# fire latch clear, so a trip starts no discharge and the shaper stays at rest, and vth falls
# slowly through the trips. Approached from above, with hit low and the hysteresis off, a trip
# is the level that a rising pulse must pass.
GAIN_END = 0.3e-6
PEAK_WINDOW = (50e-9, 0.25e-6)
GRID = (45e-9, 135e-9, 1e-9)
SETTLE = 0.2e-6
FIRST_SETTLE = 0.1e-6
TAIL = 50e-9

# At 40 mV/us the discriminator lags vth by 1.1 mV at code 0 to 1.8 mV at code 63, which puts
# the LSB about 1.8 % high. Steps of 2.5 ns follow hit as it starts to switch. With 10 ns steps
# (at 10 mV/us) 9 of 512 trips stopped with a time step too small, and with 2.5 ns none of 600.
RATE = 40e3
MAX_STEP = 2.5e-9

# The first run looks for the mid-code trip within 32 mV of the rest level, and for the end codes
# 32 and 31 steps away at any LSB up to 0.9 mV. One falling ramp finds all three. It starts at
# code 0, and two flip-flops clocked by hit step the code to mid and then to 63. Each step raises
# the threshold by 9 mV or more (at an LSB of 0.3 mV or more), so hit falls again.
SPREAD = 0.032
LSB_MAX = 0.9e-3
LADDER = (0, MID_CODE, CODES - 1)

# A code's trip must lie well below the last code's, by more than the hysteresis, or hit rose
# twice for one code.
STEP_MIN = 0.005

# The second run knows where its trips lie and scans 4 mV either side. A run that drew another
# mismatch sample moves the mid-code trip by millivolts. A ramp that starts only 1 mV above the
# trip moves it by 0.5 mV, because the discriminator has not yet settled from the reset step.
MARGIN = 0.004
RESET = 0.01
SAME_TRIP = 50e-6

# The ends of the specification's temperature range. At tt a trimmed trip moved by about 1 mV
# between them, well inside the 4 mV window.
TEMPERATURES = (0, 70)
RERUN_STEP = 2e-9


class TrimError(Exception):
    pass


def pick_code(threshold_mv, target_mv, lsb_mv):
    """The code whose threshold lies nearest the target.

    threshold_mv is the pixel's threshold at the mid code and lsb_mv the threshold's rise for one code step.
    A higher code raises the threshold, so lsb_mv must be positive; a pixel that sits high gets a code below 32.
    """
    if not all(map(math.isfinite, (threshold_mv, target_mv, lsb_mv))):
        raise ValueError("threshold, target and LSB must be finite numbers")
    if lsb_mv <= 0:
        raise ValueError(f"an LSB of {lsb_mv} mV: a higher code must raise the threshold")
    code = MID_CODE + round((target_mv - threshold_mv) / lsb_mv)
    return min(max(code, 0), CODES - 1)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def channel():
    """The channel's instances from the benches' top level, with the scan's own threshold and code nodes."""
    text = (ROOT / "benches" / "channel_top.spice").read_text()
    nodes = {"vth": "scan_vth", **{f"code{bit}": f"scan_code{bit}" for bit in range(6)}}
    lines = []
    for line in text.splitlines():
        if line.startswith(("X", "+")):
            line = " ".join(nodes.get(word, word) for word in line.split())
        lines.append(line)
    return "\n".join(lines)


def ladder_window():
    """Top and bottom of the first run's ramp: code 0's highest trip and code 63's lowest."""
    return (VREF_SH + SPREAD + (MID_CODE - LADDER[0]) * LSB_MAX,
            VREF_SH - SPREAD - (LADDER[-1] - MID_CODE) * LSB_MAX)


def head(rst, probe, header, netlist):
    # The fixture brings the channel's files again, and ngspice keeps the first definition of each
    # block, which is the netlist under sign-off.
    return f"""* thalpix trim sample
.include {header}
.include {netlist}
.include {ROOT}/benches/fixture.spice
{channel()}

* The fixture's own threshold tracks sh and steps at t_base and t_set. One such step fell on a
* trip and stopped a run with a time step too small, so it is held still.
.param adaptive=0 t_base=0 t_set=0

Rscan_vth scan_vth_source scan_vth 1k
Cscan_vth scan_vth 0 10p
Vrst rst 0 {rst}
Vinj inj 0 0
.ic v({probe})=0

* The other pixels of a column load vb_trim with their unit gates. Without that load one pixel's
* code step kicks the line by 8 mV, which takes about 10 us to settle.
Cscan_column vb_trim 0 500p
"""


def control(end, measures, reruns=(), temperature=None, step=MAX_STEP):
    """The run to `end` with its measures, then each (temperature, end, measures) rerun of the same circuit.

    With a temperature the first run is made there instead of at the header's.
    """
    lines = ["save v(sh) v(hit) v(scan_vth)"]
    if temperature is not None:
        lines.append(f"option temp={temperature:g}")
    lines += [f"tran 1n {end:.6g} 0 {step:.6g}", *measures]
    for rerun_temperature, rerun_end, rerun_measures in reruns:
        lines += [f"option temp={rerun_temperature:g}", f"tran 1n {rerun_end:.6g} 0 {step:.6g}", *rerun_measures]
    lines.append("rusage totalcputime")
    return ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def trip(index, supply, start, stop, rise=1):
    return (f"meas tran trip_{index} find v(scan_vth) when v(hit)={supply / 2:.6g} rise={rise} "
            f"td={start:.6g} from={start:.6g} to={stop:.6g}")


def hot_cold_name(temperature):
    return f"trip_at_{temperature:g}c"


def scan_deck(supply, probe, header, netlist):
    """The first run: gain_uv_per_e, and the trips of the ladder's codes as trip_0, trip_1, trip_2."""
    # Flat corners every nanosecond over the pulse keep the time step at 1 ns where the peak is
    # found, because 2.5 ns steps put the peak 0.5 % high.
    start, stop, step = GRID
    grid = [(start + index * step, 0.8) for index in range(round((stop - start) / step) + 1)]
    top, bottom = ladder_window()
    ramp = GAIN_END + SETTLE
    end = ramp + (top - bottom) / RATE
    vth = [(0, 0.8), *grid, (GAIN_END + 50e-9, 0.8), (GAIN_END + 100e-9, top), (ramp, top), (end, bottom)]
    rst = pwl([(0, 0), (GAIN_END - 50e-9, 0), (GAIN_END - 40e-9, supply)])

    # The flip-flops stay reset through the kick that rst gives the shaper, which fires hit once.
    arm = GAIN_END + 150e-9
    first = LADDER[1] ^ LADDER[0]
    drive = " ".join("scan_first_d" if first >> bit & 1 else "scan_second_d" for bit in range(6))
    codes = " ".join(f"scan_code{bit}" for bit in range(6))
    measures = [
        "meas tran rest find v(sh) at=45n",
        f"meas tran peak max v(sh) from={PEAK_WINDOW[0]:.6g} to={PEAK_WINDOW[1]:.6g}",
        f"let gain_uv_per_e = 1e6 * (peak - rest) / {CHARGE_E}",
        "print gain_uv_per_e",
        *(trip(index, supply, ramp, end + TAIL, rise=index + 1) for index in range(len(LADDER))),
    ]
    return head(rst, probe, header, netlist) + f"""
Vscan_vth scan_vth_source 0 {pwl(vth)}
Ihit 0 in pulse(0 {{384a/5n}} 50n 1n 1n 4n 1 1)

* code ladder
Vscan_reset scan_reset 0 {pwl([(0, supply), (arm, supply), (arm + 5e-9, 0)])}
Ascan_in [hit scan_reset] [scan_hit_d scan_reset_d] scan_adc
Ascan_one scan_one_d scan_pullup
Ascan_first scan_one_d scan_hit_d null scan_reset_d scan_first_d null scan_dff
Ascan_second scan_first_d scan_hit_d null scan_reset_d scan_second_d null scan_dff
Ascan_out [{drive}] [{codes}] scan_dac
.model scan_adc adc_bridge in_low={supply / 2:.6g} in_high={supply / 2:.6g}
.model scan_pullup d_pullup
.model scan_dff d_dff
.model scan_dac dac_bridge out_low=0 out_high={supply:.6g} out_undef={supply / 2:.6g} t_rise=5n t_fall=5n

""" + control(end + TAIL, measures)


def check_deck(segments, supply, probe, header, netlist, temperatures=(), temperature=None, step=MAX_STEP):
    """The second run: the trip of each (code, top, bottom) segment as trip_0, trip_1, ...

    The first segment runs again at each of the temperatures, with the same codes and, in the same
    ngspice run, the same mismatch, and its trip comes out as trip_at_0c, trip_at_70c, ... With a
    temperature and a largest step, the whole run is made there with that step.
    """
    # No pulse comes, so rst holds the latch clear from the operating point on. The operating
    # point has vth out of reach too, because one near a trip took three times the iterations.
    vth = [(0, 0.8)]
    bits = {bit: [(0, supply if segments[0][0] >> bit & 1 else 0)] for bit in range(6)}
    measures = []
    time = 0
    for index, (code, top, bottom) in enumerate(segments):
        # The code moves first and vth 50 ns later, with slow edges, to spare the time step when
        # hit falls. vth passes 10 mV above the window, because a trip only 4 mV below the last
        # ramp's end lies within the hysteresis and hit would stay high.
        # The first code is set from the operating point, so its ramp can start sooner.
        ramp = (top - bottom) / RATE
        settle = SETTLE if index else FIRST_SETTLE
        vth += [(time + settle / 4, vth[-1][1]), (time + settle / 2, top + RESET), (time + 3 * settle / 4, top),
                (time + settle, top), (time + settle + ramp, bottom)]
        if index:
            for bit, points in bits.items():
                points += [(time, points[-1][1]), (time + 5e-9, supply if code >> bit & 1 else 0)]
        measures.append(trip(index, supply, time + settle, time + settle + ramp))
        time += settle + ramp + TAIL
        if not index:
            first = (time - TAIL, measures[0].replace("trip_0 ", "{name} ", 1))
    reruns = [(temperature, first[0], [first[1].format(name=hot_cold_name(temperature))]) for temperature in temperatures]
    sources = "\n".join(f"Vscan_code{bit} scan_code{bit} 0 {pwl(points)}" for bit, points in bits.items())
    return head(f"{supply:.6g}", probe, header, netlist) + f"""
Vscan_vth scan_vth_source 0 {pwl(vth)}
Ihit 0 in 0
{sources}

""" + control(time - TAIL, measures, reruns, temperature, step)


TROUBLE = re.compile(r"^\s*fatal|too small|aborted|non-existent node", re.I | re.M)
ERRORS = re.compile(r"^\s*error|failed!", re.I | re.M)
MISSED = re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!", re.I | re.M)


class MissedTrip(TrimError):
    pass


class StepTooSmall(TrimError):
    """ngspice stopped an analysis with a time step too small. The log holds what the others printed."""

    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log


def figures(log, names):
    """The named figures from an ngspice log, each printed exactly once as 'name = number'."""
    try:
        return spicelog.figures(log, names)
    except spicelog.SpiceLogError as error:
        raise TrimError(str(error)) from None


def check_log(log, returncode, names):
    """The figures of a finished ngspice run, or the reason why it failed."""
    trouble = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    stopped = [line for line in trouble if "too small" in line.lower()]
    if stopped:
        raise StepTooSmall(f"ngspice failed: {stopped[0]}", log)
    if trouble:
        raise TrimError(f"ngspice failed: {trouble[0]}")
    missed = MISSED.findall(log)
    if missed:
        raise MissedTrip(f"ngspice found no {', '.join(missed)}")
    errors = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
    if returncode or errors:
        raise TrimError(f"ngspice failed: {errors[0] if errors else f'exit code {returncode}'}")
    return figures(log, names)


def simulate(name, text, names):
    folder = Path(os.environ["SIGNOFF_DIR"])
    path, log, returncode = spicelog.run_deck(folder, name, text)
    try:
        found = check_log(log, returncode, names)
        seconds = cpu_seconds(folder / f"{name}.log")
    except StepTooSmall as error:
        raise StepTooSmall(f"{path.name}: {error}", error.log) from error
    except (TrimError, RuntimeLogError) as error:
        raise type(error)(f"{path.name}: {error}") from error
    return found, seconds


def printed_once(log, names):
    """Those of the named figures that the log prints exactly once as a number."""
    found = {}
    for name in names:
        try:
            found.update(figures(log, [name]))
        except TrimError:
            pass
    return found


def threshold_mv(trip):
    """How far a pulse must rise above the rest level to fire, from the trip level of vth."""
    return 1000 * (VREF_SH + THRESHOLD_ABOVE - trip)


def pick(scan):
    """The gain in V/e, the mid-code threshold and the LSB in mV, and the trim code, from the first run."""
    low, mid, high = (scan[f"trip_{index}"] for index in range(len(LADDER)))
    if not (low - mid > STEP_MIN and mid - high > STEP_MIN):
        raise TrimError(f"trips at {low:.4f}, {mid:.4f} and {high:.4f} V for codes {LADDER}: each must lie "
                        f"{STEP_MIN * 1000:g} mV or more below the last")
    gain = scan["gain_uv_per_e"] * 1e-6
    before = threshold_mv(mid)
    lsb = (threshold_mv(high) - threshold_mv(low)) / (LADDER[-1] - LADDER[0])
    return gain, before, lsb, pick_code(before, 1000 * TARGET_E * gain, lsb)


def check_segments(mid, lsb, code):
    """The second run's segments: the trim code where its trip should lie, then the mid code again."""
    expected = mid - (code - MID_CODE) * lsb * 1e-3
    return [(code, expected + MARGIN, expected - MARGIN), (MID_CODE, mid + MARGIN, mid - MARGIN)]


def main():
    supply = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    probe = latch_probe(Path(netlist).read_text())

    scan, first_seconds = simulate("scan", scan_deck(supply, probe, header, netlist),
                                   ["gain_uv_per_e", *(f"trip_{index}" for index in range(len(LADDER)))])
    gain, before, lsb, code = pick(scan)

    # The mid code runs again after the trim code, so a second run that drew another sample is
    # caught. The trim code runs once more at each end of the temperature range, with the codes
    # picked here. Those thresholds are given in electrons at this run's gain, because a gain
    # pulse at each temperature would take the sample over its minute.
    mid = scan["trip_1"]
    segments = check_segments(mid, lsb, code)
    reruns = {hot_cold_name(temperature): temperature for temperature in TEMPERATURES}
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        check, second_seconds = simulate("trimmed", check_deck(segments, supply, probe, header, netlist, TEMPERATURES),
                                         ["trip_0", "trip_1", *reruns])
    except MissedTrip as error:
        raise TrimError(f"{error}: code {code} or the mid code did not trip within {MARGIN * 1000:g} mV of "
                        "where the first run put it, so the second run may have drawn another mismatch sample") from error
    except StepTooSmall as error:
        # About one rerun in sixty stopped at its trip with a time step too small, and the same
        # rerun with 2 or 3 ns steps ran through, so a stopped rerun is made again on its own with
        # 2 ns. The 27 C trips must be there.
        check = printed_once(error.log, ["trip_0", "trip_1", *reruns])
        if "trip_0" not in check or "trip_1" not in check:
            raise
        second_seconds = cpu_seconds(folder / "trimmed.log")
        for name in [name for name in reruns if name not in check]:
            again, seconds = simulate(f"trimmed_{name}", check_deck(segments[:1], supply, probe, header, netlist,
                                                                     temperature=reruns[name], step=RERUN_STEP), ["trip_0"])
            check[name] = again["trip_0"]
            second_seconds += seconds
    if abs(check["trip_1"] - mid) > SAME_TRIP:
        raise TrimError(f"the mid-code trip moved from {mid:.6f} to {check['trip_1']:.6f} V, "
                        "so the second run drew another mismatch sample")
    after = threshold_mv(check["trip_0"])
    drifted = {temperature: threshold_mv(check[hot_cold_name(temperature)]) for temperature in TEMPERATURES}

    print(f"gain_uv_per_e = {gain * 1e6:.4f}")
    print(f"thr_before_mv = {before:.4f}")
    print(f"thr_before_e = {before * 1e-3 / gain:.3f}")
    print(f"trim_lsb_mv = {lsb:.4f}")
    print(f"trim_code = {code}")
    print(f"thr_after_mv = {after:.4f}")
    print(f"thr_after_e = {after * 1e-3 / gain:.3f}")
    for temperature, threshold in drifted.items():
        print(f"thr_after_{temperature:g}c_mv = {threshold:.4f}")
        print(f"thr_after_{temperature:g}c_e = {threshold * 1e-3 / gain:.3f}")
    print(f"cpu_s = {first_seconds + second_seconds:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, NetlistError, RuntimeLogError, ValueError) as error:
        sys.exit(f"trim: {error}")

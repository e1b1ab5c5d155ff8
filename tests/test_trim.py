import math
import re

import pytest

from benches import trim

VDD = 1.2
PROBE = "xcore.xcontrol_q"


def pwl_points(text, source):
    match = re.search(rf"^{source} \S+ 0 pwl\(([^)]*)\)", text, re.M)
    assert match, source
    numbers = [float(word) for word in match.group(1).split()]
    return list(zip(numbers[::2], numbers[1::2]))


def level(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def code_at(text, time):
    return sum(1 << bit for bit in range(6) if level(pwl_points(text, f"Vscan_code{bit}"), time) > VDD / 2)


def windows(text):
    """Start and end of each trip measurement, by its index."""
    found = re.findall(r"^meas tran trip_(\d+) find v\(scan_vth\) when v\(hit\)=0\.6 rise=(\d+) td=(\S+) from=(\S+) to=(\S+)$",
                       text, re.M)
    return {int(index): (int(rise), float(start), float(stop)) for index, rise, start, _, stop in found}


# deck text

def test_check_run_sets_each_segments_code_and_window():
    segments = [(32, 0.502, 0.494), (29, 0.5075, 0.4995)]
    text = trim.check_deck(segments, VDD, PROBE, "header.spice", "cells.spice")
    vth = pwl_points(text, "Vscan_vth")
    assert vth[0] == (0, 0.8)
    assert sorted(windows(text)) == [0, 1]
    for index, (code, top, bottom) in enumerate(segments):
        rise, start, stop = windows(text)[index]
        assert rise == 1
        assert code_at(text, start) == code
        assert code_at(text, stop) == code
        assert level(vth, start) == pytest.approx(top, abs=1e-9)
        assert level(vth, stop) == pytest.approx(bottom, abs=1e-9)
        assert (top - bottom) / (stop - start) == pytest.approx(trim.RATE)
    assert "Vrst rst 0 1.2\n" in text


def test_check_run_lets_hit_fall_before_each_ramp():
    # The trim code's trip may lie 4 mV under the mid code's ramp end, inside the 3 mV hysteresis.
    segments = [(32, 0.502, 0.494), (27, 0.498, 0.490)]
    text = trim.check_deck(segments, VDD, PROBE, "header.spice", "cells.spice")
    vth = pwl_points(text, "Vscan_vth")
    first_stop, second_start = windows(text)[0][2], windows(text)[1][1]
    between = [level for time, level in vth if first_stop < time < second_start]
    assert max(between) > 0.498 + 0.005
    assert level(vth, second_start) == pytest.approx(0.498, abs=1e-9)


def test_check_run_moves_the_code_before_vth():
    text = trim.check_deck([(32, 0.502, 0.494), (29, 0.5075, 0.4995)], VDD, PROBE, "header.spice", "cells.spice")
    vth = pwl_points(text, "Vscan_vth")
    first_stop, second_start = windows(text)[0][2], windows(text)[1][1]
    moves = [time for time in (first_stop + step * 1e-9 for step in range(400)) if time < second_start]
    code_moved = next(time for time in moves if code_at(text, time) == 29)
    vth_moved = next(time for time in moves if level(vth, time) > 0.5)
    assert code_moved < vth_moved


def reruns(text):
    """Each rerun's temperature, its end time and its measure lines, from the control block."""
    control = text[text.index(".control"):]
    parts = re.split(r"^option temp=(\S+)\n", control, flags=re.M)[1:]
    found = []
    for temperature, body in zip(parts[::2], parts[1::2]):
        end = float(re.match(r"tran 1n (\S+) 0 ", body).group(1))
        found.append((float(temperature), end, re.findall(r"^meas .*$", body, re.M)))
    return found


def test_check_run_repeats_the_first_segment_at_each_temperature():
    segments = [(27, 0.504, 0.496), (32, 0.501, 0.493)]
    text = trim.check_deck(segments, VDD, PROBE, "header.spice", "cells.spice", (0, 70))
    rise, start, stop = windows(text)[0]
    assert [(temperature, len(lines)) for temperature, _, lines in reruns(text)] == [(0, 1), (70, 1)]
    for temperature, end, (line,) in reruns(text):
        assert line.startswith(f"meas tran trip_at_{temperature:g}c find v(scan_vth) when v(hit)=0.6 rise=1 ")
        assert f"from={start:.6g} to={stop:.6g}" in line
        assert stop <= end < windows(text)[1][1]
    assert text.index("tran 1n") < text.index("meas tran trip_1 ") < text.index("option temp=0")


def test_check_run_without_temperatures_runs_once():
    text = trim.check_deck([(27, 0.504, 0.496)], VDD, PROBE, "header.spice", "cells.spice")
    assert "option temp" not in text
    assert text.count("\ntran ") == 1


def test_scan_run_steps_the_code_along_the_ladder():
    text = trim.scan_deck(VDD, PROBE, "header.spice", "cells.spice")
    drive, codes = re.search(r"^Ascan_out \[([^]]*)\] \[([^]]*)\] scan_dac$", text, re.M).groups()
    bits = {int(node.removeprefix("scan_code")): source for node, source in zip(codes.split(), drive.split())}
    assert sorted(bits) == list(range(6))

    def code(first, second):
        state = {"scan_first_d": first, "scan_second_d": second}
        return sum(state[source] << bit for bit, source in bits.items())

    assert [code(0, 0), code(1, 0), code(1, 1)] == [0, 32, 63] == list(trim.LADDER)

    # Both flip-flops are clocked by hit and reset until the ramp; the second one takes the first's output.
    assert "Ascan_in [hit scan_reset] [scan_hit_d scan_reset_d] scan_adc" in text
    assert "Ascan_first scan_one_d scan_hit_d null scan_reset_d scan_first_d null scan_dff" in text
    assert "Ascan_second scan_first_d scan_hit_d null scan_reset_d scan_second_d null scan_dff" in text


def test_scan_run_finds_one_trip_per_rise_on_one_ramp():
    text = trim.scan_deck(VDD, PROBE, "header.spice", "cells.spice")
    found = windows(text)
    assert sorted(found) == [0, 1, 2]
    assert [found[index][0] for index in range(3)] == [1, 2, 3]
    start = found[0][1]
    assert all(found[index][1] == start for index in range(3))

    vth = pwl_points(text, "Vscan_vth")
    top, bottom = trim.ladder_window()
    assert level(vth, start) == pytest.approx(top, abs=1e-9)
    assert top == pytest.approx(0.5 + 0.032 + 32 * 0.9e-3)
    assert bottom == pytest.approx(0.5 - 0.032 - 31 * 0.9e-3)
    assert level(vth, start + 1e-6) == pytest.approx(top - trim.RATE * 1e-6, abs=1e-9)

    # The flip-flops are released after the kick of rst and before the ramp.
    reset = pwl_points(text, "Vscan_reset")
    assert level(reset, trim.GAIN_END) > VDD / 2
    assert level(reset, start) < VDD / 2


def test_both_runs_clear_the_latch_by_the_name_given():
    for text in (trim.scan_deck(VDD, "xcore.xcontrol.q", "h", "n"),
                 trim.check_deck([(32, 0.502, 0.494)], VDD, "xcore.xcontrol.q", "h", "n")):
        assert ".ic v(xcore.xcontrol.q)=0" in text


def test_gain_pulse_is_2400_electrons():
    text = trim.scan_deck(VDD, PROBE, "header.spice", "cells.spice")
    assert "Ihit 0 in pulse(0 {384a/5n} 50n 1n 1n 4n 1 1)" in text
    assert "let gain_uv_per_e = 1e6 * (peak - rest) / 2400" in text


# ngspice output

LOG = """No. of Data Rows : 2233
rest                =  4.980639e-01
peak                =  6.424369e-01 at=  8.200000e-08
gain_uv_per_e = 6.0185958333e+01
trip_0              =  5.167590e-01
trip_1              =  4.979167e-01
trip_2              =  4.798304e-01
Total elapsed time (seconds) = 15.231
Note: Simulation executed from .control section
"""
NAMES = ["gain_uv_per_e", "trip_0", "trip_1", "trip_2"]


def test_figures_are_read():
    assert trim.check_log(LOG, 0, NAMES) == {
        "gain_uv_per_e": 60.185958333, "trip_0": 0.516759, "trip_1": 0.4979167, "trip_2": 0.4798304}
    assert trim.figures(LOG, ["peak"]) == {"peak": 0.6424369}


def test_missing_figure_fails():
    with pytest.raises(trim.TrimError, match="trip_1 is printed 0 times"):
        trim.check_log(LOG.replace("trip_1  ", "trap_1  "), 0, NAMES)


@pytest.mark.parametrize("garbled", ["4.97.9e-01", "nan", "-", "inf", "4.979167e-01x", ""])
def test_garbled_figure_fails(garbled):
    with pytest.raises(trim.TrimError, match="is no number"):
        trim.check_log(LOG.replace("4.979167e-01", garbled), 0, NAMES)


def test_figure_printed_twice_fails():
    with pytest.raises(trim.TrimError, match="printed 2 times"):
        trim.check_log(LOG + "trip_0 = 0.5\n", 0, NAMES)


def test_failed_measure_names_the_trip():
    log = LOG.replace("trip_2              =  4.798304e-01\n",
                      " meas tran trip_2 find v(scan_vth) when v(hit)=0.6 rise=3 td=6e-07 from=6e-07 to=2.5e-05 failed!\n")
    with pytest.raises(trim.MissedTrip, match="no trip_2"):
        trim.check_log(log, 0, NAMES)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 3.67937e-05, timestep = 1.25e-19: trouble with node \"vb_fol\"",
    "Warning : IC on non-existent node - xcore.xcontrol.q, ignored",
    "Error: measure  trip_1  find(AT) : out of interval",
    "tran simulation(s) aborted",
])
def test_ngspice_trouble_fails(line):
    with pytest.raises(trim.TrimError):
        trim.check_log(LOG + line + "\n", 0, NAMES)


def test_exit_code_fails():
    with pytest.raises(trim.TrimError, match="exit code 1"):
        trim.check_log(LOG, 1, NAMES)


# trim arithmetic

def test_pick_from_known_trips():
    # 75 mV at mid code, 38 mV over 63 codes, target 1200 e at 60 uV/e = 72 mV: 5 codes down.
    scan = {"gain_uv_per_e": 60.0, "trip_0": 0.516, "trip_1": 0.497, "trip_2": 0.478}
    gain, before, lsb, code = trim.pick(scan)
    assert gain == pytest.approx(60e-6)
    assert before == pytest.approx(75.0)
    assert lsb == pytest.approx(38.0 / 63)
    assert code == 27


def test_pick_refuses_trips_out_of_order():
    with pytest.raises(trim.TrimError, match="below the last"):
        trim.pick({"gain_uv_per_e": 60.0, "trip_0": 0.478, "trip_1": 0.497, "trip_2": 0.516})


def test_pick_refuses_a_second_rise_for_one_code():
    # hit rose again 1 mV after the step to mid code
    with pytest.raises(trim.TrimError, match="below the last"):
        trim.pick({"gain_uv_per_e": 60.0, "trip_0": 0.516, "trip_1": 0.515, "trip_2": 0.497})


def test_check_segments_put_the_trim_code_where_its_trip_should_lie():
    # Five codes below mid lowers the threshold by 3 mV, so the trip lies 3 mV higher.
    segments = trim.check_segments(0.497, 0.6, 27)
    assert segments[0] == pytest.approx((27, 0.504, 0.496))
    assert segments[1] == pytest.approx((32, 0.501, 0.493))


def test_threshold_is_measured_from_the_global_threshold():
    assert trim.threshold_mv(0.5) == pytest.approx(72.0)
    assert trim.threshold_mv(0.49) == pytest.approx(82.0)


# a rerun stopped with a time step too small

STOPPED = """trip_0              =  5.007550e-01
trip_1              =  5.045561e-01
 meas tran trip_at_0c find v(scan_vth) when v(hit)=0.6 rise=1 td=1e-07 from=1e-07 to=3e-07 failed!
trip_at_70c         =  5.010151e-01
doAnalyses: TRAN:  Timestep too small; time = 2.1125e-07, timestep = 3.125e-21: trouble with node "vb_load"
tran simulation(s) aborted
"""


def test_time_step_too_small_keeps_the_log():
    with pytest.raises(trim.StepTooSmall, match="too small") as raised:
        trim.check_log(STOPPED, 0, ["trip_0", "trip_1", "trip_at_0c", "trip_at_70c"])
    assert raised.value.log == STOPPED


def test_only_the_printed_figures_are_kept():
    found = trim.printed_once(STOPPED, ["trip_0", "trip_1", "trip_at_0c", "trip_at_70c"])
    assert found == {"trip_0": 0.500755, "trip_1": 0.5045561, "trip_at_70c": 0.5010151}


def test_other_trouble_is_no_stopped_step():
    with pytest.raises(trim.TrimError, match="non-existent") as raised:
        trim.check_log("Error: non-existent node scan_vth\n", 0, ["trip_0"])
    assert not isinstance(raised.value, trim.StepTooSmall)


def test_rerun_on_its_own_runs_at_its_temperature_with_its_step():
    text = trim.check_deck([(27, 0.504, 0.496)], VDD, PROBE, "header.spice", "cells.spice", temperature=0, step=2e-9)
    control = text[text.index(".control"):]
    assert control.index("option temp=0") < control.index("tran 1n")
    assert re.search(r"^tran 1n \S+ 0 2e-09$", control, re.M)
    assert control.count("option temp") == 1


# trim code choice

def test_high_pixel_gets_a_lower_code():
    # 6 mV high at 0.6 mV a step: ten codes down.
    assert trim.pick_code(86.0, 80.0, 0.6) == 22


def test_low_pixel_gets_a_higher_code():
    assert trim.pick_code(74.0, 80.0, 0.6) == 42


def test_steps_round_to_the_nearest_code():
    assert trim.pick_code(80.0, 80.0, 0.6) == 32
    assert trim.pick_code(80.35, 80.0, 0.6) == 31
    assert trim.pick_code(80.25, 80.0, 0.6) == 32


def test_lsb_scales_the_correction():
    assert trim.pick_code(86.0, 80.0, 1.2) == 27


def test_range_is_clipped():
    assert trim.pick_code(200.0, 80.0, 0.6) == 0
    assert trim.pick_code(0.0, 80.0, 0.6) == 63


@pytest.mark.parametrize("lsb", [0.0, -0.6])
def test_wrong_direction_is_refused(lsb):
    with pytest.raises(ValueError, match="raise the threshold"):
        trim.pick_code(86.0, 80.0, lsb)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_numbers_are_refused(value):
    with pytest.raises(ValueError):
        trim.pick_code(value, 80.0, 0.6)

#!/usr/bin/env python3
"""Trim bench: one mismatch sample's threshold at mid code, its trim code, and its threshold after trim."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from calib.scurve import MID_CODE, pick_code  # noqa: E402

# The global threshold sits 72 mV above the shaper's designed rest level (vref_sh), about 1200 e.
# Trim aims every pixel at 1200 e, as a calibration from S-curves in injected charge does, so
# the pixel's own gain sets its target in mV.
VREF_SH = 0.5
THRESHOLD_ABOVE = 0.072
TARGET_E = 1200
CHARGE_E = 2400

# The gain pulse comes first with the threshold out of reach. Then rst holds the fire latch clear,
# so a trip starts no discharge and the shaper stays at rest. Each scanned code gets a
# segment: the code is set and vth jumps above the rest level, and after 0.2 us vth falls at
# 60 mV/us through the window until hit rises. The discriminator's 10 ns delay lags the trip
# by about 0.6 mV, nearly the same for every sample.
GAIN_END = 0.4e-6
SEGMENT = 2.4e-6
SETTLE = 0.2e-6
RAMP = 2.0e-6
WINDOW = (0.56, 0.44)


def segments(codes):
    return [(code, GAIN_END + index * SEGMENT) for index, code in enumerate(codes)]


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


def deck(codes, supply):
    """One run: the gain from a 2400 e pulse, then the trip level of vth at each code, as trip_0, trip_1, ..."""
    top, bottom = WINDOW
    vth = [(0, 0.8)]
    bits = {bit: [(0, supply if MID_CODE >> bit & 1 else 0)] for bit in range(6)}
    measures = []
    for index, (code, start) in enumerate(segments(codes)):
        # The code moves first and vth 50 ns later, with slow edges, to spare the time step when
        # hit falls.
        vth += [(start + 50e-9, vth[-1][1]), (start + 100e-9, top), (start + SETTLE, top), (start + SETTLE + RAMP, bottom)]
        for bit, points in bits.items():
            points += [(start, points[-1][1]), (start + 5e-9, supply if code >> bit & 1 else 0)]
        measures.append(f"meas tran trip_{index} find v(scan_vth) when v(hit)={supply / 2} rise=1 "
                        f"td={start + SETTLE:.6g} from={start + SETTLE:.6g} to={start + SETTLE + RAMP:.6g}")
    end = segments(codes)[-1][1] + SEGMENT
    sources = "\n".join(f"Vscan_code{bit} scan_code{bit} 0 {pwl(points)}" for bit, points in bits.items())
    # The fixture brings the channel's files again, and ngspice keeps the first definition of each
    # block, which is the netlist under sign-off.
    return f"""* thalpix trim sample
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/benches/fixture.spice
{channel()}
Vscan_vth scan_vth_source 0 {pwl(vth)}
Rscan_vth scan_vth_source scan_vth 1k
Cscan_vth scan_vth 0 10p
{sources}
Ihit 0 in pulse(0 {{384a/5n}} 50n 1n 1n 4n 1 1)
Vrst rst 0 pwl(0 0 {GAIN_END - 50e-9:.6g} 0 {GAIN_END - 40e-9:.6g} {supply})
Vinj inj 0 0
.ic v(xcore.xcontrol.q)=0
.control
save v(sh) v(hit) v(scan_vth)
tran 0.5n {end:.6g} 0 1n
meas tran rest find v(sh) at=45n
meas tran peak max v(sh) from=50n to=0.25u
let gain_uv_per_e = 1e6 * (peak - rest) / {CHARGE_E}
print gain_uv_per_e
{chr(10).join(measures)}
rusage totalcputime
.endc
.end
"""


def simulate(name, text):
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines()
           if re.match(r"\s*(error|fatal)", line, re.I) or "failed!" in line or re.search("too small|aborted", line, re.I)]
    if done.returncode or bad:
        raise SystemExit(f"trim: ngspice failed in {path}: {bad[:2] or done.returncode}")
    figures = {key: float(value) for key, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)}
    seconds = re.findall(r"(?m)^Total elapsed time \(seconds\) = (\S+)", log)
    if not seconds:
        raise SystemExit(f"trim: no CPU time in {path.with_suffix('.log')}")
    return figures, float(seconds[-1])


def main():
    supply = float(os.environ["SIGNOFF_VDD"])
    scan, first_seconds = simulate("scan", deck([MID_CODE, 0, 63], supply))
    gain = scan["gain_uv_per_e"] * 1e-6
    global_vth = VREF_SH + THRESHOLD_ABOVE

    # pulse threshold in mV: how far a pulse must rise above the rest level to fire
    def threshold_mv(trip):
        return 1000 * (global_vth - trip)

    before = threshold_mv(scan["trip_0"])
    lsb = (threshold_mv(scan["trip_2"]) - threshold_mv(scan["trip_1"])) / 63
    code = pick_code(before, 1000 * TARGET_E * gain, lsb)

    # The mid code comes first again, so a second run that drew another sample is caught.
    check, second_seconds = simulate("trimmed", deck([MID_CODE, code], supply))
    if abs(check["trip_0"] - scan["trip_0"]) > 50e-6:
        raise SystemExit("trim: the second run drew another mismatch sample (mid-code trip moved)")
    after = threshold_mv(check["trip_1"])

    print(f"gain_uv_per_e = {gain * 1e6:.4f}")
    print(f"thr_before_mv = {before:.4f}")
    print(f"thr_before_e = {before * 1e-3 / gain:.3f}")
    print(f"trim_lsb_mv = {lsb:.4f}")
    print(f"trim_code = {code}")
    print(f"thr_after_mv = {after:.4f}")
    print(f"thr_after_e = {after * 1e-3 / gain:.3f}")
    print(f"cpu_s = {first_seconds + second_seconds:.3f}")


if __name__ == "__main__":
    main()

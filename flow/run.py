#!/usr/bin/env python3
"""Stock OpenROAD flow on thalpix_logic: routed violations and the worst slack at the slow and fast corners."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "thalpix_logic"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The platform's tracks miss the cells' 0.48 by 0.42 um grid, and pin access took 5 CPU-minutes
# on them instead of 1.
TRACKS = "".join(f"make_tracks {layer} -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42\n"
                 for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"))
TRACKS += ("make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
           "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n")
FASTROUTE = ("set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3\n"
             "set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)\n")

# One corner's Liberty per session, so that no clock latency mixes the corners.
TIMING = """read_liberty {lib}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
SLACK = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)$")


class FlowError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: report missing")
    return path.read_text(errors="replace")


def route_violations(text):
    """Violations left after the detailed router's last iteration."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" in line:
            match = VIOLATIONS.match(line.strip())
            if not match:
                raise FlowError(f"unreadable route line: {line.strip()!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the route log gives no count of violations")
    return counts[-1]


def corner_slack(text):
    """Setup and hold slack in ns from one corner's timing report."""
    found = {}
    for line in text.splitlines():
        if line.strip().startswith("worst slack"):
            match = SLACK.match(line.strip())
            if not match:
                raise FlowError(f"unreadable slack line: {line.strip()!r}")
            kind = "setup" if match.group(1) == "max" else "hold"
            if kind in found:
                raise FlowError(f"two {kind} slack lines")
            found[kind] = float(match.group(2))
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"no {kind} slack in the timing report")
    return found


def worst_slack(corners):
    """Worst setup and hold slack over the corners, from {corner: {"setup": ns, "hold": ns}}."""
    if not corners:
        raise FlowError("no corner timed")
    return {kind: min(slack[kind] for slack in corners.values()) for kind in ("setup", "hold")}


def run(command, log, cwd):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} stopped with exit code {done.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args()

    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    out.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")

    work = out / "orfs"
    work.mkdir(exist_ok=True)
    (work / "make_tracks.tcl").write_text(TRACKS)
    (work / "fastroute.tcl").write_text(FASTROUTE)

    # The flow's lvs target fails as installed, so the run stops at finish.
    run(["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"MAKE_TRACKS={work / 'make_tracks.tcl'}", f"FASTROUTE_TCL={work / 'fastroute.tcl'}",
         "NUM_CORES=2", "finish"], out / "flow.log", work)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    violations = route_violations(read_report(logs / "5_2_route.log"))

    corners = {}
    platform = Path(flow_home, "platforms", PLATFORM, "lib")
    for corner, lib in CORNER_LIBS.items():
        script = out / f"timing_{corner}.tcl"
        script.write_text(TIMING.format(lib=platform / lib, odb=results / "6_final.odb", sdc=SDC,
                                        spef=results / "6_final.spef"))
        report = out / f"timing_{corner}.rpt"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], report, out)
        corners[corner] = corner_slack(read_report(report))
    worst = worst_slack(corners)

    for corner, slack in corners.items():
        print(f"{corner}: setup {slack['setup']:.4f} ns, hold {slack['hold']:.4f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

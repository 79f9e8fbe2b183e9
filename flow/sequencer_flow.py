#!/usr/bin/env python3
# Sequencer through the stock OpenROAD flow

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_sequencer"
THREADS = 2

CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Metal1 to Metal5 follow the cells' 0.48 um sites and 0.42 um rows. The top
# metals keep the platform's tracks.
MAKE_TRACKS = """\
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# One corner a session, so that the forwarded cmp_clk takes its latency from
# that corner alone
STA = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
"""

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
VIOLATION_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
AREA_METRICS = {
    "core_area_um2": "finish__design__core__area",
    "cell_area_um2": "finish__design__instance__area__stdcell",
    "instance_count": "finish__design__instance__count__stdcell",
}


class FlowError(Exception):
    pass


# report parsing


def parse_slack(report):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    found = {}
    for kind, text in SLACK_LINE.findall(report):
        if kind in found:
            raise FlowError(f"worst slack {kind} is reported twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"worst slack {kind} is not a number: {text}") from None
        if not math.isfinite(value):
            raise FlowError(f"worst slack {kind} is {text}: no path was timed")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no worst slack {kind} in the timing report")
    return found["max"], found["min"]


def parse_route_violations(log, drc_report):
    """Violations after the detailed router's last iteration, checked against its report."""
    counts = VIOLATION_LINE.findall(log)
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    violations = int(counts[-1])
    listed = len(DRC_ENTRY.findall(drc_report))
    if listed != violations:
        raise FlowError(f"the detailed-route log gives {violations} violations, its report lists {listed}")
    return violations


def parse_area(metrics_text):
    """Core area, standard-cell area and instance count from the final metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the final metrics are not JSON: {error}") from None
    area = {}
    for name, key in AREA_METRICS.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"the final metrics have no number for {key}")
        area[name] = value
    if area["core_area_um2"] <= 0 or area["cell_area_um2"] <= 0 or area["instance_count"] <= 0:
        raise FlowError("the final metrics give an empty design")
    return area


def worst_by_corner(slacks):
    """Worst setup and hold over the corners, from {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner was timed")
    setup = min(value[0] for value in slacks.values())
    hold = min(value[1] for value in slacks.values())
    return setup, hold


# flow steps


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def tail(path, lines=30):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return ""


def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "flow_work" / "run"


def run_flow(flow_home, work):
    # Start from an empty tree, so that make redoes every step
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    (work / "make_tracks.tcl").write_text(MAKE_TRACKS)
    (work / "fastroute.tcl").write_text(FASTROUTE)

    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish",
    ]
    log = work / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped (exit {result.returncode}), see {log}:\n{tail(log)}")


def time_corner(openroad, flow_home, results, work, corner):
    liberty = flow_home / "platforms" / PLATFORM / "lib" / CORNER_LIBERTY[corner]
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for needed in (liberty, odb, spef):
        if not needed.is_file():
            raise FlowError(f"missing {needed}")

    script = work / f"sta_{corner}.tcl"
    script.write_text(STA.format(liberty=liberty, odb=odb, sdc=SDC, spef=spef))
    log = work / f"sta_{corner}.log"
    with open(log, "w") as output:
        result = subprocess.run(
            [str(openroad), "-no_init", "-threads", str(THREADS), "-exit", str(script)],
            cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA at the {corner} corner failed (exit {result.returncode}), see {log}")
    return parse_slack(read_text(log))


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no flow Makefile in {flow_home}")
    openroad = Path(os.environ.get("OPENROAD_EXE", flow_home.parent / "tools/install/OpenROAD/bin/openroad"))
    if not os.access(openroad, os.X_OK):
        raise FlowError(f"cannot run {openroad}")
    if shutil.which("make") is None:
        raise FlowError("make is not on the path")

    work = run_folder()
    work.mkdir(parents=True, exist_ok=True)
    tree = Path(PLATFORM) / DESIGN / "base"
    logs, reports, results = (work / part / tree for part in ("logs", "reports", "results"))
    start = time.monotonic()

    # Run the flow from synthesis to the final report
    print(f"flow: synthesis to final report in {work}", flush=True)
    run_flow(flow_home, work)
    print("flow: done", flush=True)

    # Time the routed block one corner at a time
    slacks = {}
    for corner in CORNER_LIBERTY:
        print(f"timing: {corner} corner", flush=True)
        slacks[corner] = time_corner(openroad, flow_home, results, work, corner)

    # Read routing and area from the flow's own reports
    violations = parse_route_violations(read_text(logs / "5_2_route.log"),
                                        read_text(reports / "5_route_drc.rpt"))
    area = parse_area(read_text(logs / "6_report.json"))

    setup, hold = worst_by_corner(slacks)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"core_area_um2 = {area['core_area_um2']:.1f}")
    print(f"cell_area_um2 = {area['cell_area_um2']:.1f}")
    print(f"instance_count = {int(area['instance_count'])}")
    print(f"cpu_time_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"wall_time_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        sys.exit(1)

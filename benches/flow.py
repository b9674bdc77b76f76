#!/usr/bin/env python3
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "weat_ctrl.sdc"
DESIGN = "weat_ctrl"
PLATFORM = "sky130hd"

# generous limits, so that only a hung tool reaches them
MAKE_TIMEOUT_S = 1800
TIMING_TIMEOUT_S = 300

TIMING_TCL = """\
read_liberty $::env(WEAT_LIBERTY)
read_db $::env(WEAT_ODB)
read_spef $::env(WEAT_SPEF)

set ::clock_tree_built 1
read_sdc $::env(WEAT_SDC)

# set_load in the SDC comes after the parasitics, so they are read again
read_spef $::env(WEAT_SPEF)

write_sdc -no_timestamp $::env(WEAT_SDC_USED)
check_setup -verbose
report_checks -path_delay min_max -format full_clock_expanded
report_design_area
puts "instances [llength [get_cells *]]"
puts "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
"""


class FlowError(Exception):
    pass


def parse_number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) >= 1e20:
        raise FlowError(f"{what}: {text!r} is not a timed value")
    return value


def route_violations(report_text, log_text):
    """Violations in the detailed router's final report, checked against the count that its log gives last."""
    lines = [line for line in report_text.splitlines() if line.strip()]
    entries = [line for line in lines if line.startswith("violation type:")]
    if lines and not entries:
        raise FlowError("the route report holds no violation entries it can read")
    for line in lines:
        if not re.match(r"(violation type:|\s+srcs:|\s+bbox = )", line):
            raise FlowError(f"unread line in the route report: {line!r}")

    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log_text, re.M)
    if not counts:
        raise FlowError("the route log gives no violation count")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"the route log's violation count {counts[-1]!r} is not a count")
    if int(counts[-1]) != len(entries):
        raise FlowError(f"the route report lists {len(entries)} violations and its log {counts[-1]}")
    return len(entries)


def derate_percent(sdc_text):
    """The smallest early or late derate in a written SDC, in percent, once cells and nets are covered both ways."""
    covered = {}
    smallest = None
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if not values:
            raise FlowError(f"derate without a value: {line!r}")
        factor = parse_number(values[0].strip("{}"), "derate")
        sides = [side for side in ("early", "late") if f"-{side}" in options]
        if not sides:
            raise FlowError(f"derate without -early or -late: {line!r}")
        for side in sides:
            shift = 1.0 - factor if side == "early" else factor - 1.0
            smallest = shift if smallest is None else min(smallest, shift)
        if len(values) > 1:
            continue
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in options] or ["cell_delay", "net_delay"]
        paths = [path for path in ("data", "clock") if f"-{path}" in options] or ["data", "clock"]
        edges = [edge for edge in ("rise", "fall") if f"-{edge}" in options] or ["rise", "fall"]
        for side in sides:
            for kind in kinds:
                for path in paths:
                    for edge in edges:
                        covered[side, kind, path, edge] = factor

    needed = [(side, kind, path, edge) for side in ("early", "late") for kind in ("cell_delay", "net_delay")
              for path in ("data", "clock") for edge in ("rise", "fall")]
    missing = [key for key in needed if key not in covered]
    if missing:
        raise FlowError(f"no derate for {' '.join(missing[0])}")
    return round(100.0 * smallest, 4)


def corner_slack(output):
    """The worst of setup and hold slack printed by the timing session."""
    found = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        lines = re.findall(rf"^{name} (.*)$", output, re.M)
        if len(lines) != 1:
            raise FlowError(f"the timing run printed {name} {len(lines)} times")
        found[name] = parse_number(lines[0].strip(), name)
    return min(found.values())


def check_setup_clean(output):
    warnings = [line for line in output.splitlines() if line.startswith(("Warning", "Error"))]
    if warnings:
        raise FlowError("the timing run is not clean: " + "; ".join(warnings[:5]))


def run(command, log, timeout, **options):
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, start_new_session=True, **options)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} ran past {timeout} s; see {log}") from None
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} exited with {status}; see {log}")


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def main():
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set")

    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    work = run_dir / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"]

    run(make + ["finish"], run_dir / "make.log", MAKE_TIMEOUT_S, cwd=run_dir)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    violations = route_violations(read_report(reports / "5_route_drc.rpt"), read_report(logs / "5_2_route.log"))
    for name in ("6_final.odb", "6_final.spef"):
        read_report(results / name)

    # the corners' Liberty as the flow itself read them
    run(make + ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"], run_dir / "corners.log", 120, cwd=run_dir)
    corners = dict(re.findall(r"^(SLOW|FAST)_LIB_FILES: (\S+)\s*$", read_report(run_dir / "corners.log"), re.M))
    if set(corners) != {"SLOW", "FAST"}:
        raise FlowError("the flow names no single slow and fast Liberty")

    script = run_dir / "timing.tcl"
    script.write_text(TIMING_TCL)
    slack = {}
    derates = []
    for corner in ("slow", "fast"):
        used = run_dir / f"timing_{corner}.sdc"
        log = run_dir / f"timing_{corner}.log"
        environment = dict(os.environ, WEAT_LIBERTY=corners[corner.upper()], WEAT_ODB=str(results / "6_final.odb"),
                           WEAT_SPEF=str(results / "6_final.spef"), WEAT_SDC=str(SDC), WEAT_SDC_USED=str(used))
        run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)], log, TIMING_TIMEOUT_S,
            cwd=ROOT, env=environment)
        output = read_report(log)
        check_setup_clean(output)
        slack[corner] = corner_slack(output)
        derates.append(derate_percent(read_report(used)))
        area = re.search(r"^Design area (\S+) um\^2", output, re.M)
        count = re.search(r"^instances (\d+)", output, re.M)
        if area and count:
            sys.stderr.write(f"{corner}: {count.group(1)} instances, {area.group(1)} um2\n")

    print(f"route_violations = {violations}")
    print(f"derate_pct = {min(derates):g}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.stderr.write(f"flow: {error}\n")
        sys.exit(1)

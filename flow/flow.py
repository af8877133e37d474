#!/usr/bin/env python3
"""Trim logic through the stock OpenROAD flow, and the figures of its routed layout."""

import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
TOOLS = ("make", "yosys", "openroad", "klayout", "iverilog", "vvp")

# The activity is the activity bench's: both codes settled and dithering by one (9/10 and 8/9), pol from a
# zero-current model of each turn-off, 256 cycles at 14 MHz, on the routed netlist with the kit's cell models.
ACTIVITY_BENCH = ROOT / "benches" / "logic" / "trim_activity_tb.sv"
ACTIVITY_SCOPE = "trim_activity_tb/dut"

VDD = 1.8  # typical logic supply, for the current

RCX_RULES = {
    "RCX_MAX": "rules.openrcx.sky130A.max.calibre",
    "RCX_MIN": "rules.openrcx.sky130A.min.calibre",
    "RCX_NOM": "rules.openrcx.sky130A.nom.calibre",
}

ROUTED_KEYS = ("unrouted_nets", "antenna_nets", "setup_slack_slow", "hold_slack_slow", "setup_slack_fast",
               "hold_slack_fast", "power_w", "complete")


class FlowError(Exception):
    pass


def run(command, log, cwd, env=None):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {status}; see {log}:\n" + "\n".join(tail))


def make_variables(make, names):
    """Values of ORFS variables, as the flow itself sees them."""
    output = subprocess.run(make + ["-s"] + [f"print-{name}" for name in names], capture_output=True, text=True)
    if output.returncode != 0:
        raise FlowError(f"make print- failed:\n{output.stderr}")
    values = {}
    for line in output.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"ORFS variable {name} is empty")
    return values


def route_drc_count(report, log):
    """Markers in the detailed router's DRC report, which must agree with the router's last count."""
    if not report.is_file() or not log.is_file():
        raise FlowError(f"no detailed-route DRC report {report} or log {log}")
    markers = len(re.findall(r"^\s*violation type", report.read_text(), re.M))
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts or int(counts[-1]) != markers:
        raise FlowError(f"{report} holds {markers} markers, but the router's log {log} counts "
                        f"{counts[-1] if counts else 'none'}")
    return markers


def klayout_drc_count(lyrdb):
    """Markers in KLayout's report database of the final GDS."""
    if not lyrdb.is_file():
        raise FlowError(f"no KLayout DRC report {lyrdb}")
    try:
        root = ElementTree.parse(lyrdb).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable KLayout DRC report {lyrdb}: {error}")
    if root.find("categories") is None or len(root.find("categories")) == 0:
        raise FlowError(f"KLayout DRC report {lyrdb} lists no rules")
    items = root.find("items")
    return 0 if items is None else len(items.findall("item"))


def activity_vcd(netlist, build):
    """VCD of the routed netlist running the activity bench."""
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    vvp = build / "activity.vvp"
    vcd = build / "activity.vcd"
    run(["iverilog", "-g2012", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-o", str(vvp),
         str(ACTIVITY_BENCH), str(netlist), str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")],
        build / "activity_build.log", build)
    log = build / "activity.log"
    run(["vvp", "-n", str(vvp), f"+vcd={vcd}"], log, build)
    figures = dict(re.findall(r"^(activity_\w+) = (\d+)$", log.read_text(), re.M))
    if figures.get("activity_failures") != "0" or "activity_cycles" not in figures:
        raise FlowError(f"the activity bench did not settle as intended; see {log}")
    return vcd


def check_constraints(report):
    """check_setup may report only act18, which has no input delay because it is asynchronous."""
    lines = [line.rstrip() for line in report.read_text().splitlines() if line.strip()]
    if lines not in ([], ["Warning: There is 1 input port missing set_input_delay.", "  act18"]):
        raise FlowError(f"the constraints leave paths out; see {report}:\n" + "\n".join(lines))


def check_activity(report, log):
    """Every pin's activity must come from the VCD, whose clocks must run at the SDC's period."""
    counts = dict(re.findall(r"^(vcd|unannotated)\s+(\d+)$", report.read_text(), re.M))
    if int(counts.get("vcd", 0)) == 0 or counts.get("unannotated") != "0":
        raise FlowError(f"the VCD leaves pins without activity; see {report}")
    if re.search(r"vcd period .* differs", log.read_text()):
        raise FlowError(f"the VCD's clock period is not the SDC's; see {log}")


def routed_figures(build, env):
    """Violations, slack and power from flow/routed.tcl on the final database."""
    values_file = build / "routed.txt"
    env = dict(env, MAPREX_RESULTS=str(values_file), MAPREX_WORK=str(build))
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(FLOW / "routed.tcl")],
        build / "routed.log", build, env)
    values = {}
    for line in values_file.read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    check_constraints(build / "check_setup.rpt")
    check_activity(build / "activity.rpt", build / "routed.log")
    missing = [name for name in ROUTED_KEYS if name not in values]
    if missing:
        raise FlowError(f"flow/routed.tcl left out {', '.join(missing)}; see {build / 'routed.log'}")
    if any(abs(values[name]) > 1e6 for name in ROUTED_KEYS if name.endswith(("_slow", "_fast"))):
        raise FlowError(f"a slack is unbounded (no constrained path); see {build / 'routed.log'}")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build" / "flow",
                        help="work folder, emptied first (default build/flow)")
    build = parser.parse_args().build.resolve()

    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    inside = build == ROOT or ROOT in build.parents
    if build in ROOT.parents or (inside and ROOT / "build" not in build.parents):
        raise FlowError(f"the work folder {build} must lie under build/ or outside the project")
    marker = build / ".flow_work"
    if not inside and build.exists() and any(build.iterdir()) and not marker.exists():
        raise FlowError(f"{build} holds files that this script did not write; give an empty or new folder")
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)
    marker.touch()

    # ORFS, then KLayout's DRC of the final GDS
    env = dict(os.environ, NUM_CORES="2", TMPDIR="/tmp")
    make = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={build}"]
    run(make + ["finish"], build / "make_finish.log", build, env)
    run(make + ["drc"], build / "make_drc.log", build, env)
    orfs = make_variables(make, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES",
                                 "TYPICAL_LIB_FILES"])
    results = pathlib.Path(orfs["RESULTS_DIR"])
    reports = pathlib.Path(orfs["REPORTS_DIR"])
    logs = pathlib.Path(orfs["LOG_DIR"])
    for name in ("6_final.odb", "6_final.v", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    route_drc = route_drc_count(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    klayout_drc = klayout_drc_count(reports / "6_drc.lyrdb")

    vcd = activity_vcd(results / "6_final.v", build)

    rcx = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/openlane"
    routed_env = dict(env, MAPREX_ODB=str(results / "6_final.odb"), MAPREX_SDC=str(FLOW / "constraint.sdc"),
                      MAPREX_VCD=str(vcd), MAPREX_VCD_SCOPE=ACTIVITY_SCOPE,
                      **{name: orfs[name] for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES", "TYPICAL_LIB_FILES")},
                      **{name: str(rcx / rules) for name, rules in RCX_RULES.items()})
    for name, rules in RCX_RULES.items():
        if not (rcx / rules).is_file():
            raise FlowError(f"no extraction rules {rcx / rules}")
    routed = routed_figures(build, routed_env)

    violations = route_drc + klayout_drc + int(routed["antenna_nets"]) + int(routed["unrouted_nets"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_drc_violations = {route_drc}")
    print(f"klayout_drc_violations = {klayout_drc}")
    print(f"antenna_violations = {int(routed['antenna_nets'])}")
    print(f"unrouted_nets = {int(routed['unrouted_nets'])}")
    print(f"violations = {violations}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {routed[f'setup_slack_{corner}']:.4f}")
        print(f"hold_slack_{corner}_ns = {routed[f'hold_slack_{corner}']:.4f}")
    print(f"logic_ua = {routed['power_w'] / VDD * 1e6:.3f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow.py: {error}", file=sys.stderr)
        sys.exit(1)

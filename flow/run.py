#!/usr/bin/env python3
"""Argel trim search through the kit's stock OpenROAD-flow-scripts flow (ihp-sg13g2).

    python3 flow/run.py [WORK] [--rtl FILE]

Runs $FLOW_HOME/Makefile with flow/config.mk from RTL to the final report (synthesis, floorplan,
placement, clock tree, global and detailed routing, fillers, RCX extraction, timing at the slow
and fast corners with the SDC's 5 % derate) in WORK (default: $SIGNOFF_DIR/orfs under signoff,
else build/flow), and prints, from the flow's own reports:

    route_violations = N     detailed router's DRC count plus antenna-violating nets, after routing
    setup_slack_ns = X       worst setup (and recovery) slack over the slow and fast corners
    hold_slack_ns = Y        worst hold (and removal) slack over the slow and fast corners

with '#' lines for each corner, the THERM budget's own slack, cell count and areas, and the run's
CPU and wall time. A missing tool, file, report section or unparsed figure, or a failed step,
exits 1. Why each setting is what it is: doc/notes/flow.md.
"""
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
DESIGN = "trim_search"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
NUM_CORES = 2          # CI may have two cores; the machine is shared
LOG_TAIL = 40          # lines of a failed step's log shown


class FlowError(Exception):
    pass


def need(cond, msg):
    if not cond:
        raise FlowError(msg)


def work_folder(arg):
    if arg:
        work = Path(arg).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build" / "flow"
    # generated output stays out of git: inside the project, only under build/
    if work == ROOT or ROOT in work.parents:
        need((ROOT / "build") in work.parents or work == ROOT / "build",
             f"work folder {work} lies in the project outside build/")
    return work


def run_flow(work, rtl):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    need((flow_home / "Makefile").is_file(), f"no OpenROAD-flow-scripts Makefile in {flow_home}")
    for tool in ("make", "yosys", "openroad"):
        need(shutil.which(tool), f"{tool}: not found on PATH")
    for f in ("config.mk", "constraint.sdc", "make_tracks.tcl", "fastroute.tcl",
              "corner_report.tcl"):
        need((FLOW_DIR / f).is_file(), f"missing flow/{f}")
    need(rtl.is_file(), f"no RTL at {rtl}")

    if work.exists():
        shutil.rmtree(work)     # every run starts from the RTL: no results are shared
    work.mkdir(parents=True)
    log_dir = work / "logs" / PLATFORM / DESIGN / "base"

    env = dict(os.environ)
    # a parent make's flags (make flow) must not reach the flow's own make
    for var in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(var, None)
    # Yosys's ABC hangs on a long TMPDIR (45 characters) or with TERM unset or dumb
    tmp = tempfile.mkdtemp(prefix="orfs", dir="/tmp")
    need(len(tmp) < 45, f"TMPDIR {tmp} too long for Yosys's ABC")
    env["TMPDIR"] = tmp
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"

    cmd = ["make", "-f", str(flow_home / "Makefile"),
           f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
           f"ARGEL_RTL={rtl}", f"NUM_CORES={NUM_CORES}",
           # the final report step (6_report) and all before it; no GDS is streamed
           str(log_dir / "6_report.log")]
    (work / "command.txt").write_text(" ".join(cmd) + "\n")
    usage0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    try:
        with open(work / "flow.log", "w") as log:
            rc = subprocess.run(cmd, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    wall = time.monotonic() - t0
    usage1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (usage1.ru_utime - usage0.ru_utime) + (usage1.ru_stime - usage0.ru_stime)
    if rc != 0:
        lines = (work / "flow.log").read_text(errors="replace").splitlines()
        print("\n".join(lines[-LOG_TAIL:]), file=sys.stderr)
        raise FlowError(f"the flow's make exited {rc} (log: {work / 'flow.log'})")
    return cpu, wall


def read_json(path):
    need(path.is_file(), f"missing {path}")
    try:
        return json.loads(path.read_text())
    except ValueError as e:
        raise FlowError(f"{path}: not JSON ({e})")


def metric(data, key, path, kind=float):
    need(key in data, f"{path.name}: no metric {key}")
    try:
        value = kind(data[key])
    except (TypeError, ValueError):
        raise FlowError(f"{path.name}: metric {key} = {data[key]!r} is not a number")
    return value


def parse(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    fig = {}

    # the SDC in force at the final report carries the 5 % derate, late and early
    sdc = results / "6_1_fill.sdc"
    need(sdc.is_file(), f"missing {sdc}")
    text = sdc.read_text()
    for side, factor in (("early", 0.95), ("late", 1.05)):
        m = re.search(rf"^set_timing_derate\s+-{side}\s+([0-9.]+)\s*$", text, re.M)
        need(m and abs(float(m.group(1)) - factor) < 1e-9,
             f"{sdc.name}: no 'set_timing_derate -{side} {factor}'")

    # both corners' Liberty were read by the final report step
    rlog = logs / "6_report.log"
    need(rlog.is_file(), f"missing {rlog}")
    rtext = rlog.read_text(errors="replace")
    for corner in CORNERS:
        need(re.search(rf"^read_liberty -corner {corner} \S*_{corner}_\S*\.lib$", rtext, re.M),
             f"{rlog.name}: no {corner} Liberty read")

    # detailed routing: the router's DRC count (metric and report agree) and antennas
    rpath = logs / "5_2_route.json"
    route = read_json(rpath)
    drc = metric(route, "detailedroute__route__drc_errors", rpath, int)
    ant = metric(route, "detailedroute__antenna__violating__nets", rpath, int)
    drc_rpt = reports / "5_route_drc.rpt"
    need(drc_rpt.is_file(), f"missing {drc_rpt}")
    listed = len(re.findall(r"^violation type:", drc_rpt.read_text(), re.M))
    need(listed == drc, f"{drc_rpt.name} lists {listed} violations, the metric says {drc}")
    fig["drc"], fig["antenna"] = drc, ant

    # timing: each corner from the final report step's metrics (corner_report.tcl) and its
    # report, against the stock worst-over-corners metrics
    fpath = logs / "6_report.json"
    fin = read_json(fpath)
    crpt = reports / "6_corners.rpt"
    need(crpt.is_file(), f"missing {crpt}")
    ctext = crpt.read_text()
    for check in ("setup", "hold"):
        for corner in CORNERS:
            v = metric(fin, f"finish__timing__{check}__ws__corner:{corner}", fpath)
            m = re.search(rf"^{check}_slack_ns {corner} (-?[0-9.]+)$", ctext, re.M)
            need(m, f"{crpt.name}: no {check} slack at {corner}")
            need(abs(float(m.group(1)) - v) < 1e-4,
                 f"{crpt.name}: {check} at {corner} {m.group(1)} against the metric {v}")
            t = re.search(rf"^therm_{check}_slack_ns {corner} (-?[0-9.]+)$", ctext, re.M)
            need(t, f"{crpt.name}: no therm {check} slack at {corner}")
            fig[f"{check}_{corner}"] = v
            fig[f"therm_{check}_{corner}"] = float(t.group(1))
        worst = min(fig[f"{check}_{c}"] for c in CORNERS)
        stock = metric(fin, f"finish__timing__{check}__ws", fpath)
        need(abs(worst - stock) < 1e-4,
             f"{check}: worst of the corners {worst} against the stock metric {stock}")
        fig[check] = worst

    # coverage: every used port timed late and early at both corners, check_setup clean
    m = re.search(r"^unconstrained_ports (\d+)(.*)$", ctext, re.M)
    need(m, f"{crpt.name}: no 'unconstrained_ports' line")
    need(int(m.group(1)) == 0, f"ports without a constrained path: {m.group(2).strip()}")
    m = re.search(r"^check_setup_findings (\d+)$", ctext, re.M)
    need(m, f"{crpt.name}: no 'check_setup_findings' line")
    need(int(m.group(1)) == 0, f"check_setup reports a fault (see {crpt})")
    m = re.search(r"^unused_inputs (\d+)(.*)$", ctext, re.M)
    need(m, f"{crpt.name}: no 'unused_inputs' line")
    fig["unused"] = m.group(2).replace("{", "").replace("}", "").split()
    need(len(fig["unused"]) == int(m.group(1)), f"{crpt.name}: garbled 'unused_inputs' line")

    # the stock text report agrees on setup (two decimals)
    frpt = reports / "6_finish.rpt"
    need(frpt.is_file(), f"missing {frpt}")
    m = re.search(r"finish report_worst_slack\n-+\nworst slack max (-?[0-9.]+)", frpt.read_text())
    need(m, f"{frpt.name}: no 'report_worst_slack' section")
    need(abs(float(m.group(1)) - fig["setup"]) <= 0.006,
         f"{frpt.name}: worst slack max {m.group(1)} against {fig['setup']:.4f}")

    for key, name, kind in (("cells", "finish__design__instance__count__stdcell", int),
                            ("cell_area", "finish__design__instance__area__stdcell", float),
                            ("core_area", "finish__design__core__area", float),
                            ("die_area", "finish__design__die__area", float),
                            ("flops", "finish__design__instance__count__class:sequential_cell", int),
                            ("slew_v", "finish__timing__drv__max_slew", int),
                            ("cap_v", "finish__timing__drv__max_cap", int),
                            ("fanout_v", "finish__timing__drv__max_fanout", int)):
        fig[key] = metric(fin, name, fpath, kind)
    return fig


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("work", nargs="?", help="work folder (default $SIGNOFF_DIR/orfs or build/flow)")
    ap.add_argument("--rtl", default=str(ROOT / "rtl" / "trim_search.sv"),
                    help="the trim search's RTL (default rtl/trim_search.sv)")
    args = ap.parse_args()
    try:
        work = work_folder(args.work)
        rtl = Path(args.rtl).resolve()
        cpu, wall = run_flow(work, rtl)
        f = parse(work)
    except FlowError as e:
        print(f"flow: FAILED: {e}", file=sys.stderr)
        return 1
    try:
        shown = rtl.relative_to(ROOT)
    except ValueError:
        shown = rtl
    print(f"# OpenROAD-flow-scripts, {PLATFORM}, {shown}, corners slow and fast, 5 % derate, "
          f"NUM_CORES={NUM_CORES}; work folder {work}")
    for c in CORNERS:
        print(f"# {c}: setup slack {f['setup_' + c]:.4f} ns, hold slack {f['hold_' + c]:.4f} ns; "
              f"from therm: setup {f['therm_setup_' + c]:.4f} ns, hold {f['therm_hold_' + c]:.4f} ns")
    print(f"# cells {f['cells']} ({f['flops']} flip-flops; no fillers), cell area "
          f"{f['cell_area']:.0f} um2, core area {f['core_area']:.0f} um2, die area {f['die_area']:.0f} um2")
    print(f"# every port timed late and early at both corners; inputs that drive nothing "
          f"(removed by synthesis as unused): {' '.join(f['unused']) or 'none'}")
    print(f"# routing: {f['drc']} DRC violations, {f['antenna']} antenna nets; "
          f"max slew/cap/fanout violations {f['slew_v']}/{f['cap_v']}/{f['fanout_v']}")
    print(f"# run: {cpu / 60:.2f} CPU minutes (user + system), {wall / 60:.2f} minutes of wall")
    print(f"route_violations = {f['drc'] + f['antenna']}")
    print(f"setup_slack_ns = {f['setup']:.4f}")
    print(f"hold_slack_ns = {f['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

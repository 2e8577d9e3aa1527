#!/usr/bin/env python3
"""The `logic` bench: the trim search (rtl/trim_search.sv) on the converter's real-number model,
and its reset test, in Icarus. No process corner bears on it (the model's parameters are the
cases' own).

1. Compiles model/search_run.sv (the tester: model, search, staircase, start, done) and
   benches/logic_reset.sv (the reset test) with iverilog -g2012.
2. Runs every case of tests/cases/search/*.params (16-code curves in the model's parameter
   format) from each staircase start that its '# stair_start N ...' line names (0 if none). A
   case passes when every comparator's chosen code has its threshold within half the local step
   (between the two codes that bracket the ideal transition) plus half a staircase step
   (0.78125 mV) of ideal; when no pair brackets it (the ideal beyond an end of the curve), within
   the end code's own distance plus half a staircase step. A case also fails on more than 4096
   conversions from start to done (row trim_settle). Each case is printed as a '#' line: codes,
   distances from ideal and bounds in mV, conversions.
3. Runs the reset test.

Prints `failures = N` (cases missed, plus the reset test's wrong values) and `reset_unknowns = N`
(output bits seen unknown after reset was asserted). Exits non-zero when anything could not run
(a missing tool or file, a compile error, a case or the reset test that crashed or printed
nothing readable); a missed case is a figure, not a crash. Limits are by count (the tester's and
the reset test's conversion limits), not by time.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "search"
RUN_SOURCES = ["model/argel_model.sv", "rtl/trim_search.sv", "model/search_run.sv"]
RESET_SOURCES = ["rtl/trim_search.sv", "benches/logic_reset.sv"]
HALF_STAIR_MV = 1.5625 / 2     # the staircase's resolution, half a step
SETTLE_LIMIT = 4096            # conversions, row trim_settle


class CannotRun(Exception):
    """Something the bench needs did not run; the bench exits non-zero."""


def ideal_mv(k):
    return (k - 3) * 50.0


def read_case(path):
    """Parameter file -> (starts, {k: [16 thresholds in mV, codes -8..7]})."""
    starts, curves = None, {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        if s.startswith("#"):
            m = re.match(r"#\s*stair_start\b(.*)$", s)
            if m:
                try:
                    starts = [int(x) for x in m.group(1).split()]
                except ValueError:
                    raise CannotRun(f"{path.name}:{n}: unreadable stair_start line '{s}'")
                if not starts or any(not 0 <= x <= 255 for x in starts):
                    raise CannotRun(f"{path.name}:{n}: stair_start needs indices 0..255: '{s}'")
            continue
        f = s.split()
        if len(f) != 20:
            raise CannotRun(f"{path.name}:{n}: {len(f)} fields, 20 expected")
        try:
            k = int(f[0])
            th = [float(x) for x in f[4:]]
        except ValueError:
            raise CannotRun(f"{path.name}:{n}: unreadable line '{s}'")
        if k in curves or not 0 <= k <= 6:
            raise CannotRun(f"{path.name}:{n}: comparator {k} twice or out of 0..6")
        if any(th[u + 1] >= th[u] for u in range(15)):
            raise CannotRun(f"{path.name}:{n}: comparator {k}: the thresholds must fall as the "
                            "code rises (a monotonic curve, on which the search's rule rests)")
        curves[k] = th
    if sorted(curves) != list(range(7)):
        raise CannotRun(f"{path.name}: comparators {sorted(curves)}, all seven expected")
    return (starts or [0]), curves


def bound_mv(th, ideal):
    """The largest distance from ideal that a right choice can have on this curve (thresholds
    th[u], u = C + 8, falling as u rises): half the step of the pair th[u] >= ideal > th[u + 1],
    or beyond the curve's ends the end code's own distance, plus half a staircase step."""
    if ideal > th[0]:                       # above the whole curve: code -8 is the nearest
        return ideal - th[0] + HALF_STAIR_MV
    if ideal <= th[15]:                     # below it: code 7
        return th[15] - ideal + HALF_STAIR_MV
    # th[0] >= ideal > th[15]: some pair brackets it
    u = max(u for u in range(15) if th[u] >= ideal)
    return (th[u] - th[u + 1]) / 2 + HALF_STAIR_MV


def run(cmd, cwd):
    try:
        return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    except OSError as e:
        raise CannotRun(f"{cmd[0]}: {e}")


def compile_top(sources, out, work):
    cmd = ["iverilog", "-g2012", "-Wall", "-o", str(out)] + [str(ROOT / s) for s in sources]
    r = run(cmd, work)
    for ln in (r.stdout + r.stderr).splitlines():
        print(f"# iverilog: {ln}")
    if r.returncode != 0:
        raise CannotRun(f"iverilog failed ({r.returncode}) on {' '.join(sources)}")


def run_case(vvp, path, start, curves, work):
    """One case from one staircase start -> (passed, line). Raises CannotRun on a crash."""
    r = run(["vvp", "-n", str(vvp), f"+argel_params={path}", f"+stair_start={start}"], work)
    out = r.stdout.splitlines()
    codes = [ln for ln in out if re.fullmatch(r"codes( -?\d+){7}", ln.strip())]
    convs = [ln for ln in out if re.fullmatch(r"conversions \d+", ln.strip())]
    if r.returncode != 0 or len(codes) != 1 or len(convs) != 1:
        for ln in (r.stdout + r.stderr).splitlines()[-8:]:
            print(f"# vvp: {ln}")
        raise CannotRun(f"case {path.name} from index {start}: exit {r.returncode}, "
                        f"{len(codes)} codes lines, {len(convs)} conversions lines")
    c = [int(x) for x in codes[0].split()[1:]]
    n = int(convs[0].split()[1])
    if any(not -8 <= x <= 7 for x in c):
        raise CannotRun(f"case {path.name}: codes {c} out of -8..7")
    dist, bound, miss = [], [], []
    for k in range(7):
        d = curves[k][c[k] + 8] - ideal_mv(k)
        b = bound_mv(curves[k], ideal_mv(k))
        dist.append(d)
        bound.append(b)
        if abs(d) > b:
            miss.append(f"comparator {k}")
    if n > SETTLE_LIMIT:
        miss.append(f"{n} conversions")
    line = (f"# case {path.stem} from {start}: codes {' '.join(f'{x:+d}' for x in c)}"
            f" | distance_mv {' '.join(f'{x:+.2f}' for x in dist)}"
            f" | bound_mv {' '.join(f'{x:.2f}' for x in bound)}"
            f" | conversions {n} | {'pass' if not miss else 'MISS: ' + ', '.join(miss)}")
    return not miss, line, n


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CannotRun(f"{tool} is not on PATH")
    cases = sorted(CASES.glob("*.params"))
    if not cases:
        raise CannotRun(f"no cases in {CASES}")
    run_vvp, reset_vvp = work / "search_run.vvp", work / "logic_reset.vvp"
    compile_top(RUN_SOURCES, run_vvp, work)
    compile_top(RESET_SOURCES, reset_vvp, work)

    failures, misses, broken, most = 0, [], [], 0
    for path in cases:
        starts, curves = read_case(path)
        for start in starts:
            try:
                ok, line, n = run_case(run_vvp, path, start, curves, work)
            except CannotRun as e:
                print(f"# case {path.stem} from {start}: did not run: {e}")
                broken.append(str(e))
                failures += 1
                continue
            print(line)
            most = max(most, n)
            if not ok:
                failures += 1
                misses.append(f"{path.stem} from {start}")
    print(f"# most conversions from start to done: {most} (limit {SETTLE_LIMIT})")

    r = run(["vvp", "-n", str(reset_vvp)], work)
    for ln in r.stdout.splitlines():
        if ln.startswith("#"):
            print(ln)
    unk = re.findall(r"^reset_unknowns (\d+)$", r.stdout, re.M)
    val = re.findall(r"^reset_value_errors (\d+)$", r.stdout, re.M)
    reset_ran = r.returncode == 0 and len(unk) == 1 and len(val) == 1
    if not reset_ran:
        for ln in (r.stdout + r.stderr).splitlines()[-8:]:
            print(f"# vvp: {ln}")
        broken.append(f"reset test: exit {r.returncode}, no readable result")
    else:
        print(f"# reset test: {unk[0]} output bits unknown after reset, {val[0]} wrong values")
        if int(val[0]):
            failures += int(val[0])
            misses.append(f"reset test ({val[0]} wrong values)")

    for m in misses:
        print(f"# missed: {m}")
    for b in broken:
        print(f"# could not run: {b}")
    print(f"failures = {failures}")
    if reset_ran:
        print(f"reset_unknowns = {unk[0]}")
    return 1 if broken else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CannotRun as e:
        print(f"logic: cannot run: {e}", file=sys.stderr)
        sys.exit(2)

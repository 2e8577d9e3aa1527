#!/usr/bin/env python3
"""Post script of the `resolve_od` deck (benches/resolve_od.sp): resolve time against overdrive.

Reads, in $SIGNOFF_DIR, the deck's 'timed SGN OD N VIN' lines (run.log) and its record of the CLK
pin and the SR latch output (resolve_od.txt). Each timed conversion N (clock PWL edge at 1 + 5 N
ns) is timed by meas.timing.resolve: from the CLK pin's rising 50 % crossing to the output
crossing 90 % of VDD (rising, SGN 1) or 10 % (falling, SGN -1) in that conversion; an output that
does not move in it gives no figure, and the script fails. Prints, per overdrive OD (mV, written
with p for the point: 0p5 for 0.5), resolve_rise_OD_ns, resolve_fall_OD_ns and the slower,
resolve_OD_ns. Every overdrive of OVERDRIVES_MV must be timed both ways exactly once.
"""
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import MeasError  # noqa: E402
from meas.ramp import read_waves  # noqa: E402
from meas.timing import resolve, slower  # noqa: E402

OVERDRIVES_MV = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0)
T0_NS, PERIOD_NS = 1.0, 5.0      # the deck's clock PWL (outer_block.inc)
_TIMED = re.compile(r"^timed (-?1) (\S+) (\d+) (\S+)\s*$", re.M)


def label(od_mv):
    """0.5 -> '0p5', 2.0 -> '2'."""
    text = f"{od_mv:g}"
    return text.replace(".", "p")


def timed_conversions(log):
    """{(direction, od_mv): conversion index} from the deck's 'timed' lines; every overdrive of
    OVERDRIVES_MV both ways, once each, or MeasError."""
    found = {}
    for sgn, od, n, _vin in _TIMED.findall(log):
        key = ("rise" if sgn == "1" else "fall", float(od))
        if key in found:
            raise MeasError(f"conversion {key} timed twice")
        found[key] = int(n)
    want = {(d, od) for d in ("rise", "fall") for od in OVERDRIVES_MV}
    if set(found) != want:
        raise MeasError(f"timed conversions {sorted(found)}, expected {sorted(want)}")
    return found


def main():
    for key in ("SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise MeasError(f"not run by signoff: {key} is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        log = (folder / "run.log").read_text(errors="replace")
    except FileNotFoundError:
        raise MeasError(f"no run.log in {folder}") from None
    conv = timed_conversions(log)
    t, w = read_waves(folder / "resolve_od.txt", 2)
    clk, q = w[:, 0], w[:, 1]
    for od in OVERDRIVES_MV:
        got = {}
        for d in ("rise", "fall"):
            edge_s = (T0_NS + PERIOD_NS * conv[(d, od)]) * 1e-9
            got[d] = resolve(t, clk, q, vdd, edge_s - 0.1e-9, d)
        name = label(od)
        print(f"resolve_rise_{name}_ns = {got['rise']:.4f}")
        print(f"resolve_fall_{name}_ns = {got['fall']:.4f}")
        print(f"resolve_{name}_ns = {slower(got['rise'], got['fall']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasError as exc:
        print(f"resolve_od post failed: {exc}", file=sys.stderr)
        sys.exit(1)

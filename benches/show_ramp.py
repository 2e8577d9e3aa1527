#!/usr/bin/env python3
"""Prints the codes of the flash bench's 256-conversion ramp from its flash.json (`make ramp`).

    show_ramp.py FLASH_JSON [--signoff-log LOG --signoff-exit N] [--pending FILE]

Without the signoff options it prints the codes and stops. With them (`make ramp` captures
`signoff sim`'s console output and exit status), a non-zero exit is accepted only when every row
that signoff printed is met or has no value ("not measured"), and every row without a value stands
on signoff/pending as NAME:spec:ROW; then the codes are printed and the pending rows named. Any
other outcome exits 1 with the reason on stderr: no flash.json (flash did not finish), a garbled
one, a row missed, a row without a value that is not pending, or a non-zero exit that no row
explains (a run that failed).
"""
import argparse
import fnmatch
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import ramp  # noqa: E402

CONFIG_NAME = "argel"
ROW_LINE = re.compile(r"^row ([\w.+-]+), ([^:]+):")   # signoff sim: 'row NAME, STATUS: ...'


class Failed(Exception):
    """make ramp must fail, for the reason given."""


def _read(path, what):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise Failed(f"{what} {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise Failed(f"cannot read {what} {path}: {exc}") from None


def _ints(value, count, lo, hi, key):
    ok = (isinstance(value, list) and len(value) == count
          and all(isinstance(x, int) and not isinstance(x, bool) and lo <= x <= hi for x in value))
    if not ok:
        raise Failed(f"flash.json: '{key}' must be a list of {count} integers {lo}..{hi}")
    return value


def _number(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Failed(f"flash.json: '{key}' must be a finite number, got {value!r}")
    return value


def load_flash(path):
    """flash.json as a dict with the keys this script prints, checked, or Failed."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise Failed(f"flash did not finish: {path} does not exist (see signoff's output above "
                     "and the bench's command.log beside where flash.json belongs)") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise Failed(f"cannot read {path}: {exc}") from None
    try:
        r = json.loads(text)
    except json.JSONDecodeError as exc:
        raise Failed(f"{path} is garbled, not JSON: {exc}") from None
    if not isinstance(r, dict):
        raise Failed(f"{path} is garbled: a JSON object was expected")
    missing = [k for k in ("corner", "codes", "ramp_codes", "transitions_mv", "code_faults",
                           "trim_error_mv") if k not in r]
    if missing:
        raise Failed(f"{path} is garbled: it lacks {', '.join(missing)}")
    if not isinstance(r["corner"], str):
        raise Failed("flash.json: 'corner' must be a string")
    _ints(r["codes"], ramp.COMPARATORS, -8, 7, "codes")
    _ints(r["ramp_codes"], ramp.RAMP_STEPS, 0, 7, "ramp_codes")
    if not isinstance(r["transitions_mv"], list) or len(r["transitions_mv"]) != ramp.COMPARATORS:
        raise Failed(f"flash.json: 'transitions_mv' must be a list of {ramp.COMPARATORS} numbers")
    for t in r["transitions_mv"]:
        _number(t, "transitions_mv")
    _ints([r["code_faults"]], 1, 0, 10 ** 6, "code_faults")
    _number(r["trim_error_mv"], "trim_error_mv")
    return r


def print_codes(r):
    for i, c in enumerate(r["ramp_codes"]):
        print(f"step {i:3d}  vin {ramp.step_mv(i):+9.4f} mV  code {c}")
    print(f"corner {r['corner']}: trim codes {r['codes']}, transitions (mV) "
          + " ".join(f"{t:+.2f}" for t in r["transitions_mv"])
          + f" (each read to +-{ramp.RAMP_RESOLUTION_MV} mV), code faults {r['code_faults']}, "
          f"trim_error_mv {r['trim_error_mv']:.3f}")


def pending_keys(path):
    """The keys (first word of each line) of a pending list."""
    lines = _read(path, "pending list").splitlines()
    return [line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")]


def check_signoff(log_path, exit_text, pending_path, name=CONFIG_NAME):
    """The rows without a value that the pending list excuses, or Failed."""
    try:
        status = int(exit_text)
    except (TypeError, ValueError):
        raise Failed(f"signoff sim's exit status {exit_text!r} is not a number: it did not run "
                     "to the end") from None
    if status == 0:
        return []
    rows = {}
    for line in _read(log_path, "signoff sim's output").splitlines():
        m = ROW_LINE.match(line)
        if m:
            rows[m.group(1)] = m.group(2).strip()
    if not rows:
        raise Failed(f"signoff sim exited {status} and judged no row (see {log_path})")
    unmet = [f"{row} ({s})" for row, s in rows.items()
             if s != "not measured" and not s.startswith(("met", "measured"))]
    if unmet:
        raise Failed(f"signoff sim: rows not met: {', '.join(unmet)} (see {log_path})")
    keys = pending_keys(pending_path)
    empty = [row for row, s in rows.items() if s == "not measured"]
    loose = [row for row in empty
             if not any(fnmatch.fnmatchcase(f"{name}:spec:{row}", key) for key in keys)]
    if loose:
        raise Failed(f"signoff sim: rows without a value that {pending_path} does not list: "
                     f"{', '.join(loose)} (see {log_path})")
    if not empty:
        raise Failed(f"signoff sim exited {status} though every row it printed is met: a run "
                     f"failed (see {log_path})")
    return empty


def main(argv=None):
    parser = argparse.ArgumentParser(description="the codes of flash's ramp, from its flash.json")
    parser.add_argument("flash_json")
    parser.add_argument("--signoff-log", help="signoff sim's console output")
    parser.add_argument("--signoff-exit", help="signoff sim's exit status")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"),
                        help="the pending list (default signoff/pending)")
    args = parser.parse_args(argv)
    if (args.signoff_log is None) != (args.signoff_exit is None):
        parser.error("--signoff-log and --signoff-exit go together")
    try:
        r = load_flash(args.flash_json)
        print_codes(r)
        if args.signoff_log is not None:
            pending = check_signoff(args.signoff_log, args.signoff_exit, args.pending)
            if pending:
                shown = Path(args.pending).resolve()
                shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else args.pending
                print(f"signoff sim exited non-zero only because rows {', '.join(pending)} have no "
                      f"value yet; each stands on {shown}")
    except Failed as exc:
        sys.stderr.write(f"show_ramp: {exc}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

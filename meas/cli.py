"""Command line of the measurement code; every stdout line with '=' is a figure.

    python3 -m meas.cli probes FILE --ideal MV    ->  threshold_mv = X
    python3 -m meas.cli ramp FILE --vdd V         ->  code_faults, trim_error_mv, bubbles,
                                                      transition_k_mv for k = 0..6

On any MeasError it prints the message on stderr (with no '=' in it) and exits 1.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from meas import MeasError
from meas import probes as _probes
from meas import ramp as _ramp


def _clean(message):
    """A message safe to print: no '=' (a line with '=' would be read as a figure)."""
    return str(message).replace("=", ":")


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        sys.stderr.write(f"meas.cli: {_clean(message)}\n")
        sys.exit(2)


def _read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasError(f"file {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasError(f"cannot read {path}: {exc}") from None


def run_probes(path, ideal_mv):
    """The figure lines of one comparator's threshold search at one code."""
    found = _probes.parse_probes(_read_text(path))
    if len(found) != 1:
        keys = ", ".join(f"comp {c} code {k}" for c, k in sorted(found))
        raise MeasError(f"{path} holds probes of {len(found)} searches ({keys}); give one")
    (series,) = found.values()
    return [f"threshold_mv = {_probes.threshold(series, ideal_mv):.4f}"]


def run_ramp(path, vdd):
    """The figure lines of the whole circuit's ramp."""
    values = _ramp.read_wrdata(path, len(_ramp.VECTORS))
    bits = _ramp.to_bits(values, vdd, columns=_ramp.VECTORS)
    therm = bits[:, :_ramp.COMPARATORS]
    codes = bits[:, 7] + 2 * bits[:, 8] + 4 * bits[:, 9]    # CODE0 is the LSB
    trans = _ramp.transitions(therm)
    lines = [
        f"code_faults = {_ramp.code_faults(np.asarray(codes, dtype=int))}",
        f"trim_error_mv = {_ramp.trim_error(trans):.4f}",
        f"bubbles = {_ramp.bubbles(therm)}",
    ]
    lines += [f"transition_{k}_mv = {t:.4f}" for k, t in enumerate(trans)]
    lines.append(f"# transitions read off the ramp to +-{_ramp.RAMP_RESOLUTION_MV:.2f} mV "
                 "(half a staircase step)")
    return lines


def main(argv=None):
    parser = _Parser(prog="python3 -m meas.cli", description="Argel bench measurements")
    sub = parser.add_subparsers(dest="what", required=True)
    p = sub.add_parser("probes", help="threshold from one search's probe lines")
    p.add_argument("file")
    p.add_argument("--ideal", type=float, required=True, metavar="MV",
                   help="the comparator's ideal transition, mV (the window's centre)")
    r = sub.add_parser("ramp", help="figures of the 256-conversion ramp (wrdata file)")
    r.add_argument("file")
    r.add_argument("--vdd", type=float, required=True, metavar="V", help="supply, V")
    args = parser.parse_args(argv)
    try:
        if args.what == "probes":
            lines = run_probes(args.file, args.ideal)
        else:
            lines = run_ramp(args.file, args.vdd)
    except MeasError as exc:
        sys.stderr.write(f"meas.cli {args.what}: {_clean(exc)}\n")
        return 1
    sys.stdout.write("".join(line + "\n" for line in lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

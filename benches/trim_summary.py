#!/usr/bin/env python3
"""Trim on mismatched dies: the summary over one corner's dies (`make trim-mismatch` prints it).

    python3 benches/trim_summary.py OUT --corner fast [--dies 40] [--limit 12.5]

OUT is the folder of `signoff sim signoff/trim_mismatch/argel_trim_mismatch.toml trim_mismatch
--corner C --out OUT`; each die's record (trim_mismatch.json, benches/trim_mismatch.py) is read
by meas.trim. Prints, for each comparator: its worst trimmed error over the dies and that die's
seed, the codes the search used, the least margin left to either end of the code range and its
die, the untrimmed errors' range and the dies within +-limit; then the worst die (seed) with its
worst transition, and the largest correlation of the untrimmed errors between two comparators
(for independent draws each pair's spreads by about 1/sqrt(dies - 1) about 0; near 1 where the
comparators share a draw). Exits 1 on a missing or garbled record, on fewer or more dies than
--dies, or on a die outside +-limit.
"""
import argparse
import sys

try:
    from meas import MeasError, trim
except ModuleNotFoundError:   # run as a script from the project's root
    import pathlib
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
    from meas import MeasError, trim


def lines(s, limit, reading_mv=None):
    """The summary's printed lines."""
    read = f" (+-{reading_mv} mV reading)" if reading_mv is not None else ""
    out = [f"# trim on mismatched dies, corner {s.corner}: {s.dies} dies; block-run thresholds at"
           f" the trim search's codes, less ideal{read}; margin = codes left to the nearer end"
           " of -8 .. +7",
           "# cell      worst trimmed (die)  codes used  least margin (die)  untrimmed range"
           f"        within +-{limit:g} mV"]
    for cell in trim.CELLS:
        c = s.cells[cell]
        out.append(f"# {cell:8s} {c.worst_error_mv:+8.3f} mV ({c.worst_seed:3d})"
                   f"  {c.code_min:+3d} .. {c.code_max:+3d}  {c.margin_min:6d} ({c.margin_seed:3d})"
                   f"      {c.untrimmed_min_mv:+7.2f} .. {c.untrimmed_max_mv:+7.2f} mV"
                   f"  {c.within:3d} of {s.dies}")
    seed, cell, err = s.worst_die
    out.append(f"# worst die: seed {seed}, its worst transition {cell} {err:+.3f} mV from ideal")
    if s.correlation is not None:
        r, a, b = s.correlation
        out.append(f"# untrimmed errors, largest correlation between two comparators over the"
                   f" dies: {r:+.2f} ({a}, {b})")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", help="the signoff sim --out folder of one corner's run")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--dies", type=int, help="the number of dies the run must hold")
    ap.add_argument("--limit", type=float, default=12.5,
                    help="trimmed error allowed, mV (the rows' quarter LSB, default 12.5)")
    args = ap.parse_args(argv)
    try:
        dies = trim.find_dies(args.out, args.corner)
        if args.dies is not None and len(dies) != args.dies:
            raise MeasError(f"{args.out}: {len(dies)} dies of corner {args.corner}, "
                            f"{args.dies} expected")
        s = trim.summarize(dies, args.limit)
    except MeasError as exc:
        print(f"trim_summary failed: {exc}", file=sys.stderr)
        return 1
    for ln in lines(s, args.limit, trim.reading_mv(dies)):
        print(ln)
    missed = sum(s.dies - c.within for c in s.cells.values())
    if missed:
        print(f"trim_summary: {missed} comparator trims outside +-{args.limit:g} mV",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

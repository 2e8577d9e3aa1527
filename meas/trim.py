"""Trim on mismatched dies: one die's record and the summary over a corner's dies.

  read_die    one die's trim_mismatch.json (benches/trim_mismatch.py writes it), checked
  find_dies   the dies' records that `signoff sim --out FOLDER` leaves for one corner
  summarize   over the dies: each comparator's worst trimmed error and its die, the codes used,
              the least code margin and its die; the worst die and its worst transition
  code_margin the codes left between a code and the nearer end of the range -8 .. +7
  reading_mv  the largest reading (+-mV) of the dies' block-run thresholds

Every reader raises MeasError on a missing, garbled or incomplete input.
"""
import json
import math
import pathlib
import re
from collections import namedtuple

from meas import MeasError, positive, real

CELLS = ("cmp_m150", "cmp_m100", "cmp_m50", "cmp_z0", "cmp_p50", "cmp_p100", "cmp_p150")
IDEAL_MV = {c: (k - 3) * 50.0 for k, c in enumerate(CELLS)}
CODES = tuple(range(-8, 8))
_AGREE_MV = 1e-6       # a record's trimmed and untrimmed errors against its own curve

Comparator = namedtuple("Comparator", "code nearest_code code_margin trimmed_error_mv "
                                      "untrimmed_error_mv")


class Die(namedtuple("Die", "seed corner reading_mv comparators")):
    """One die: its seed, its corner, its thresholds' reading (+-mV) and {cell: Comparator} for
    the seven cells."""

    @property
    def worst(self):
        """(cell, trimmed error mV) of the die's largest error in size; a tie keeps the first
        cell in CELLS order."""
        return max(((c, self.comparators[c].trimmed_error_mv) for c in CELLS),
                   key=lambda ce: abs(ce[1]))

    @property
    def worst_error_mv(self):
        return self.worst[1]


def code_margin(code):
    """Codes left between `code` and the nearer end of -8 .. +7 (0 at either end)."""
    c = _int(code, "code")
    if c not in CODES:
        raise MeasError(f"code {c} is outside -8..7")
    return min(c - CODES[0], CODES[-1] - c)


def _int(value, what):
    if isinstance(value, bool) or not isinstance(value, int):
        raise MeasError(f"{what} must be an integer, got {value!r}")
    return value


def read_die(path):
    """The die recorded in `path` (trim_mismatch.json), each comparator's figures checked against
    its own 16-code curve: the error at the code and at code 0, the code margin, the nearest
    code's distance."""
    p = pathlib.Path(path)
    if not p.is_file():
        raise MeasError(f"{p}: no such file (the die's run did not finish?)")
    try:
        data = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise MeasError(f"{p}: not JSON ({exc})") from None
    try:
        seed = _int(data["seed"], f"{p}: seed")
        corner = data["corner"]
        comps = data["comparators"]
        reading = data["reading_mv"]
    except (KeyError, TypeError):
        raise MeasError(f"{p}: no seed, corner, reading_mv or comparators") from None
    reading = positive(reading, f"{p}: reading_mv")
    if not isinstance(corner, str) or not corner:
        raise MeasError(f"{p}: corner {corner!r}")
    if not isinstance(comps, dict) or sorted(comps) != sorted(CELLS):
        got = sorted(comps) if isinstance(comps, dict) else comps
        raise MeasError(f"{p}: comparators {got}, the seven needed")
    out = {}
    for cell in CELLS:
        out[cell] = _comparator(comps[cell], f"{p}: {cell}", IDEAL_MV[cell])
    return Die(seed, corner, reading, out)


def _comparator(r, where, ideal):
    if not isinstance(r, dict):
        raise MeasError(f"{where}: not a record")
    try:
        code = _int(r["code"], f"{where}: code")
        nearest = _int(r["nearest_code"], f"{where}: nearest_code")
        margin = _int(r["code_margin"], f"{where}: code_margin")
        err = real(r["trimmed_error_mv"], f"{where}: trimmed_error_mv")
        untrimmed = real(r["untrimmed_error_mv"], f"{where}: untrimmed_error_mv")
        raw = r["thresholds_mv"]
    except KeyError as exc:
        raise MeasError(f"{where}: no {exc.args[0]}") from None
    if not isinstance(raw, dict) or set(raw) != {str(c) for c in CODES}:
        raise MeasError(f"{where}: thresholds_mv must hold codes -8..7")
    t = {c: real(raw[str(c)], f"{where}: threshold at code {c}") for c in CODES}
    if code not in CODES or nearest not in CODES:
        raise MeasError(f"{where}: code {code} or nearest code {nearest} outside -8..7")
    if margin != code_margin(code):
        raise MeasError(f"{where}: code margin {margin}, code {code} leaves {code_margin(code)}")
    if abs(err - (t[code] - ideal)) > _AGREE_MV or abs(untrimmed - (t[0] - ideal)) > _AGREE_MV:
        raise MeasError(f"{where}: errors {err}, {untrimmed} mV disagree with its curve")
    if abs(t[nearest] - ideal) > min(abs(t[c] - ideal) for c in CODES) + _AGREE_MV:
        raise MeasError(f"{where}: code {nearest} is not the nearest the ideal on its curve")
    return Comparator(code, nearest, margin, err, untrimmed)


_SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<n>\d+)$")


def find_dies(out, corner, bench="trim_mismatch"):
    """The dies of one corner under a `signoff sim ... --out OUT` folder: every sample folder
    OUT/spec/BENCH/CORNER_sample_N must hold a readable trim_mismatch.json (a die whose run
    failed has none, and fails the summary). A list of Die, by sample number."""
    base = pathlib.Path(out) / "spec" / bench
    if not base.is_dir():
        raise MeasError(f"{base}: no such folder (no run of {bench} under {out})")
    found = []
    for d in base.iterdir():
        m = _SAMPLE.match(d.name)
        if d.is_dir() and m and m.group("corner") == corner:
            found.append((int(m.group("n")), d))
    if not found:
        raise MeasError(f"{base}: no sample of corner {corner}")
    dies = [read_die(d / "trim_mismatch.json") for _, d in sorted(found)]
    for die, (n, d) in zip(dies, sorted(found)):
        if die.corner != corner:
            raise MeasError(f"{d}: its record says corner {die.corner}")
    return dies


Summary = namedtuple("Summary", "corner dies cells worst_die correlation")
CellSummary = namedtuple("CellSummary", "worst_error_mv worst_seed code_min code_max margin_min "
                                        "margin_seed untrimmed_min_mv untrimmed_max_mv within")


def summarize(dies, limit_mv):
    """Over the dies of one corner: {cell: CellSummary} (the worst trimmed error in size and its
    die, the codes used, the least code margin and its die, the untrimmed errors' range, the dies
    within +-limit_mv), the worst die as (seed, cell, error mV), and the largest correlation of
    the untrimmed errors between two comparators as (r, cell, cell) (None for fewer than three
    dies): for comparators drawn independently each pair's r spreads by about 1/sqrt(dies - 1)
    about 0 (the largest of the 21 pairs of 40 dies is then typically 0.25 to 0.45); comparators
    that share their draw give nearly 1. Ties keep the lower seed."""
    dies = list(dies)
    limit = real(limit_mv, "limit_mv")
    if not dies:
        raise MeasError("no dies to summarise")
    corners = {d.corner for d in dies}
    if len(corners) != 1:
        raise MeasError(f"dies of several corners: {sorted(corners)}")
    seeds = [d.seed for d in dies]
    if len(set(seeds)) != len(seeds):
        raise MeasError(f"a seed appears twice among {sorted(seeds)}")
    dies = sorted(dies, key=lambda d: d.seed)
    cells = {}
    for cell in CELLS:
        rows = [(d.seed, d.comparators[cell]) for d in dies]
        w_seed, w = max(rows, key=lambda sr: (abs(sr[1].trimmed_error_mv), -sr[0]))
        m_seed, m = min(rows, key=lambda sr: (sr[1].code_margin, sr[0]))
        codes = [r.code for _, r in rows]
        untrimmed = [r.untrimmed_error_mv for _, r in rows]
        cells[cell] = CellSummary(w.trimmed_error_mv, w_seed, min(codes), max(codes),
                                  m.code_margin, m_seed, min(untrimmed), max(untrimmed),
                                  sum(1 for _, r in rows if abs(r.trimmed_error_mv) <= limit))
    worst = max(dies, key=lambda d: (abs(d.worst_error_mv), -d.seed))
    return Summary(dies[0].corner, len(dies), cells, (worst.seed, *worst.worst),
                   _largest_correlation(dies))


def reading_mv(dies):
    """The largest reading (+-mV) among the dies' thresholds."""
    dies = list(dies)
    if not dies:
        raise MeasError("no dies")
    return max(d.reading_mv for d in dies)


def _largest_correlation(dies):
    """(r, cell, cell) of the pair of comparators whose untrimmed errors correlate most over the
    dies; None for fewer than three dies or no two comparators that vary. Dies whose every
    untrimmed error is the same drew no mismatch: MeasError."""
    if len(dies) < 2:
        return None
    cols = {c: [d.comparators[c].untrimmed_error_mv for d in dies] for c in CELLS}
    varying = [c for c in CELLS if max(cols[c]) > min(cols[c])]
    if not varying:
        raise MeasError(f"every untrimmed error is the same on all {len(dies)} dies: "
                        "no mismatch was drawn")
    if len(dies) < 3:
        return None
    best = None
    for i, a in enumerate(varying):
        for b in varying[i + 1:]:
            r = _pearson(cols[a], cols[b])
            if best is None or abs(r) > abs(best[0]):
                best = (r, a, b)
    return best


def _pearson(x, y):
    n = len(x)
    mx, my = sum(x) / n, sum(y) / n
    sxy = sum((a - mx) * (b - my) for a, b in zip(x, y))
    sxx = sum((a - mx) ** 2 for a in x)
    syy = sum((b - my) ** 2 for b in y)
    return sxy / math.sqrt(sxx * syy)

"""The 16-code trim curve of one comparator: dict code -> threshold mV, codes -8..7.

The trim code C moves the threshold as t(C) = t_bal - delta C - delta / 2 (delta about 8 mV), so a
good curve FALLS as C rises: every step t(C) - t(C + 1) is positive (finding R1).
"""

import operator

from meas import MeasError, real

CODES = tuple(range(-8, 8))
UP_MIN_MV = 54.0     # the design needs t(-8) - t(0) >= 54 mV at every corner
DOWN_MIN_MV = 46.0   # and t(0) - t(7) >= 46 mV
_TIE_MV = 1e-9       # distances this close count as a tie in nearest_code


def _code(key):
    if isinstance(key, bool):
        raise MeasError(f"trim code {key!r} is a bool, not a code")
    try:
        return operator.index(key)
    except TypeError:
        raise MeasError(f"trim code {key!r} is not an integer") from None


def _checked(curve):
    """The curve as {code: float} with exactly the codes -8..7, or MeasError."""
    if not isinstance(curve, dict):
        raise MeasError(f"a trim curve is a dict code -> threshold mV, got {type(curve).__name__}")
    if not curve:
        raise MeasError("the trim curve is empty")
    out = {}
    for key, value in curve.items():
        code = _code(key)
        if code in out:
            raise MeasError(f"trim code {code} appears twice")
        out[code] = real(value, f"threshold at code {code}")
    missing = [c for c in CODES if c not in out]
    if missing:
        raise MeasError(f"the trim curve lacks codes {missing}")
    extra = sorted(c for c in out if c not in CODES)
    if extra:
        raise MeasError(f"the trim curve has codes outside -8..7: {extra}")
    return out


def steps(curve):
    """The 15 steps t(C) - t(C + 1) for C = -8..6, mV (positive on a good curve)."""
    t = _checked(curve)
    return [t[c] - t[c + 1] for c in CODES[:-1]]


def check_monotonic(curve):
    """How many codes the threshold does not fall at (step <= 0); the caller fails on > 0 (R1)."""
    return sum(1 for s in steps(curve) if s <= 0.0)


def trim_range(curve):
    """(up_mv, down_mv) = (t(-8) - t(0), t(0) - t(7)); the design needs up >= 54, down >= 46."""
    t = _checked(curve)
    return t[-8] - t[0], t[0] - t[7]


def reach(curve, ideal_mv):
    """How far inside the span t(7) .. t(-8) the ideal transition lies: min(t(-8) - ideal,
    ideal - t(7)); negative where it lies outside (no code reaches it). A die whose mismatch moves
    the whole curve by less than this still trims."""
    t = _checked(curve)
    return min(t[-8] - ideal_mv, ideal_mv - t[7])


def nearest_code(curve, ideal_mv):
    """The code whose threshold is nearest the ideal; ties go to the lower |C|, then the lower C.

    flash prints it beside the trim search's codes (the search rounds in whole staircase steps,
    so the two may differ where two codes lie about equally far from the ideal).
    """
    t = _checked(curve)
    ideal = real(ideal_mv, "ideal_mv")
    best = min(abs(t[c] - ideal) for c in CODES)
    tied = [c for c in CODES if abs(t[c] - ideal) <= best + _TIE_MV]
    return min(tied, key=lambda c: (abs(c), c))


def carry_ratio(curve):
    """The carry step t(-1) - t(0), where every bank line swaps (design review D3), over the mean
    of its two neighbours t(-2) - t(-1) and t(0) - t(1); 1 on an even curve."""
    t = _checked(curve)
    neighbours = 0.5 * ((t[-2] - t[-1]) + (t[0] - t[1]))
    if neighbours <= 0.0:
        raise MeasError(f"the carry's neighbouring steps average {neighbours:.4g} mV: no ratio")
    return (t[-1] - t[0]) / neighbours

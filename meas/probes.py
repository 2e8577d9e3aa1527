"""Closed-loop binary threshold search: the bookkeeping of one comparator at one trim code.

Method: the SAR-based closed-loop offset measurement of the reference thesis (Aledo González,
"Digital Background Self-Calibration Technique for Compensating Transition Offsets in
Reference-less Flash ADCs", section 4.4, Static offset estimation): after each decision the input
moves towards the threshold, by half the previous move.

A deck bisects the window [ideal - span, ideal + span] mV in `steps` probes. The first probe sits at
the window's centre; decision 1 (vin above the threshold) sets hi = vin, decision 0 sets lo = vin;
the next probe is (lo + hi) / 2. The deck prints one line per probe:

    probe <comp> <code> <vin_mv> <q_volts> <vdd_volts>

The decision is q > vdd / 2; a q between 0.3 vdd and 0.7 vdd is undecided and raises.
"""

import math

from meas import MeasError, NoCrossing, positive, real

COMPARATORS = range(0, 7)
CODES = range(-8, 8)
SPAN_MV = 320.0          # threshold()'s default window: the ideal transition +-320 mV (finding R2;
                         # +-160 mV missed the extreme codes at ff 1.08 V 105 C). The benches pass
                         # their own windows (benches/argelsim.py: +-256 mV for a first code)
STEPS = 12               # twelve probes: 640 mV / 2**12 = 0.156 mV
PLACE_TOL_MV = 1e-3      # a printed probe must lie this close to where the bisection puts it
DECIDED_LOW = 0.3        # q below 0.3 vdd is a 0
DECIDED_HIGH = 0.7       # q above 0.7 vdd is a 1


def _integral(token, what, allowed, lineno):
    """An integer field that the deck may print as '3' or '3.000000e+00'."""
    try:
        x = float(token)
    except ValueError:
        raise MeasError(f"line {lineno}: {what} {token!r} is not a number") from None
    if not math.isfinite(x) or x != math.floor(x):
        raise MeasError(f"line {lineno}: {what} {token!r} is not an integer")
    n = int(x)
    if n not in allowed:
        raise MeasError(f"line {lineno}: {what} {n} lies outside {allowed.start}..{allowed.stop - 1}")
    return n


def _number(token, what, lineno):
    try:
        return real(token, what)
    except MeasError:
        raise MeasError(f"line {lineno}: {what} {token!r} is not a finite number") from None


def decision(q_volts, vdd_volts, where="probe"):
    """The comparator's decision from its output level: True above 0.7 vdd, False below 0.3 vdd."""
    q = real(q_volts, f"{where}: q")
    vdd = positive(vdd_volts, f"{where}: vdd")
    if q > DECIDED_HIGH * vdd:
        return True
    if q < DECIDED_LOW * vdd:
        return False
    raise MeasError(f"{where}: q of {q:.4g} V is undecided (between 0.3 and 0.7 of vdd {vdd:.4g} V)")


def prefixed_lines(text, layout):
    """(line number, fields) of each line of a deck's output that starts with the first word of
    `layout` (e.g. 'probe comp code vin_mv q_volts vdd_volts') and a space; a text that is not a
    string, or such a line with another number of fields, raises."""
    key = layout.split()[0]
    if not isinstance(text, str):
        raise MeasError(f"{key} text must be a string, got {type(text).__name__}")
    article = "an" if key[0] in "aeiou" else "a"
    n = len(layout.split())
    for lineno, line in enumerate(text.splitlines(), start=1):
        if not line.startswith(key + " "):
            continue
        fields = line.split()
        if len(fields) != n:
            raise MeasError(f"line {lineno}: {article} {key} line is '{layout}' ({n} fields), "
                            f"got {len(fields)}: {line.strip()!r}")
        yield lineno, fields


def parse_probes(text):
    """Probe lines of a deck's output -> dict[(comp, code)] -> list[(vin_mv, decision)] in order.

    Lines not starting with 'probe ' are ignored; a probe line that does not parse raises, and so does
    a text with no probe line at all.
    """
    found = {}
    for lineno, fields in prefixed_lines(text, "probe comp code vin_mv q_volts vdd_volts"):
        comp = _integral(fields[1], "comp", COMPARATORS, lineno)
        code = _integral(fields[2], "code", CODES, lineno)
        vin = _number(fields[3], "vin_mv", lineno)
        q = _number(fields[4], "q_volts", lineno)
        vdd = _number(fields[5], "vdd_volts", lineno)
        dec = decision(q, vdd, where=f"line {lineno}")
        found.setdefault((comp, code), []).append((vin, dec))
    if not found:
        raise MeasError("no probe line in the text (lines starting with 'probe ')")
    return found


def threshold(probes, ideal_mv, span_mv=SPAN_MV, steps=STEPS):
    """Replay the bisection over [ideal - span, ideal + span] and return its final (lo + hi) / 2, mV.

    Each probe must lie where the bisection puts it (within 1e-3 mV) and there must be exactly
    `steps` of them. A result within one step (2 span / 2**steps) of either end of the window means
    the threshold is not inside it: NoCrossing (finding R2).
    """
    ideal = real(ideal_mv, "ideal_mv")
    span = positive(span_mv, "span_mv")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise MeasError(f"steps must be a positive integer, got {steps!r}")
    try:
        probes = list(probes)
    except TypeError:
        raise MeasError(f"probes must be a list of (vin_mv, decision), got {type(probes).__name__}") from None
    if len(probes) != steps:
        raise MeasError(f"{len(probes)} probes given, the bisection makes {steps}")
    lo, hi = ideal - span, ideal + span
    for i, item in enumerate(probes, start=1):
        try:
            vin, dec = item
        except (TypeError, ValueError):
            raise MeasError(f"probe {i} is not a (vin_mv, decision) pair: {item!r}") from None
        vin = real(vin, f"probe {i}: vin_mv")
        if dec not in (True, False):
            raise MeasError(f"probe {i}: decision must be a bool, got {dec!r}")
        mid = 0.5 * (lo + hi)
        if abs(vin - mid) > PLACE_TOL_MV:
            raise MeasError(
                f"probe {i} lies at {vin:.4f} mV, the bisection puts it at {mid:.4f} mV")
        # Bookkeeping on the bisection's own points, so the printed digits don't accumulate.
        if dec:
            hi = mid
        else:
            lo = mid
    result = 0.5 * (lo + hi)
    step = 2.0 * span / 2 ** steps
    if result - (ideal - span) < step or (ideal + span) - result < step:
        raise NoCrossing(
            f"search ends at {result:.4f} mV, within one step ({step:.4f} mV) of the window "
            f"{ideal - span:.4f} .. {ideal + span:.4f} mV: no crossing inside it")
    return result


def parse_windows(text):
    """Window lines of a deck's output -> dict[(comp, code)] -> list[(lo_mv, hi_mv, steps)], each
    code's windows in the order printed (a search that ended at its window's edge is searched
    again in another window). A deck prints 'window <comp> <code> <lo_mv> <hi_mv> <steps>' before
    each bisection's probes; a line that does not parse, lo >= hi, or no window at all raises."""
    found = {}
    for lineno, fields in prefixed_lines(text, "window comp code lo_mv hi_mv steps"):
        comp = _integral(fields[1], "comp", COMPARATORS, lineno)
        code = _integral(fields[2], "code", CODES, lineno)
        lo = _number(fields[3], "lo_mv", lineno)
        hi = _number(fields[4], "hi_mv", lineno)
        steps = _integral(fields[5], "steps", range(1, 31), lineno)
        if not lo < hi:
            raise MeasError(f"line {lineno}: window {lo} .. {hi} mV is empty")
        found.setdefault((comp, code), []).append((lo, hi, steps))
    if not found:
        raise MeasError("no window line in the text (lines starting with 'window ')")
    return found


def threshold_in_windows(probes, windows):
    """The threshold of one code searched in one or more windows, in order: the probes are split
    by each window's step count and replayed; every window but the last must end within a step
    of its edge (the reason it was searched again), and the last gives the threshold."""
    try:
        probes = list(probes)
        windows = list(windows)
    except TypeError:
        raise MeasError("probes and windows must be lists") from None
    if not windows:
        raise MeasError("no window given")
    need = sum(w[2] for w in windows)
    if len(probes) != need:
        raise MeasError(f"{len(probes)} probes given, the windows make {need}")
    at = 0
    for i, (lo, hi, steps) in enumerate(windows):
        part = probes[at:at + steps]
        at += steps
        centre, span = 0.5 * (lo + hi), 0.5 * (hi - lo)
        if i == len(windows) - 1:
            return threshold(part, centre, span, steps)
        try:
            found = threshold(part, centre, span, steps)
        except NoCrossing:
            continue
        raise MeasError(f"window {i + 1} ({lo} .. {hi} mV) found {found:.4f} mV inside it, "
                        "yet the deck searched again")

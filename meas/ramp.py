"""The whole circuit's 256-conversion ramp.

Staircase step i (0..255) lies at -200 + (i + 0.5) 1.5625 mV, so ideal transition k, (k - 3) 50 mV,
lies on the boundary between steps 32 (k + 1) - 1 and 32 (k + 1). The deck writes an ngspice
`wrdata` file (each vector as a (time, value) column pair) of THERM0..THERM6, CODE0, CODE1, CODE2,
one row per conversion with the latency already removed: row i belongs to step i.

A transition read off the ramp is the boundary between its last 0-step and its first 1-step; the
true transition lies within half a staircase step (RAMP_RESOLUTION_MV, 0.78 mV) of it. The figures
that hold a transition to a limit (trim_error, model_error) therefore report a bound, the distance
read plus that half step, so that a transition 13.2 mV from ideal, which reads 12.5 mV, does not
pass a 12.5 mV limit (design review of the first cut, D4).
"""

import math
from pathlib import Path

import numpy as np

from meas import MeasError, NoCrossing, positive, real

RAMP_STEPS = 256
RAMP_START_MV = -200.0
STEP_MV = 1.5625                    # 400 mV full scale / 256 steps
RAMP_RESOLUTION_MV = STEP_MV / 2    # +-0.78 mV: a transition is known to half a staircase step
COMPARATORS = 7
IDEAL_MV = tuple((k - 3) * 50.0 for k in range(COMPARATORS))
VECTORS = tuple([f"THERM{k}" for k in range(COMPARATORS)] + ["CODE0", "CODE1", "CODE2"])
_TIME_REL_TOL = 1e-9                # time columns of one row agree to this (same instant)


def step_mv(i):
    """The input of staircase step i, mV."""
    return RAMP_START_MV + (i + 0.5) * STEP_MV


def read_wrdata(path, nvec):
    """An ngspice wrdata file of `nvec` vectors -> numpy array (rows x nvec) of the values."""
    return read_waves(path, nvec)[1]


def read_waves(path, nvec):
    """An ngspice wrdata file of `nvec` vectors -> (time array, rows x nvec array of the values).

    Every row must hold 2 nvec numbers, (time, value) per vector, with the time columns equal within
    the row and rising from row to row. A header (wr_vecnames), a blank line between rows (a second
    plot), a missing column, a word or a non-finite number raises.
    """
    if isinstance(nvec, bool) or not isinstance(nvec, int) or nvec < 1:
        raise MeasError(f"nvec must be a positive integer, got {nvec!r}")
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasError(f"wrdata file {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasError(f"cannot read wrdata file {path}: {exc}") from None
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasError(f"wrdata file {path} is empty")
    rows = []
    last_time = -math.inf
    for lineno, line in enumerate(lines, start=1):
        where = f"{path} line {lineno} (row {lineno - 1})"
        fields = line.split()
        if not fields:
            raise MeasError(f"{where} is blank: a second plot or a broken file")
        if len(fields) != 2 * nvec:
            raise MeasError(
                f"{where} has {len(fields)} columns, {nvec} vectors as (time, value) pairs need "
                f"{2 * nvec}")
        try:
            numbers = [float(f) for f in fields]
        except ValueError:
            hint = " (a vector-name header? unset wr_vecnames)" if lineno == 1 else ""
            raise MeasError(f"{where} is not all numbers{hint}: {line.strip()[:80]!r}") from None
        if not all(math.isfinite(x) for x in numbers):
            raise MeasError(f"{where} holds a non-finite number")
        times = numbers[0::2]
        t0 = times[0]
        tol = _TIME_REL_TOL * max(abs(x) for x in times)
        for j, tj in enumerate(times):
            if abs(tj - t0) > tol:
                raise MeasError(
                    f"{where}: the time of vector {j} ({tj:.9g} s) differs from that of vector 0 "
                    f"({t0:.9g} s)")
        if not t0 > last_time:
            raise MeasError(f"{where}: time {t0:.9g} s does not rise from the row before")
        last_time = t0
        rows.append(numbers)
    table = np.array(rows, dtype=float)
    return table[:, 0], table[:, 1::2]


def sample(t, values, at):
    """Values (rows x n) of waveforms at time points t, linearly interpolated at each time of `at`.

    Every time of `at` must lie inside the waveform's span: a sample before or after it raises.
    """
    t = np.asarray(t, dtype=float)
    at = np.asarray(at, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.size < 2 or values.shape[0] != t.size:
        raise MeasError("sample needs a time array of two points or more and one row of values each")
    if at.size == 0:
        raise MeasError("no sample times given")
    if at.min() < t[0] or at.max() > t[-1]:
        raise MeasError(
            f"sample times {at.min():.4g} .. {at.max():.4g} s leave the waveform's span "
            f"{t[0]:.4g} .. {t[-1]:.4g} s")
    return np.column_stack([np.interp(at, t, values[:, j]) for j in range(values.shape[1])])


def to_bits(values, vdd, columns=None):
    """Logic levels -> int array of 0/1: 1 above 0.7 vdd, 0 below 0.3 vdd, raise in between.

    An undecided level names its row and column (by `columns[j]` when names are given).
    """
    v = positive(vdd, "vdd")
    try:
        arr = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasError("levels are not numbers") from None
    if arr.ndim not in (1, 2):
        raise MeasError(f"levels must be a row of values or a table of rows, got {arr.ndim} dimensions")
    if arr.size == 0:
        raise MeasError("no levels given")
    table = arr.reshape(arr.shape[0], -1)
    high = table > 0.7 * v
    low = table < 0.3 * v
    bad = ~(high | low)   # also every NaN
    if bad.any():
        r, c = (int(x) for x in np.argwhere(bad)[0])
        name = columns[c] if columns is not None and c < len(columns) else str(c)
        raise MeasError(
            f"undecided level {table[r, c]:.4g} V at row {r}, column {name} "
            f"(between 0.3 and 0.7 of vdd {v:.4g} V)")
    return high.astype(int).reshape(arr.shape)


def _bit_table(therm_bits):
    """A (rows x 7) int array of 0/1, or MeasError."""
    try:
        arr = np.asarray(therm_bits)
    except (TypeError, ValueError):
        raise MeasError("thermometer bits are not an array") from None
    if arr.ndim != 2 or arr.shape[1] != COMPARATORS:
        raise MeasError(f"thermometer bits must be rows x {COMPARATORS}, got shape {arr.shape}")
    if arr.shape[0] == 0:
        raise MeasError("no thermometer rows given")
    if arr.dtype == bool:
        arr = arr.astype(int)
    if not np.isin(arr, (0, 1)).all():
        raise MeasError("thermometer bits must be 0 or 1 (convert levels with to_bits)")
    return arr.astype(int)


def code_faults(codes):
    """Missing codes among 0..7 plus backward steps (codes[i + 1] < codes[i])."""
    try:
        arr = np.asarray(codes)
    except (TypeError, ValueError):
        raise MeasError("codes are not an array") from None
    if arr.ndim != 1 or arr.size == 0:
        raise MeasError(f"codes must be a non-empty row, got shape {arr.shape}")
    if arr.dtype.kind not in "iu" or not np.isin(arr, np.arange(8)).all():
        raise MeasError("codes must be integers 0..7")
    missing = 8 - len(np.unique(arr))
    backward = int(np.count_nonzero(np.diff(arr) < 0))
    return missing + backward


def transitions(therm_bits):
    """Comparator k's transition, mV: -200 + 1.5625 (number of zeros in column k).

    That is the boundary for a clean 0..01..1 column of the 256-step ramp. A column of all zeros or
    all ones has no transition on the ramp: NoCrossing.
    """
    bits = _bit_table(therm_bits)
    if bits.shape[0] != RAMP_STEPS:
        raise MeasError(
            f"the ramp has {bits.shape[0]} rows, one per staircase step needs {RAMP_STEPS} "
            "(latency removed: row i belongs to step i)")
    out = []
    for k in range(COMPARATORS):
        zeros = int(np.count_nonzero(bits[:, k] == 0))
        if zeros == 0 or zeros == RAMP_STEPS:
            level = "ones" if zeros == 0 else "zeros"
            raise NoCrossing(f"THERM{k} is all {level} on the ramp: no transition")
        out.append(RAMP_START_MV + STEP_MV * zeros)
    return out


def bubbles(therm_bits):
    """Rows whose thermometer is not 1..10..0 from k = 0 upwards (THERM0 turns on first)."""
    bits = _bit_table(therm_bits)
    return int(np.count_nonzero((np.diff(bits, axis=1) > 0).any(axis=1)))


def _seven(values, what):
    """`values` as a list of 7 finite floats, or MeasError naming `what`."""
    if isinstance(values, (str, bytes)):
        raise MeasError(f"{what} must be a list of {COMPARATORS} numbers, got a string")
    try:
        values = list(values)
    except TypeError:
        raise MeasError(f"{what} must be a list of {COMPARATORS} numbers") from None
    if len(values) != COMPARATORS:
        raise MeasError(f"{len(values)} {what} given, the converter has {COMPARATORS}")
    return [real(v, f"{what} {k}") for k, v in enumerate(values)]


def trim_error(transitions):
    """The most a true transition can lie from ideal, mV: max over k of |transition_k - (k - 3) 50 mV|
    plus RAMP_RESOLUTION_MV.

    That is the distance read plus half a staircase step, the most the true transition can lie from
    ideal (D4). `transitions` are the ramp's readings (transitions()); an ideal ramp gives 0.78 mV.
    """
    read = _seven(transitions, "transitions")
    return max(abs(t - IDEAL_MV[k]) for k, t in enumerate(read)) + RAMP_RESOLUTION_MV


def model_error(transitions_mv, model_mv, model_resolution_mv=0.0):
    """The most a true transition can lie from the model's, mV: max over k of
    |transition_k - model_k| plus RAMP_RESOLUTION_MV plus model_resolution_mv.

    transitions_mv: the ramp's readings (transitions()), each within half a staircase step of the
    true transition; model_mv: the model's seven transitions at the same codes and corner, each
    within model_resolution_mv of the model's true one (0: exact). The distance read plus both
    resolutions bounds the true distance (D4).
    """
    read = _seven(transitions_mv, "ramp transitions")
    model = _seven(model_mv, "model transitions")
    res = real(model_resolution_mv, "the model's resolution")
    if res < 0.0:
        raise MeasError(f"the model's resolution must not be negative, got {res}")
    return max(abs(t - m) for t, m in zip(read, model)) + RAMP_RESOLUTION_MV + res


def searched_error(searched_mv, model_mv, step_mv):
    """The most a true transition can lie from the model's, mV, where the seven transitions were
    found by closed-loop searches whose last step is step_mv (each true transition within half a
    step of the reading): max over k of |searched_k - model_k| plus step_mv / 2."""
    if not (isinstance(step_mv, (int, float)) and step_mv > 0):
        raise MeasError(f"the search's last step must be a positive number of mV, got {step_mv!r}")
    read = _seven(searched_mv, "searched transitions")
    model = _seven(model_mv, "model transitions")
    return max(abs(t - m) for t, m in zip(read, model)) + 0.5 * step_mv

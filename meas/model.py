"""The real-number model's files: its parameters, the trim search's answer, its conversions.

  write_params / read_params  the model's parameter file (model/argel_model.sv reads it)
  search_result               'codes c0 .. c6' and 'conversions N' from model/search_run.sv
  read_record                 the conversions that model/model_run.sv writes, a line each
  fine_transitions            the seven transitions off a DC staircase of any step

Every reader raises MeasError on a missing, garbled or incomplete input.
"""
import pathlib

from meas import MeasError, positive, real

CODES = tuple(range(-8, 8))
COMPARATORS = 7


def write_params(path, thresholds_mv, timing, comment, comparators=range(COMPARATORS)):
    """The model's parameter file. thresholds_mv: k -> {code: mV} for codes -8..7; timing: k ->
    {'aperture_ps', 'delay_rise_ns', 'delay_fall_ns'}; comment: '#' lines at the top (its source);
    comparators: those written (all seven, or a partial model's)."""
    lines = [f"# {c}" for c in comment.splitlines()]
    lines.append("# k  aperture_ps  delay_rise_ps  delay_fall_ps  threshold_mV at codes -8 .. 7")
    for k in comparators:
        if k not in thresholds_mv or k not in timing:
            raise MeasError(f"comparator {k}: no block-run figures for the model")
        curve, t = thresholds_mv[k], timing[k]
        missing = [c for c in CODES if c not in curve]
        if missing:
            raise MeasError(f"comparator {k}: no threshold at codes {missing}")
        ap = real(t["aperture_ps"], f"comparator {k}'s aperture")
        rise = positive(t["delay_rise_ns"], f"comparator {k}'s rise delay") * 1e3
        fall = positive(t["delay_fall_ns"], f"comparator {k}'s fall delay") * 1e3
        ths = " ".join(f"{real(curve[c], f'comparator {k} at code {c}'):.4f}" for c in CODES)
        lines.append(f"{k} {ap:.2f} {rise:.2f} {fall:.2f} {ths}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """k -> (aperture_ps, rise_ps, fall_ps, {code: mV}) from a parameter file."""
    out = {}
    for n, line in enumerate(_text(path).splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split()
        if len(f) != 4 + len(CODES):
            raise MeasError(f"{path}:{n}: {len(f)} fields, a comparator's line has {4 + len(CODES)}")
        try:
            k = int(f[0])
            vals = [float(x) for x in f[1:]]
        except ValueError:
            raise MeasError(f"{path}:{n}: not numbers: {line!r}") from None
        if not 0 <= k < COMPARATORS or k in out:
            raise MeasError(f"{path}:{n}: comparator {k} out of range or twice")
        out[k] = (vals[0], vals[1], vals[2], dict(zip(CODES, vals[3:])))
    if len(out) != COMPARATORS:
        raise MeasError(f"{path}: {len(out)} comparators, the model has {COMPARATORS}")
    return out


def search_result(text):
    """(codes, conversions) from the trim search's run: exactly one 'codes' line of seven codes
    in -8..7 and one 'conversions N' line."""
    codes = [ln.split()[1:] for ln in text.splitlines() if ln.startswith("codes ")]
    convs = [ln.split()[1:] for ln in text.splitlines() if ln.startswith("conversions ")]
    if len(codes) != 1 or len(convs) != 1:
        raise MeasError(f"the search's output has {len(codes)} 'codes' and {len(convs)} "
                        "'conversions' lines, one of each needed")
    try:
        c = [int(x) for x in codes[0]]
        n = [int(x) for x in convs[0]]
    except ValueError:
        raise MeasError(f"the search's output is garbled: codes {codes[0]}, conversions {convs[0]}") \
            from None
    if len(c) != COMPARATORS or any(not -8 <= x <= 7 for x in c):
        raise MeasError(f"the search returned {c}: seven codes in -8..7 needed")
    if len(n) != 1 or n[0] <= 0:
        raise MeasError(f"the search's conversion count {n} is not one positive number")
    return c, n[0]


def read_record(path, expect, modelled=range(COMPARATORS)):
    """(vin_uv, therm bits [n][7] with column k = THERM k, codes) of `expect` conversions.

    modelled: the comparators of a partial model (+argel_comparators); the others' THERM must read
    x (None in the table) and CODE then reads x (None)."""
    modelled = set(modelled)
    vin, therm, codes = [], [], []
    for n, line in enumerate(_text(path).splitlines(), 1):
        f = line.split()
        if len(f) != 4 or len(f[2]) != COMPARATORS or set(f[2]) - {"0", "1", "x"}:
            raise MeasError(f"{path}:{n}: not 'n vin_uV therm code': {line!r}")
        try:
            idx, v = int(f[0]), int(f[1])
            c = None if f[3] == "x" else int(f[3])
        except ValueError:
            raise MeasError(f"{path}:{n}: not numbers: {line!r}") from None
        if idx != len(vin):
            raise MeasError(f"{path}:{n}: conversion {idx} where {len(vin)} was due")
        bits = [None if b == "x" else int(b) for b in reversed(f[2])]   # THERM6 comes first
        for k, b in enumerate(bits):
            if (b is None) == (k in modelled):
                raise MeasError(f"{path}:{n}: THERM{k} reads {'x' if b is None else b}, but the "
                                f"model {'has' if k in modelled else 'has not'} that comparator")
        if len(modelled) == COMPARATORS and c != sum(bits):
            raise MeasError(f"{path}:{n}: CODE {c} is not the number of ones in THERM {f[2]}")
        if len(modelled) < COMPARATORS and c is not None:
            raise MeasError(f"{path}:{n}: CODE {c} of a partial model (it should read x)")
        vin.append(v)
        therm.append(bits)
        codes.append(c)
    if len(vin) != expect:
        raise MeasError(f"{path}: {len(vin)} conversions, {expect} expected")
    return vin, therm, codes


def fine_transitions(vin_uv, therm, modelled=range(COMPARATORS)):
    """Each modelled comparator's transition on a rising DC staircase, mV: the midpoint between the
    last step that decided 0 and the first that decided 1 (within half a step of the true one);
    a list with None for comparators not modelled. A column that is not a clean run of zeros then
    ones (or has no transition) fails."""
    if len(vin_uv) < 2 or any(b <= a for a, b in zip(vin_uv, vin_uv[1:])):
        raise MeasError("the staircase does not rise step by step")
    out = []
    for k in range(COMPARATORS):
        if k not in modelled:
            out.append(None)
            continue
        col = [row[k] for row in therm]
        zeros = col.count(0)
        if zeros in (0, len(col)):
            raise MeasError(f"THERM{k} never changes on the staircase: no transition")
        if any(col[:zeros]) or not all(col[zeros:]):
            raise MeasError(f"THERM{k} is not zeros then ones on a rising staircase")
        out.append((vin_uv[zeros - 1] + vin_uv[zeros]) / 2e3)
    return out


def _text(path):
    p = pathlib.Path(path)
    if not p.is_file():
        raise MeasError(f"{p}: no such file")
    text = p.read_text()
    if not text.strip():
        raise MeasError(f"{p}: empty")
    return text

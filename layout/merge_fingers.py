"""A drawn comparator's extraction with its parallel fingers merged and its wiring on the
capacitance corner, for the benches.

    python3 layout/merge_fingers.py build/extracted/CELL.spice build/merged/CELL.spice

Magic writes every finger of a drawn MOS as a device of its own: the comparator's 56 devices (as
its netlist writes them, with ng) come out as 116, and the kit's PSP models cost the same per
device and time point whatever its width, so the whole circuit with seven extracted comparators
took about 1.5 times the CPU of the schematic (doc/notes/layout.md, failure 5). Fingers that share
drain, gate, source and body, model, width and length are written here as one device of m
copies (the kit's multiplier, mult in its PSP call), with the fingers' mean junction areas and
perimeters (a finger written source-first is turned round, its as/ad and ps/pd swapped), the
first finger's name. The junction charge is linear in area and perimeter, and m scales the
device's current and every charge, so the circuit is the same: checked on a 4-finger device
against its four fingers (gate and drain capacitance and drain current equal to four digits), and
on the drawn cmp_p150 (threshold and decision time, failure 5). Not ng: PSP with nf fingers of
one device gave 10 % less gate and 20 % less drain capacitance than the same fingers apart. The
kit's mismatch draws one threshold and mobility offset for the m copies with its sigma scaled
by 1/sqrt(m W L), the distribution of the fingers' mean; only the 4 nm width and 2 nm length
draws are not averaged. A MOS with all four terminals on one net (the pair row's end dummies)
carries no current and holds no charge between nets: it is left out.

Magic writes its wiring capacitors as plain values (`C... a b farads`), which stay nominal at
every corner; the kit's own parasitic capacitor (cparasitic) is its value times cap_cpara, the
capacitance corner's factor (1.1 at wcs, 0.9 at bcs, from the kit's cornerCAP.lib, which every
deck loads). Each capacitor line is written here as `C... a b farads m={cap_cpara}`, ngspice's
multiplier on the capacitor, so the drawn wiring follows the corner as the schematic blocks' wire
loads do (design review F2; checked: an RC of 1 kohm and 1 pF so written gave 1.100 and 0.900 ns
at wcs and bcs). signoff reads Magic's value and holds it to Magic's capacitance; it refuses the
forms `c={farads*cap_cpara}`, `{farads*cap_cpara}` ("cannot read the value") and a kit cparasitic
instance ("no kit device, resistor or capacitor") (doc/notes/layout.md, failure 8). Every other
line (resistors, the ports) stays as Magic wrote it. signoff holds the result to the schematic
(`extracted` in the configurations).
"""
import re
import sys

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")
_SUMMED = ("as", "ad", "ps", "pd")     # averaged over the copies
_SWAP = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


class MergeError(ValueError):
    """A line that this reduction cannot read: it writes nothing rather than guess."""


def value(text):
    m = _NUMBER.match(text)
    if not m:
        raise MergeError(f"not a number: {text!r}")
    return float(m.group(1)) * _SCALE[m.group(2)]


def _mos(tokens):
    """(name, d, g, s, b, model, {param: text}) of an extracted MOS line, or None."""
    if len(tokens) < 6 or not tokens[0].startswith("X") or not tokens[5].startswith("sg13_"):
        return None
    params = {}
    for kv in tokens[6:]:
        if "=" not in kv:
            raise MergeError(f"{tokens[0]}: parameter without a value: {kv!r}")
        k, v = kv.split("=", 1)
        params[k] = v
    missing = [k for k in _SUMMED + ("w", "l") if k not in params]
    if "m" in params or "ng" in params:
        raise MergeError(f"{tokens[0]}: already a device of several fingers")
    if missing:
        raise MergeError(f"{tokens[0]}: no {', '.join(missing)}")
    return tokens[0], *tokens[1:6], params


CORNER_FACTOR = "cap_cpara"   # the kit's capacitance corner factor (cornerCAP.lib)


SCALE = f"m={{{CORNER_FACTOR}}}"


def scaled_capacitor(tokens):
    """`C... a b farads` as `C... a b farads m={cap_cpara}`; MergeError on any other form."""
    if len(tokens) != 4:
        raise MergeError(f"{tokens[0]}: a capacitor line needs two nets and a value, and no more")
    farads = value(tokens[3])
    if not 0.0 <= farads < 1e-9:
        raise MergeError(f"{tokens[0]}: {tokens[3]} is not a wiring capacitance")
    return f"{' '.join(tokens)} {SCALE}"


def merge(text):
    """The netlist `text` with parallel MOS fingers merged and every capacitor on the
    capacitance corner (see the module's text)."""
    lines = text.splitlines()
    if not any(ln.lower().startswith(".subckt") for ln in lines):
        raise MergeError("no .subckt line")
    groups, out = {}, []
    for ln in lines:
        if ln.startswith("+"):
            raise MergeError("continuation lines are not read")
        tokens = ln.split()
        if tokens and tokens[0][0] in "Cc":
            out.append(scaled_capacitor(tokens))
            continue
        dev = _mos(tokens)
        if dev is None:
            out.append(ln)
            continue
        name, d, g, s, b, model, p = dev
        if d == g == s == b:
            continue                  # every terminal on one net: no current, no charge
        fixed = tuple(sorted((k, v) for k, v in p.items() if k not in _SUMMED))
        turned = (s, d) < (d, s)
        key = (model, tuple(sorted((d, s))), g, b, fixed)
        if turned:
            p = {_SWAP.get(k, k): v for k, v in p.items()}
        if key not in groups:
            groups[key] = {"name": name, "nodes": (min(d, s), g, max(d, s), b), "model": model,
                           "fixed": fixed, "sum": dict.fromkeys(_SUMMED, 0.0), "m": 0}
            out.append(key)           # placeholder: the merged device goes where its first finger was
        grp = groups[key]
        for k in _SUMMED:
            grp["sum"][k] += value(p[k])
        grp["m"] += 1
    if not groups:
        raise MergeError("no MOS device read")
    text_out = ["* parallel MOS fingers merged into devices of m copies, and the wiring capacitors times "
                f"{CORNER_FACTOR}, by layout/merge_fingers.py"]
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        grp = groups[item]
        mean = {k: v / grp["m"] for k, v in grp["sum"].items()}
        fixed = dict(grp["fixed"])
        w = fixed.pop("w")
        rest = " ".join(f"{k}={v}" for k, v in sorted(fixed.items()))
        text_out.append(
            f"{grp['name']} {' '.join(grp['nodes'])} {grp['model']} w={w} m={grp['m']} "
            f"ad={mean['ad'] * 1e12:.6g}p as={mean['as'] * 1e12:.6g}p "
            f"pd={mean['pd'] * 1e6:.6g}u ps={mean['ps'] * 1e6:.6g}u {rest}".rstrip())
    return "\n".join(text_out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 layout/merge_fingers.py EXTRACTED.spice OUT.spice")
    src = open(sys.argv[1]).read()
    try:
        result = merge(src)
    except MergeError as exc:
        sys.exit(f"{sys.argv[1]}: {exc}")
    with open(sys.argv[2], "w") as f:
        f.write(result)
    mos_lines = lambda t: sum(1 for ln in t.splitlines() if ln.startswith("X") and " sg13_" in ln)  # noqa: E731
    n_in, n_out = mos_lines(src), mos_lines(result)
    print(f"{sys.argv[2]}: {n_in} MOS fingers merged into {n_out} devices")

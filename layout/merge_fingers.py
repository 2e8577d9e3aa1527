"""A drawn comparator's extraction with its parallel fingers merged, for the benches.

    python3 layout/merge_fingers.py build/extracted/CELL.spice build/merged/CELL.spice

Magic writes every finger of a drawn MOS as a device of its own: the comparator's 56 devices (as
its netlist writes them, with ng) come out as 116, and the kit's PSP models cost the same per
device and time point whatever its width, so the whole circuit with seven extracted comparators
took about 1.5 times the CPU of the schematic (doc/notes/layout.md, failure 5). Fingers that share
drain, gate, source and body, model, width and length are written here as one device of m
copies (the kit's multiplier, mult in its PSP call), with the fingers' mean junction areas and
perimeters (a finger written source-first is turned round, its as/ad and ps/pd swapped), the
first finger's name; every other line (resistors, every wiring capacitor, the ports) stays as
Magic wrote it. The junction charge is linear in area and perimeter, and m scales the device's
current and every charge, so the circuit is the same: checked on a 4-finger device against its
four fingers (gate and drain capacitance and drain current equal to four digits), and on the
drawn cmp_p150 (threshold and decision time, failure 5). Not ng: PSP with nf fingers of one
device gave 10 % less gate and 20 % less drain capacitance than the same fingers apart. The
kit's mismatch draws one threshold and mobility offset for the m copies with its sigma scaled
by 1/sqrt(m W L), the distribution of the fingers' mean; only the 4 nm width and 2 nm length
draws are not averaged. signoff holds the result to the schematic and to Magic's capacitance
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


def merge(text):
    """The netlist `text` with parallel MOS fingers merged (see the module's text)."""
    lines = text.splitlines()
    if not any(ln.lower().startswith(".subckt") for ln in lines):
        raise MergeError("no .subckt line")
    groups, out = {}, []
    for ln in lines:
        if ln.startswith("+"):
            raise MergeError("continuation lines are not read")
        dev = _mos(ln.split())
        if dev is None:
            out.append(ln)
            continue
        name, d, g, s, b, model, p = dev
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
    text_out = ["* parallel MOS fingers merged into devices of m copies by layout/merge_fingers.py"]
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

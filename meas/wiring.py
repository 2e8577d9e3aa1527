"""The wiring balance of a drawn comparator, read from its extraction's capacitors.

    python3 -m meas.wiring build/extracted/cmp_*.spice

The integration nodes (X1, X2), the latch's outputs (O1, O2), the bank lines (S1, S2) and the
buffers' nodes (O1B, O2B) of a comparator are matched pairs: an imbalance of their wiring
capacitance is a systematic offset (0.5 fF on X1 alone moved the threshold by 11 mV, 1 fF between
the CLK couplings of O1 and O2 by about 50 mV: doc/notes/layout.md). For each pair this prints
each net's wiring capacitance to everything and its coupling to CLK, in fF, from Magic's
extraction (its `C... a b farads` lines; the merged netlists' `C... a b farads m={cap_cpara}`
are read too, at their nominal value). The layout holds O1 and O2 within BALANCE_FF of each other, in total and in their
coupling to CLK (design review F5); a cell that misses it makes the command exit 1. The other
pairs are printed for the reader.
"""

import re
import sys

from meas import MeasError

PAIRS = (("O1", "O2"), ("X1", "X2"), ("S1", "S2"), ("O1B", "O2B"))
HELD = ("O1", "O2")      # the pair held to BALANCE_FF
BALANCE_FF = 0.05
CLOCK = "CLK"

_NUMBER = re.compile(r"^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$")
_CORNER = "m={cap_cpara}"       # layout/merge_fingers.py's factor on each capacitor


def capacitors(text):
    """[(net_a, net_b, fF)] of every capacitor line of one extracted subcircuit; net names upper
    case (Magic writes inner nets in lower case, ports as the schematic does). MeasError on a
    netlist with no .subckt, no capacitor, or a capacitor line it cannot read."""
    lines = text.splitlines()
    if not any(ln.lower().startswith(".subckt") for ln in lines):
        raise MeasError("no .subckt line: not an extracted netlist")
    found = []
    for n, ln in enumerate(lines, 1):
        tok = ln.split()
        if not tok or tok[0][0] not in "Cc":
            continue
        if len(tok) == 5 and tok[4] == _CORNER:
            tok = tok[:4]
        if len(tok) != 4:
            raise MeasError(f"line {n}: a capacitor needs two nets and a value: {ln!r}")
        if not _NUMBER.match(tok[3]):
            raise MeasError(f"line {n}: capacitor value {tok[3]!r} is not a number in farads")
        farads = float(tok[3])
        if not 0.0 <= farads < 1e-9:
            raise MeasError(f"line {n}: capacitor value {tok[3]!r} is not a wiring capacitance")
        found.append((tok[1].upper(), tok[2].upper(), farads * 1e15))
    if not found:
        raise MeasError("no capacitor lines")
    return found


def net_totals(caps):
    """{net: fF} of each net's wiring capacitance to every other net."""
    total = {}
    for a, b, ff in caps:
        if a == b:
            continue
        total[a] = total.get(a, 0.0) + ff
        total[b] = total.get(b, 0.0) + ff
    return total


def coupling(caps, net, other):
    """fF between two nets (the sum of every capacitor that joins them)."""
    return sum(ff for a, b, ff in caps if {a, b} == {net, other})


def balance(text):
    """{pair: (total_a, total_b, clk_a, clk_b)} in fF for each of PAIRS; MeasError when a net of
    a pair has no capacitor at all (a net renamed or not drawn)."""
    caps = capacitors(text)
    total = net_totals(caps)
    out = {}
    for a, b in PAIRS:
        missing = [n for n in (a, b) if n not in total]
        if missing:
            raise MeasError(f"no wiring capacitance on {', '.join(missing)}")
        out[(a, b)] = (total[a], total[b], coupling(caps, a, CLOCK), coupling(caps, b, CLOCK))
    return out


def misses(table, limit=BALANCE_FF):
    """The held pair's differences over `limit`, as text ([] when it holds)."""
    ta, tb, ca, cb = table[HELD]
    bad = []
    if abs(ta - tb) > limit:
        bad.append(f"{HELD[0]} {ta:.3f} fF against {HELD[1]} {tb:.3f} fF")
    if abs(ca - cb) > limit:
        bad.append(f"{CLOCK} to {HELD[0]} {ca:.3f} fF against {CLOCK} to {HELD[1]} {cb:.3f} fF")
    return bad


def main(paths):
    if not paths:
        sys.exit("usage: python3 -m meas.wiring EXTRACTED.spice ...")
    failed = []
    print("wiring balance, fF: net a, net b (difference); CLK to a, CLK to b (difference)")
    for path in paths:
        name = path.rsplit("/", 1)[-1].removesuffix(".spice")
        try:
            with open(path) as f:
                table = balance(f.read())
        except (OSError, MeasError) as exc:
            print(f"{name}: {exc}")
            failed.append(name)
            continue
        parts = [f"{a}/{b} {ta:.3f} {tb:.3f} ({ta - tb:+.3f}); CLK {ca:.3f} {cb:.3f} ({ca - cb:+.3f})"
                 for (a, b), (ta, tb, ca, cb) in table.items()]
        print(f"{name}: " + " | ".join(parts))
        bad = misses(table)
        if bad:
            print(f"{name}: {HELD[0]} and {HELD[1]} not within {BALANCE_FF} fF: " + "; ".join(bad))
            failed.append(name)
    if failed:
        sys.exit(f"wiring balance missed or unread: {', '.join(failed)}")


if __name__ == "__main__":
    main(sys.argv[1:])

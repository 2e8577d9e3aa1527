"""The seven comparators, drawn from the kit's SG13_dev PCells: placement and wiring by hand.

    $PYTHON_EXE layout/comparator.py CELL [build/gds/CELL.gds] [--png doc/plots/CELL_layout.png]

CELL is one of CELLS below (`make layout` draws all seven). Every comparator has one floorplan and
one set of matching rules; each draws its own device table (its pair, dummy and bank base; the
latch, drivers, decoupling and bank units are the same in all seven).

Floorplan, bottom to top; the cell is a mirror image about x = 0 (side 1: INP, S1, X1, O1 on the
left), but for the unequal pair (and its X straps' heights), the two smallest trim weights, the
bases, the wings and the crossings of the lines that swap nets at the axis:
  VSS rail on a row of substrate ties
  trim channel: the banks' eight gate lines (Metal2), VDD for the bank bases, CLK for the tail
  bank row: 2 x 15 units interleaved weight by weight in one common-centroid row with an end
            dummy a side, the bases (XBP left, XBN right) and the tail at its centre; the bases'
            poly resistors (rppd) stand upright beyond the row's ends; TAIL on a Metal2 strap
            over the row, a VSS shield line above it (TAIL falls hard at each edge)
  channel A: SA, SB (the banks' drains come up; the two lines swap S1 and S2 at the axis), SC
            (the pair's sources come down; S1 left, S2 right), a VSS shield under the pair
  pair row: end dummy | dummy | wide | narrow | wide | dummy | end dummy (cmp_p150: INN wide,
            INP narrow; cmp_z0, two equal devices: end dummy | INN | INP | axis | INP | INN |
            end dummy), each a 2-finger block with its drain in the middle, an end dummy one
            finger on VSS; X1 and X2 on Metal2 straps over the row, of equal length (the net
            with the shortest fingers on the lower one; cmp_z0's swap tracks at the axis)
  channel B: INP, INN, VSS (the pair's gates)
  latch rows: NMOS, a gap with the buffers' nodes (O1B left, O2B right, on one track) and the
            O lines (a low and a high track; O1 and O2 swap tracks beside the axis), PMOS (in
            NWell); per half from the axis outward, each column at the same distance on both
            halves: latch, X precharge, O precharge, first buffer, second buffer; the
            precharge gates' CLK line runs above the PMOS
  wings, beside the latch rows over the banks' outer parts: two rows of line decoupling, then
            the trim line drivers (an NMOS under a PMOS a column); left the first inverters
            (Tb -> TbB) and the TbB lines' decoupling, right the second inverters (TbB -> TbI)
            and the TbI lines' decoupling, a mirror image
  VDD rail on a row of well ties
Each row keeps its sources and drains on one side and its gates on the other, so that its Metal1
lines never meet; Metal3 verticals join the channels (the X links, CLK on the axis, the drivers'
lines, supplies at the ends). CLK couples into O1 and O2 (and cmp_z0's X1 and X2) alike: an
imbalance of 1 fF between the CLK couplings of O1 and O2 moved the threshold by about 50 mV
(doc/notes/layout.md); `make extracted` prints each matched pair's wiring (meas/wiring.py).
Units are um. The device tables and the rows' order below are the parts that follow the netlist.
"""
import atexit
import os
import shutil
import sys
import tempfile

PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(PDK, "python"), os.path.join(PDK, "python", "pycell4klayout-api", "source", "python")]
os.environ.setdefault("KLAYOUT_PATH", PDK)
# The kit's PCell library writes a module of a fixed name into the temporary folder and removes
# it on import; two layout runs at once (signoff plants its faults side by side) removed each
# other's (doc/notes/layout.md, failure 6). Each run takes a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="argel_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

# ---------------------------------------------------------------------------------------------
# The comparators' own devices: W, L in um. A device drawn in fingers keeps its total W (LVS
# merges parallel fingers). Nets of a PCell's Metal1 stripes are listed in the PCell's order,
# from the row's end toward the axis (the right half's PCells are mirrored).
# The seven differ only in their input pair and bank base (cells/CELL.spice):
#   narrow input device's W (on the axis, 2 fingers); the wide device's W (two blocks of 2
#   fingers, one a side); the dummy's W (off, on the narrow side's nodes: two blocks of 2
#   fingers, outermost; 0 for none), wide - narrow, so that X1 and X2 carry equal drain
#   areas (cmp_m50: 0.6 um for 0.58, its fingers at the kit's least 0.15 um); the base MOS's W
#   (XBP, XBN) and its rppd's length (XRP, XRN). The wide widths re-centre each comparator on its
#   extraction (doc/notes/comparator.md, failure 18). A pair of equal widths (cmp_z0) is two
#   identical devices, each in two blocks of 2 fingers about a common centroid (INP inner, INN
#   outer: row INN | INP | INP | INN), with no dummy.
#   A positive threshold has its narrow device on INP. Every finger lies on the kit's 5 nm grid.
CELLS = {
    "cmp_m150": ("INN", 2, 4.72, 2.72, 1.1, 2.84),
    "cmp_m100": ("INN", 2, 3.6, 1.6, 0.98, 3.22),
    "cmp_m50": ("INN", 2, 2.7, 0.72, 0.92, 3.42),
    "cmp_z0": ("INP", 2.2, 2.2, 0, 0.87, 3.64),
    "cmp_p50": ("INP", 2, 2.68, 0.68, 0.92, 3.42),
    "cmp_p100": ("INP", 2, 3.58, 1.58, 0.98, 3.22),
    "cmp_p150": ("INP", 2, 4.72, 2.72, 1.1, 2.84),
}
CELL = next((a for a in sys.argv[1:] if a in CELLS), "cmp_p150")
NARROW, W_NARROW, W_WIDE, W_DUMMY, W_BASE, L_RES = CELLS[CELL]
assert not W_DUMMY or abs(W_DUMMY - (W_WIDE - W_NARROW)) <= 0.1 + 1e-9
TAIL = (4.0, 0.13, 4)          # XMT: 4 fingers of 1 um, centre of the bank row
BASE = (W_BASE, 0.52, 1)       # XBP (left), XBN (right): one finger each, beside the tail
RES = (0.5, L_RES)             # XRP (left), XRN (right): rppd, upright beyond the row's ends
UNIT = (0.15, 0.52)            # XUP*, XUN*: one finger each (the PCell's dogbone: 0.3 um at
                               # the contacts, 0.15 um under the gate)
PAIR_L = 0.45
AXIS_GAP_EQUAL = 2.2           # between an equal pair's inner blocks (the X straps' crossing)
_n, _w = ("1", "2") if NARROW == "INP" else ("2", "1")
_wide_gate = "INN" if NARROW == "INP" else "INP"
EQUAL = W_NARROW == W_WIDE
# the narrow device as one block on the axis (none for an equal pair)
PAIR_AXIS = None if EQUAL else (W_NARROW, 2, [f"S{_n}", f"X{_n}", f"S{_n}"], NARROW)
PAIR = [  # (W of the block left, right; fingers; stripe nets; gate), from the row's end to the
          # axis: the dummy's two blocks (if any), then the wide device's; for an equal pair the
          # INN device's blocks, then the INP device's
    ((W_DUMMY / 2, W_DUMMY / 2), 2, [f"S{_n}", f"X{_n}", f"S{_n}"], "VSS"),
    ((W_WIDE / 2, W_WIDE / 2), 2, [f"S{_w}", f"X{_w}", f"S{_w}"], _wide_gate),
][0 if W_DUMMY else 1:] + ([((W_NARROW / 2, W_NARROW / 2), 2, [f"S{_n}", f"X{_n}", f"S{_n}"], NARROW)]
                            if EQUAL else [])
# A dummy finger at each end of the row (XME): off, every terminal on VSS, as wide as the
# outermost block's fingers, so that the row's end fingers see a gate beside them as the inner
# ones do; LVS drops it (a shorted device), the netlist writes it all the same
PAIR_END = (PAIR[0][0][0] / PAIR[0][1], 1, ["VSS", "VSS"], "VSS")
# The X net whose blocks have the shortest fingers takes the lower strap over the pair row
X_LOW = f"X{_w}" if W_WIDE / 4 < min(W_NARROW / (4 if EQUAL else 2), W_DUMMY / 4 or W_NARROW) else f"X{_n}"
# Latch block columns, left half from the axis outward: NMOS (W, L, fingers, stripe nets) or
# None, PMOS likewise, gate net. The right half is the mirror image with MIRROR's nets.
COLUMNS = [
    ((6.0, 0.3, 4, ["X1", "O1", "X1", "O1", "X1"]), (6.0, 0.3, 4, ["VDD", "O1", "VDD", "O1", "VDD"]), "O2"),   # XM3, XM5
    (None, (1.0, 0.13, 1, ["VDD", "X1"]), "CLK"),                                     # XP3
    (None, (1.0, 0.13, 1, ["VDD", "O1"]), "CLK"),                                     # XP1
    ((1.5, 0.3, 2, ["VSS", "O1B", "VSS"]), (0.6, 0.13, 1, ["VDD", "O1B"]), "O1"),     # XB1N, XB1P
    ((1.0, 0.13, 2, ["VSS", "DP", "VSS"]), (0.5, 0.13, 2, ["VDD", "DP", "VDD"]), "O1B"),   # XB3N, XB3P
]
# The buffers' NMOS and PMOS fingers do not pair up (the first's differ in length and count, the
# second's in pitch): their fingers meet a poly bar in the gap (same_fingers, below), the PMOS's
# outer finger aligned with the NMOS's at its outer edge on both halves
MIRROR = {"X1": "X2", "O1": "O2", "O2": "O1", "O1B": "O2B", "DP": "DN"}
# Trim line drivers, one column a bit in each wing: bit, NMOS (W, fingers), PMOS (W, fingers),
# the column's inner edge |x|. Left wing XTbA/XTbB (Tb -> TbB), right wing XTbC/XTbD (TbB -> TbI).
DRIVERS = [
    (3, (2.4, 2), (4.8, 2), 9.6),
    (2, (1.2, 1), (2.4, 2), 11.8),
    (1, (0.6, 1), (1.2, 1), 15.6),
    (0, (0.3, 1), (0.6, 1), 17.75),
]
# Line decoupling (NMOS, L = 2 um, drain, source and body at VSS): bit, W, fingers, wing row
# (0 low, 1 high), inner edge |x|. Left XCbB (on TbB), right XCbI (on TbI).
DECAP_L = 2.0
DECAPS = [(3, 8.0, 4, 0, 8.85), (2, 4.0, 2, 1, 9.3), (1, 2.0, 1, 1, 14.66), (0, 1.0, 1, 1, 17.64)]
# Bank gate lines by (bank, weight): P under INP (drain S1), N under INN (drain S2).
GATE = {("P", 0): "T0I", ("P", 1): "T1I", ("P", 2): "T2I", ("P", 3): "T3B",
        ("N", 0): "T0B", ("N", 1): "T1B", ("N", 2): "T2B", ("N", 3): "T3I"}
# Bank row slots, each half from the axis outward: slot 0 is one finger, the others two fingers
# about one drain. Weights 2 and 3 are mirror images (centroid on the axis); weights 0 and 1
# cannot be, so their offsets oppose: P0 and N1 left, N0 and P1 right.
SLOTS = {-1: [("P", 0), ("N", 1), ("P", 2), ("N", 2), ("P", 3), ("N", 3), ("P", 3), ("N", 3)],
         1: [("N", 0), ("P", 1), ("P", 2), ("N", 2), ("P", 3), ("N", 3), ("P", 3), ("N", 3)]}
TRIM_TRACKS = ["T3I", "T3B", "T2I", "T2B", "T1I", "T1B", "T0I", "T0B"]   # bottom to top

# ---------------------------------------------------------------------------------------------
# Rows (y) and spacings
PITCH = 0.5                    # Metal2 line pitch (0.2 wide; via pads 0.29 need 0.47)
GAP_DEV = 0.3                  # Activ to Activ between blocks of a row
GAP_COL = 0.8                  # between latch-block columns (gate contacts sit beside the poly)
Y_TRIM0 = 1.3                  # lowest trim line (VSS rail 0 to 0.8)
Y_VDDB = Y_TRIM0 + PITCH * len(TRIM_TRACKS)      # the bases' gates (VDD)
Y_CLKB = Y_VDDB + PITCH                           # the tail's gate
YB = Y_CLKB + 0.8              # bank row: Activ bottom
Y_TAIL = YB + 0.15             # TAIL strap (on the units' contacts)
Y_SHIELD = YB + 0.7            # VSS line: the tail's sources, and a shield between TAIL and S
Y_SA, Y_SB, Y_SC = YB + 1.4, YB + 1.9, YB + 2.4   # channel A: the S lines (see S_LINE)
Y_SHIELD2 = YB + 2.9           # VSS line between channel A and the X straps
YP = Y_SHIELD2 + 0.4           # pair row: Activ bottom
Y_XLO, Y_XHI = YP + 0.2, YP + 0.65               # the X straps over the pair (X_LOW low)
Y_X1S, Y_X2S = (Y_XLO, Y_XHI) if X_LOW == "X1" else (Y_XHI, Y_XLO)
# The X straps by half: one strap a net over the whole row; for an equal pair (cmp_z0) the two
# swap tracks at the axis as the O lines do (X1 low on the left and high on the right), so that
# each has half its length on each track (the low strap took 0.06 fF more from CLK: failure 9)
X_STRAPS = ({(-1, "X1"): "X1S-1", (1, "X1"): "X1S1", (-1, "X2"): "X2S-1", (1, "X2"): "X2S1"}
            if EQUAL else {(h, n): n + "S" for h in (-1, 1) for n in ("X1", "X2")})


def x_strap(net, x):
    """The key of net's X strap at x."""
    return X_STRAPS[-1 if x < 0 else 1, net]


Y_SHIELD3 = YP + 1.25          # VSS line over the pair: each strap has a VSS line 0.4 um away
Y_INP, Y_INN, Y_VSSB = YP + 2.2, YP + 2.7, YP + 3.2
Y_XJ = Y_VSSB + 0.5            # latch sources to Metal3, down to the X straps
FINGER_N = max(n[0] / n[2] for n, _, _ in COLUMNS if n)   # the latch rows' tallest NMOS finger
YNT = Y_XJ + 0.3 + FINGER_N    # latch NMOS: Activ top
Y_G = YNT + 0.35               # gate contacts in the gap
# gap lines: the buffers' nodes (O1B left, O2B right: mirror images on one track), then the
# latch's outputs on a low and a high track that swap nets at the axis (O1 low on the left and
# high on the right, O2 the reverse), so that O1 and O2 have the same neighbours and the same
# clearance to the precharge PMOS and CLK over their lengths (the high track took 0.1 fF more
# from CLK: doc/notes/layout.md, failure 7); the X precharge drains step to Metal3 at their own
# height beyond the O lines' ends
Y_OB, Y_OL, Y_OH = Y_G + 0.5, Y_G + 1.0, Y_G + 1.5
Y_PJ = Y_G + 2.5               # X precharge drains to Metal3
YPB = Y_G + 3.0                # latch PMOS: Activ bottom
# wings (beyond the latch rows): decoupling rows 0 and 1 (Activ bottoms), each with its gates on a
# poly bar above it; the drivers' NMOS (tops), their gate contacts, PMOS (bottoms). Row 0 clears
# the S lines' vias, row 1 the poly bar of row 0, the NMOS a VSS bar (Metal1) under them.
Y_W0 = Y_SB + 0.5
Y_W1 = Y_W0 + 2.9
Y_WBAR = Y_W1 + 2.76           # the drivers' NMOS sources (Metal1 bar)
Y_WN = Y_W1 + 4.25             # drivers' NMOS: Activ top (the tallest NMOS finger is 1.2)
Y_WG = Y_WN + 0.35             # their gate contacts, and the inputs' jumps
Y_NW = Y_WG                    # NWell's lower edge (0.35 from the NMOS, 0.35 to the PMOS)
Y_WP = Y_WG + 0.35             # drivers' PMOS: Activ bottom
Y_WOUT = Y_WP + 0.3            # the outputs' jumps, on the PMOS drains
Y_PG = YPB + 1.0 + 0.35        # precharge gate contacts above the PMOS
Y_CLKU = Y_PG + 0.4            # their CLK line
Y_VDD = Y_CLKU + 0.35          # VDD rail (0.8 tall)

# ---------------------------------------------------------------------------------------------
ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell(CELL)
L = {k: ly.layer(*v) for k, v in {"ACTIV": (1, 0), "POLY": (5, 0), "CONT": (6, 0), "M1": (8, 0),
                                  "PSD": (14, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0),
                                  "M3": (30, 0), "NWELL": (31, 0)}.items()}
TEXT = {"M1": ly.layer(8, 25), "M2": ly.layer(10, 25), "M3": ly.layer(30, 25)}


def box(layer, x0, y0, x1, y1):
    """A rectangle on the kit's 5 nm grid."""
    x0, y0, x1, y1 = (round(v / 0.005) * 0.005 for v in (x0, y0, x1, y1))
    top.shapes(L[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def vwire(layer, x, y0, y1, w):
    box(layer, x - w / 2, y0, x + w / 2, y1)


def via1(x, y):
    """Via1; Metal1 pad long in y (it sits on vertical lines), Metal2 pad long in x (on lines)."""
    box("V1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("M1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box("M2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def via2(x, y):
    """Via2; Metal2 pad long in x, Metal3 pad long in y (on verticals)."""
    box("V2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("M2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    box("M3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def jump(x1, x3, y):
    """Metal1 at x1 to Metal3 at x3 through a Metal2 piece at y (at least 0.15 um2)."""
    via1(x1, y)
    via2(x3, y)
    lo, hi = min(x1, x3) - 0.145, max(x1, x3) + 0.145
    if hi - lo < 0.5:
        lo, hi = (lo + hi) / 2 - 0.25, (lo + hi) / 2 + 0.25
    box("M2", lo, y - 0.15, hi, y + 0.15)


def gate_contact(x, y):
    """Contact on a 0.3 um poly pad, under a 0.26 um Metal1 square."""
    box("CONT", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("POLY", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("M1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def label(layer, text, x, y):
    top.shapes(TEXT[layer]).insert(db.DText(text, x, y))


class Lines:
    """Horizontal Metal2 lines, each drawn from its leftmost to its rightmost via once all are known.
    A Metal1 line that lands within 0.5 um of a via1 already on the same line is bridged to it on
    Metal1 (two vias would need 0.22 um between them)."""

    def __init__(self):
        self.y, self.xs, self.v1, self.span = {}, {}, {}, {}

    def add(self, key, y):
        self.y[key], self.xs[key], self.v1[key] = y, [], []

    def via(self, key, x, level=1):
        y = self.y[key]
        near = [v for v in self.v1[key] if abs(v - x) < 0.5]
        if level == 1 and near:
            box("M1", min(x, near[0]) - 0.105, y - 0.145, max(x, near[0]) + 0.105, y + 0.145)
            return
        (via1 if level == 1 else via2)(x, y)
        self.xs[key].append(x)
        if level == 1:
            self.v1[key].append(x)

    def draw(self):
        for key, xs in self.xs.items():
            if not xs and key not in self.span:
                continue
            lo, hi = self.span.get(key) or (min(xs) - 0.145, max(xs) + 0.145)
            if hi - lo < 0.8:
                lo, hi = (lo + hi) / 2 - 0.4, (lo + hi) / 2 + 0.4
            box("M2", lo, self.y[key] - 0.1, hi, self.y[key] + 0.1)


T = Lines()
_pcells = {}


def pcell(model, w, l, ng):
    key = (model, round(w, 4), l, ng)
    if key not in _pcells:
        _pcells[key] = ly.create_cell(model, "SG13_dev", {"w": f"{w:.4g}u", "l": f"{l:g}u", "ng": str(ng)})
    return _pcells[key]


def shapes_of(cell, layer):
    """Merged boxes of one layer of a PCell, left to right, in its own coordinates (um)."""
    found = [p.bbox().to_dtype(ly.dbu) for p in db.Region(cell.shapes(ly.layer(*layer))).each_merged()]
    return sorted(found, key=lambda b: b.left)


def activ(cell):
    return db.Region(cell.begin_shapes_rec(ly.layer(1, 0))).bbox().to_dtype(ly.dbu)


class Dev:
    """A placed PCell with its Activ from x (left edge) and y (bottom, or top with top=True);
    mirrored = flipped left-right. Keeps its Activ box, Metal1 stripes and poly fingers, the last
    two in the PCell's own order."""

    def __init__(self, model, w, l, ng, x, y, mirror=False, align_top=False):
        cell = pcell(model, w, l, ng)
        act = activ(cell)
        dy = (y - act.top) if align_top else (y - act.bottom)
        t = (db.DCplxTrans(1, 180, True, x + act.right, dy) if mirror
             else db.DCplxTrans(1, 0, False, x - act.left, dy))
        top.insert(db.DCellInstArray(cell.cell_index(), t))
        self.act = t * act
        self.stripes = [t * b for b in shapes_of(cell, (8, 0))]
        self.fingers = [t * b for b in shapes_of(cell, (5, 0))]


def xc(b):
    return (b.left + b.right) / 2


def stripe_to(dev, i, y_end, line=None, level=1):
    """Metal1 from stripe i to y_end beyond its Activ, with a via onto a line there."""
    s = dev.stripes[i]
    box("M1", s.left, min(s.bottom, y_end), s.right, max(s.top, y_end))
    if line:
        T.via(line, xc(s), level)


def strap_via(dev, i, line):
    """A via from stripe i onto a Metal2 strap over the device; a short stripe is lengthened
    downward to Metal1's area rule (0.09 um2)."""
    s = dev.stripes[i]
    if s.width() * s.height() < 0.1:
        box("M1", s.left, s.top - 0.1 / s.width(), s.right, s.top)
    if s.top < T.y[line]:                     # a finger shorter than the strap's height (the
        box("M1", s.left, s.top - 0.1, s.right, T.y[line])    # pair's dummy or narrow blocks)
    T.via(line, xc(s))


def gate_at(dev, i, y, dx=0.0):
    """Finger i's poly run to a contact at y, dx beside the finger's centre; returns its x."""
    f = dev.fingers[i]
    box("POLY", f.left, min(y, f.bottom), f.right, max(y, f.top))
    gate_contact(xc(f) + dx, y)
    return xc(f) + dx


# ---------------------------------------------------------------------------------------------
for k, net in enumerate(TRIM_TRACKS):
    T.add(net, Y_TRIM0 + PITCH * k)
for key, y in (("VDDB", Y_VDDB), ("CLKB", Y_CLKB), ("TAIL", Y_TAIL), ("SHIELD", Y_SHIELD),
               ("SA-1", Y_SA), ("SA1", Y_SA), ("SB-1", Y_SB), ("SB1", Y_SB), ("SC-1", Y_SC),
               ("SC1", Y_SC), ("SHIELD2", Y_SHIELD2),
               ("INP", Y_INP), ("INN", Y_INN), ("VSSB", Y_VSSB), ("OL-1", Y_OL), ("OH-1", Y_OH),
               ("OL1", Y_OL), ("OH1", Y_OH), ("O1B", Y_OB), ("O2B", Y_OB), ("SHIELD3", Y_SHIELD3),
               ("CLKU", Y_CLKU)):
    T.add(key, y)
for (half, net), key in X_STRAPS.items():
    T.add(key, (Y_X1S if net == "X1" else Y_X2S) if not EQUAL or half < 0 else
          (Y_X2S if net == "X1" else Y_X1S))
# The gap lines by half (-1 left, 1 right): O1 and O2 swap tracks at the axis (see Y_OL)
GAP_LINE = {(-1, "O1"): "OL-1", (-1, "O2"): "OH-1", (1, "O2"): "OL1", (1, "O1"): "OH1",
            (-1, "O1B"): "O1B", (1, "O2B"): "O2B"}
Y_PAD_B = YB - 0.32            # gate contacts under the bank row (Metal1 0.19 below the stripes)
# Channel A, by half (-1 left, 1 right). The banks' drains come up to SA (low) and SB (high),
# which swap nets at the axis, so that S1 and S2 each run half the row low and half high; the
# pair's sources come down to SB or to SC, a short line a half (S1 left, S2 right) joined to SA
# at the pair's ends. No line from below meets one from above.
S_LINE = {(-1, "S1"): "SA-1", (-1, "S2"): "SB-1", (1, "S2"): "SA1", (1, "S1"): "SB1"}
S_PAIR = {(-1, "S1"): "SC-1", (-1, "S2"): "SB-1", (1, "S2"): "SC1", (1, "S1"): "SB1"}

# ---------------------------------------------------------------------------------------------
# Bank row: the tail at the centre, a base either side (XBP left, XBN right), then the units
wt = activ(pcell("nmos", *TAIL)).width()
tail = Dev("nmos", *TAIL, -wt / 2, YB)
for i, net in enumerate(["VSS", "TAIL", "VSS", "TAIL", "VSS"]):
    strap_via(tail, i, "TAIL" if net == "TAIL" else "SHIELD")
xs = [gate_at(tail, i, Y_PAD_B) for i in range(TAIL[2])]
box("M1", xs[0], Y_PAD_B - 0.13, xs[-1], Y_PAD_B + 0.13)
vwire("M1", xs[1], Y_CLKB, Y_PAD_B, 0.16)
T.via("CLKB", xs[1])
for side in (-1, 1):            # the tail's sources and the shield to the VSS rail
    x = side * abs(xc(tail.stripes[0]))
    T.via("SHIELD", x, 2)
    vwire("M3", x, 0.4, Y_SHIELD, 0.2)
    jump(x, x, 0.4)

# The latch block's half width (its columns from the axis outward) and the wings' shift: the
# tables' wing positions hold for a block that ends at WING_AT; a wider latch moves the wings,
# and with them the bases' resistors, outward by as much.
WING_AT = 8.6


def column_width(nmos, pmos):
    return max(activ(pcell("nmos", *nmos[:3])).width() if nmos else 0,
               activ(pcell("pmos", *pmos[:3])).width()) + 0.06


X_BLOCK = GAP_COL / 2 + sum(column_width(n, p) + GAP_COL for n, p, _ in COLUMNS) - GAP_COL
WING_DX = max(0.0, X_BLOCK - WING_AT)
X_DECAP0 = max(u + WING_DX + activ(pcell("nmos", w, DECAP_L, ng)).width()
               for _, w, ng, row, u in DECAPS if row == 0)      # decoupling row 0's outer end

wb = activ(pcell("nmos", *BASE)).width()
x_units = wt / 2 + GAP_DEV + wb + GAP_DEV
n_slots = len(SLOTS[-1])
ng_bank = 2 * n_slots          # 15 units and the end dummy a half
wu = activ(pcell("nmos", UNIT[0] * ng_bank, UNIT[1], ng_bank)).width()
X_ROW = x_units + wu
for side in (-1, 1):
    m = side > 0
    x0 = wt / 2 + GAP_DEV
    base = Dev("nmos", *BASE, x0 if m else -x0 - wb, YB, mirror=m)
    # one finger, from the row's end: S (S1 left, S2 right), TAIL. A base of one finger a side
    # cannot share a centroid with its mate; the two sit 2.07 um either side of the axis.
    s_base = "S2" if m else "S1"
    stripe_to(base, 0, T.y[S_LINE[side, s_base]], S_LINE[side, s_base])
    strap_via(base, 1, "TAIL")
    x = gate_at(base, 0, Y_PAD_B)
    vwire("M1", x, Y_VDDB, Y_PAD_B, 0.16)
    T.via("VDDB", x)

    bank = Dev("nmos", UNIT[0] * ng_bank, UNIT[1], ng_bank, x_units if m else -x_units - wu, YB, mirror=m)
    # Stripe 0 is at the row's end, stripe ng_bank at the axis end; finger j (1-based) lies
    # between stripes j-1 and j. Finger 1 is the end dummy (drain, source and gate on TAIL);
    # odd stripes are TAIL; even stripe d is the drain of fingers d and d+1 (d = ng_bank: d alone).
    for i in range(ng_bank + 1):
        if i == 0 or i % 2:
            strap_via(bank, i, "TAIL")
    for k, (b, wgt) in enumerate(SLOTS[side]):
        d = ng_bank - 2 * k
        net = "S1" if b == "P" else "S2"
        stripe_to(bank, d, T.y[S_LINE[side, net]], S_LINE[side, net])
        for j in ([d] if k == 0 else [d, d + 1]):
            x = gate_at(bank, j - 1, Y_PAD_B)
            vwire("M1", x, T.y[GATE[(b, wgt)]], Y_PAD_B, 0.16)
            T.via(GATE[(b, wgt)], x)
    x = gate_at(bank, 0, Y_PAD_B)                  # the end dummy's gate to its TAIL stripe
    s0 = bank.stripes[0]
    box("M1", min(s0.left, x - 0.13), Y_PAD_B - 0.13, max(s0.right, x + 0.13), Y_PAD_B + 0.13)
    box("M1", s0.left, Y_PAD_B, s0.right, YB)
T.span["SHIELD"] = (-X_ROW, X_ROW)

# The bases' poly resistors, upright 0.6 um beyond the row's ends: the lower contact on the TAIL
# strap, the upper one down a Metal1 line beside the body to the half's low S line (S1 left, S2
# right), so that the two are mirror images
X_RES = max(X_ROW, X_DECAP0) + 0.6   # the body's inner edge, clear of decoupling row 0
rcell = ly.create_cell("rppd", "SG13_dev", {"w": f"{RES[0]:g}u", "l": f"{RES[1]:g}u"})
pads = shapes_of(rcell, (8, 0))
pads.sort(key=lambda b: b.bottom)
for side in (-1, 1):
    x0 = X_RES if side > 0 else -X_RES - RES[0]
    dy = Y_TAIL - (pads[0].bottom + pads[0].top) / 2
    top.insert(db.DCellInstArray(rcell.cell_index(), db.DTrans(x0, dy)))
    xr = x0 + RES[0] / 2
    T.via("TAIL", xr)
    yt = (pads[1].bottom + pads[1].top) / 2 + dy
    xl = xr - side * (RES[0] / 2 + 0.25)           # the Metal1 line, on the body's inner side
    box("M1", min(xl - 0.08, xr), yt - 0.15, max(xl + 0.08, xr), yt + 0.15)
    vwire("M1", xl, T.y[S_LINE[side, "S2" if side > 0 else "S1"]], yt + 0.15, 0.16)
    T.via(S_LINE[side, "S2" if side > 0 else "S1"], xl)

# ---------------------------------------------------------------------------------------------
# Pair row: one block on the axis (the narrow device), then outward a wide block and a dummy
# block each side (for an equal pair an INP block and an INN block), and an end dummy finger
blocks = []
# an equal pair leaves room at the axis for its X straps' crossing (below)
w_axis = activ(pcell("nmos", PAIR_AXIS[0], PAIR_L, PAIR_AXIS[1])).width() if PAIR_AXIS else AXIS_GAP_EQUAL
if PAIR_AXIS:
    blocks.append((Dev("nmos", PAIR_AXIS[0], PAIR_L, PAIR_AXIS[1], -w_axis / 2, YP), *PAIR_AXIS[2:]))
for side in (-1, 1):
    x = w_axis / 2 + GAP_DEV
    for k, (ws, ngp, nets, gate) in enumerate(list(reversed(PAIR)) + [((PAIR_END[0],) * 2, *PAIR_END[1:])]):
        if k == len(PAIR):
            X_ACTIVE = x - GAP_DEV     # the pair's own blocks end here, the end dummies beyond
        w = ws[side > 0]
        wd = activ(pcell("nmos", w, PAIR_L, ngp)).width()
        blocks.append((Dev("nmos", w, PAIR_L, ngp, x if side > 0 else -x - wd, YP, mirror=side > 0), nets, gate))
        x += wd + GAP_DEV
# the pair row's span: its blocks and end dummies, or the latch's X links (its first two
# columns) where the row is narrower, so that the X straps reach them and the ties beyond stay
# clear
X_XLINKS = GAP_COL / 2 + sum(column_width(n, p) + GAP_COL for n, p, _ in COLUMNS[:2]) - GAP_COL
X_PAIR = max(x - GAP_DEV, X_XLINKS)
for dev, nets, gate in blocks:
    for i, net in enumerate(nets):
        if net in ("S1", "S2"):
            half = -1 if xc(dev.stripes[i]) < 0 else 1
            stripe_to(dev, i, T.y[S_PAIR[half, net]], S_PAIR[half, net])
        elif net == "VSS":                          # an end dummy's: down to the VSS line
            stripe_to(dev, i, Y_SHIELD2, "SHIELD2")
        else:
            strap_via(dev, i, x_strap(net, xc(dev.stripes[i])))
    line = {"INP": "INP", "INN": "INN", "VSS": "VSSB"}[gate]
    for i in range(len(dev.fingers)):
        x = gate_at(dev, i, dev.act.top + 0.32)
        vwire("M1", x, dev.act.top + 0.32, T.y[line], 0.16)
        T.via(line, x)
X_SLINK = X_PAIR + 0.45
X_VSSLINK = X_SLINK + 1.6
for side in (-1, 1):            # each half's SC joined to its SA beyond the pair
    T.via(f"SA{side}", side * X_SLINK, 2)
    T.via(f"SC{side}", side * X_SLINK, 2)
    vwire("M3", side * X_SLINK, Y_SA, Y_SC, 0.2)
    inner = min([0.5] + [abs(x) - 0.145 for x in T.xs[f"SC{side}"]])  # cmp_z0's INP stripes
    T.span[f"SC{side}"] = sorted((side * inner, side * (X_SLINK + 0.145)))
    T.via("SHIELD2", side * X_VSSLINK, 2)
    T.via("SHIELD3", side * X_VSSLINK, 2)
T.span["SHIELD2"] = T.span["SHIELD3"] = (-X_VSSLINK - 0.145, X_VSSLINK + 0.145)
# the axis crossing of SA and SB: S1 steps up on Metal2, S2 steps down through Metal1
X_SA = X_RES - 0.25 + 0.145    # SA reaches the resistors' Metal1 lines
T.span["SA-1"], T.span["SB1"] = (-X_SA, 0.1), (-0.1, X_ROW)
T.span["SB-1"], T.span["SA1"] = (-X_ROW, -0.355), (0.355, X_SA)
box("M2", -0.1, Y_SA - 0.1, 0.1, Y_SB + 0.1)
T.via("SB-1", -0.5)
T.via("SA1", 0.5)
box("M1", -0.58, Y_SA - 0.08, -0.42, Y_SB)
box("M1", -0.58, Y_SA - 0.08, 0.5, Y_SA + 0.08)
# substrate ties beside the pair, on the VSS links
for side in (-1, 1):
    xt, yt = side * (X_VSSLINK - 0.9), YP + 0.5
    box("ACTIV", xt - 0.4, yt - 0.4, xt + 0.4, yt + 0.4)
    box("PSD", xt - 0.43, yt - 0.43, xt + 0.43, yt + 0.43)
    for dx in (-0.18, 0.18):
        for dy in (-0.18, 0.18):
            box("CONT", xt + dx - 0.08, yt + dy - 0.08, xt + dx + 0.08, yt + dy + 0.08)
    box("M1", xt - 0.31, yt - 0.31, xt + 0.31, yt + 0.31)
    jump(xt, side * X_VSSLINK, yt)


# ---------------------------------------------------------------------------------------------
# Latch block: columns of an NMOS under a PMOS on the same poly lines, mirrored about the axis
def first_finger_offset(cell, mirror):
    act, f0 = activ(cell), shapes_of(cell, (5, 0))[0]
    return (act.right - f0.right) if mirror else (f0.left - act.left)


def pmos_x(n, pcell_p, mirror):
    """The PMOS's Activ left edge that puts its first finger over the NMOS's first finger, outer
    edges aligned (the left half's left edges, the right half's right edges), so that the halves
    are mirror images also where the two lengths differ."""
    act, f0 = activ(pcell_p), shapes_of(pcell_p, (5, 0))[0]
    return n.fingers[0].right - (act.right - f0.left) if mirror else n.fingers[0].left - (f0.left - act.left)


def same_fingers(n, p):
    """An NMOS and a PMOS (placed) whose fingers pair up one to one, on the same poly lines: as many,
    as long and at the same pitch (a PCell's pitch grows with a narrow finger's contacts)."""
    return n is not None and len(n.fingers) == len(p.fingers) and all(
        abs(fn.left - fp.left) < 1e-4 and abs(fn.right - fp.right) < 1e-4 for fn, fp in zip(n.fingers, p.fingers))


columns = []
for side in (-1, 1):
    m = side > 0
    ren = (lambda v: MIRROR.get(v, v)) if m else (lambda v: v)
    todo = [(n, p, ren(g)) for n, p, g in COLUMNS]
    edge = GAP_COL / 2
    for nmos, pmos, gate in todo:
        wcol = column_width(nmos, pmos)
        # the column's first device by its Activ's inner edge, at `edge` from the axis on both
        # halves, so that the right half is the left's mirror image (the left half once stood
        # 0.06 um further out: doc/notes/layout.md, failure 7)
        first = ("nmos", nmos) if nmos else ("pmos", pmos)
        x = edge if m else -edge - activ(pcell(first[0], *first[1][:3])).width()
        n = Dev("nmos", *nmos[:3], x, YNT, mirror=m, align_top=True) if nmos else None
        xp = pmos_x(n, pcell("pmos", *pmos[:3]), m) if n else x
        p = Dev("pmos", *pmos[:3], xp, YPB, mirror=m)
        columns.append((side, n, p, [ren(v) for v in nmos[3]] if nmos else None, [ren(v) for v in pmos[3]],
                        gate, same_fingers(n, p)))
        edge += wcol + GAP_COL

for side, n, p, nnets, pnets, gate, paired in columns:
    m = side > 0
    # poly: each NMOS finger up to its PMOS finger; where the fingers do not pair up, every finger
    # to a poly bar in the gap (the gate contact's row)
    if n and paired:
        for fn, fp in zip(n.fingers, p.fingers):
            box("POLY", fp.left, fn.top, fp.right, fp.bottom)
    elif n:
        for fn in n.fingers:
            box("POLY", fn.left, fn.top, fn.right, Y_G + 0.15)
        for fp in p.fingers:
            box("POLY", fp.left, Y_G - 0.15, fp.right, fp.bottom)
        every = n.fingers + p.fingers
        box("POLY", min(f.left for f in every), Y_G - 0.15, max(f.right for f in every), Y_G + 0.15)
    # sources: PMOS up to the VDD rail; NMOS down to VSS (channel B) or, X1/X2, to Metal3 and
    # down to the pair's straps
    for i, net in enumerate(pnets):
        if net == "VDD":
            box("M1", p.stripes[i].left, p.stripes[i].top, p.stripes[i].right, Y_VDD + 0.1)
    for i, net in enumerate(nnets or []):
        if net == "VSS":
            stripe_to(n, i, Y_VSSB, "VSSB")
        elif net in ("X1", "X2"):
            stripe_to(n, i, Y_XJ)
            x = xc(n.stripes[i])
            jump(x, x, Y_XJ)
            vwire("M3", x, T.y[x_strap(net, x)], Y_XJ, 0.2)
            T.via(x_strap(net, x), x, 2)
    # gate: in the gap beside the outer finger (its source side), or for a precharge PMOS above
    # it beside its drain side
    f0 = (n or p).fingers[0]
    out = side                                      # toward the row's end
    if gate == "CLK":
        x = gate_at(p, 0, Y_PG, dx=-out * (f0.width() / 2 + 0.08))
        vwire("M1", x, Y_PG, Y_CLKU, 0.26)             # as wide as the pad: no notch
        T.via("CLKU", x)
    else:
        x = gate_at(n or p, 0, Y_G, dx=out * (f0.width() / 2 + 0.08))
        if len(p.fingers) > 1:
            box("POLY", min(f.left for f in p.fingers), Y_G - 0.15, max(f.right for f in p.fingers), Y_G + 0.15)
        vwire("M1", x, Y_G, T.y[GAP_LINE[side, gate]], 0.16)
        T.via(GAP_LINE[side, gate], x)
    # drain: one Metal1 line from each NMOS drain stripe to the PMOS drain stripe above it (a
    # column of 4 fingers has two), or a PMOS's drain down
    ds = [i for i, net in enumerate(pnets) if net != "VDD"]
    d = ds[0]
    net, sp = pnets[d], p.stripes[d]
    if n:
        for d in ds:
            sn, sp = n.stripes[d], p.stripes[d]
            box("M1", min(sn.left, sp.left), sn.top, max(sn.right, sp.right), sp.bottom)
            x = (max(sn.left, sp.left) + min(sn.right, sp.right)) / 2
            if (side, net) in GAP_LINE and d != ds[-1]:
                T.via(GAP_LINE[side, net], x)
    else:
        x = xc(sp)
        box("M1", sp.left, Y_PJ if net in ("X1", "X2") else T.y[GAP_LINE[side, net]], sp.right, sp.bottom)
    if (side, net) in GAP_LINE:
        T.via(GAP_LINE[side, net], x)
    elif net in ("X1", "X2"):                       # X precharge: to Metal3, down to the strap
        jump(x, x, Y_PJ)
        vwire("M3", x, T.y[x_strap(net, x)], Y_PJ, 0.2)
        T.via(x_strap(net, x), x, 2)
    else:                                           # DP, DN: the ports
        label("M1", net, x, (YNT + YPB) / 2)

# The O lines' crossing beside the axis (doc/notes/layout.md, failure 7): O1 steps up on Metal2
# at XJ; O2 leaves its high track at XL and passes under O1 through Metal1 on the low track to
# XR, just right of CLK's Metal3, which then crosses O1's high track and O2's low track once each.
# A Metal1 piece on O1's step (joined at its high end) weighs as O2's Metal1 does: their wiring
# stays within 0.05 fF, in total and to CLK (meas/wiring.py). XL keeps 0.18 um of Metal1 from
# the latch's inner drain line.
XJ, XL, XR = -0.35, -0.85, 0.105
box("M2", XJ - 0.1, Y_OL - 0.1, XJ + 0.1, Y_OH + 0.1)
via1(XJ, Y_OH)
box("M1", XJ - 0.105, Y_OL + 0.26, XJ + 0.105, Y_OH + 0.2)
T.via("OH-1", XL)
T.via("OL1", XR)
box("M1", XL - 0.08, Y_OL - 0.08, XL + 0.08, Y_OH)
box("M1", XL - 0.08, Y_OL - 0.08, XR, Y_OL + 0.08)
T.span["OL-1"] = (min(T.xs["OL-1"]) - 0.145, XJ + 0.1)
T.span["OH1"] = (XJ - 0.1, max(T.xs["OH1"]) + 0.145)
T.span["OH-1"] = (min(T.xs["OH-1"]) - 0.145, XL + 0.145)
T.span["OL1"] = (XR - 0.145, max(T.xs["OL1"]) + 0.145)

# CLK: one Metal3 on the axis from the tail's gate line to the precharge gates' line
T.via("CLKB", 0.0, 2)
T.via("CLKU", 0.0, 2)
vwire("M3", 0.0, Y_CLKB, Y_CLKU, 0.2)

# ---------------------------------------------------------------------------------------------
# Wings: each bit's driver column above its line's decoupling. Left (side -1): XTbA/XTbB,
# Tb -> TbB, and XCbB; right: XTbC/XTbD, TbB -> TbI, and XCbI. A column's output steps to Metal3
# on its PMOS drain (inner side) and drops to its trim line, taking its decoupling's gate on the
# way; a right column's input comes up on Metal3 (outer side) from the TbB line; a left column's
# input is the port Tb, on Metal2. Both decoupling rows and the NMOS sources have a Metal1 VSS
# bar, joined by one Metal3 link to the VSS rail.
X_WVSS = 9.0 + WING_DX         # the wings' VSS link, on decoupling row 0's first stripe
X_WVDD = 8.55 + WING_DX        # VDD down to the bases' gate line (Metal3)
x_out = {}
x_ends = [X_RES + RES[0] + 0.38]   # the resistors' pSD
for side in (-1, 1):
    m = side > 0
    for bit, (wn, fn), (wp, fp), u in DRIVERS:
        u += WING_DX
        wcol = activ(pcell("pmos", wp, 0.13, fp)).width()    # never narrower than its NMOS
        x = u + wcol - activ(pcell("nmos", wn, 0.13, fn)).width() if m else -u - wcol
        n = Dev("nmos", wn, 0.13, fn, x, Y_WN, mirror=m, align_top=True)   # outer edges aligned
        xp = n.fingers[0].left - first_finger_offset(pcell("pmos", wp, 0.13, fp), m)
        p = Dev("pmos", wp, 0.13, fp, xp, Y_WP, mirror=m)
        x_ends.append(u + wcol + 0.31)
        for f in p.fingers:                         # every finger to the gate row
            box("POLY", f.left, Y_WG - 0.15, f.right, f.bottom)
        for f in n.fingers:
            box("POLY", f.left, f.top, f.right, Y_WG + 0.15)
        box("POLY", min(f.left for f in p.fingers), Y_WG - 0.15, max(f.right for f in p.fingers), Y_WG + 0.15)
        for i in range(0, len(p.stripes), 2):        # sources: PMOS up to VDD, NMOS down to the bar
            box("M1", p.stripes[i].left, p.stripes[i].top, p.stripes[i].right, Y_VDD + 0.1)
        for i in range(0, len(n.stripes), 2):
            box("M1", n.stripes[i].left, Y_WBAR - 0.08, n.stripes[i].right, n.stripes[i].bottom)
        sn, sp = n.stripes[1], p.stripes[1]         # drain: NMOS straight up to PMOS
        box("M1", min(sn.left, sp.left), sn.top, max(sn.right, sp.right), sp.bottom)
        xg = gate_at(n, 0, Y_WG, dx=side * (n.fingers[0].width() / 2 + 0.08))
        box("M1", xg - side * 0.13, Y_WG - 0.145, xg + side * 0.21, Y_WG + 0.145)   # 0.09 um2
        out_net = f"T{bit}I" if m else f"T{bit}B"
        if m:                                       # input from the TbB line
            xi = xg + side * 0.3
            jump(xg, xi, Y_WG)
            vwire("M3", xi, T.y[f"T{bit}B"], Y_WG, 0.2)
            T.via(f"T{bit}B", xi, 2)
        else:                                       # input: the port Tb
            via1(xg, Y_WG)
            box("M2", xg + 0.145, Y_WG - 0.15, xg - 0.45, Y_WG + 0.15)
            label("M2", f"T{bit}", xg - 0.25, Y_WG)
        xo = xc(sp) - side * 0.5
        jump(xc(sp), xo, Y_WOUT)
        vwire("M3", xo, T.y[out_net], Y_WOUT, 0.2)
        T.via(out_net, xo, 2)
        x_out[side, bit] = xo
    # decoupling: poly bar over each device's fingers, one contact, up to its line's Metal3
    bar_end = {}
    for bit, w, ng, row, u in DECAPS:
        u += WING_DX
        y0 = (Y_W0, Y_W1)[row]
        wd = activ(pcell("nmos", w, DECAP_L, ng)).width()
        c = Dev("nmos", w, DECAP_L, ng, u if m else -u - wd, y0, mirror=m)
        x_ends.append(u + wd)
        for st in c.stripes:
            box("M1", st.left, y0 - 0.16, st.right, st.bottom)
        bar_end[row] = max(bar_end.get(row, 0), u + wd)
        yt = c.act.top
        lo, hi = min(f.left for f in c.fingers), max(f.right for f in c.fingers)
        box("POLY", lo, yt + 0.08, hi, yt + 0.5)
        xo = x_out[side, bit]
        xcnt = min(max(xo, lo + 0.15), hi - 0.15)
        gate_contact(xcnt, yt + 0.35)
        box("M1", xcnt - 0.17, yt + 0.205, xcnt + 0.17, yt + 0.495)                 # 0.09 um2
        jump(xcnt, xo, yt + 0.35)
    xv = side * X_WVSS
    for row, y0 in ((0, Y_W0), (1, Y_W1)):
        box("M1", xv - side * 0.105, y0 - 0.16, side * bar_end[row], y0)
    jump(xv, xv, Y_W0 + 0.3)                        # on row 0's first stripe
    box("M1", xv - 0.105, Y_W0 - 0.16, xv + 0.105, Y_W0 + 0.3)   # no notch beside the stripe
    jump(xv, xv, Y_W1 - 0.08)
    box("M1", xv - side * 0.105, Y_WBAR - 0.08, side * (DRIVERS[-1][3] + WING_DX + 0.81), Y_WBAR + 0.08)
    jump(xv, xv, Y_WBAR)
    jump(xv, xv, 0.4)
    vwire("M3", xv, 0.4, Y_WBAR, 0.2)
X_EDGE = max(x_ends) + 0.2

# ---------------------------------------------------------------------------------------------
# Rails with their ties, the well, supply links
def tie_row(x0, x1, y0, psd):
    """Activ 0.6 um tall with a contact every 0.4 um, under Metal1 0.8 um tall (the rail)."""
    box("M1", x0, y0, x1, y0 + 0.8)
    box("ACTIV", x0 + 0.1, y0 + 0.1, x1 - 0.1, y0 + 0.7)
    if psd:
        box("PSD", x0 + 0.07, y0 + 0.07, x1 - 0.07, y0 + 0.73)
    for k in range(int((x1 - x0 - 0.4) / 0.4)):
        x = x0 + 0.2 + 0.4 * k
        box("CONT", x, y0 + 0.32, x + 0.16, y0 + 0.48)


tie_row(-X_EDGE, X_EDGE, 0.0, psd=True)                   # VSS
tie_row(-X_EDGE, X_EDGE, Y_VDD, psd=False)                # VDD (well ties)
box("NWELL", -X_EDGE - 0.15, Y_NW, X_EDGE + 0.15, Y_VDD + 0.95)
for side in (-1, 1):
    T.via("VSSB", side * X_VSSLINK, 2)                    # channel B's VSS to the rail
    vwire("M3", side * X_VSSLINK, 0.4, Y_VSSB, 0.2)
    jump(side * X_VSSLINK, side * X_VSSLINK, 0.4)
    x = side * X_WVDD                                     # VDD to the bases' gate line
    T.via("VDDB", x, 2)
    vwire("M3", x, Y_VDDB, Y_VDD + 0.4, 0.2)
    jump(x, x, Y_VDD + 0.4)

# the X straps reach every via on them (the latch's X links lie beyond a narrow pair row, cmp_z0)
X_STRAP = max([X_ACTIVE] + [abs(x) + 0.145 for k in set(X_STRAPS.values()) for x in T.xs[k]])
if EQUAL:   # the straps' crossing at the axis, as the O lines' (XJ, XL, XR above)
    assert X_LOW == "X1"
    box("M2", XJ - 0.1, Y_X1S - 0.1, XJ + 0.1, Y_X2S + 0.1)
    via1(XJ, Y_X2S)
    box("M1", XJ - 0.105, Y_X1S + 0.26, XJ + 0.105, Y_X2S + 0.25)
    T.via("X2S-1", XL)
    T.via("X2S1", XR)
    box("M1", XL - 0.08, Y_X1S - 0.08, XL + 0.08, Y_X2S)
    box("M1", XL - 0.08, Y_X1S - 0.08, XR, Y_X1S + 0.08)
    T.span["X1S-1"], T.span["X1S1"] = (-X_STRAP, XJ + 0.1), (XJ - 0.1, X_STRAP)
    T.span["X2S-1"], T.span["X2S1"] = (-X_STRAP, XL + 0.145), (XR - 0.145, X_STRAP)
else:
    T.span["X1S"] = T.span["X2S"] = (-X_STRAP, X_STRAP)   # equal straps
T.draw()

# Ports, on metal in the top cell
label("M1", "VSS", 0.0, 0.4)
label("M1", "VDD", 0.0, Y_VDD + 0.4)
label("M2", "INP", 0.0, Y_INP)
label("M2", "INN", 0.0, Y_INN)
label("M2", "CLK", 0.0, Y_CLKB)


def png(path, width=1200):
    """The layout as a picture, in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(ly, False)
    view.load_layer_props(os.path.join(PDK, "tech", "sg13g2.lyp"))
    view.max_hier()
    bb = top.dbbox().enlarged(0.5, 0.5)
    height = int(width * bb.height() / bb.width())
    view.resize(width, height)
    view.zoom_box(bb)
    view.save_image(path, width, height)


if __name__ == "__main__":
    args = sys.argv[1:]
    out = next((a for a in args if a.endswith(".gds")), f"build/gds/{CELL}.gds")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    bb = top.dbbox()
    print(f"{CELL}: {bb.width():.2f} x {bb.height():.2f} um = {bb.area():.0f} um2, written to {out}")
    if "--png" in args:
        png(args[args.index("--png") + 1])

"""Decks and the ngspice runner shared by Argel's command benches (flash, drift).

Two decks are written here:
- the block run: one comparator with its SR latch, the real clock driver, the THERM pin load and
  an encoder input as the latch's load, its trim pins driven through kit inverters and their
  wire (as the fuse register will drive them, design review D3), and small replicas of the six
  sibling comparators' front ends (their kickback on the shared inputs). In ONE transient, a
  closed-loop search of its threshold at each trim code asked for (reference thesis, section
  4.4: a SAR search of the static offset): after each conversion the bench reads the decision
  and moves the input (ngspice `stop when time`, `alter`, `resume`), so one probe costs one
  conversion. The first code is searched over its ideal transition +-256 mV in eleven probes
  (design-review finding R2), the second code (and any code whose predicted window misses) over
  56 mV below to 8 mV above the code before (the threshold falls 3 to 16 mV a code, and a bank
  fault can make it fall two steps at once) in eight probes, both to 0.25 mV, and every other
  code about its prediction from the two before, +-4 mV in four probes (0.5 mV). Then,
  optionally, the model's timing figures at code 0: the decision delay (CLK pin to the SR latch
  output) and the aperture (when the comparator samples its input).
- the whole circuit: the macro `argel` on transistors, with its trim codes loaded through kit
  inverters, over the 256-step staircase, one conversion a step.
Every bench feeds the inputs through 100 ohm a side and the clock through a kit buffer from an
80 ps edge, and loads every pin with a kit inverter and 10 fF.
"""
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import MeasError, probes  # noqa: E402

COMPARATORS = ("cmp_m150", "cmp_m100", "cmp_m50", "cmp_z0", "cmp_p50", "cmp_p100", "cmp_p150")
IDEAL_MV = tuple((k - 3) * 50.0 for k in range(7))
OUTER = 6              # cmp_p150, the outer comparator of the untrimmed and resolve rows
VCM = 0.8              # V, the input common mode
PERIOD_NS = 5.0        # 200 MS/s
T0_NS = 1.0            # the clock PWL's first rising edge starts here
MOVE_NS = 2.7          # the input moves 0.2 ns after CLK falls (CLK falls at 2.5 ns)
TSTEP = "100p"         # largest time step: thresholds at 100 ps agree with 40 ps within 0.3 mV and with
                       # 10 ps within 1 mV (doc/notes/comparator.md); the truncation-error control
                       # (RELTOL) sets the step inside each evaluation
RELTOL = "1e-3"        # against 1e-4: cmp_p150's 16 thresholds at fast within 1.25 mV (the 100 ps step
                       # alone is within 1 mV of 10 ps); block runs and ramp share it, and flash's
                       # block-to-ramp distance stayed 1.8 to 1.9 mV; about half the CPU of 1e-4
                       # (doc/notes/comparator.md, failure 14)
RAMP_TSTEP = "300p"    # the ramp's largest step (it has no stops) and its reltol, by process corner:
RAMP_RELTOL = {"ss": "1e-3"}   # at ss, where the latch regenerates slowest, 2e-3 read cmp_m150's
RAMP_RELTOL_ELSE = "2e-3"      # transition a step late once the latch grew (2.4 mV from the
                       # closed-loop search, model_agreement 4.4 of 5 mV) and 1e-3 read it right, at
                       # 1.4 times the CPU; 100 ps against 300 ps changed nothing (notes, failure 19).
                       # At tt and ff 2e-3 reads within 1.7 mV of the closed-loop searches.
RETRY_TSTEP = "40p"    # a run whose transient stopped short is run again, whole, with this step
STOP_SLACK_NS = 0.11   # a stop may land up to one largest time step after its time

# the search, in units of 1/8 mV (exact integers in ngspice's control language)
UNIT_MV = 0.125
FIRST_HALF = 2048      # first code: ideal +-256 mV
FIRST_STEPS = 11       # 512 mV / 2**11 = 0.25 mV
TRACK_BELOW = 448      # later codes: 56 mV below the code before (24 mV missed a double step of
TRACK_ABOVE = 64       # 23 mV at tt, tests/faults/cmp_p100_bank_weight.patch) to 8 mV above it,
TRACK_STEPS = 8        # 64 mV / 2**8 = 0.25 mV
PREDICT_HALF = 32      # codes after the second: +-4 mV about t(C-1) - (t(C-2) - t(C-1)) (the steps
PREDICT_STEPS = 4      # change by 1 to 2 mV from code to code), 8 mV / 2**4 = 0.5 mV: four probes for
                       # five cut the block runs' CPU by about 13 % (notes, failure 14)

# the model's timing figures (block run, code 0)
DELAY_OVERDRIVE_MV = 20.0   # the decision delay is timed 20 mV past the threshold, both ways
DELAY_CONVERSIONS = 4       # t + 20, t - 20, t + 20, t - 20 mV: the latch output moves in each
APERTURE_SWING_MV = 20.0    # the input steps from t + 20 to t - 20 mV near the clock edge
APERTURE_LO_PS = -300.0     # the step's time, from the clock PWL's edge start, is bisected
APERTURE_HI_PS = 340.0      # over this window
APERTURE_STEPS = 7          # 640 ps / 2**7 = 5 ps


class BenchError(RuntimeError):
    """A simulation that did not run or did not finish: the bench fails."""


def signoff_env():
    """The variables signoff gives a command bench; each one missing fails the bench."""
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
            "SIGNOFF_CORNER", "SIGNOFF_PROCESS")
    missing = [k for k in keys if not os.environ.get(k)]
    if missing:
        raise BenchError("not run by signoff: missing " + ", ".join(missing))
    env = {k: os.environ[k] for k in keys}
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["dir"] = pathlib.Path(env["SIGNOFF_DIR"])
    return env


def write_spiceinit(folder):
    """ngspice reads .spiceinit from its working folder: one thread, the kit's compiled models."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    osdi = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / name).is_file():
            raise BenchError(f"missing {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


_ERROR = re.compile(r"^(?!.*Warning).*\b(error|Error|ERROR|fatal|aborted|singular)\b", re.M)
# ngspice ends an aborted transient with "tran simulation(s) aborted" in batch runs and with
# "simulation aborted" when the transient was resumed from a stop (seen in a block run at fast,
# make trim-mismatch, sample 19: "Timestep too small ... node inp")
_ABORT = re.compile(r"simulation(\(s\))? aborted")


def _ngspice(deck, folder, name, timeout_s):
    """Runs ngspice on one deck; returns (exit code, its standard output, its error output).
    The two streams go to separate files (NAME.log, NAME.err): written to one file, ngspice's
    notes on stderr landed inside the deck's printed lines (doc/notes/comparator.md, failure 12)."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as err:
        try:
            proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                  stderr=err, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice timed out after {timeout_s} s") from None
    read = lambda ext: (folder / f"{name}.{ext}").read_text(errors="replace")  # noqa: E731
    return proc.returncode, read("log"), read("err")


def run(deck, folder, name, timeout_s=3600):
    """Runs one deck in its own folder and returns its printed output; any ngspice error, in
    either stream, fails the bench.

    A transient that stops short ('timestep too small', met about once in 10,000 conversions at
    fast: doc/notes/comparator.md, failure 9) leaves an 'aborted' line; the whole deck is then run
    again once with a smaller largest time step, and that run's output is kept beside the first
    (NAME.first.log, NAME.first.err). A second abort fails the bench."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    code, out, err = _ngspice(deck, folder, name, timeout_s)
    if _ABORT.search(out + err):
        for ext in ("log", "err"):
            (folder / f"{name}.{ext}").rename(folder / f"{name}.first.{ext}")
        deck = re.sub(r"^tran \S+ ", f"tran {RETRY_TSTEP} ", deck, flags=re.M)
        code, out, err = _ngspice(deck, folder, name, timeout_s)
        print(f"# {name}: transient stopped short; run again with a {RETRY_TSTEP} step")
    if code != 0:
        raise BenchError(f"{name}: ngspice exited {code} (see {folder / name}.log and .err)")
    check_log(out + "\n" + err, f"{name} (see {folder / name}.log and .err)")
    return out


def check_log(text, where):
    """Fails on any ngspice error line, an aborted transient among them."""
    for line in text.splitlines():
        bad = _ERROR.search(line)
        if bad:
            raise BenchError(f"{where}: ngspice reported '{bad.group(0).strip()}'")


def corner_workers(cores=None):
    """The most ngspice processes one bench at one corner runs at once: a quarter of the cores,
    at least one. signoff runs a bench's three corners side by side, beside other benches (in
    CI four workers a corner on an 8-core machine made 16 to 18 processes, and the same run took
    58 to 74 CPU-minutes: design review F6), so a corner takes a quarter of the machine and the
    run holds about as many ngspice processes as cores. ARGEL_WORKERS, when set, overrides it
    (the make targets outside CI that run one corner alone)."""
    forced = os.environ.get("ARGEL_WORKERS", "")
    if forced:
        if not forced.isdigit() or int(forced) < 1:
            raise BenchError(f"ARGEL_WORKERS={forced!r}: not a positive whole number")
        return int(forced)
    cores = os.cpu_count() if cores is None else cores
    return max(1, (cores or 1) // 4)


def run_parallel(jobs, workers=7):
    """jobs: list of (deck, folder, name); one ngspice process (one thread) per worker, at most
    corner_workers() at once. The results do not depend on the number of workers: each job is a
    deck of its own."""
    workers = max(1, min(workers, corner_workers()))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda j: run(*j), jobs))


def trim_bits(code):
    """Two's-complement code -> (T0, T1, T2, T3) as 0/1; T3 is the sign."""
    if not -8 <= code <= 7:
        raise BenchError(f"trim code {code} outside -8..7")
    u = code & 0xF
    return tuple((u >> b) & 1 for b in range(4))


def trim_drivers(pins, prefix, codes, vdd):
    """Each trim pin driven as the fuse register will drive it: a kit inverter (the register's
    output stage) and 10 fF of wire. pins: the comparators' pin nets, 4 per code; the inverter's
    input is a DC source at the complement of the bit (altered by a search)."""
    lines = []
    for pin4, code in zip(pins, codes):
        for b, (pin, bit) in enumerate(zip(pin4, trim_bits(code))):
            lines += [f"V{prefix}{pin} {prefix}{pin} 0 dc {(1 - bit) * vdd:.4f}",
                      f"XD{pin} {pin} {prefix}{pin} vdd 0 sg13g2_inv_1",
                      f"XW{pin} {pin} 0 cparasitic c=10f"]
    return lines


# --- sibling replicas, sized from the comparators' own netlists --------------------------------

_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")


def cell_devices(name):
    """{instance: (n1, n2, n3, n4, model, {param: value})} of the kit devices in cells/NAME.spice:
    MOS as (d, g, s, b), the poly resistor rppd as (plus, minus, body, None)."""
    path = ROOT / "cells" / f"{name}.spice"
    out = {}
    for line in path.read_text().splitlines():
        tok = line.split()
        if not tok or not tok[0].startswith("X"):
            continue
        model = next((t for t in tok if t in _MODELS), None)
        if model is None:
            continue
        i = tok.index(model)
        nodes = (tok[1:i] + [None] * 4)[:4]
        params = dict(kv.split("=", 1) for kv in tok[i + 1:] if "=" in kv)
        out[tok[0]] = (*nodes, model, params)
    if not out:
        raise BenchError(f"no devices read from {path}")
    return out


def kickback_replica(k):
    """The other six comparators' front ends, one small replica each (kit devices).

    In the converter the seven comparators share VINP and VINN; when their tails turn on, their
    source nodes fall and pull both inputs down through the pairs' gates. A block run with one
    comparator misses six of those seven kickbacks (doc/notes/comparator.md, failure 6). Each
    replica copies, from its comparator's netlist, the input pair and dummy (XM1, XM2, XMD), the
    tail (XMT), the precharge of the integration nodes (XP3, XP4) and both banks as they stand at
    code 0: the bases (XBP, XBN, XRP, XRN), the weight-8 unit under INP (XUP3) and the weights 1,
    2, 4 under INN (XUN0..XUN2, of one finger width: one device of their summed fingers), their
    gates at VDD; the latch's load on the integration nodes is 2.5 fF, and the comparator's wire
    loads on the copied nodes are added (replica_wire_loads). No latch, buffers or SR latch (their
    load on the inputs is nil). Replicas lumped into two (one for the negative thresholds, one for
    the positive) lay 0.5 to 0.75 mV farther from the whole circuit at fast than these
    (doc/notes/comparator.md, failure 11).
    """
    lines = ["* kickback replicas of the six sibling comparators' front ends (argelsim.py)"]
    ren = {"INP": "inp", "INN": "inn", "CLK": "cki", "VDD": "vdd", "VSS": "0"}
    for j in range(7):
        if j == k:
            continue
        devs = cell_devices(COMPARATORS[j])
        r = f"r{j}"
        need = ["XM1", "XM2", "XMT", "XP3", "XP4", "XBP", "XBN", "XRP", "XRN", "XUP3", "XUN0",
                "XUN1", "XUN2"]
        missing = [n for n in need if n not in devs]
        if missing:
            raise BenchError(f"{COMPARATORS[j]}: no {', '.join(missing)} in its netlist")
        for n in ("XM1", "XM2", "XMD", "XMT", "XP3", "XP4", "XBP", "XBN", "XRP", "XRN", "XUP3"):
            if n not in devs:
                continue
            d, g, s_, b, model, p = devs[n]
            nodes = (d, g, s_) if model == "rppd" else (d, "VDD" if n == "XUP3" else g, s_, b)
            params = " ".join(f"{a}={v}" for a, v in p.items())
            lines.append(f"{n}{r} {' '.join(_net(x, r, ren) for x in nodes)} {model} {params}")
        units = [devs[n] for n in ("XUN0", "XUN1", "XUN2")]
        if {(d[5]["l"], round(_um(d[5]["w"]) / int(d[5]["ng"]), 4)) for d in units}.__len__() != 1:
            raise BenchError(f"{COMPARATORS[j]}: the INN bank's units differ in size")
        w = sum(_um(d[5]["w"]) for d in units)
        ng = sum(int(d[5]["ng"]) for d in units)
        lines.append(f"XUNr{r} {_net('S2', r, ren)} vdd {_net('TAIL', r, ren)} 0 sg13_lv_nmos "
                     f"w={w:.4g}u l={units[0][5]['l']} ng={ng} as={w * 0.34 / 2:.4g}p "
                     f"ad={w * 0.34 / 2:.4g}p ps={ng * 0.68:.4g}u pd={ng * 0.68:.4g}u")
        lines += [f"XRC1_{j} {r}x1 0 cparasitic c=2.5f", f"XRC2_{j} {r}x2 0 cparasitic c=2.5f"]
        for node, ff in replica_wire_loads(COMPARATORS[j]).items():
            lines.append(f"XRW{node}_{j} {_net(node, r, ren)} 0 cparasitic c={ff:g}f")
    return lines


# The drawn comparators' node capacitances, the seven extractions' mean on each node
# (doc/notes/layout.md, "Wiring in the extraction"; each within 0.8 fF of it); their netlists
# carry none, their extractions bring them.
DRAWN_WIRE_FF = {"X1": 6.4, "X2": 6.4, "S1": 16.4, "S2": 16.4, "TAIL": 11.4}
REPLICA_NODES = ("X1", "X2", "S1", "S2", "TAIL")


def replica_wire_loads(name):
    """{node: fF}: the wire loads (cparasitic to VSS) that comparator NAME's netlist puts on the
    nodes its replica copies; for a drawn cell (no such loads), its extraction's, DRAWN_WIRE_FF.
    Without them the block runs read the outer thresholds up to 3.7 mV farther from zero than the
    whole circuit at fast (doc/notes/comparator.md, failure 11)."""
    found = {}
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        tok = line.split()
        if len(tok) >= 5 and tok[0].startswith("X") and tok[3] == "cparasitic" and tok[2] == "VSS":
            if tok[1] in REPLICA_NODES:
                found[tok[1]] = float(tok[4].split("=", 1)[1].rstrip("f"))
    return found or dict(DRAWN_WIRE_FF)


def _net(n, r, ren):
    return ren.get(n, f"{r}{n.lower()}")


def _um(value):
    return float(value.rstrip("u"))


def _header(env, includes=(), temp=None):
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / inc}" for inc in includes]
    if temp is not None:
        lines.append(f".temp {temp}")
    return lines


def conversion_edge_ns(n):
    """The clock PWL's rising edge of conversion n starts here (conversion 0 is the warm-up)."""
    return T0_NS + PERIOD_NS * n


def _clock():
    return [f"VCK ckin 0 pulse(0 {{vdd}} {T0_NS}n 80p 80p {PERIOD_NS / 2 - 0.08:.2f}n {PERIOD_NS}n)",
            "XBCK ckp ckin vdd 0 sg13g2_buf_4"]


class _Control:
    """The .control block of a block run. Each printed line follows an empty echo: ngspice's
    progress note ('Reference value : ...') ends without a newline, and a line printed after it
    would not start with its key (doc/notes/comparator.md, failure 12). Conversion n (its clock edge at T0_NS + n PERIOD_NS)
    is read at its stop, MOVE_NS after its edge, where the inputs and trim pins for conversion
    n + 1 are set; ngspice counts the conversions (set variable n), since a search may retry."""

    def __init__(self, k, env, node="q", predict_steps=PREDICT_STEPS):
        self.k, self.vdd, self.lines, self.node = k, env["vdd"], [], node
        self.predict_steps = predict_steps

    def add(self, *lines):
        self.lines += lines

    def set_input(self, expr_mv):
        self.add(f"let vmv = {expr_mv}",
                 f"let vpv = {VCM} + vmv*0.5e-3",
                 f"let vnv = {VCM} - vmv*0.5e-3",
                 "alter vp dc = vpv",
                 "alter vn dc = vnv")

    def set_code(self, code):
        for b, bit in enumerate(trim_bits(code)):
            self.add(f"alter vdtt{b} dc = {(1 - bit) * self.vdd:.4f}")

    def next_conversion(self):
        self.add("let n = $n + 1", "set n = \"$&n\"")

    def stop_at(self, from_edge):
        """Stop (and resume to) `from_edge` (an expression, ns) after conversion n's clock edge.

        'stop when time = T' alone was missed at slow: the transient stepped on T but the
        condition, an exact comparison, never held, and the run went on to its end (doc/notes/
        comparator.md, failure 12). So each stop is also 'time ge T', the stops before it are
        deleted, and a transient that ends short of T or stops more than STOP_SLACK_NS after it
        prints an error line, which fails the bench."""
        self.add(f"let ts = ({T0_NS} + {PERIOD_NS}*$n + {from_edge})*1e-9",
                 "delete all", "stop when time = $&ts", "stop when time ge $&ts", "resume",
                 "let tl = time[length(time)-1]",
                 "if tl lt ts - 1e-13", "echo",
                 "echo ERROR: the transient ended before its stop at $&ts s", "end",
                 f"if tl gt ts + {STOP_SLACK_NS}e-9", "echo",
                 "echo ERROR: the transient stopped at $&tl s, past its stop at $&ts s", "end")

    def convert(self):
        """Run to the next conversion's stop and read its decision into qv."""
        self.next_conversion()
        self.stop_at(MOVE_NS)
        self.add(f"let qv = v({self.node})[length(v({self.node}))-1]")

    def bisect(self, code, steps):
        """The bisection of [lo, hi] (set variables, units) in `steps` probes, printed."""
        k = self.k
        self.add(f"let wlo = $lo*{UNIT_MV}", f"let whi = $hi*{UNIT_MV}",
                 "echo", f"echo window {k} {code} $&wlo $&whi {steps}",
                 "set wl = \"$lo\"", "set wh = \"$hi\"",
                 f"repeat {steps}", "let m = ($lo + $hi)/2", "set m = \"$&m\"")
        self.set_input(f"$m*{UNIT_MV}")
        self.convert()
        self.add("echo", f"echo probe {k} {code} $&vmv $&qv {self.vdd}",
                 "if qv gt $vdd/2", "set hi = \"$m\"", "else", "set lo = \"$m\"", "end", "end")

    def search(self, code, i):
        """The i-th code's search; leaves its result (units) in r, the one before in rp.

        i = 0: its ideal +-256 mV in eleven probes. i = 1: 56 mV below to 8 mV above the code
        before, eight probes. Later: +-4 mV about the code before less the step before it, four
        probes (predict_steps); a result within a step of that window's edge is searched again as
        for i = 1."""
        ideal_u = round(IDEAL_MV[self.k] / UNIT_MV)
        self.set_code(code)
        if i == 0:
            self.add(f"set lo = {ideal_u - FIRST_HALF}", f"set hi = {ideal_u + FIRST_HALF}")
            self.bisect(code, FIRST_STEPS)
        elif i == 1:
            self._track()
            self.bisect(code, TRACK_STEPS)
        else:
            self.add(f"let lo = 2*$r - $rp - {PREDICT_HALF}", "set lo = \"$&lo\"",
                     f"let hi = 2*$r - $rp + {PREDICT_HALF}", "set hi = \"$&hi\"")
            self.bisect(code, self.predict_steps)
            self.add("let edge = ($lo eq $wl) + ($hi eq $wh)", "if edge gt 0")
            self._track()
            self.bisect(code, TRACK_STEPS)
            self.add("end")
        self.add("set rp = \"$r\"", "let r = ($lo + $hi)/2", "set r = \"$&r\"")

    def _track(self):
        self.add(f"let lo = $r - {TRACK_BELOW}", "set lo = \"$&lo\"",
                 f"let hi = $r + {TRACK_ABOVE}", "set hi = \"$&hi\"")


SKIP_TERMS = 256       # agauss terms a line of draw_skip


def draw_skip(n):
    """Deck lines that take n draws of the sample's mismatch stream and do nothing else.

    ngspice draws the kit's mismatch (agauss, seeded by the header's `.option seed`) one number
    at a time in the order of the deck's lines, so two decks whose devices stand in the same
    order draw the same numbers: seven block runs of one seed gave the seven comparators the same
    draw, device by device (doc/notes/trim_mismatch.md, failure 1). A resistor from ground to
    ground whose value is 1 plus zero times a sum of agauss terms takes one number a term and
    carries no current; placed before the deck's first device, it moves every later draw n
    numbers along the stream. n = 0: no lines."""
    if n < 0 or int(n) != n:
        raise BenchError(f"skip_draws must be a whole number >= 0, got {n}")
    n = int(n)
    lines = [f"* {n} mismatch draws of this sample's seed passed over (argelsim.draw_skip)"] if n else []
    for i, at in enumerate(range(0, n, SKIP_TERMS)):
        terms = "+".join(["agauss(0,1,1)"] * min(SKIP_TERMS, n - at))
        lines.append(f"RSKIP{i} 0 0 r='1+0*({terms})'")
    return lines


def block_deck(k, codes, env, temp=None, timing=False, vdd=None, skip_draws=0,
               predict_steps=PREDICT_STEPS):
    """The block run of comparator k: its threshold searched at each code of `codes`, in order,
    in one transient; with timing, then at code 0 (which must be among them) its decision delay
    and aperture.

    vdd: None for the corner's supply (the header's parameter vdd), or a supply in V that
    replaces it in this deck alone: the supply source, the clock's swing, the trim drivers'
    levels and the decision level (a fused code measured at another supply, benches/supply.py).
    The input's common mode stays VCM: it does not follow the supply.

    skip_draws: mismatch draws of the sample's seed that this deck passes over before its first
    device (draw_skip), so that block runs of one sample can take disjoint parts of its draw
    (benches/trim_mismatch.py); 0 (the default) adds nothing to the deck.

    predict_steps: the probes of each predicted code's +-4 mV window (PREDICT_STEPS, 0.5 mV, by
    default; 3 gives 1 mV steps, a threshold within +-0.5 mV: benches/trim_mismatch.py).

    Prints 'window k code lo hi steps' (in units of UNIT_MV) and one line
    'probe k code vin_mv q vdd' per probe (read by meas.probes), 'aperture k step_ps q vdd' per
    aperture probe; with timing it writes the CLK pin and the latch output to timed.txt.
    """
    if timing and 0 not in codes:
        raise BenchError("the timing figures are taken at code 0: search it too")
    if vdd is not None:
        if not 0.5 <= float(vdd) <= 2.0:
            raise BenchError(f"supply {vdd} V is no supply of this kit's core devices")
        env = dict(env, vdd=float(vdd))
    lines = [f"* Argel block run: {COMPARATORS[k]} with its SR latch, clock driver and loads"]
    lines += _header(env, temp=temp)
    lines += draw_skip(skip_draws)
    lines += [
        "VDD vdd 0 {vdd}",
        "* the source: two DC sources (altered by the search) and 100 ohm a side",
        f"VP inp_s 0 dc {VCM}",
        f"VN inn_s 0 dc {VCM}",
        "RP inp_s inp 100",
        "RN inn_s inn 100",
        "* input route, 15 fF a side; the other six comparators' gates and kickback: the replicas",
        "XCIP inp 0 cparasitic c=15f",
        "XCIN inn 0 cparasitic c=15f",
        "* the macro's input decoupling (cells/argel.spice)",
    ]
    lines += [ln.replace("VINP", "inp").replace("VINN", "inn").replace("VSS", "0")
              for ln in macro_decoupling()]
    lines += [
        "* clock: 80 ps PWL edges into a kit buffer (the CLK pin), then the real clock driver;",
        "* the other six comparators' tails and integration-node precharge gates are in their",
        "* replicas, their output-node precharge gates (two each) are 18 fF",
    ]
    lines += _clock()
    lines += ["XCD ckp cki vdd 0 clkdrv", "XCKL cki 0 cparasitic c=18f"]
    lines += kickback_replica(k)
    lines += trim_drivers([("t0", "t1", "t2", "t3")], "dt", [codes[0]], env["vdd"])
    lines += [
        f"XDUT inp inn cki t0 t1 t2 t3 dp dn vdd 0 {COMPARATORS[k]}",
        "XLAT dp dn q vdd 0 sr_latch",
        "* DP and DN's route to the latch, as in cells/argel.spice: 2 fF each",
        "XWDP dp 0 cparasitic c=2f",
        "XWDN dn 0 cparasitic c=2f",
        "* its loads: the THERM pin (kit inverter, 10 fF, 4 fF of wire) and an encoder input",
        "XPIN qpin q vdd 0 sg13g2_inv_1",
        "XCQ q 0 cparasitic c=14f",
        "XFA q 0 0 fas faco vdd 0 full_adder",
        f".option reltol={RELTOL} method=gear",
    ]
    if not 1 <= predict_steps <= 8:
        raise BenchError(f"predict_steps {predict_steps}: 1 to 8 probes")
    c = _Control(k, env, predict_steps=predict_steps)
    for i, code in enumerate(codes):
        c.search(code, i)
        if code == 0:
            c.add("set r0 = \"$r\"")
    if timing:
        _timing(c)
    # the most conversions the searches can take (every predicted window retried), then timing
    most = FIRST_STEPS + min(len(codes) - 1, 1) * TRACK_STEPS
    most += max(len(codes) - 2, 0) * (predict_steps + TRACK_STEPS)
    most += (DELAY_CONVERSIONS + APERTURE_STEPS) if timing else 0
    tstop = conversion_edge_ns(most) + MOVE_NS + 0.1
    lines += [".control", "save v(q) v(ckp)", f"set vdd = {env['vdd']}",
              "* conversion 0 is a warm-up; each later one is read at its stop",
              "set n = 0", "set r = 0", "set rp = 0",
              f"stop when time = {conversion_edge_ns(0) + MOVE_NS:.4f}n",
              f"tran {TSTEP} {tstop:.4f}n"]
    lines += c.lines
    if timing:
        lines.append("wrdata timed.txt v(ckp) v(q)")
    lines += [".endc", ".end"]
    if vdd is not None:
        lines = [ln.replace("{vdd}", f"{env['vdd']:.4f}") for ln in lines]
    return "\n".join(lines) + "\n"


def _timing(c):
    """Decision delay and aperture of the block run's comparator at code 0 (threshold r0)."""
    c.set_code(0)
    c.add("let n1 = $n + 1", "echo", f"echo timing {c.k} $&n1 {DELAY_CONVERSIONS}")
    for i in range(DELAY_CONVERSIONS):
        sign = 1 if i % 2 == 0 else -1
        c.set_input(f"$r0*{UNIT_MV} + {sign * DELAY_OVERDRIVE_MV}")
        c.convert()
    # aperture: the input sits 20 mV above the threshold and steps to 20 mV below at a time
    # bisected about the clock edge; a step before the comparator samples gives a 0
    c.add(f"set alo = {APERTURE_LO_PS:.0f}", f"set ahi = {APERTURE_HI_PS:.0f}",
          f"repeat {APERTURE_STEPS}", "let am = ($alo + $ahi)/2", "set am = \"$&am\"")
    c.set_input(f"$r0*{UNIT_MV} + {APERTURE_SWING_MV}")
    c.next_conversion()
    c.stop_at("$am*1e-3")
    c.set_input(f"$r0*{UNIT_MV} - {APERTURE_SWING_MV}")
    c.stop_at(MOVE_NS)
    c.add("let qv = v(q)[length(v(q))-1]", "echo", f"echo aperture {c.k} $am $&qv {c.vdd}",
          "if qv gt $vdd/2", "set ahi = \"$am\"", "else", "set alo = \"$am\"", "end", "end")


def macro_decoupling():
    """The input decoupling lines of cells/argel.spice (the block run carries the same)."""
    text = (ROOT / "cells" / "argel.spice").read_text()
    found = [ln for ln in text.splitlines() if ln.startswith("XDC")]
    if len(found) != 2:
        raise BenchError(f"cells/argel.spice: {len(found)} input decoupling lines (XDC...), expected 2")
    return found


def search(k, codes, env, folder, temp=None, timing=False, vdd=None, skip_draws=0,
           predict_steps=PREDICT_STEPS):
    """Deck and folder of comparator k's block run (a job for run_parallel); vdd, skip_draws and
    predict_steps as block_deck."""
    return (block_deck(k, codes, env, temp=temp, timing=timing, vdd=vdd, skip_draws=skip_draws,
                       predict_steps=predict_steps), folder, f"block_{COMPARATORS[k]}")


def thresholds_from_log(k, codes, log, predict_steps=PREDICT_STEPS):
    """{code: threshold mV} of comparator k from its block run's log, which must hold exactly the
    searches of `codes`, in order, each window placed where the search puts it (_Control.search;
    predict_steps as the deck's)."""
    wins = probes.parse_windows(log)
    found = probes.parse_probes(log)
    if set(found) != {(k, c) for c in codes} or list(wins) != [(k, c) for c in codes]:
        raise MeasError(f"{COMPARATORS[k]}: searches for {sorted(found)}, expected codes {list(codes)}")
    out, prev = {}, []
    u = UNIT_MV
    for i, c in enumerate(codes):
        got = wins[(k, c)]
        track = (prev[-1] - TRACK_BELOW * u, prev[-1] + TRACK_ABOVE * u, TRACK_STEPS) if prev else None
        if i == 0:
            want = [(IDEAL_MV[k] - FIRST_HALF * u, IDEAL_MV[k] + FIRST_HALF * u, FIRST_STEPS)]
        elif i == 1:
            want = [track]
        else:
            pred = 2 * prev[-1] - prev[-2]
            want = [(pred - PREDICT_HALF * u, pred + PREDICT_HALF * u, predict_steps),
                    track][:len(got)]
        if len(got) != len(want) or any(abs(a - b) > 1e-6 for g, w in zip(got, want)
                                         for a, b in zip(g, w)):
            raise MeasError(f"{COMPARATORS[k]} code {c}: windows {got}, the search puts them at {want}")
        out[c] = probes.threshold_in_windows(found[(k, c)], got)
        prev.append(out[c])
    return out


def bench_main(name, main):
    """Runs a bench's main; a simulation or a measurement that fails makes the bench exit 1."""
    try:
        main()
    except (MeasError, BenchError) as exc:
        print(f"{name} failed: {exc}", file=sys.stderr)
        sys.exit(1)


# the whole circuit's ramp
RAMP_WARMUP = 1        # a conversion at the step before the segment first (from the operating point, with
                       # CLK low: the comparators precharged; it sets every SR latch as an unbroken ramp did)
SAMPLE_NS = 4.8        # THERM and CODE of conversion i are read 0.2 ns before the next rising edge
PINS = [f"therm{k}" for k in range(7)] + ["code0", "code1", "code2"]


def ramp_edge_ns(i):
    """Rising CLK edge (at the PWL) of conversion i; i < 0 are the warm-up conversions."""
    return T0_NS + PERIOD_NS * (i + RAMP_WARMUP)


def _macro_with_pins(codes, env):
    """The macro in a whole-circuit deck: its clock through a kit buffer, its trim pins driven
    as the fuse register drives them with `codes` loaded, and a kit inverter and 10 fF on every
    THERM and CODE pin. Its inputs are the nets vinp and vinn."""
    lines = ["* clock: 80 ps PWL edges into a kit buffer driving the CLK pin"]
    lines += [ln.replace("ckp", "clk") for ln in _clock()]
    lines.append("* trim pins: the fuse register's outputs (kit inverters) and their wires")
    trims = [[f"trim{k}_{b}" for b in range(4)] for k in range(7)]
    lines += trim_drivers(trims, "f", codes, env["vdd"])
    flat = " ".join(p for four in trims for p in four)
    lines.append(f"XDUT vinp vinn clk {flat} {' '.join(PINS)} vdd 0 argel")
    lines.append("* each THERM and CODE pin loads a kit inverter (the consumer's gate) and 10 fF")
    for p in PINS:
        lines += [f"XLD_{p} ld_{p} {p} vdd 0 sg13g2_inv_1", f"XCL_{p} {p} 0 cparasitic c=10f"]
    return lines


def ramp_deck(codes, env, steps_mv, warm_mv, out="ramp.txt"):
    """The macro on transistors over a staircase, one conversion a step, trim codes loaded.

    steps_mv: the steps of this transient (a segment of the ramp); warm_mv: the input of the
    warm-up conversion before them (the step before the segment), so that every SR latch holds
    what it held there in an unbroken ramp.
    """
    n = len(steps_mv)
    lines = ["* Argel whole circuit: the macro on transistors over the staircase"]
    lines += _header(env, includes=("cells/ones7.spice", "cells/argel.spice"))
    lines += ["VDD vdd 0 {vdd}",
              "* staircase: each step moves 0.2 ns after CLK falls, with an 80 ps edge, through",
              "* 100 ohm a side"]
    pp, pn = [], []
    last = None
    for i in range(-RAMP_WARMUP, n):
        v = steps_mv[i] if i >= 0 else warm_mv
        vp, vn = VCM + v * 0.5e-3, VCM - v * 0.5e-3
        if last is None:
            pp.append(f"0 {vp:.6f}")
            pn.append(f"0 {vn:.6f}")
        else:
            t_on = ramp_edge_ns(i - 1) + MOVE_NS
            pp += [f"{t_on:.4f}n {last[0]:.6f}", f"{t_on + 0.08:.4f}n {vp:.6f}"]
            pn += [f"{t_on:.4f}n {last[1]:.6f}", f"{t_on + 0.08:.4f}n {vn:.6f}"]
        last = (vp, vn)
    lines += [f"VSP inp_s 0 pwl({' '.join(pp)})", f"VSN inn_s 0 pwl({' '.join(pn)})",
              "RSP inp_s vinp 100", "RSN inn_s vinn 100"]
    lines += _macro_with_pins(codes, env)
    tstop = ramp_edge_ns(n) + 0.5     # past the last conversion's closing clock edge
    vecs = "v(clk) " + " ".join(f"v({p})" for p in PINS)
    reltol = RAMP_RELTOL.get(env.get("SIGNOFF_PROCESS", ""), RAMP_RELTOL_ELSE)
    lines += [f".option reltol={reltol} method=gear",
              ".control",
              f"save {vecs}",
              f"tran {RAMP_TSTEP} {tstop:.3f}n",
              f"wrdata {out} {vecs}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# the whole circuit's transitions by closed-loop search (design review D2)
WHOLE_HALF = 32        # units: +-4 mV about the ramp's reading of a transition (itself within 0.78 mV,
WHOLE_STEPS = 6        # and the ramp's looser reltol), 8 mV / 2**6 = 0.125 mV


def whole_search_deck(codes, env, centres_mv):
    """The macro on transistors with `codes` loaded and each of its seven transitions searched in
    ONE transient by the block runs' closed-loop bisection (stop, alter, resume), reading THERMk:
    transition k over centres_mv[k] +- 4 mV in six probes (0.125 mV), k = 0..6 in turn, after a
    warm-up conversion. The block runs' thresholds at the chosen codes are held against these
    (flash's block_error_mv): the ramp reads a transition only to +-0.78 mV, which with the
    numerical spread of the reltol left too little of the 2.5 mV (doc/notes/comparator.md,
    failure 16). Prints window and probe lines as the block runs do (comparator k, its code)."""
    lines = ["* Argel whole circuit: the macro on transistors, each transition searched"]
    lines += _header(env, includes=("cells/ones7.spice", "cells/argel.spice"))
    lines += ["VDD vdd 0 {vdd}",
              "* the source: two DC sources (altered by the search) and 100 ohm a side",
              f"VP inp_s 0 dc {VCM}", f"VN inn_s 0 dc {VCM}",
              "RSP inp_s vinp 100", "RSN inn_s vinn 100"]
    lines += _macro_with_pins(codes, env)
    c = _Control(0, env)
    for k in range(7):
        c.k, c.node = k, f"therm{k}"
        centre = round(centres_mv[k] / UNIT_MV)
        c.add(f"set lo = {centre - WHOLE_HALF}", f"set hi = {centre + WHOLE_HALF}")
        c.bisect(codes[k], WHOLE_STEPS)
    tstop = conversion_edge_ns(7 * WHOLE_STEPS) + MOVE_NS + 0.1
    lines += [f".option reltol={RELTOL} method=gear", ".control",
              "save " + " ".join(f"v(therm{k})" for k in range(7)), f"set vdd = {env['vdd']}",
              "* conversion 0 is a warm-up; each later one is read at its stop",
              "set n = 0",
              f"stop when time = {conversion_edge_ns(0) + MOVE_NS:.4f}n",
              f"tran {TSTEP} {tstop:.4f}n"]
    lines += c.lines
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def whole_thresholds_from_log(codes, centres_mv, log):
    """{k: transition mV} of the whole circuit from whole_search_deck's log: exactly one window
    per comparator, where the deck puts it, and its probes."""
    wins = probes.parse_windows(log)
    found = probes.parse_probes(log)
    want = {(k, codes[k]) for k in range(7)}
    if set(wins) != want or set(found) != want:
        raise MeasError(f"whole-circuit search: windows {sorted(wins)}, expected {sorted(want)}")
    out = {}
    for k in range(7):
        c = round(centres_mv[k] / UNIT_MV) * UNIT_MV
        w = [(c - WHOLE_HALF * UNIT_MV, c + WHOLE_HALF * UNIT_MV, WHOLE_STEPS)]
        got = wins[(k, codes[k])]
        if len(got) != 1 or any(abs(a - b) > 1e-6 for a, b in zip(got[0], w[0])):
            raise MeasError(f"{COMPARATORS[k]}: window {got}, the search puts it at {w}")
        out[k] = probes.threshold_in_windows(found[(k, codes[k])], got)
    return out


def ramp_sample_times_s(n):
    return [(ramp_edge_ns(i) + SAMPLE_NS) * 1e-9 for i in range(n)]


# the plain decks that include a comparator's sibling replicas (benches/siblings_<cell>.inc)
SIBLINGS_INCLUDED_BY = {6: "outer_block.inc"}


def siblings_include(k):
    """benches/siblings_<cell>.inc, the plain decks' copy of the kickback replicas of comparator
    k's six siblings: `python3 benches/argelsim.py siblings K` writes it to stdout (make benches:
    siblings_p150.inc for the outer comparator's decks); a test holds the committed file equal to
    this."""
    head = [f"* GENERATED by benches/argelsim.py (kickback_replica({k})) from the comparators' "
            "netlists: `make benches`",
            f"* writes it; do not edit. The six siblings of {COMPARATORS[k]}, their front ends "
            "only (see argelsim.py).",
            f"* included by benches/{SIBLINGS_INCLUDED_BY.get(k, 'a plain deck')}; nodes inp, inn, cki, vdd."]
    return "\n".join(head + kickback_replica(k)[1:]) + "\n"


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "siblings":
        sys.stdout.write(siblings_include(int(sys.argv[2])))
    else:
        sys.exit("usage: python3 benches/argelsim.py siblings K")

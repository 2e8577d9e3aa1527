"""Decks and the ngspice runner shared by Argel's command benches (flash, mismatch, resolve, drift).

Two decks are written here:
- the block run: one comparator with its SR latch, the real clock driver (its other six
  comparators' clock gates as a load), the THERM pin load and an encoder input as the latch's
  load; a closed-loop binary search of its threshold at each trim code asked for (reference
  thesis, section 4.4: a SAR search of the static offset), twelve probes over its own ideal
  transition +-320 mV (design-review finding R2);
- the whole circuit: the macro `argel` on transistors, with its trim codes loaded, over the
  256-step staircase, one conversion a step.
Every bench feeds the inputs through 100 ohm a side and the clock through a kit buffer from an
80 ps edge, and loads every pin with a kit inverter and 10 fF.
"""
import os
import pathlib
import re
import functools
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
SEARCH_UNIT_MV = 2 * probes.SPAN_MV / 2 ** probes.STEPS   # the search's last step (0.156 mV);
                                                          # its interval is kept in these units
SEARCH_HALF = round(probes.SPAN_MV / SEARCH_UNIT_MV)     # the window, +-2048 units
TSTEP = "100p"         # largest time step: thresholds at 100 ps agree with 40 ps within 0.3 mV and with
                       # 10 ps within 1 mV (doc/notes/comparator.md); the truncation-error control
                       # (reltol 1e-4) sets the step inside each evaluation


RETRY_TSTEP = "20p"    # largest time step of a probe run again after its transient stopped short


class BenchError(RuntimeError):
    """A simulation that did not run or did not finish: the bench fails."""


def signoff_env():
    """The variables signoff gives a command bench; each one missing fails the bench."""
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
            "SIGNOFF_CORNER")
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


def run(deck, folder, name, timeout_s=3600):
    """Runs one deck in its own folder and returns its log; any ngspice error fails the bench."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        try:
            proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice timed out after {timeout_s} s") from None
    text = (folder / f"{name}.log").read_text(errors="replace")
    if proc.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {proc.returncode} (see {folder / name}.log)")
    check_log(text, f"{name} (see {folder / name}.log)")
    return text


_ABORT = "tran simulation(s) aborted"


def check_log(text, where):
    """Fails on any ngspice error; aborted transients pass only when as many retry lines answer
    them (block_deck runs such a probe again with a smaller time step). ngspice writes the abort
    to stderr and the retry to stdout, so their order in the log is not kept: they are counted. A
    retry that aborts too leaves an abort unanswered; its failed measure is an error line too."""
    aborts = text.count(_ABORT)
    retries = sum(1 for ln in text.splitlines() if ln.startswith("retry "))
    if aborts != retries:
        raise BenchError(f"{where}: {aborts} aborted transients, {retries} retried")
    for line in text.splitlines():
        if _ABORT in line:
            continue
        bad = _ERROR.search(line)
        if bad:
            raise BenchError(f"{where}: ngspice reported '{bad.group(0).strip()}'")


def run_parallel(jobs, workers=7):
    """jobs: list of (deck, folder, name); one ngspice process (one thread) per worker."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda j: run(*j), jobs))


def trim_bits(code):
    """Two's-complement code -> (T0, T1, T2, T3) as 0/1; T3 is the sign."""
    if not -8 <= code <= 7:
        raise BenchError(f"trim code {code} outside -8..7")
    u = code & 0xF
    return tuple((u >> b) & 1 for b in range(4))


def clock_pwl(edges_ns, high_ns=2.5, edge_ps=80):
    """A 50 % clock as a PWL with 80 ps edges, rising at each time of edges_ns."""
    pts = ["0 0"]
    e = edge_ps / 1000.0
    for t in edges_ns:
        pts += [f"{t:.4f}n 0", f"{t + e:.4f}n {{vdd}}", f"{t + high_ns:.4f}n {{vdd}}",
                f"{t + high_ns + e:.4f}n 0"]
    return "pwl(" + " ".join(pts) + ")"


@functools.lru_cache(maxsize=None)
def _gen():
    """cells/gen_cmp.py, loaded once: its pair table and sizes feed the sibling replicas."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("gen_cmp", ROOT / "cells" / "gen_cmp.py")
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    return gen


def _pair(k):
    """(INP device width, INN device width, dummy width, dummy side) of comparator k, um."""
    gen = _gen()
    _, wide, side = gen.PAIRS[COMPARATORS[k]]
    w1 = wide if side == "INP" else gen.NARROW
    w2 = wide if side == "INN" else gen.NARROW
    return w1, w2, wide - gen.NARROW, side


def kickback_replica(k):
    """The other six comparators' front ends, one small replica each (kit devices).

    In the converter the seven comparators share VINP and VINN behind 100 ohm; when their tails
    turn on, their source nodes fall and pull both inputs down through the pairs' gates. A block
    run with one comparator misses six of those seven kickbacks and read the outer thresholds
    about 10 mV closer to zero than the whole circuit (doc/notes/comparator.md). Each replica has
    its comparator's pair and dummy, its tail, its two banks at code 0 as one device each, the
    precharge of its integration nodes and their latch load as a capacitor; no latch, buffers or
    SR latch (their load on the inputs is nil).
    """
    def dev(name, d, g, s_, b, model, w, l):
        return (f"{name} {d} {g} {s_} {b} {model} w={w:.4g}u l={l}u ng=1 as={w * 0.34:.4g}p "
                f"ad={w * 0.34:.4g}p ps={2 * (w + 0.34):.4g}u pd={2 * (w + 0.34):.4g}u")
    gen = _gen()
    L_PAIR, UNIT_UM = gen.L_PAIR, gen.UNIT_UM
    lines = ["* kickback replicas of the six sibling comparators' front ends (see argelsim.py)"]
    for j in range(7):
        if j == k:
            continue
        w1, w2, wd, side = _pair(j)
        r = f"r{j}"
        lines += [dev(f"XRM1_{j}", f"{r}x1", "inp", f"{r}s1", "0", "sg13_lv_nmos", w1, L_PAIR),
                  dev(f"XRM2_{j}", f"{r}x2", "inn", f"{r}s2", "0", "sg13_lv_nmos", w2, L_PAIR)]
        if side:
            x, sn = (f"{r}x1", f"{r}s1") if side == "INN" else (f"{r}x2", f"{r}s2")
            lines.append(dev(f"XRD_{j}", x, "0", sn, "0", "sg13_lv_nmos", wd, L_PAIR))
        lines += [dev(f"XRT_{j}", f"{r}t", "cki", "0", "0", "sg13_lv_nmos", 4.0, 0.13),
                  dev(f"XRB1_{j}", f"{r}s1", "vdd", f"{r}t", "0", "sg13_lv_nmos", 3.0 + 8 * UNIT_UM, 0.52),
                  dev(f"XRB2_{j}", f"{r}s2", "vdd", f"{r}t", "0", "sg13_lv_nmos", 3.0 + 7 * UNIT_UM, 0.52),
                  dev(f"XRP1_{j}", f"{r}x1", "cki", "vdd", "vdd", "sg13_lv_pmos", 1.0, 0.13),
                  dev(f"XRP2_{j}", f"{r}x2", "cki", "vdd", "vdd", "sg13_lv_pmos", 1.0, 0.13),
                  f"XRC1_{j} {r}x1 0 cparasitic c=2.5f",
                  f"XRC2_{j} {r}x2 0 cparasitic c=2.5f"]
    return lines


def _header(env, includes=(), temp=None):
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / inc}" for inc in includes]
    if temp is not None:
        lines.append(f".temp {temp}")
    return lines


def block_deck(k, codes, env, temp=None, search=True, timed=None):
    """The block run of comparator k.

    search: the closed-loop search of its threshold at each code of `codes`, printing one line
    'probe k code vin_mv q vdd' per probe (read by meas.probes).
    timed: instead of a search, a list of (code, [vin_mv per conversion]) for one transient whose
    CLK and SR latch output are written to timed.txt (the resolve bench).
    """
    ideal = IDEAL_MV[k]
    lines = [f"* Argel block run: {COMPARATORS[k]} with its SR latch, clock driver and loads"]
    lines += _header(env, temp=temp)
    lines += [
        "VDD vdd 0 {vdd}",
        "* the source: two DC sources (altered by the search) and 100 ohm a side",
        f"VP inp_s 0 dc {VCM}",
        f"VN inn_s 0 dc {VCM}",
        "RP inp_s inp 100",
        "RN inn_s inn 100",
        "* input route, 15 fF a side; the other six comparators' gates and kickback: the replica",
        "XCIP inp 0 cparasitic c=15f",
        "XCIN inn 0 cparasitic c=15f",
        "* the macro's input decoupling (cells/argel.spice)",
        "XDCP inp 0 cap_cmim w=18u l=18u",
        "XDCN inn 0 cap_cmim w=18u l=18u",
        "* clock: an 80 ps PWL edge into a kit buffer (the CLK pin), then the real clock driver;",
        "* the other six comparators' tails and integration-node precharge gates are in their",
        "* replicas, their output-node precharge gates (two each) are 18 fF",
    ]
    edges = [1.0, 6.0] if timed is None else [1.0 + PERIOD_NS * i for i in range(len(timed[1]))]
    lines += [
        f"VCK ckin 0 {clock_pwl(edges)}",
        "XBCK ckp ckin vdd 0 sg13g2_buf_4",
        "XCD ckp cki vdd 0 clkdrv",
        "XCKL cki 0 cparasitic c=18f",
    ]
    lines += kickback_replica(k)
    first = codes[0] if search else timed[0]
    bits = trim_bits(first)
    for b in range(4):
        lines.append(f"VT{b} t{b} 0 dc {bits[b] * env['vdd']:.4f}")
    lines += [
        f"XDUT inp inn cki t0 t1 t2 t3 dp dn vdd 0 {COMPARATORS[k]}",
        "XLAT dp dn q vdd 0 sr_latch",
        "* its loads: the THERM pin (kit inverter, 10 fF, 4 fF of wire) and an encoder input",
        "XPIN qpin q vdd 0 sg13g2_inv_1",
        "XCQ q 0 cparasitic c=14f",
        "XFA q 0 0 fas faco vdd 0 full_adder",
        ".option reltol=1e-4 method=gear",
    ]
    if timed is not None:
        vins = timed[1]
        pts = []
        for i, v in enumerate(vins):
            # the input moves 0.2 ns after CLK falls, settled long before the next rising edge
            t_on = 0.0 if i == 0 else edges[i - 1] + 2.7
            vp, vn = VCM + v * 0.5e-3, VCM - v * 0.5e-3
            pts.append((t_on, vp, vn))
        pwl_p, pwl_n = [], []
        for i, (t_on, vp, vn) in enumerate(pts):
            if i:
                prev = pts[i - 1]
                pwl_p.append(f"{t_on:.4f}n {prev[1]:.6f}")
                pwl_n.append(f"{t_on:.4f}n {prev[2]:.6f}")
                t_on += 0.08
            pwl_p.append(f"{t_on:.4f}n {vp:.6f}")
            pwl_n.append(f"{t_on:.4f}n {vn:.6f}")
        lines = [ln for ln in lines if not ln.startswith(("VP ", "VN "))]
        lines += [f"VP inp_s 0 pwl({' '.join(pwl_p)})", f"VN inn_s 0 pwl({' '.join(pwl_n)})"]
        tstop = edges[-1] + PERIOD_NS - 0.4
        lines += [
            ".control",
            "save v(ckp) v(q)",
            f"tran {TSTEP} {tstop:.3f}n",
            "wrdata timed.txt v(ckp) v(q)",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"
    code_list = " ".join(str(c) for c in codes)
    lines += [
        ".control",
        "save v(q)",
        f"set vdd = {env['vdd']}",
        f"foreach code {code_list}",
        "  let u = $code + 8",
        "  let b0 = (u - 2*floor(u/2))*$vdd",
        "  let b1 = (floor(u/2) - 2*floor(u/4))*$vdd",
        "  let b2 = (floor(u/4) - 2*floor(u/8))*$vdd",
        "  let b3 = (1 - floor(u/8))*$vdd",
        "  alter vt0 dc = b0",
        "  alter vt1 dc = b1",
        "  alter vt2 dc = b2",
        "  alter vt3 dc = b3",
        "* the interval in units of the last step (exact integers); state in set variables,",
        "* since 'destroy all' removes the vectors of the current plot",
        f"  set lo = -{SEARCH_HALF}",
        f"  set hi = {SEARCH_HALF}",
        f"  repeat {probes.STEPS}",
        "    let m = ($lo + $hi)/2",
        "    set m = \"$&m\"",
        f"    let vmv = {ideal} + $m*{SEARCH_UNIT_MV}",
        f"    let vpv = {VCM} + vmv*0.5e-3",
        f"    let vnv = {VCM} - vmv*0.5e-3",
        "    alter vp dc = vpv",
        "    alter vn dc = vnv",
        "* two conversions of the same input; the second (from a periodic precharge, as in",
        "* the converter) decides",
        f"    tran {TSTEP} 9.6n",
        "* a transient that stops short ('timestep too small', met once in about 10,000 probes at",
        "* fast) is run again with a 20 ps step; the runner accepts an abort only when a retry line",
        "* answers it, so a retry that fails too fails the bench",
        "    let tend = time[length(time)-1]",
        "    if tend lt 9.59e-9",
        f"      echo retry {k} $code $&vmv",
        f"      tran {RETRY_TSTEP} 9.6n",
        "    end",
        "    meas tran q find v(q) at=9.5n",
        f"    echo probe {k} $code $&vmv $&q $vdd",
        "    let dec = q gt $vdd/2",
        "    if dec",
        "      set hi = \"$m\"",
        "    else",
        "      set lo = \"$m\"",
        "    end",
        "    destroy all",
        "  end",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def search(k, codes, env, folder, temp=None):
    """Deck and folder of comparator k's search (a job for run_parallel)."""
    return (block_deck(k, codes, env, temp=temp), folder, f"search_{COMPARATORS[k]}")


def thresholds_from_log(k, codes, log):
    """{code: threshold mV} of comparator k from its search's log, which must hold exactly the
    searches of `codes`."""
    found = probes.parse_probes(log)
    if set(found) != {(k, c) for c in codes}:
        raise MeasError(f"{COMPARATORS[k]}: probes for {sorted(found)}, expected codes {list(codes)}")
    return {c: probes.threshold(found[(k, c)], IDEAL_MV[k]) for c in codes}


def threshold_at(k, code, env, folder):
    """Comparator k's threshold at one code, mV, from its block run's search."""
    return thresholds_from_log(k, [code], run(*search(k, [code], env, folder)))[code]


def bench_main(name, main):
    """Runs a bench's main; a simulation or a measurement that fails makes the bench exit 1."""
    try:
        main()
    except (MeasError, BenchError) as exc:
        print(f"{name} failed: {exc}", file=sys.stderr)
        sys.exit(1)


# the whole circuit's ramp
RAMP_WARMUP = 2        # conversions before step 0 (the first one starts from the operating point)
RAMP_T0_NS = 1.0       # first rising edge at the clock PWL
SAMPLE_NS = 4.8        # THERM and CODE of conversion i are read 0.2 ns before the next rising edge
PINS = [f"therm{k}" for k in range(7)] + ["code0", "code1", "code2"]


def ramp_edge_ns(i):
    """Rising CLK edge (at the PWL) of conversion i; i < 0 are the warm-up conversions."""
    return RAMP_T0_NS + PERIOD_NS * (i + RAMP_WARMUP)


def ramp_deck(codes, env, steps_mv, warm_mv, out="ramp.txt"):
    """The macro on transistors over a staircase, one conversion a step, trim codes loaded.

    steps_mv: the steps of this transient (a segment of the ramp); warm_mv: the input of the two
    warm-up conversions before them (the step before the segment), so that every SR latch holds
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
            t_on = ramp_edge_ns(i - 1) + 2.7
            pp += [f"{t_on:.4f}n {last[0]:.6f}", f"{t_on + 0.08:.4f}n {vp:.6f}"]
            pn += [f"{t_on:.4f}n {last[1]:.6f}", f"{t_on + 0.08:.4f}n {vn:.6f}"]
        last = (vp, vn)
    lines += [f"VSP inp_s 0 pwl({' '.join(pp)})", f"VSN inn_s 0 pwl({' '.join(pn)})",
              "RSP inp_s vinp 100", "RSN inn_s vinn 100",
              "* clock: 80 ps PWL edges into a kit buffer driving the CLK pin",
              f"VCK ckin 0 {clock_pwl([ramp_edge_ns(i) for i in range(-RAMP_WARMUP, n)])}",
              "XBCK clk ckin vdd 0 sg13g2_buf_4",
              "* trim pins, static (fuses)"]
    trims = []
    for k, code in enumerate(codes):
        for b, bit in enumerate(trim_bits(code)):
            lines.append(f"VTR{k}_{b} trim{k}_{b} 0 dc {bit * env['vdd']:.4f}")
            trims.append(f"trim{k}_{b}")
    lines.append(f"XDUT vinp vinn clk {' '.join(trims)} {' '.join(PINS)} vdd 0 argel")
    lines.append("* each THERM and CODE pin loads a kit inverter (the consumer's gate) and 10 fF")
    for p in PINS:
        lines += [f"XLD_{p} ld_{p} {p} vdd 0 sg13g2_inv_1", f"XCL_{p} {p} 0 cparasitic c=10f"]
    tstop = ramp_edge_ns(n - 1) + PERIOD_NS
    vecs = " ".join(f"v({p})" for p in PINS)
    lines += [".option reltol=1e-4 method=gear",
              ".control",
              f"save {vecs}",
              f"tran {TSTEP} {tstop:.3f}n",
              f"wrdata {out} {vecs}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_sample_times_s(n):
    return [(ramp_edge_ns(i) + SAMPLE_NS) * 1e-9 for i in range(n)]

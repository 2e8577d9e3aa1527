"""Argel's real-number model in Icarus: the trim search on it, its ramp and its sine.

The model (model/argel_model.sv) takes its parameters from the file that the bench which runs it
has just written from its own block runs (meas.model.write_params): no results are shared between
benches. Three runs, each a compiled top in Icarus (iverilog -g2012, vvp):
  search     model/search_run.sv: rtl/trim_search.sv on the model over the 256-step staircase;
             the seven codes and the conversions it took
  ramp       model/model_run.sv: the model with those codes over a fine DC staircase (+-225 mV in
             0.05 mV steps); its seven transitions, each within 0.025 mV
  sine       model/model_run.sv: the 19 MHz sine at -0.5 dBFS, 4096 coherent conversions
A compile error, a $fatal, a non-zero exit or a missing output fails the bench (BenchError).
"""
import pathlib
import shutil
import subprocess

from argelsim import ROOT, BenchError
from meas import model

MODEL = ROOT / "model" / "argel_model.sv"
SEARCH_TOP = (ROOT / "model" / "search_run.sv", ROOT / "rtl" / "trim_search.sv")
RUN_TOP = (ROOT / "model" / "model_run.sv",)
FINE_FROM_UV = -225000     # the fine staircase: every threshold lies within +-200 mV at the codes
FINE_STEP_UV = 50          # the search picks, so a wide margin on both sides
FINE_STEPS = 9000
FINE_RESOLUTION_MV = FINE_STEP_UV / 2e3
SINE_CONVERSIONS = 4096
TIMEOUT_S = 600            # a run that has not ended by then has hung: it fails


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH (Icarus Verilog runs the model)")
    return path


def _call(cmd, folder, what):
    try:
        p = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what}: no end after {TIMEOUT_S} s") from None
    log = p.stdout + p.stderr
    (pathlib.Path(folder) / f"{what}.log").write_text(log)
    if p.returncode != 0 or "FATAL" in log or "ERROR" in log:
        tail = "\n".join(log.splitlines()[-5:])
        raise BenchError(f"{what} failed (exit {p.returncode}):\n{tail}")
    return p.stdout


def compile_top(sources, folder, name):
    """Compiles the model with `sources` into folder/name.vvp."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for s in (MODEL, *sources):
        if not s.is_file():
            raise BenchError(f"{s}: no such file")
    out = folder / f"{name}.vvp"
    _call([_tool("iverilog"), "-g2012", "-o", str(out), str(MODEL), *map(str, sources)],
          folder, f"{name}_compile")
    return out


def trim_hex(codes):
    """The 28-bit trim word: comparator k's two's-complement code at bits 4k+3..4k."""
    word = 0
    for k, c in enumerate(codes):
        if not -8 <= c <= 7:
            raise BenchError(f"code {c} of comparator {k} is outside -8..7")
        word |= (c & 0xF) << (4 * k)
    return f"{word:07x}"


def _mask(only):
    return "".join("1" if j in only else "0" for j in reversed(range(7)))


def search(params, folder, only=None):
    """The trim search on the model: (codes, conversions from start to done).

    only: the comparators of a partial model (+argel_comparators); the search's channels of the
    others see unknown THERM and their codes mean nothing: they come back as None."""
    vvp = compile_top(SEARCH_TOP, folder, "search")
    extra = [] if only is None else [f"+argel_comparators={_mask(only)}"]
    out = _call([_tool("vvp"), "-n", str(vvp), f"+argel_params={params}", *extra], folder, "search")
    codes, conversions = model.search_result(out)
    if only is not None:
        codes = [c if k in only else None for k, c in enumerate(codes)]
    return codes, conversions


def _fine_ramp(vvp, params, codes, folder, name, only=None):
    """The model over the fine staircase at `codes`: its transitions (a list of seven, mV; None
    for comparators not modelled in a partial model of `only`)."""
    rec = pathlib.Path(folder) / f"{name}.txt"
    extra = [] if only is None else [f"+argel_comparators={_mask(only)}"]
    _call([_tool("vvp"), "-n", str(vvp), f"+argel_params={params}", *extra,
           f"+trim={trim_hex(codes)}", "+mode=ramp", f"+ramp_from_uv={FINE_FROM_UV}",
           f"+ramp_step_uv={FINE_STEP_UV}", f"+ramp_steps={FINE_STEPS}", f"+out={rec}"],
          folder, name)
    modelled = range(7) if only is None else only
    vin, therm, _ = model.read_record(rec, FINE_STEPS, modelled=modelled)
    return model.fine_transitions(vin, therm, modelled=modelled)


def transitions(params, codes, folder):
    """The model's seven transitions (mV, each within FINE_RESOLUTION_MV) at `codes`."""
    vvp = compile_top(RUN_TOP, folder, "model_run")
    return _fine_ramp(vvp, params, codes, folder, "model_ramp")


def curve(params, k, folder):
    """A partial model of comparator k alone (+argel_comparators): its transition at each of the
    16 codes on the fine staircase, {code: mV} (each within FINE_RESOLUTION_MV)."""
    vvp = compile_top(RUN_TOP, folder, "model_run")
    return {c: _fine_ramp(vvp, params, [c] * 7, folder, f"model_ramp_code{c:+d}", only=[k])[k]
            for c in range(-8, 8)}


def sine_codes(params, codes, folder):
    """The model's CODE for each of the 4096 conversions of the 19 MHz sine at `codes`."""
    vvp = compile_top(RUN_TOP, folder, "model_run")
    rec = pathlib.Path(folder) / "model_sine.txt"
    _call([_tool("vvp"), "-n", str(vvp), f"+argel_params={params}", f"+trim={trim_hex(codes)}",
           "+mode=sine", f"+out={rec}"], folder, "model_sine")
    return model.read_record(rec, SINE_CONVERSIONS)[2]

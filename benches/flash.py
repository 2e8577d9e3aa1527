#!/usr/bin/env python3
"""The `flash` bench: Argel's main function at one corner, on transistors and on its model.

1. Block runs: each comparator's threshold at all 16 trim codes, then its decision delay and
   aperture at code 0, in one transient per comparator (seven ngspice workers of one thread), by
   the closed-loop search of benches/argelsim.py.
2. Each 16-code curve: monotonic (finding R1), its smallest and largest step, the carry step
   (code -1 to 0) against its two neighbours (D3), its range t(-8) - t(0) and t(0) - t(7) (D1).
3. The model: the block runs' figures written as its parameter file (model_params.txt in
   $SIGNOFF_DIR, this run's own); the trim search (rtl/trim_search.sv) on the model over the
   256-step staircase, its seven codes and the conversions it took (trim_conversions); the model's
   transitions at those codes on a fine staircase (0.05 mV steps); the model's 19 MHz sine at
   -0.5 dBFS, 4096 coherent conversions, its ENOB (enob_bits). benches/modelsim.py runs them.
4. The whole circuit with the search's codes over the 256-step staircase (four transients side by
   side): missing codes and backward steps; the seven transitions read off it, each known to
   +-0.78 mV (half a staircase step), so that the errors printed are bounds: the reading's
   distance plus 0.78 mV (D4); the model's transitions against the ramp's (model_error_mv, plus
   the fine staircase's 0.025 mV); the output timing at the THERM and CODE pins.
5. The whole circuit again, with the same codes, each transition searched closed-loop about the
   ramp's reading (+-4 mV, 0.125 mV; one transient): the block runs' thresholds against these
   are block_error_mv, the bound of the row block_agreement (D2); the model's transitions against
   them are printed as model_whole_error_mv (a cross-check of model_error_mv, free of the ramp's
   looser numerics).

Prints figures (name = value), the model's parameters as a table of '#' lines, and writes
flash.json in $SIGNOFF_DIR. Exits non-zero when a simulation or a measurement fails.
"""
import json

import numpy as np

import argelsim as sim
import modelsim
from argelsim import COMPARATORS, IDEAL_MV, OUTER
from meas import block, curve, enob, model, ramp, timing

ALL_CODES = list(range(-8, 8))
SEGMENT = 64   # steps a transient: four transients of the ramp side by side (eight of 32 steps
               # cost four more operating points and warm-up conversions, about 0.3 CPU-minute a corner)


def block_runs(env, folder, temp=None, codes=None, timed=True, vdd=None, workers=7,
               skip_draws=None, predict_steps=sim.PREDICT_STEPS):
    """The block runs, `workers` ngspice workers (one a comparator). codes: None for all 16 codes
    of each comparator (searched from -8 up), or {k: [codes]} for the comparators k to run; temp
    and vdd as argelsim.block_deck (None: the corner's); skip_draws: None, or {k: n} the mismatch
    draws that comparator k's deck passes over (argelsim.draw_skip; one die's seven comparators,
    benches/trim_mismatch.py); predict_steps as argelsim.block_deck. Returns (curves, params):
    k -> {code: mV}; k -> the timing figures at code 0 (timed only)."""
    codes = {k: ALL_CODES for k in range(7)} if codes is None else codes
    skip = {} if skip_draws is None else skip_draws
    ks = sorted(codes)
    jobs = [sim.search(k, codes[k], env, folder / COMPARATORS[k], temp=temp, timing=timed,
                       vdd=vdd, skip_draws=skip.get(k, 0), predict_steps=predict_steps)
            for k in ks]
    logs = sim.run_parallel(jobs, workers=workers)
    curves, params = {}, {}
    for k, log in zip(ks, logs):
        curves[k] = sim.thresholds_from_log(k, codes[k], log, predict_steps=predict_steps)
        if timed:
            params[k] = timing_figures(k, log, folder / COMPARATORS[k], env["vdd"])
    return curves, params


def timing_figures(k, log, folder, vdd):
    """Decision delays (rise, fall) and aperture of comparator k at code 0, from its block run."""
    line = [ln for ln in log.splitlines() if ln.startswith(f"timing {k} ")]
    if len(line) != 1:
        raise sim.MeasError(f"{COMPARATORS[k]}: {len(line)} timing lines in the block run's log")
    first = int(float(line[0].split()[2]))     # the first of the delay conversions
    t, w = ramp.read_waves(folder / "timed.txt", 2)
    clk, q = w[:, 0], w[:, 1]
    edge = lambda n: sim.conversion_edge_ns(n) * 1e-9   # noqa: E731
    # conversions first.. first+3 take t+20, t-20, t+20, t-20 mV: q falls in the second and the
    # fourth and rises in the third, whatever it held before
    rise, fall = block.decision_delays(t, clk, q, vdd, edge(first + 2) - 0.1e-9,
                                       edge(first + 1) - 0.1e-9)
    # the CLK pin's 50 % crossing, from the clock PWL's edge start (conversion first + 2)
    t50 = timing.crossing(t, clk, 0.5 * vdd, "rise", edge(first + 2) - 0.1e-9)
    clk_delay_ps = (t50 - edge(first + 2)) * 1e12
    steps = block.parse_aperture(log, k)
    ap = block.aperture_ps(steps, sim.APERTURE_LO_PS, sim.APERTURE_HI_PS, clk_delay_ps)
    return {"delay_rise_ns": rise, "delay_fall_ns": fall, "aperture_ps": ap,
            "clk_pin_delay_ps": clk_delay_ps}


def convert_ramp(codes, env, folder):
    """The whole circuit over the 256-step staircase with `codes` loaded.

    Returns (bits 256 x 10, output timing: settle PinTime, earliest-change PinTime). The ramp runs
    as four transients of 64 steps, side by side; each starts with a warm-up conversion at the
    step before it, so its latches hold what they held in an unbroken ramp.
    """
    stairs = [ramp.step_mv(i) for i in range(ramp.RAMP_STEPS)]
    jobs = []
    for s in range(0, ramp.RAMP_STEPS, SEGMENT):
        warm = stairs[max(s - 1, 0)]
        deck = sim.ramp_deck(codes, env, stairs[s:s + SEGMENT], warm)
        jobs.append((deck, folder / f"seg{s:03d}", "ramp"))
    sim.run_parallel(jobs, workers=len(jobs))
    rows, settles, changes = [], [], []
    after = sim.ramp_edge_ns(0) * 1e-9 - 0.1e-9      # time from the segment's first conversion on
    for s in range(0, ramp.RAMP_STEPS, SEGMENT):
        t, waves = ramp.read_waves(folder / f"seg{s:03d}" / "ramp.txt", 1 + len(sim.PINS))
        n = len(stairs[s:s + SEGMENT])
        # the warm-up conversion's levels, then the segment's own
        times = [(sim.ramp_edge_ns(-1) + sim.SAMPLE_NS) * 1e-9] + sim.ramp_sample_times_s(n)
        seg = ramp.sample(t, waves[:, 1:], times)
        rows.append(seg[1:])
        clk, pins = waves[:, 0], waves[:, 1:]
        if not np.ptp(ramp.to_bits(seg, env["vdd"], columns=sim.PINS), axis=0).any():
            continue    # no pin moves in this segment (a staircase within one code): nothing to time
        settles.append(timing.settle_after_edge(t, clk, pins, env["vdd"], sim.PINS, after))
        changes.append(timing.earliest_change_after_edge(t, clk, pins, env["vdd"], sim.PINS, after))
    if not settles:
        raise sim.MeasError("no pin moved anywhere on the ramp: no output timing")
    levels = np.vstack(rows)
    bits = ramp.to_bits(levels, env["vdd"], columns=sim.PINS)
    return bits, max(settles, key=lambda p: p.ns), min(changes, key=lambda p: p.ns)


def whole_transitions(codes, ramp_mv, env, folder):
    """The whole circuit's seven transitions with `codes` loaded, each searched about the ramp's
    reading of it (argelsim.whole_search_deck, one transient); a list, mV."""
    deck = sim.whole_search_deck(codes, env, ramp_mv)
    log = sim.run(deck, folder, "whole")
    found = sim.whole_thresholds_from_log(codes, ramp_mv, log)
    return [found[k] for k in range(7)]


def curve_figures(curves):
    """Steps, carry, ranges and monotonicity over the seven curves, and each comparator's code
    nearest its ideal transition on its curve (printed beside the search's codes)."""
    steps, ups, downs, carries, nonmono, codes, reaches = [], [], [], [], 0, [], []
    for k in range(7):
        c = curves[k]
        steps += curve.steps(c)
        reaches.append(curve.reach(c, IDEAL_MV[k]))
        up, down = curve.trim_range(c)
        ups.append(up)
        downs.append(down)
        carries.append(curve.carry_ratio(c))
        nonmono += curve.check_monotonic(c)
        codes.append(curve.nearest_code(c, IDEAL_MV[k]))
    return {"step_min_mv": min(steps), "step_max_mv": max(steps),
            "carry_dev_pct": max(abs(r - 1.0) for r in carries) * 100.0,
            "monotonic_faults": nonmono,
            "trim_up_min_mv": min(ups), "trim_down_min_mv": min(downs),
            "trim_up_mv": ups[OUTER], "trim_down_mv": downs[OUTER],
            "carry_ratios": carries, "trim_up_all_mv": ups, "trim_down_all_mv": downs,
            "nearest_codes": codes, "reach_mv": min(reaches), "reach_all_mv": reaches}


def on_model(curves, params, env, folder):
    """The model with this run's block-run figures: the trim search's codes and conversions, the
    model's transitions at those codes, and its sine record's ENOB."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "model_params.txt"
    model.write_params(path, curves, params,
                       f"Argel model parameters: block runs of this flash run at corner "
                       f"{env['SIGNOFF_CORNER']} ({env['vdd']} V, {env['SIGNOFF_TEMP']} C);\n"
                       "written by benches/flash.py, read by model/argel_model.sv")
    codes, conversions = modelsim.search(path, folder)
    trans = modelsim.transitions(path, codes, folder)
    sine = modelsim.sine_codes(path, codes, folder)
    return {"codes": codes, "trim_conversions": conversions, "model_transitions_mv": trans,
            "enob_bits": enob.enob_bits(sine), "sine_codes": sine}


def main():
    env = sim.signoff_env()
    folder = env["dir"]
    curves, params = block_runs(env, folder / "blocks")
    fig = curve_figures(curves)
    mod = on_model(curves, params, env, folder / "model")
    codes = mod["codes"]
    bits, settle, change = convert_ramp(codes, env, folder / "ramp")
    therm = bits[:, :7]
    code_out = bits[:, 7] + 2 * bits[:, 8] + 4 * bits[:, 9]
    faults = ramp.code_faults(code_out)
    trans = ramp.transitions(therm)
    err = ramp.trim_error(trans)
    at_codes = [curves[k][codes[k]] for k in range(7)]
    ramp_err = ramp.model_error(trans, at_codes)
    model_err = ramp.model_error(trans, mod["model_transitions_mv"], modelsim.FINE_RESOLUTION_MV)
    whole = whole_transitions(codes, trans, env, folder / "whole")
    whole_step = sim.UNIT_MV * 2 * sim.WHOLE_HALF / 2 ** sim.WHOLE_STEPS
    block_err = ramp.searched_error(whole, at_codes, whole_step)
    # the model against the closed-loop searches (a cross-check of model_error_mv, printed)
    model_whole_err = (ramp.searched_error(whole, mod["model_transitions_mv"], whole_step)
                       + modelsim.FINE_RESOLUTION_MV)
    result = {"corner": env["SIGNOFF_CORNER"], "vdd": env["vdd"], "temp": env["SIGNOFF_TEMP"],
              "thresholds_mv": {COMPARATORS[k]: curves[k] for k in range(7)},
              "timing": {COMPARATORS[k]: params[k] for k in range(7)},
              "ramp_codes": [int(x) for x in code_out], "transitions_mv": trans,
              "block_thresholds_at_codes_mv": at_codes, "whole_transitions_mv": whole,
              "code_faults": faults, "trim_error_mv": err, "block_error_mv": block_err,
              "block_ramp_error_mv": ramp_err, "model_error_mv": model_err,
              "model_whole_error_mv": model_whole_err, "codes": codes,
              "trim_conversions": mod["trim_conversions"], "enob_bits": mod["enob_bits"],
              "model_transitions_mv": mod["model_transitions_mv"],
              "sine_codes": mod["sine_codes"], "bubbles": ramp.bubbles(therm),
              "settle": settle._asdict(), "earliest_change": change._asdict(), **fig}
    (folder / "flash.json").write_text(json.dumps(result, indent=1))

    print(f"code_faults = {faults}")
    print(f"trim_error_mv = {err:.3f}")
    print(f"block_error_mv = {block_err:.3f}")
    print(f"model_error_mv = {model_err:.3f}")
    print(f"model_whole_error_mv = {model_whole_err:.3f}")
    print(f"enob_bits = {mod['enob_bits']:.4f}")
    print(f"trim_conversions = {mod['trim_conversions']}")
    print(f"block_ramp_error_mv = {ramp_err:.3f}")
    for name in ("step_min_mv", "step_max_mv", "carry_dev_pct", "trim_up_min_mv",
                 "trim_down_min_mv", "trim_up_mv", "trim_down_mv", "reach_mv"):
        print(f"{name} = {fig[name]:.3f}")
    print(f"monotonic_faults = {fig['monotonic_faults']}")
    print(f"bubbles = {ramp.bubbles(therm)}")
    print(f"settle_ns = {settle.ns:.4f}")
    print(f"setup_margin_ns = {sim.PERIOD_NS - settle.ns:.4f}")
    print(f"hold_ns = {change.ns:.4f}")
    print(f"aperture_ps_min = {min(p['aperture_ps'] for p in params.values()):.1f}")
    print(f"aperture_ps_max = {max(p['aperture_ps'] for p in params.values()):.1f}")
    print(f"delay_ns_max = {max(max(p['delay_rise_ns'], p['delay_fall_ns']) for p in params.values()):.4f}")
    print(f"# errors are bounds: trim_error_mv, model_error_mv and block_ramp_error_mv include the"
          f" ramp's reading (+-0.78 mV, half a staircase step), model_error_mv the model's fine"
          f" staircase's 0.025 mV, block_error_mv half the whole-circuit search's step;"
          f" the search's codes {' '.join(str(c) for c in codes)} (nearest on the block curves"
          f" {' '.join(str(c) for c in fig['nearest_codes'])}); latest settling {settle.pin} in conversion"
          f" {settle.conversion}, earliest change {change.pin} in conversion {change.conversion}")
    print("# block runs (the model's figures): threshold in mV at codes -8..7; decision delay"
          " (CLK pin 50 % to THERM 50 %, 20 mV past) rise/fall ns; aperture ps after the CLK pin")
    for k in range(7):
        p = params[k]
        print(f"# {COMPARATORS[k]:8s} " + " ".join(f"{curves[k][c]:7.2f}" for c in ALL_CODES)
              + f" | {p['delay_rise_ns']:.3f}/{p['delay_fall_ns']:.3f} | {p['aperture_ps']:+.0f}")
    for k in range(7):
        print(f"# {COMPARATORS[k]:8s} block {at_codes[k]:+8.2f} model"
              f" {mod['model_transitions_mv'][k]:+8.3f} whole {whole[k]:+8.3f} ramp"
              f" {trans[k]:+8.2f} mV at code"
              f" {codes[k]:+d}, carry ratio {fig['carry_ratios'][k]:.3f}, range"
              f" +{fig['trim_up_all_mv'][k]:.1f}/-{fig['trim_down_all_mv'][k]:.1f},"
              f" reach {fig['reach_all_mv'][k]:.1f}")


if __name__ == "__main__":
    sim.bench_main("flash", main)

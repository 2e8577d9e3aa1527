#!/usr/bin/env python3
"""The `resolve` bench: how fast the outer comparator resolves 2 mV past its threshold.

Its threshold at code 0 is found first (the block run's search), then one transient of five
conversions: a warm-up, then t - 50 mV, t + 2 mV (timed: the SR latch output must rise), t + 50 mV,
t - 2 mV (timed: it must fall). Each timed conversion follows one on the other side, so the output
has to move in it (design-review finding R4). Time from the CLK pin's rising edge to the output
crossing 90 % (rise) or 10 % (fall) of VDD; prints both and the slower as resolve_ns.
"""
import argelsim as sim
from argelsim import OUTER
from meas import ramp, timing

PAST_MV = 2.0
AWAY_MV = 50.0


def main():
    env = sim.signoff_env()
    t = sim.threshold_at(OUTER, 0, env, env["dir"] / "search")
    vins = [t - AWAY_MV, t - AWAY_MV, t + PAST_MV, t + AWAY_MV, t - PAST_MV]
    deck = sim.block_deck(OUTER, None, env, search=False, timed=(0, vins))
    sim.run(deck, env["dir"] / "timed", "timed")
    tt, w = ramp.read_waves(env["dir"] / "timed" / "timed.txt", 2)
    clk, q = w[:, 0], w[:, 1]
    vdd = env["vdd"]
    edge = [sim.PERIOD_NS * i + 1.0 for i in range(len(vins))]
    rise = timing.resolve(tt, clk, q, vdd, (edge[2] - 0.5) * 1e-9, "rise")
    fall = timing.resolve(tt, clk, q, vdd, (edge[4] - 0.5) * 1e-9, "fall")
    print(f"threshold_mv = {t:.3f}")
    print(f"resolve_rise_ns = {rise:.4f}")
    print(f"resolve_fall_ns = {fall:.4f}")
    print(f"resolve_ns = {timing.slower(rise, fall):.4f}")


if __name__ == "__main__":
    sim.bench_main("resolve", main)

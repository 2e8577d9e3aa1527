#!/usr/bin/env python3
"""The `mismatch` bench: the outer (+150 mV) comparator alone at trim code 0, one mismatch sample.

signoff runs it once per sample and temperature, with the sample's seed in the header; the block
run's closed-loop search finds the threshold within the ideal +-320 mV (finding R2: a threshold
outside that window fails the bench instead of reading as the window's edge).
Prints threshold_error_mv = threshold - 150 mV.
"""
import argelsim as sim
from argelsim import OUTER



def main():
    env = sim.signoff_env()
    t = sim.threshold_at(OUTER, 0, env, env["dir"] / "search")
    print(f"threshold_error_mv = {t - sim.IDEAL_MV[OUTER]:.3f}")


if __name__ == "__main__":
    sim.bench_main("mismatch", main)

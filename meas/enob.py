"""ENOB of a coherent sine test (design plan, "Trim search and model").

The record: the CODE of each of N = 4096 conversions (0..7) of a sine of exactly `cycles` whole
periods in the record, `cycles` prime to N (coherent sampling: every sample at its own phase, no
window needed). The codes are taken at their levels' centres, x = code - 3.5 LSB; the record's
spectrum (DC removed) has the signal in bin `cycles` alone, and everything else is noise and
distortion:
    SINAD = 10 log10(P_signal / P_rest),   ENOB = (SINAD - 1.76 dB) / 6.02 dB
with no full-scale correction. An ideal 3-bit quantiser gives 3.02 bits at -0.5 dBFS.

A record of another length, a cycle count not prime to N, a code outside 0..7, or a record whose
signal leaks into the bins beside its own (not coherent: the sine's cycles are not the count
given) is refused with MeasError, never given a figure.
"""
import math

import numpy as np

from meas import MeasError

N_RECORD = 4096
CYCLES = 389                  # f_in = 389/4096 * 200 MHz = 18.99 MHz
LEVELS = 8                    # CODE 0..7
LEAK_MAX = 1e-3               # power beside the signal bin, per bin, against the signal's


def sinad_db(codes, cycles=CYCLES, n=N_RECORD):
    """SINAD in dB of a coherent record of codes (see the module's note)."""
    x = np.asarray(codes)
    if x.ndim != 1 or x.size != n:
        raise MeasError(f"the record has {x.size} codes, the test needs {n}")
    if not np.issubdtype(x.dtype, np.integer):
        if not np.all(np.isfinite(x)) or not np.all(x == np.round(x)):
            raise MeasError("the record holds codes that are not whole numbers")
        x = np.round(x).astype(int)
    if x.min() < 0 or x.max() > LEVELS - 1:
        raise MeasError(f"codes outside 0..{LEVELS - 1} in the record ({x.min()}..{x.max()})")
    if int(cycles) != cycles or not 0 < cycles < n // 2 or math.gcd(int(cycles), n) != 1:
        raise MeasError(f"{cycles} cycles in {n} samples is not a coherent test (a whole number "
                        "prime to the record's length, below half of it)")
    cycles = int(cycles)
    y = x - (LEVELS - 1) / 2.0
    power = np.abs(np.fft.rfft(y)) ** 2
    power[0] = 0.0                                 # DC is not noise
    signal = power[cycles]
    if signal <= 0.0:
        raise MeasError(f"no signal in bin {cycles}")
    leak = max(power[cycles - 1], power[cycles + 1]) / signal
    if leak > LEAK_MAX:
        raise MeasError(f"the signal leaks into the bins beside bin {cycles} ({leak:.2e} of its "
                        f"power, at most {LEAK_MAX:.0e}): not a coherent record of {cycles} cycles")
    rest = power.sum() - signal
    if rest <= 0.0:
        raise MeasError("no noise at all in the record: not a quantised sine")
    return 10.0 * math.log10(signal / rest)


def enob_bits(codes, cycles=CYCLES, n=N_RECORD):
    """ENOB = (SINAD - 1.76) / 6.02 of a coherent record of codes."""
    return (sinad_db(codes, cycles, n) - 1.76) / 6.02

"""Measurement code of Argel's benches.

The ngspice decks print raw probe data; these modules turn it into figures:
  probes  - closed-loop binary threshold search (one comparator, one trim code)
  curve   - the 16-code trim curve of one comparator
  ramp    - the whole circuit's 256-conversion ramp
  timing  - crossing times, the resolve time, and output timing at the macro's pins
  metastable - regeneration time constants from (distance, time) points, flip times, and the
            rate of a THERM bit short of a full level at the capture edge

A check that cannot run never gives a number: every function raises MeasError on a missing,
empty or garbled input.
"""

import math


class MeasError(ValueError):
    """An input that cannot be measured: missing, empty, garbled or out of range."""


class NoCrossing(MeasError):
    """A search window or a waveform with no crossing in it (design-review findings R2, R4)."""


class NotSettled(MeasError):
    """An output pin still between 10 % and 90 % of vdd at a rising clock edge: no timing figure."""


def real(value, what):
    """`value` as a finite float, or MeasError naming `what`."""
    if isinstance(value, bool):
        raise MeasError(f"{what} must be a number, got a bool")
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise MeasError(f"{what} must be a number, got {value!r}") from None
    if not math.isfinite(x):
        raise MeasError(f"{what} must be finite, got {x}")
    return x


def positive(value, what):
    """`value` as a finite float > 0, or MeasError naming `what`."""
    x = real(value, what)
    if x <= 0.0:
        raise MeasError(f"{what} must be positive, got {x}")
    return x


__all__ = ["MeasError", "NoCrossing", "NotSettled", "real", "positive"]

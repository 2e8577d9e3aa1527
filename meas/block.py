"""The model's timing figures of one comparator, from its block run (benches/argelsim.py).

- Aperture: the deck steps the input from 20 mV above the comparator's threshold to 20 mV below
  it at a time that it bisects about the clock edge. A step before the comparator samples its
  input gives a 0, a step after it a 1: the bisection's bookkeeping is that of the threshold
  search (meas.probes.threshold, a window in ps instead of mV). The deck prints one line per
  probe: 'aperture <comp> <step_ps> <q_volts> <vdd_volts>', step_ps counted from the start of the
  clock PWL's rising edge; the aperture is then given from the CLK pin's 50 % crossing.
- Decision delay: from the CLK pin's rising 50 % crossing to the SR latch output's 50 % crossing,
  in a conversion in which the output moves (meas.timing.resolve with fraction 0.5).
"""

from meas import MeasError, probes, timing


def parse_aperture(text, comp):
    """Aperture lines of comparator `comp` -> list[(step_ps, decision)] in order; a line that does
    not parse raises, and so does a text with none for `comp`."""
    out = []
    for lineno, fields in probes.prefixed_lines(text, "aperture comp step_ps q vdd"):
        k = probes._integral(fields[1], "comp", probes.COMPARATORS, lineno)
        step = probes._number(fields[2], "step_ps", lineno)
        q = probes._number(fields[3], "q_volts", lineno)
        vdd = probes._number(fields[4], "vdd_volts", lineno)
        if k == comp:
            out.append((step, probes.decision(q, vdd, where=f"line {lineno}")))
    if not out:
        raise MeasError(f"no aperture line for comparator {comp}")
    return out


def aperture_ps(steps, lo_ps, hi_ps, clk_delay_ps):
    """The sampling instant, ps after the CLK pin's 50 % crossing: the bisection of the step's
    time over [lo_ps, hi_ps] (from the clock PWL's edge start), less the CLK pin's own delay from
    that start (clk_delay_ps). A result within one step of either end raises NoCrossing."""
    centre, span = 0.5 * (lo_ps + hi_ps), 0.5 * (hi_ps - lo_ps)
    return probes.threshold(steps, centre, span, len(steps)) - clk_delay_ps


def decision_delays(t, clk, q, vdd, rise_after_s, fall_after_s):
    """(rise_ns, fall_ns): the decision delay in a conversion where q rises (its clock edge the
    first after rise_after_s) and in one where it falls."""
    rise = timing.resolve(t, clk, q, vdd, rise_after_s, "rise", fraction=0.5)
    fall = timing.resolve(t, clk, q, vdd, fall_after_s, "fall", fraction=0.5)
    return rise, fall

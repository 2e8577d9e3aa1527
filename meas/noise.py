"""Input-referred noise of a clocked comparator, estimated from a frozen .noise analysis.

A StrongARM comparator decides on the charge that its two branch currents put on its integration
nodes X1 and X2 during the integration phase, from the tail's turn-on until the latch takes over,
a window of length T. Over that window the differential current I1 - I2 integrates to a charge

    Q = integral over [0, T] of (I1 - I2) dt,

whose signal part is G Vd T (G = d(I1 - I2)/dVd, the frozen state's transconductance) and whose
noise part, for a one-sided current noise density S_I(f) (A^2/Hz), has the variance

    var(Q) = T^2 integral over f of S_I(f) sinc^2(pi f T) df,     sinc(x) = sin(x) / x

(the window's transfer is T sinc(pi f T)). Referred to the input:

    v_int^2 = integral of S_I(f) sinc^2(pi f T) df / G^2          (white S_I: S_I / (2 T G^2))

The integration nodes start the window with the precharge's reset noise, kT/C_X on each; a
difference dV on the X nodes is the charge C_X dV, so referred to the input

    v_reset^2 = 2 k T C_X / (G T)^2

and the estimate is sqrt(v_int^2 + v_reset^2). The latch's own noise and the outputs' reset noise
act after the integration's gain G T / C_X and are left out (the bench states this).

Units: frequencies in Hz, densities in A/sqrt(Hz) (or V/sqrt(Hz) for a 1 ohm transresistance),
times in s, capacitances in F, temperatures in degrees C.
"""

import numpy as np

from meas import MeasError, NoCrossing, positive, real
from meas.timing import crossing

K_BOLTZMANN = 1.380649e-23     # J/K
ZERO_C = 273.15                # K
GRID_PER_DECADE = 200          # log grid below the window's first notch
GRID_PER_NOTCH = 40            # linear grid above: points per 1/T (the sinc^2 period)


def _spectrum(freq, density):
    f = np.asarray(freq, dtype=float)
    d = np.asarray(density, dtype=float)
    if f.ndim != 1 or d.ndim != 1 or f.size != d.size:
        raise MeasError("freq and density must be one-dimensional arrays of one length")
    if f.size < 2:
        raise MeasError(f"a spectrum needs at least 2 points, got {f.size}")
    if not (np.isfinite(f).all() and np.isfinite(d).all()):
        raise MeasError("the spectrum holds a non-finite number")
    if (f <= 0).any() or (np.diff(f) <= 0).any():
        raise MeasError("the spectrum's frequencies must be positive and rising")
    if (d <= 0).any():
        raise MeasError("a noise density must be positive")
    return f, d


def sinc2(x):
    """(sin x / x)^2, 1 at x = 0."""
    x = np.asarray(x, dtype=float)
    return np.sinc(x / np.pi) ** 2


def window_variance(freq, density, t_int, upto=None):
    """integral of density(f)^2 sinc^2(pi f t_int) df over the spectrum's span (its unit^2), or
    over its part at or below `upto` Hz.

    The density is interpolated linearly in log-log between the given points, on a grid fine
    enough for the window's notches (every 1/t_int): a log grid up to a tenth of the first notch,
    then a linear one of GRID_PER_NOTCH points per notch. The spectrum must reach past ten notches
    (10 / t_int), where the window's weight has fallen below 1e-3: a shorter one is no estimate.
    """
    f, d = _spectrum(freq, density)
    t = positive(t_int, "t_int")
    if f[-1] < 10.0 / t:
        raise MeasError(f"the spectrum ends at {f[-1]:.3g} Hz, short of ten notches of the "
                        f"window ({10.0 / t:.3g} Hz)")
    knee = min(0.1 / t, f[-1])
    grids = []
    if knee > f[0]:
        n = max(int(np.log10(knee / f[0]) * GRID_PER_DECADE), 2)
        grids.append(np.geomspace(f[0], knee, n))
    start = max(knee, f[0])
    n = max(int((f[-1] - start) * t * GRID_PER_NOTCH), 2)
    grids.append(np.linspace(start, f[-1], n))
    g = np.unique(np.concatenate(grids))
    if upto is not None:
        top = real(upto, "upto")
        if not f[0] < top:
            raise MeasError(f"upto {top:.3g} Hz lies at or below the spectrum's start")
        g = np.unique(np.append(g[g < top], min(top, f[-1])))
    s2 = np.exp(np.interp(np.log(g), np.log(f), 2.0 * np.log(d)))
    y = s2 * sinc2(np.pi * g * t)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(g)))


def integration_window(t, cki, o1, o2, vdd, after, drop=0.05):
    """(start, end) of the integration phase of the first conversion after `after`, s.

    start: the comparator's clock CKI rises through vdd / 2 (the tail turns on); end: the mean of
    the outputs O1 and O2 falls below vdd - drop (the latch's NMOS conduct, the outputs follow the
    integration nodes down: the latch takes over). Raises NoCrossing when either is missing.
    """
    v = positive(vdd, "vdd")
    start = crossing(t, cki, 0.5 * v, "rise", after)
    ocm = 0.5 * (np.asarray(o1, dtype=float) + np.asarray(o2, dtype=float))
    end = crossing(t, ocm, v - real(drop, "drop"), "fall", start)
    return start, end


def node_capacitance(t, x1, x2, level, after, i_branch):
    """C_X = i_branch / |d v_cm / dt| where the integration nodes' mean falls through `level`
    after `after`: the node's capacitance as the branch current sees it, F."""
    i = positive(i_branch, "i_branch")
    ta = np.asarray(t, dtype=float)
    xcm = 0.5 * (np.asarray(x1, dtype=float) + np.asarray(x2, dtype=float))
    tc = crossing(ta, xcm, real(level, "level"), "fall", after)
    j = int(np.searchsorted(ta, tc))
    if j < 2 or j + 1 >= ta.size:
        raise NoCrossing("the integration nodes' crossing lies at the record's edge")
    lo, hi = j - 2, j + 1
    slope = (xcm[hi] - xcm[lo]) / (ta[hi] - ta[lo])
    if not slope < 0:
        raise MeasError(f"the integration nodes do not fall at {tc:.4g} s (slope {slope:.3g} V/s)")
    return i / -slope


def input_referred(freq, density, g, t_int, c_x, temp_c):
    """{'int': v_int, 'reset': v_reset, 'total': both in quadrature}, V rms, from the output
    current noise density (A/sqrt(Hz)), the transconductance g (A/V, either sign), the
    integration time t_int (s), the integration node capacitance c_x (F) and the temperature."""
    gm = abs(real(g, "g"))
    if gm == 0.0:
        raise MeasError("the transconductance is zero: the input reaches no output")
    t = positive(t_int, "t_int")
    c = positive(c_x, "c_x")
    kelvin = real(temp_c, "temp_c") + ZERO_C
    if kelvin <= 0:
        raise MeasError(f"temperature {temp_c} C is below absolute zero")
    v_int = np.sqrt(window_variance(freq, density, t)) / gm
    v_reset = np.sqrt(2.0 * K_BOLTZMANN * kelvin * c) / (gm * t)
    return {"int": float(v_int), "reset": float(v_reset), "total": float(np.hypot(v_int, v_reset))}

"""Measurements on sampled waveforms: crossings, delay, slew, glitch.

Each function takes arrays (time t in seconds, voltage v in volts) and thresholds in volts
(callers turn the Liberty's fractions into volts) and returns SI numbers.  Nothing here runs a
simulator.  Crossings are linear interpolations between samples, as lctime measures them.
A waveform that does not do what is asked raises MeasureError; no default is ever returned.
"""
import numpy as np


class MeasureError(ValueError):
    pass


def _samples(t, v=None):
    """t (and v) as float arrays: 1-D, one length >= 2, finite, t strictly increasing.
    A NaN would make every comparison false and read as 'no crossing'; a time axis that
    steps back would put a crossing where there is none."""
    try:
        t = np.asarray(t, dtype=float)
        v = t if v is None else np.asarray(v, dtype=float)
    except (TypeError, ValueError) as e:
        raise MeasureError(f"samples are not numbers: {e}") from None
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError(f"t and v must be 1-D arrays of one length >= 2, got {t.shape}, "
                           f"{v.shape}")
    for name, x in (("time", t), ("voltage", v)):
        bad = np.nonzero(~np.isfinite(x))[0]
        if len(bad):
            raise MeasureError(f"{name} sample {bad[0]} of {len(x)} is {x[bad[0]]} "
                               f"({len(bad)} non-finite samples)")
    back = np.nonzero(np.diff(t) <= 0)[0]
    if len(back):
        k = back[0]
        raise MeasureError(f"time axis not strictly increasing: sample {k + 1} is "
                           f"{t[k + 1]:.6g} s after {t[k]:.6g} s ({len(back)} such steps)")
    return t, v


def _finite(**numbers):
    for name, x in numbers.items():
        if x is not None and not np.isfinite(x):
            raise MeasureError(f"{name} is {x}")


def _window(t, v, after, before):
    t, v = _samples(t, v)
    _finite(after=after, before=before)
    keep = np.ones(len(t), dtype=bool)
    if after is not None:
        keep &= t >= after
    if before is not None:
        keep &= t <= before
    if keep.sum() < 2:
        raise MeasureError(f"fewer than 2 samples within [{after}, {before}]")
    return t[keep], v[keep]


def crossings(t, v, level, rising, after=None, before=None):
    """All times v crosses `level` going up (rising=True) or down, linearly interpolated."""
    _finite(level=level)
    t, v = _window(t, v, after, before)
    d = v - level
    if rising:
        i = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        i = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    return t[i] + (t[i + 1] - t[i]) * (-d[i]) / (d[i + 1] - d[i])


def crossing(t, v, level, rising, after=None, before=None, which="last"):
    """One crossing time: the 'first' or the 'last' in the window.

    'last' is the one a receiver waits for when coupling noise makes a slow edge cross back."""
    if which not in ("first", "last"):
        raise MeasureError(f"which must be 'first' or 'last', not {which!r}")
    times = crossings(t, v, level, rising, after, before)
    if len(times) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.6g} V "
                           f"within [{after}, {before}]")
    if which == "first":
        return float(times[0])
    return float(times[-1])


def delay(t, v_from, level_from, rising_from, v_to, level_to, rising_to,
          after=None, before=None):
    """Last crossing of v_to minus first crossing of v_from, both within the window."""
    t0 = crossing(t, v_from, level_from, rising_from, after, before, which="first")
    t1 = crossing(t, v_to, level_to, rising_to, t0, before, which="last")
    return t1 - t0


def slew(t, v, lower, upper, rising, after=None, before=None):
    """Transition time between the `lower` and `upper` levels (volts, lower < upper): for a
    rise from the last lower crossing to the last upper crossing, for a fall the reverse."""
    _finite(lower=lower, upper=upper)
    if not lower < upper:
        raise MeasureError(f"slew needs lower < upper, got {lower}, {upper}")
    if rising:
        t_lo = crossing(t, v, lower, True, after, before)
        t_hi = crossing(t, v, upper, True, t_lo, before)
        return t_hi - t_lo
    t_hi = crossing(t, v, upper, False, after, before)
    t_lo = crossing(t, v, lower, False, t_hi, before)
    return t_lo - t_hi


def glitch(t, v, quiet, after=None, before=None, floor=0.0):
    """(peak, width): peak is the largest deviation of v from `quiet` (signed, volts); width
    is the time |v - quiet| stays above half the peak around it (seconds).  A deviation no
    larger than `floor` is drift, not a glitch: its width is 0 (a killed glitch is a value,
    not an error)."""
    _finite(quiet=quiet, floor=floor)
    t, v = _window(t, v, after, before)
    d = v - quiet
    k = int(np.argmax(np.abs(d)))
    peak = float(d[k])
    if abs(peak) <= floor:
        return peak, 0.0
    if peak == 0.0:
        raise MeasureError("no deviation from the quiet level")
    s = d / peak                      # 1 at the peak, positive on its side
    below = np.nonzero(s[:k] < 0.5)[0]
    if len(below) == 0:
        raise MeasureError("glitch already above half its peak at the window start")
    i = below[-1]
    t_left = t[i] + (t[i + 1] - t[i]) * (0.5 - s[i]) / (s[i + 1] - s[i])
    below = np.nonzero(s[k + 1:] < 0.5)[0]
    if len(below) == 0:
        raise MeasureError("glitch still above half its peak at the window end")
    j = k + 1 + below[0]
    t_right = t[j - 1] + (t[j] - t[j - 1]) * (s[j - 1] - 0.5) / (s[j - 1] - s[j])
    return peak, float(t_right - t_left)


def level_at(t, v, when):
    """v at time `when`, linearly interpolated (the quiet level before a glitch)."""
    t, v = _samples(t, v)
    _finite(when=when)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when} outside the waveform [{t[0]}, {t[-1]}]")
    return float(np.interp(when, t, v))


def glitch_span(t, v, quiet, frac, after=None, before=None):
    """(first, last) time |v - quiet| is at least `frac` of its largest value: how long a
    disturbance lasts, from its start to its decay."""
    if not 0 < frac < 1:
        raise MeasureError(f"glitch_span needs 0 < frac < 1, got {frac}")
    _finite(quiet=quiet)
    t, v = _window(t, v, after, before)
    d = np.abs(v - quiet)
    peak = float(d.max())
    if peak == 0.0:
        raise MeasureError("no deviation from the quiet level")
    above = np.nonzero(d >= frac * peak)[0]
    if above[-1] == len(t) - 1:
        raise MeasureError(f"still above {frac:.0%} of its peak at the window end")
    return float(t[above[0]]), float(t[above[-1]])


def settle_time(t, v, tol, after=None, before=None):
    """The last sample time at which v is more than `tol` from its value at the window's end
    (where it comes to rest), or the window's start if it never is: how long a node takes
    to settle."""
    if not tol > 0:
        raise MeasureError(f"settle_time needs tol > 0, got {tol}")
    t, v = _window(t, v, after, before)
    off = np.nonzero(np.abs(v - v[-1]) > tol)[0]
    return float(t[off[-1]]) if len(off) else float(t[0])


def overshoot(t, v, low, high, after=None, before=None):
    """(over, under): how far v goes above `high` and below `low` in the window (volts,
    0 where it stays within the rails): the ringing a net's inductance adds at a pin."""
    t, v = _window(t, v, after, before)
    return max(float(v.max()) - high, 0.0), max(low - float(v.min()), 0.0)

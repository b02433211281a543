# Waveform measurements

import math

import numpy as np


def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, has shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or inf")
    return array


def _waveform(t, v):
    t = _array(t, "time")
    v = _array(v, "signal")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points, signal has {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _edge_times(edges, name):
    edges = _array(edges, name)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} are not strictly increasing")
    return edges


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is NaN or inf")
    return number


def _window(t, start, stop):
    first = t[0] if start is None else _scalar(start, "start")
    last = t[-1] if stop is None else _scalar(stop, "stop")
    if last <= first:
        raise ValueError(f"empty window [{first}, {last}]")

    # Refuse a window that runs past the record, because a truncated run would
    # otherwise be measured over fewer cycles than asked for
    if first < t[0] or last > t[-1]:
        raise ValueError(f"window [{first}, {last}] lies outside the record "
                         f"[{t[0]}, {t[-1]}]")
    return first, last


def crossings(t, v, level, direction="rise"):
    """Times at which v crosses level, linearly interpolated.

    A sample exactly at the level counts as above it. A signal that never
    crosses gives an empty array.
    """
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be rise, fall or both, not {direction!r}")

    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == "rise":
        chosen = rising
    elif direction == "fall":
        chosen = falling
    else:
        chosen = rising | falling

    index = np.nonzero(chosen)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level=0.0, start=None, stop=None):
    """Mean frequency in Hz from the rising crossings within [start, stop].

    The window must lie inside the record.
    """
    t, v = _waveform(t, v)
    first, last = _window(t, start, stop)
    times = crossings(t, v, level, "rise")
    times = times[(times >= first) & (times <= last)]
    if times.size < 3:
        raise ValueError(f"{times.size} rising crossings of {level} in "
                         f"[{first}, {last}], need at least 3")
    return (times.size - 1) / (times[-1] - times[0])


def edges(t, v, threshold):
    """Rising-edge times at threshold."""
    return crossings(t, v, threshold, "rise")


def phase_errors(ref_edges, fb_edges):
    """FB time minus REF time for every REF edge with an FB edge within half a period.

    Positive when FB lags. Pairs are taken in time order and an FB edge is
    used once at most, so a missing FB edge leaves one REF edge unpaired and an
    extra one is left out, rather than shifting every pair after it.
    """
    ref = _edge_times(ref_edges, "reference edges")
    fb = _edge_times(fb_edges, "feedback edges")
    if ref.size < 2:
        raise ValueError("need at least two reference edges to know the period")
    half = 0.5 * float(np.median(np.diff(ref)))

    errors = []
    next_fb = 0
    for time in ref:
        # Drop FB edges that are too early for this or any later REF edge
        while next_fb < fb.size and fb[next_fb] <= time - half:
            next_fb += 1
        if next_fb == fb.size:
            break

        # Take the nearest of the candidates inside the window
        best = None
        index = next_fb
        while index < fb.size and fb[index] < time + half:
            if best is None or abs(fb[index] - time) < abs(fb[best] - time):
                best = index
            index += 1
        if best is not None:
            errors.append(fb[best] - time)
            next_fb = best + 1

    if not errors:
        raise ValueError("no feedback edge lies within half a period of any reference edge")
    return np.array(errors)


def edge_count_error(ref_edges, fb_edges, start, stop):
    """Number of FB edges minus number of REF edges in [start, stop)."""
    ref = _edge_times(ref_edges, "reference edges")
    fb = _edge_times(fb_edges, "feedback edges")
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    if stop <= start:
        raise ValueError(f"empty window [{start}, {stop})")

    ref_count = int(np.count_nonzero((ref >= start) & (ref < stop)))
    fb_count = int(np.count_nonzero((fb >= start) & (fb < stop)))
    if ref_count == 0:
        raise ValueError(f"no reference edge in [{start}, {stop})")
    return fb_count - ref_count


def spacing_deg(edges_a, edges_b, period):
    """Mean phase in degrees of the rising edges of b after those of a, modulo 360."""
    a = _edge_times(edges_a, "edges a")
    b = _edge_times(edges_b, "edges b")
    period = _scalar(period, "period")
    if period <= 0:
        raise ValueError(f"period must be positive, not {period}")

    # Reject a period that does not match the edges, because a factor of 2
    # here would silently double or halve every spacing
    for edges, name in ((a, "a"), (b, "b")):
        if edges.size < 2:
            raise ValueError(f"need at least two edges of {name} to check the period")
        measured = float(np.median(np.diff(edges)))
        if abs(measured - period) > 0.1 * period:
            raise ValueError(f"edges {name} repeat every {measured:.4g} s, "
                             f"not the given {period:.4g} s")

    # Pair each a edge with the nearest b edge, then fold into one period
    following = np.clip(np.searchsorted(b, a), 1, b.size - 1)
    before = b[following - 1]
    after = b[following]
    nearest = np.where(np.abs(after - a) < np.abs(a - before), after, before)
    offsets = nearest - a
    offsets = offsets[np.abs(offsets) <= 0.5 * period]
    if offsets.size == 0:
        raise ValueError("no edge of b lies within half a period of an edge of a")

    # Average around the circular mean to avoid a wrap near 0 and 360 degrees
    angles = (360.0 * offsets / period) % 360.0
    centre = math.degrees(math.atan2(np.mean(np.sin(np.radians(angles))),
                                     np.mean(np.cos(np.radians(angles)))))
    unwrapped = centre + (angles - centre + 180.0) % 360.0 - 180.0
    return float(np.mean(unwrapped)) % 360.0


def duty(t, v, threshold, start=None, stop=None):
    """Mean high fraction over the whole cycles between rising crossings in [start, stop].

    The window must lie inside the record.
    """
    t, v = _waveform(t, v)
    first, last = _window(t, start, stop)
    rises = crossings(t, v, threshold, "rise")
    rises = rises[(rises >= first) & (rises <= last)]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising crossings in [{first}, {last}], "
                         "need at least 2 for one whole cycle")
    falls = crossings(t, v, threshold, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise ValueError(f"{falls.size} falling crossings between {rises.size} rising ones")
    high = np.sum(falls - rises[:-1])
    return float(high / (rises[-1] - rises[0]))


def worst_abs(values):
    """The value of largest magnitude, sign kept."""
    values = _array(values, "values")
    return float(values[np.argmax(np.abs(values))])


def spur_dbc(kvco_hz_per_v, ripple_v, f_ref):
    """Reference sideband in dBc from a sinusoidal control ripple of amplitude ripple_v."""
    kvco = _scalar(kvco_hz_per_v, "KVCO")
    ripple = _scalar(ripple_v, "ripple")
    f_ref = _scalar(f_ref, "reference frequency")
    if kvco == 0:
        raise ValueError("KVCO is zero")
    if ripple <= 0:
        raise ValueError(f"ripple amplitude must be positive, not {ripple}")
    if f_ref <= 0:
        raise ValueError(f"reference frequency must be positive, not {f_ref}")
    return 20.0 * math.log10(abs(kvco) * ripple / (2.0 * f_ref))

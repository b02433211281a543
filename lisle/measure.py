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


def least_swing(t, signals, start=None, stop=None):
    """Smallest peak-to-peak swing among waveforms on one time base, within [start, stop].

    The window must lie inside the record and hold at least two samples.
    """
    if len(signals) == 0:
        raise ValueError("no signals")
    swings = []
    for index, v in enumerate(signals):
        times, values = _waveform(t, v)
        first, last = _window(times, start, stop)
        inside = values[(times >= first) & (times <= last)]
        if inside.size < 2:
            raise ValueError(f"signal {index} has {inside.size} samples in [{first}, {last}]")
        swings.append(float(inside.max() - inside.min()))
    return min(swings)


def net_charge(t, i, start, stop):
    """Charge in coulombs carried by current i over [start, stop], trapezoidal.

    The window must lie inside the record, so that a run cut short fails
    rather than reading a smaller charge.
    """
    t, i = _waveform(t, i)
    first, last = _window(t, start, stop)
    grid = np.concatenate(([first], t[(t > first) & (t < last)], [last]))
    values = np.interp(grid, t, i)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def zero_charge_lag(lags, charges):
    """Lag at which a straight line through (lag, charge) crosses zero, and its slope.

    The slope is the effective pump current in amperes. A slope that is not
    positive means the pump answers the lag with the wrong sign, so it fails.
    """
    lags = _array(lags, "lags")
    charges = _array(charges, "charges")
    if lags.size != charges.size:
        raise ValueError(f"{lags.size} lags and {charges.size} charges")
    if lags.size < 2 or np.unique(lags).size < 2:
        raise ValueError("need charges at two different lags at least")
    slope, intercept = np.polyfit(lags, charges, 1)
    if slope <= 0:
        raise ValueError(f"net charge falls as FB lags more (slope {slope:.3g} C/s)")
    return float(-intercept / slope), float(slope)


def sampling_margin(t, up, dn, clock, threshold, setup, first, last):
    """Least margin of a sampling edge inside the UP and DN overlap, over the cycles in [first, last).

    In every cycle the window [edge - setup, edge] must lie between the later
    rising edge of UP and DN and the earlier falling one. The margin of a cycle
    is the smaller of the two slacks and is negative when the window leaves the
    overlap. Each cycle must hold exactly one edge of each kind.
    """
    t, up = _waveform(t, up)
    _, dn = _waveform(t, dn)
    _, clock = _waveform(t, clock)
    threshold = _scalar(threshold, "threshold")
    setup = _scalar(setup, "setup")
    first, last = _window(t, first, last)
    up_rise = crossings(t, up, threshold, "rise")
    up_fall = crossings(t, up, threshold, "fall")
    dn_rise = crossings(t, dn, threshold, "rise")
    dn_fall = crossings(t, dn, threshold, "fall")
    clock_rise = crossings(t, clock, threshold, "rise")

    # Take cycles from the sampling edges and pair each with the pulses around it
    edges = clock_rise[(clock_rise >= first) & (clock_rise < last)]
    if edges.size == 0:
        raise ValueError(f"no sampling edge in [{first}, {last}]")
    margins = []
    for edge in edges:
        start = -math.inf
        end = math.inf
        for name, rise, fall in (("UP", up_rise, up_fall), ("DN", dn_rise, dn_fall)):
            before = rise[rise <= edge]
            after = fall[fall > edge]
            if before.size == 0 or after.size == 0 or np.any((fall > before[-1]) & (fall <= edge)):
                raise ValueError(f"{name} is not high at the sampling edge at {edge:.4g} s")
            start = max(start, before[-1])
            end = min(end, after[0])
        margins.append(min(edge - setup - start, end - edge))
    return float(min(margins))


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


def start_time(t, v, start, settled, fraction=0.9):
    """Time from start until the cycle peaks of v first reach fraction of their settled level.

    The settled level is the median peak of |v| between successive zero crossings after
    settled. An oscillation that never settles there, or never reaches the level, is an error.
    """
    t, v = _waveform(t, v)
    start = _scalar(start, "start")
    settled = _scalar(settled, "settled")
    fraction = _scalar(fraction, "fraction")
    if not 0 < fraction <= 1:
        raise ValueError(f"fraction must lie in (0, 1], not {fraction}")
    if not t[0] <= start < settled < t[-1]:
        raise ValueError(f"need {t[0]} <= start < settled < {t[-1]}")

    # Peak of |v| in each half cycle
    times = crossings(t, v, 0.0, "both")
    times = times[times >= start]
    if times.size < 2:
        raise ValueError("the signal never oscillates after the start")
    index = np.searchsorted(t, times)
    peaks = np.array([np.max(np.abs(v[a:b])) if b > a else 0.0 for a, b in zip(index[:-1], index[1:])])
    ends = times[1:]
    final = peaks[ends > settled]
    if final.size < 4:
        raise ValueError(f"{final.size} half cycles after {settled}, need at least 4")
    level = fraction * float(np.median(final))
    reached = np.nonzero(peaks >= level)[0]
    if reached.size == 0:
        raise ValueError("the oscillation never reaches its settled amplitude")
    return float(ends[reached[0]] - start)


def relative_steps(frequencies):
    """Size of each step between successive values, relative to their mean."""
    values = _array(frequencies, "frequencies")
    if values.size < 3:
        raise ValueError(f"{values.size} codes, need at least 3")
    if np.any(values <= 0):
        raise ValueError("frequencies must be positive")
    steps = np.abs(np.diff(values)) / (0.5 * (values[:-1] + values[1:]))
    return steps


def bank_step_ratio(codes, frequencies):
    """Largest bank step over the median ordinary step for consecutive codes.

    An ordinary step sets only bit 0 (an even code to the next). Every step counts toward the
    largest, by its size whatever its sign.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 3 or np.any(np.diff(codes) != 1):
        raise ValueError("codes must be at least 3 consecutive integers")
    steps = relative_steps(frequencies)
    if steps.size != codes.size - 1:
        raise ValueError(f"{codes.size} codes but {steps.size + 1} frequencies")
    ordinary = steps[codes[:-1] % 2 == 0]
    if ordinary.size == 0:
        raise ValueError("no ordinary step (an even code and the next)")
    median = float(np.median(ordinary))
    if median == 0:
        raise ValueError("the ordinary steps are zero")
    return float(steps.max() / median)


def tail_error_ratio(errors, cycles=5):
    """Largest |error| over the last cycles over |error| at the start.

    A single last cycle can fall where a ringing error crosses zero, so the worst of several is
    taken.
    """
    errors = _array(errors, "phase errors")
    if not isinstance(cycles, int) or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, not {cycles!r}")
    if errors.size < cycles + 1:
        raise ValueError(f"{errors.size} cycles, need the start and {cycles} more")
    if errors[0] == 0:
        raise ValueError("the starting error is zero")
    return float(np.max(np.abs(errors[-cycles:])) / abs(errors[0]))


def signed_error_ratio(errors):
    """Error at the end over the error at the start, negative where the sign has changed."""
    errors = _array(errors, "phase errors")
    if errors.size < 2:
        raise ValueError(f"{errors.size} cycles, need a start and an end")
    if errors[0] == 0:
        raise ValueError("the starting error is zero")
    return float(errors[-1] / errors[0])


def nearest_edges(edges, instants):
    """The edge nearest each instant; every instant must lie between the first and the last edge."""
    edges = _edge_times(edges, "edges")
    instants = _array(instants, "instants")
    if edges.size < 2:
        raise ValueError(f"{edges.size} edges, need at least 2")
    if instants.min() < edges[0] or instants.max() > edges[-1]:
        raise ValueError(f"instants [{instants.min()}, {instants.max()}] lie outside the edges "
                         f"[{edges[0]}, {edges[-1]}]")
    following = np.clip(np.searchsorted(edges, instants), 1, edges.size - 1)
    before = edges[following - 1]
    after = edges[following]
    return np.where(after - instants < instants - before, after, before)


def window_charges(t, i, bounds):
    """Charge carried by current i in each window between successive bounds."""
    bounds = _edge_times(bounds, "bounds")
    if bounds.size < 2:
        raise ValueError("need at least two bounds for one window")
    return np.array([net_charge(t, i, start, stop) for start, stop in zip(bounds[:-1], bounds[1:])])


def trough_depth(t, v, edges):
    """How far v falls below its own mean within each period between successive edges, median over them.

    The mean of a period is its time average, so a ripple of peak-to-peak p gives p / 2 when it is
    symmetric and more when its dips are sharper than its peaks.
    """
    t, v = _waveform(t, v)
    edges = _edge_times(edges, "edges")
    if edges.size < 4:
        raise ValueError(f"{edges.size} edges, need at least 4 for three periods")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("the edges lie outside the record")
    depths = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (t > start) & (t < stop)
        grid = np.concatenate(([start], t[inside], [stop]))
        values = np.interp(grid, t, v)
        mean = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start)
        depths.append(mean - values.min())
    return float(np.median(depths))


def frequency_halves(t, v, level=0.0, start=None, stop=None):
    """Mean frequency over the whole periods in [start, stop], and over their first and last halves.

    The rising crossings are split by count, so both halves hold the same number of whole periods.
    """
    t, v = _waveform(t, v)
    first, last = _window(t, start, stop)
    times = crossings(t, v, level, "rise")
    times = times[(times >= first) & (times <= last)]
    periods = times.size - 1
    if periods < 4:
        raise ValueError(f"{max(periods, 0)} whole periods of {level} in [{first}, {last}], need at least 4")
    half = periods // 2
    whole = periods / (times[-1] - times[0])
    early = half / (times[half] - times[0])
    late = half / (times[-1] - times[-1 - half])
    return whole, early, late


def edge_rate(t, v, level, start=None, stop=None, hysteresis=0.0):
    """Rate of rising crossings of level within [start, stop], in Hz.

    A crossing counts once v has been below level - hysteresis and then reaches level + hysteresis, so
    that a still signal's numerical chatter around level gives 0. The rate is taken over the whole periods
    between the first and last crossing, and a signal with fewer than two crossings, which holds no whole
    period, gives 0.
    """
    t, v = _waveform(t, v)
    first, last = _window(t, start, stop)
    hysteresis = _scalar(hysteresis, "hysteresis")
    if hysteresis < 0:
        raise ValueError(f"hysteresis must not be negative, not {hysteresis}")
    inside = (t >= first) & (t <= last)
    t, v = t[inside], v[inside]
    low, high = level - hysteresis, level + hysteresis

    # Arm below the band, count on reaching its top
    times = []
    armed = False
    for index in range(1, v.size):
        if v[index - 1] < low:
            armed = True
        if armed and v[index - 1] < high <= v[index]:
            fraction = (high - v[index - 1]) / (v[index] - v[index - 1])
            times.append(t[index - 1] + fraction * (t[index] - t[index - 1]))
            armed = False
    if len(times) < 2:
        return 0.0
    return float((len(times) - 1) / (times[-1] - times[0]))


def cycles_per_period(clock_edges, divided_edges, start=0.0):
    """Clock edges within each whole period of the divided clock after start."""
    clock = _edge_times(clock_edges, "clock edges")
    divided = _edge_times(divided_edges, "divided edges")
    divided = divided[divided >= _scalar(start, "start")]
    if divided.size < 2:
        raise ValueError(f"{divided.size} divided edges after {start}, need 2 for a whole period")
    return np.array([np.count_nonzero((clock >= a) & (clock < b)) for a, b in zip(divided, divided[1:])])


def count_error(counts, ratio):
    """Largest miscount of any period against the division ratio."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise ValueError("no whole period to count")
    return int(np.max(np.abs(counts - int(ratio))))


def reach_time(t, v, start, level):
    """Time from start until |v| first reaches level."""
    t, v = _waveform(t, v)
    start = _scalar(start, "start")
    level = _scalar(level, "level")
    if level <= 0:
        raise ValueError(f"level must be positive, not {level}")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start} lies outside the record [{t[0]}, {t[-1]}]")
    reached = np.nonzero((t >= start) & (np.abs(v) >= level))[0]
    if reached.size == 0:
        raise ValueError(f"|v| never reaches {level} after {start}")
    index = reached[0]
    if index == 0 or t[index - 1] < start:
        return float(t[index] - start)

    # Interpolate between the last sample below the level and the first at it
    below = abs(v[index - 1])
    above = abs(v[index])
    fraction = (level - below) / (above - below) if above > below else 1.0
    return float(t[index - 1] + fraction * (t[index] - t[index - 1]) - start)


def _circular_centre(times, period):
    angles = 2 * math.pi * np.asarray(times) / period
    return period * math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles))) / (2 * math.pi)


def _unwrapped(times, period):
    centre = _circular_centre(times, period)
    return centre + (np.asarray(times) - centre + 0.5 * period) % period - 0.5 * period


def edge_delay(reference, edges, period):
    """Mean delay in [0, period) from each reference instant to its edge, taken modulo the period.

    The delays are averaged around their circular mean, so that a delay close to a whole period does not
    split into two groups. Every reference instant must have exactly one edge in the period centred on
    that mean.
    """
    reference = _edge_times(reference, "reference instants")
    edges = _edge_times(edges, "edges")
    period = _scalar(period, "period")
    if period <= 0:
        raise ValueError(f"period must be positive, not {period}")
    if edges.size < 2:
        raise ValueError(f"{edges.size} edges, need at least 2")
    following = np.clip(np.searchsorted(edges, reference), 1, edges.size - 1)
    before = edges[following - 1] - reference
    after = edges[following] - reference
    nearest = np.where(np.abs(after) < np.abs(before), after, before)
    centre = _circular_centre(nearest, period)

    # Count the edges in the period around each expected edge, because modulo the period a missing
    # edge would look like any other
    low = np.searchsorted(edges, reference + centre - 0.5 * period, side="right")
    high = np.searchsorted(edges, reference + centre + 0.5 * period, side="right")
    counts = high - low
    if np.any(counts != 1):
        index = int(np.argmax(counts != 1))
        raise ValueError(f"{counts[index]} edges in the period around reference {reference[index]:.4g} s, "
                         "so an edge is missing or extra")
    return edge_delay_mean(nearest, period)


def edge_spread(delays, period):
    """Sample standard deviation of delays that are known modulo the period."""
    delays = _array(delays, "delays")
    period = _scalar(period, "period")
    if period <= 0:
        raise ValueError(f"period must be positive, not {period}")
    if delays.size < 2:
        raise ValueError("a spread needs at least two values")
    return float(np.std(_unwrapped(delays, period), ddof=1))


def edge_delay_mean(delays, period):
    """Mean in [0, period) of delays that are known modulo the period."""
    delays = _array(delays, "delays")
    period = _scalar(period, "period")
    if period <= 0:
        raise ValueError(f"period must be positive, not {period}")
    return float(np.mean(_unwrapped(delays, period)) % period)

# Loop figures over the lock points

import numpy as np
from scipy.optimize import brentq

from .sampled import loop_response

TARGET_HZ = (7.84e9, 8.16e9)
HOLD_V = (0.60, 0.90)
POINTS_PER_BAND = 9


def lock_points(parameters, target_hz=TARGET_HZ, hold_v=HOLD_V, points=POINTS_PER_BAND):
    """(band, vctrl) pairs at which a band holds lock on a target inside target_hz.

    A band holds a target when the target lies inside its frequency over hold_v. The points
    span the served targets evenly, ends included.
    """
    found = []
    for band in range(parameters.bands):
        low = parameters.vco_hz(band, hold_v[0])
        high = parameters.vco_hz(band, hold_v[1])
        if high <= low:
            raise ValueError(f"band {band} does not rise with VCTRL over {hold_v[0]}-{hold_v[1]} V")
        first = max(low, target_hz[0])
        last = min(high, target_hz[1])
        if first > last:
            continue
        for target in np.linspace(first, last, points):
            vctrl = brentq(lambda v: parameters.vco_hz(band, v) - target, *hold_v, xtol=1e-7)
            found.append((band, float(vctrl)))
    if not found:
        raise ValueError(f"no band holds lock anywhere in {target_hz[0] / 1e9}-{target_hz[1] / 1e9} GHz")
    return found


def loop_figures(parameters, points=None):
    """Worst bandwidth, phase margin and KVCO over the lock points."""
    points = lock_points(parameters) if points is None else points
    if not points:
        raise ValueError("no lock points")
    bandwidths, margins, gains = [], [], []
    for band, vctrl in points:
        bandwidth, margin = loop_response(parameters, band, vctrl)
        bandwidths.append(bandwidth)
        margins.append(margin)
        gains.append(parameters.kvco_hz_per_v(band, vctrl))
    worst = int(np.argmin(margins))
    return {
        "pm_min_deg": min(margins),
        "bw_min_mhz": min(bandwidths) / 1e6,
        "bw_max_mhz": max(bandwidths) / 1e6,
        "kvco_min_mhz_per_v": min(gains) / 1e6,
        "kvco_max_mhz_per_v": max(gains) / 1e6,
        "worst_margin_at": points[worst],
        "bands": sorted({band for band, _ in points}),
    }

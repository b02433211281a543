# Sampled loop model

import json
import math
from dataclasses import MISSING, asdict, dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(6)
GAUSS_POINTS = [(float(node), float(weight)) for node, weight in zip(GAUSS_NODES, GAUSS_WEIGHTS)]
GRID_STEP_V = 1e-3
GRID_LOW_V = 0.0
GRID_HIGH_V = 1.4
EVENTS_PER_PERIOD = 10000


@dataclass
class LoopParameters:
    f_ref_hz: float
    n_divide: int
    icp_up_a: float
    icp_down_a: float
    leak_a: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    delay_s: float
    wells_v: list
    freq_hz: list
    clamp_low_v: float = 0.58
    clamp_high_v: float = 0.93
    preset_v: float = 0.70
    corner: str = ""
    reset_delay_s: float = 150e-12
    pherr_delay_s: float = 0.5e-9
    ref_jitter_s: float = 0.0
    # Mean current that the pump delivers beyond its up and down pulses while enabled (its charge
    # injection and sharing), so that the model's zero-charge lag is the transistor pump's
    pump_extra_a: float = 0.0
    _curves: dict = field(default_factory=dict, init=False, repr=False, compare=False)

    def __post_init__(self):
        self.wells_v = [float(value) for value in self.wells_v]
        self.freq_hz = [[float(value) for value in row] for row in self.freq_hz]
        self.n_divide = int(self.n_divide)
        wells = np.array(self.wells_v)
        if len(wells) < 2 or np.any(np.diff(wells) <= 0):
            raise ValueError("wells_v must hold two or more ascending voltages")
        if not self.freq_hz or any(len(row) != len(wells) for row in self.freq_hz):
            raise ValueError("every band of freq_hz needs one frequency per well voltage")
        numbers = [self.f_ref_hz, self.icp_up_a, self.icp_down_a, self.leak_a, self.r1_ohm, self.c1_f,
                   self.c2_f, self.delay_s, self.clamp_low_v, self.clamp_high_v, self.preset_v, self.pump_extra_a]
        if not all(math.isfinite(float(value)) for value in numbers + self.wells_v):
            raise ValueError("loop parameters must be finite numbers")
        if not np.all(np.isfinite(self.freq_hz)) or np.any(np.array(self.freq_hz) <= 0):
            raise ValueError("every VCO frequency must be a positive number")
        if min(self.f_ref_hz, self.r1_ohm, self.c1_f, self.n_divide) <= 0 or self.c2_f < 0:
            raise ValueError("f_ref_hz, n_divide, r1_ohm and c1_f must be positive, c2_f not negative")
        if not self.clamp_low_v < self.clamp_high_v:
            raise ValueError("clamp_low_v must lie below clamp_high_v")

    @property
    def bands(self):
        return len(self.freq_hz)

    def _curve(self, band):
        if not 0 <= band < self.bands:
            raise ValueError(f"band {band} outside 0..{self.bands - 1}")
        if band not in self._curves:
            interpolator = PchipInterpolator(self.wells_v, self.freq_hz[band], extrapolate=False)
            slope = interpolator.derivative()

            # Extend the table linearly with its end slopes; a cubic would bend away outside
            grid = np.arange(GRID_LOW_V, GRID_HIGH_V + GRID_STEP_V / 2, GRID_STEP_V)
            values = self._extend(interpolator, slope, grid)
            self._curves[band] = (interpolator, slope, grid, values, values.tolist())
        return self._curves[band]

    def _extend(self, interpolator, slope, voltage):
        low, high = self.wells_v[0], self.wells_v[-1]
        inside = np.clip(voltage, low, high)
        value = interpolator(inside)
        value = np.where(voltage < low, value + float(slope(low)) * (voltage - low), value)
        return np.where(voltage > high, value + float(slope(high)) * (voltage - high), value)

    def vco_hz(self, band, vctrl):
        interpolator, slope = self._curve(band)[:2]
        return float(self._extend(interpolator, slope, np.asarray(float(vctrl))))

    def kvco_hz_per_v(self, band, vctrl):
        slope = self._curve(band)[1]
        vctrl = min(max(float(vctrl), self.wells_v[0]), self.wells_v[-1])
        return float(slope(vctrl))

    def vco_fast(self, band, vctrl):
        """Frequency from the band's fine grid, for the loop's inner step."""
        _, _, grid, values = self._curve(band)[:4]
        return np.interp(vctrl, grid, values)

    def vco_point(self, band, vctrl):
        """vco_fast for one voltage, without numpy's overhead on a single value."""
        values = self._curve(band)[4]
        position = (vctrl - GRID_LOW_V) / GRID_STEP_V
        if position <= 0.0:
            return values[0]
        index = int(position)
        if index >= len(values) - 1:
            return values[-1]
        return values[index] + (values[index + 1] - values[index]) * (position - index)

    def save(self, path, header=None):
        data = dict(header or {})
        data.update({key: value for key, value in asdict(self).items() if not key.startswith("_")})
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        if not isinstance(data, dict):
            raise ValueError(f"{path} does not hold loop parameters")
        names = {item.name for item in fields(cls) if item.init}
        required = {item.name for item in fields(cls)
                    if item.init and item.default is MISSING and item.default_factory is MISSING}
        missing = sorted(required - set(data))
        if missing:
            raise ValueError(f"{path} lacks {', '.join(missing)}")
        return cls(**{key: value for key, value in data.items() if key in names})


@dataclass
class Cycle:
    ref_time_s: float | None
    fb_edges_s: list
    phase_error_s: float
    vctrl_v: float
    pherr: bool
    pherr_samples: list = field(default_factory=list)


class Filter:
    """R1 in series with C1, both across C2, driven by a constant current."""

    def __init__(self, r1, c1, c2):
        self.r1 = r1
        self.c1 = c1
        self.c2 = c2
        self.total = c1 + c2
        self.tau = r1 * c1 * c2 / self.total
        self.tau_c1 = r1 * c1

    def coefficients(self, v_c1, vctrl, current):
        """vctrl(s) = a + b s + d exp(-s/tau) for a free segment."""
        charge = self.c1 * v_c1 + self.c2 * vctrl
        settled = current * self.r1 * self.c1 / self.total
        a = (charge + self.c1 * settled) / self.total
        b = current / self.total
        d = self.c1 * (vctrl - v_c1 - settled) / self.total
        return a, b, d, charge, settled

    def free(self, v_c1, vctrl, current, span):
        """State after span seconds and the integral of vctrl over it."""
        a, b, d, charge, settled = self.coefficients(v_c1, vctrl, current)
        decay = math.exp(-span / self.tau)
        difference = settled + (vctrl - v_c1 - settled) * decay
        charge += current * span
        v_c1_end = (charge - self.c2 * difference) / self.total
        area = a * span + 0.5 * b * span * span + d * self.tau * (1.0 - decay)
        return v_c1_end, v_c1_end + difference, area

    def vctrl_at(self, coefficients, times):
        a, b, d = coefficients[:3]
        return a + b * times + d * np.exp(-times / self.tau)

    def clamped(self, v_c1, level, span):
        return level + (v_c1 - level) * math.exp(-span / self.tau_c1)


class SampledLoop:
    def __init__(self, parameters, band, vctrl, phase_error_s=0.0, seed=1):
        if parameters.c2_f <= 0:
            raise ValueError("the sampled loop needs C2 above zero")
        self.parameters = parameters
        self.band = band
        self.frequency_scale = 1.0

        # FB rate with the VCO off, for a divider that oscillates on its own
        self.fb_free_hz = 0.0
        self.rng = np.random.default_rng(seed)
        self.filter = Filter(parameters.r1_ohm, parameters.c1_f, parameters.c2_f)
        self.period = 1.0 / parameters.f_ref_hz
        self.time = 0.0
        vctrl = min(max(float(vctrl), parameters.clamp_low_v), parameters.clamp_high_v)
        self.vctrl = vctrl
        self.v_c1 = vctrl
        self.clamp = None
        self.up = False
        self.dn = False
        self.up_since = None
        self.dn_since = None
        self.reset_at = None
        self.sample_at = []
        self.pherr = False
        self.pending_fb = []

        # Place the first FB edge at the PFD phase_error_s after the first REF edge
        fb_rate = parameters.vco_hz(band, vctrl) / parameters.n_divide
        crossing = 0.5 * self.period + phase_error_s - parameters.delay_s
        self.fb_phase = (-crossing * fb_rate) % 1.0
        earlier = crossing if crossing < 0 else crossing - 1.0 / fb_rate
        while earlier + parameters.delay_s >= 0:
            if earlier < 0:
                self.pending_fb.append(earlier + parameters.delay_s)
            earlier -= 1.0 / fb_rate
        self.pending_fb.sort()

    def _current(self, cp_en):
        """Pump and leakage current into VCTRL."""
        p = self.parameters
        current = -p.leak_a
        if cp_en:
            current += p.pump_extra_a + (p.icp_up_a if self.up else 0.0) - (p.icp_down_a if self.dn else 0.0)
        return current

    def _rate(self, band, vctrl, vco_on):
        if not vco_on:
            return self.fb_free_hz
        return self.parameters.vco_point(band, vctrl) * self.frequency_scale / self.parameters.n_divide

    def _vctrl(self, coefficients, time):
        a, b, d = coefficients[:3]
        return a + b * time + d * math.exp(-time / self.filter.tau)

    def _phase_free(self, band, vco_on, coefficients, span):
        if span <= 0:
            return 0.0
        if not vco_on:
            return self.fb_free_hz * span
        total = 0.0
        for node, weight in GAUSS_POINTS:
            total += weight * self._rate(band, self._vctrl(coefficients, 0.5 * span * (node + 1.0)), True)
        return 0.5 * span * total

    def _clamp_hit(self, coefficients, span):
        """First time inside span at which VCTRL meets a clamp, and which clamp, or None."""
        p = self.parameters
        a, b, d = coefficients[:3]
        tau = self.filter.tau
        checks = [span]

        # vctrl(s) has at most one extremum, so the first root lies before it or before the end
        if d != 0 and b != 0 and d / (b * tau) > 0:
            extreme = tau * math.log(d / (b * tau))
            if 0 < extreme < span:
                checks.insert(0, extreme)
        for position, end in enumerate(checks):
            value = a + b * end + d * math.exp(-end / tau)
            for level, side, sign in ((p.clamp_low_v, "low", 1.0), (p.clamp_high_v, "high", -1.0)):
                if sign * (value - level) < -1e-9:
                    def distance(s):
                        return sign * (a + b * s + d * math.exp(-s / tau) - level)
                    lower = 0.0
                    if distance(0.0) <= 0:
                        # A path that leaves the level inward can only come back after its extremum
                        if position > 0 and distance(checks[0]) > 0:
                            lower = checks[0]
                        else:
                            return 0.0, side
                    return brentq(distance, lower, end, xtol=1e-18, rtol=1e-13), side
        return None

    def _clamp_release(self, current):
        """Time at which the pump current pulls VCTRL back off its clamp, or None."""
        p = self.parameters
        level = p.clamp_low_v if self.clamp == "low" else p.clamp_high_v
        sign = 1.0 if self.clamp == "low" else -1.0
        offset = self.v_c1 - level
        if sign * (current + offset / p.r1_ohm) >= 0:
            # Hold a clamp whose free path would leave it by less than 1 nV and come back, because
            # releasing it would start ever shorter excursions
            return 0.0 if self._excursion(level, sign, current) > 1e-9 else None
        if sign * current > 0 and sign * offset < 0:
            return self.filter.tau_c1 * math.log(abs(offset) / abs(current * p.r1_ohm))
        return None

    def _excursion(self, level, sign, current):
        """Largest distance inward from level of the free path that starts there, infinite if it never turns."""
        a, b, d = self.filter.coefficients(self.v_c1, level, current)[:3]
        tau = self.filter.tau
        if b != 0 and d != 0 and d / (b * tau) > 1:
            extreme = tau * math.log(d / (b * tau))
            return sign * (a + b * extreme + d * math.exp(-extreme / tau) - level)
        return math.inf

    def _crossing(self, band, vco_on, coefficients, span, needed):
        """Time at which the FB phase advances by needed, within span, or None."""
        clamped = coefficients is None
        if clamped:
            rate = self._rate(band, self.vctrl, vco_on)
            total = rate * span
        else:
            total = self._phase_free(band, vco_on, coefficients, span)
        if total < needed:
            return None, total
        if clamped:
            return needed / rate, total
        guess = span * needed / total
        for _ in range(30):
            rate = self._rate(band, self._vctrl(coefficients, guess), vco_on)
            error = self._phase_free(band, vco_on, coefficients, guess) - needed
            step = error / rate
            guess = min(max(guess - step, 0.0), span)
            if abs(step) < 1e-16:
                break
        return guess, total

    def _pfd_event(self, kind, time, record):
        idle = not (self.up or self.dn)
        if kind == "ref":
            if self.reset_at is None and not self.up:
                self.up = True
                self.up_since = time
        elif kind == "fb":
            record["fb"].append(time)
            if self.reset_at is None and not self.dn:
                self.dn = True
                self.dn_since = time
        elif kind == "reset":
            record["pairs"].append(self.dn_since - self.up_since)
            self.up = self.dn = False
            self.up_since = self.dn_since = None
            self.reset_at = None
        elif kind == "sample":
            # The sampler takes UP xor DN on UP or DN delayed, so an error of either sign that is longer
            # than the delay reads 1 and the reset overlap reads 0
            self.sample_at.remove(time)
            self.pherr = self.up != self.dn
            record["samples"].append((time, self.pherr))
        if idle and (self.up or self.dn):
            self.sample_at.append(time + self.parameters.pherr_delay_s)
        if self.up and self.dn and self.reset_at is None:
            self.reset_at = time + self.parameters.reset_delay_s

    def advance(self, *, band, vco_on=True, cp_en=True, preset=False, ref_on=True):
        p = self.parameters
        start = self.time
        stop = start + self.period
        events = []
        ref_time = None
        if ref_on:
            ref_time = start + 0.5 * self.period
            if p.ref_jitter_s > 0:
                ref_time += float(self.rng.normal(0.0, p.ref_jitter_s))
            events.append((ref_time, "ref"))
        record = {"fb": [], "pairs": [], "samples": []}
        area = 0.0
        now = start

        for _ in range(EVENTS_PER_PERIOD):
            # Find the next scheduled event
            upcoming = events + [(when, "fb") for when in self.pending_fb]
            if self.reset_at is not None:
                upcoming.append((self.reset_at, "reset"))
            upcoming += [(when, "sample") for when in self.sample_at]
            target, kind = min([item for item in upcoming if item[0] < stop], default=(stop, "end"))
            span = max(target - now, 0.0)
            reason = kind
            current = self._current(cp_en)

            # End the segment early at a clamp change or a divider crossing
            if preset:
                self.vctrl = self.v_c1 = p.preset_v
                self.clamp = None
                coefficients = None
            elif self.clamp is not None:
                coefficients = None
                release = self._clamp_release(current)
                if release is not None and release < span:
                    span, reason = release, "release"
            else:
                coefficients = self.filter.coefficients(self.v_c1, self.vctrl, current)
                hit = self._clamp_hit(coefficients, span)
                if hit is not None and hit[0] < span:
                    span, reason = hit
            needed = math.floor(self.fb_phase) + 1.0 - self.fb_phase
            crossing, advance = self._crossing(band, vco_on, coefficients, span, needed)
            if crossing is not None and crossing < span - 1e-18:
                span, reason = crossing, "crossing"

            # Integrate the filter and the VCO phase
            if coefficients is None:
                if not preset:
                    self.v_c1 = self.filter.clamped(self.v_c1, self.vctrl, span)
                area += self.vctrl * span
            else:
                self.v_c1, self.vctrl, part = self.filter.free(self.v_c1, self.vctrl, current, span)
                area += part
            now += span

            # Apply what ended the segment
            if crossing is not None:
                self.fb_phase = float(math.floor(self.fb_phase) + 1.0)
                self.pending_fb.append(now + p.delay_s)
                self.pending_fb.sort()
            else:
                self.fb_phase += advance
            if reason in ("low", "high"):
                self.clamp = reason
                self.vctrl = p.clamp_low_v if reason == "low" else p.clamp_high_v
            elif reason == "release":
                self.clamp = None
            elif reason == "end":
                break
            elif reason != "crossing":
                if kind == "fb":
                    self.pending_fb.remove(target)
                elif kind not in ("reset", "sample"):
                    events.remove((target, kind))
                self._pfd_event(kind, target if kind == "sample" else now, record)
        else:
            raise RuntimeError(f"more than {EVENTS_PER_PERIOD} events in one reference period, the last a {reason} "
                               f"at {now:.6g} s (span {span:.3g} s, VCTRL {self.vctrl:.4f} V, clamp {self.clamp}, "
                               f"UP {self.up}, DN {self.dn})")

        self.time = stop
        if record["pairs"]:
            phase_error = record["pairs"][-1]
        elif self.up:
            phase_error = stop - self.up_since
        elif self.dn:
            phase_error = self.dn_since - stop
        else:
            phase_error = 0.0
        return Cycle(ref_time_s=ref_time, fb_edges_s=record["fb"], phase_error_s=phase_error,
                     vctrl_v=area / self.period, pherr=self.pherr, pherr_samples=record["samples"])

    def trajectory(self, cycles):
        return np.array([self.advance(band=self.band).phase_error_s for _ in range(cycles)])


def open_loop(parameters, band, vctrl, frequency_hz, sampling=True):
    """Open-loop gain at the given frequencies, sampled at the reference edges or continuous."""
    p = parameters
    frequency = np.asarray(frequency_hz, dtype=float)
    icp = 0.5 * (p.icp_up_a + p.icp_down_a)
    kvco = p.kvco_hz_per_v(band, vctrl)
    total = p.c1_f + p.c2_f
    if not sampling:
        s = 2j * np.pi * frequency
        impedance = (1 + s * p.r1_ohm * p.c1_f) / (s * total * (1 + s * p.r1_ohm * p.c1_f * p.c2_f / total))
        return icp * kvco * impedance / (p.n_divide * s) * np.exp(-s * p.delay_s)
    return sampled_gain(p, band, vctrl, np.exp(2j * np.pi * frequency / p.f_ref_hz))


def sampled_gain(parameters, band, vctrl, z):
    """Open-loop gain of the loop sampled at the reference edges, as a function of z."""
    p = parameters
    if p.c2_f <= 0:
        raise ValueError("the sampled loop needs C2 above zero")
    icp = 0.5 * (p.icp_up_a + p.icp_down_a)
    kvco = p.kvco_hz_per_v(band, vctrl)
    total = p.c1_f + p.c2_f

    # FB phase after a charge impulse at a reference edge: a ramp on the total capacitance plus the
    # C2 step decaying through R1, seen delay_s later and sampled at the following reference edges
    period = 1.0 / p.f_ref_hz
    tau = p.r1_ohm * p.c1_f * p.c2_f / total
    decay = math.exp(-period / tau)
    first = max(1, math.ceil(p.delay_s / period - 1e-12))
    z = np.asarray(z, dtype=complex)
    lead = z ** -first
    steps = lead * z / (z - 1)
    ramp = period * lead * (first * z / (z - 1) + z / (z - 1) ** 2) - p.delay_s * steps
    fading = (decay / z) ** first * z / (z - decay)
    phase = ramp / total + p.c1_f * tau / (p.c2_f * total) * (steps - math.exp(p.delay_s / tau) * fading)
    return icp * kvco / p.n_divide * period * phase


def loop_response(parameters, band, vctrl, sampling=True):
    """Closed-loop -3 dB bandwidth (Hz) of the jitter transfer and open-loop phase margin (degrees)."""
    if parameters.kvco_hz_per_v(band, vctrl) <= 0:
        raise ValueError(f"band {band} does not rise with VCTRL at {vctrl} V")
    nyquist = 0.5 * parameters.f_ref_hz if sampling else 1e12
    grid = np.logspace(3, math.log10(nyquist), 4000)
    gain = open_loop(parameters, band, vctrl, grid, sampling)
    magnitude = np.abs(gain)
    closed = np.abs(gain / (1 + gain))

    # Take the phase margin at the unity-gain crossover
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("no unity-gain crossover inside the reference band")
    index = below[0]
    crossover = brentq(lambda f: abs(open_loop(parameters, band, vctrl, f, sampling)) - 1.0,
                       grid[index - 1], grid[index])
    margin = 180.0 + math.degrees(np.angle(open_loop(parameters, band, vctrl, crossover, sampling)))

    # Take the bandwidth at the last fall through -3 dB
    level = 1.0 / math.sqrt(2.0)
    falls = np.nonzero((closed[:-1] >= level) & (closed[1:] < level))[0]
    if len(falls) == 0:
        raise ValueError("the closed loop never falls 3 dB inside the reference band")
    index = falls[-1]

    def excess(f):
        value = open_loop(parameters, band, vctrl, f, sampling)
        return abs(value / (1 + value)) - level

    bandwidth = brentq(excess, grid[index], grid[index + 1])
    return float(bandwidth), float(margin)

import json
import math
from dataclasses import MISSING, asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

RATIOS = (30, 31)
TARGET_BANDWIDTH = 5e6
SLOPE_SPANS_DEG = (2.0, 10.0)       # least-squares spans either side of the offset, the rows take the worse
EXTENSION_SPAN_DEG = 10.0           # outer end of the measured curve whose slope continues it


class LoopError(ValueError):
    pass


# PARAMETERS

@dataclass
class LoopParams:
    f_ref: float
    ratio: int
    icp: float                  # up current
    up_down_mismatch: float     # (down - up) / up
    leakage: float              # into the filter with both sources off
    pfd_reset: float            # both sources on at zero phase
    dead_zone: float            # lead below which no net charge flows
    far_width: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float                   # varactor capacitance included
    divider_delay: float
    window: tuple
    vmid: float
    bands: dict                 # code: {"vctrl": [...], "freq": [...]}
    amplitude: dict             # code: {"trim": first code with amp_hi at 27 C, "slope": codes per kelvin}
    bias_start: float
    hold_resistance: float
    vddl: float = 1.2           # pump compliance
    temp: float = 27.0          # temperature of the oscillator fit
    freq_tempco: float = 0.0    # relative frequency change per kelvin
    pump_curve: dict = field(default_factory=dict)   # {"vctrl": [...], "up": [...], "dn": [...]}
    detector: dict = field(default_factory=dict)     # Q(phi): {"phase_deg", "charge", "vctrl", "up", "dn"}
    corner: str = ""
    generated_by: str = ""
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.window = tuple(float(value) for value in self.window)
        self.bands = {int(code): {"vctrl": [float(v) for v in curve["vctrl"]],
                                  "freq": [float(f) for f in curve["freq"]]}
                      for code, curve in self.bands.items()}
        self.amplitude = {int(code): {"trim": float(entry["trim"]), "slope": float(entry["slope"])}
                          for code, entry in self.amplitude.items()}
        self.pump_curve = {key: [float(value) for value in values] for key, values in self.pump_curve.items()}
        self.detector = {key: ([float(item) for item in value] if isinstance(value, (list, tuple)) else float(value))
                         for key, value in self.detector.items()}
        self.ratio = int(self.ratio)
        self.check()

    def check(self):
        positive = ("f_ref", "icp", "pfd_reset", "far_width", "r1", "c1", "c2", "r3", "c3", "hold_resistance")
        for name in positive:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LoopError(f"{name} must be a positive number, got {value!r}")
        for name in ("up_down_mismatch", "leakage", "dead_zone", "divider_delay", "vmid", "bias_start", "temp",
                     "freq_tempco", "vddl"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise LoopError(f"{name} must be a finite number, got {value!r}")
        if self.ratio not in RATIOS:
            raise LoopError(f"ratio must be one of {RATIOS}, got {self.ratio}")
        if len(self.window) != 2 or not self.window[0] < self.window[1]:
            raise LoopError(f"window must be (low, high) with low < high, got {self.window}")
        if not 0 <= self.divider_delay < 0.5 / self.f_ref:
            raise LoopError(f"divider delay {self.divider_delay} s must lie within half a reference period")
        if not self.bands:
            raise LoopError("no oscillator band")
        for code, curve in self.bands.items():
            voltages, freqs = np.array(curve["vctrl"]), np.array(curve["freq"])
            if voltages.size < 2 or voltages.size != freqs.size:
                raise LoopError(f"band {code}: need two or more equal vctrl and freq points")
            if np.any(np.diff(voltages) <= 0) or np.any(freqs <= 0) or not np.all(np.isfinite(freqs)):
                raise LoopError(f"band {code}: vctrl must increase and every frequency be positive")
        if self.pump_curve:
            if sorted(self.pump_curve) != ["dn", "up", "vctrl"]:
                raise LoopError("the pump curve needs vctrl, up and dn")
            sizes = {len(values) for values in self.pump_curve.values()}
            if len(sizes) != 1 or sizes.pop() < 2 or np.any(np.diff(self.pump_curve["vctrl"]) <= 0):
                raise LoopError("the pump curve needs two or more points with vctrl increasing")
            if min(self.pump_curve["up"] + self.pump_curve["dn"]) <= 0:
                raise LoopError("pump currents must be positive")
        if self.detector:
            if sorted(self.detector) != ["charge", "dn", "phase_deg", "up", "vctrl"]:
                raise LoopError("the detector curve needs phase_deg, charge, vctrl, up and dn")
            Detector(self.detector["phase_deg"], self.detector["charge"], self.detector["up"], self.detector["dn"],
                     1 / self.f_ref)

    def pump_currents(self, vctrl):
        """Up and down currents at vctrl, from the pump curve where there is one."""
        if not self.pump_curve:
            return self.icp, self.icp * (1 + self.up_down_mismatch)
        up = np.interp(vctrl, self.pump_curve["vctrl"], self.pump_curve["up"])
        dn = np.interp(vctrl, self.pump_curve["vctrl"], self.pump_curve["dn"])
        return up, dn

    def detector_scale(self, vctrl=None):
        """Pump current at vctrl (the curve's own by default) over the current the curve was measured with,
        so that a pump curve scaled for another cp code scales the detector too."""
        entry = self.detector
        vctrl = entry["vctrl"] if vctrl is None else vctrl
        return float(np.sum(self.pump_currents(vctrl)) / (entry["up"] + entry["dn"]))

    def detector_curve(self, vctrl=None):
        """Q(phi) scaled by the pump current at vctrl against the current at which it was measured."""
        if not self.detector:
            raise LoopError("no detector curve")
        entry = self.detector
        scale = self.detector_scale(vctrl)
        return Detector(entry["phase_deg"], [scale * q for q in entry["charge"]], scale * entry["up"],
                        scale * entry["dn"], 1 / self.f_ref)

    def detector_gain(self, vctrl=None, span_deg=SLOPE_SPANS_DEG[0]):
        """Charge a cycle per second of phase error at the static offset, the gain of the linear loop,
        as the least-squares slope of Q(phi) over span_deg either side.

        Without a measured curve it is the pump current, as for an ideal detector and pump.
        """
        if self.detector:
            return self.detector_curve(vctrl).slope(span_deg=span_deg)
        if vctrl is None:
            return self.icp
        return 0.5 * float(np.sum(self.pump_currents(vctrl)))

    def with_ratio(self, ratio):
        return LoopParams(**{**self.as_dict(), "ratio": ratio})

    def as_dict(self):
        return {item.name: getattr(self, item.name) for item in fields(self)}

    def to_json(self, path=None):
        data = asdict(self)
        data["window"] = list(self.window)
        data["bands"] = {str(code): curve for code, curve in sorted(self.bands.items())}
        data["amplitude"] = {str(code): entry for code, entry in sorted(self.amplitude.items())}
        text = json.dumps(data, indent=1) + "\n"
        if path is not None:
            Path(path).write_text(text)
        return text

    @classmethod
    def from_json(cls, source):
        """Parameters from a JSON text, a dict or the path of a JSON file."""
        if isinstance(source, dict):
            data = source
        else:
            text = str(source)
            if isinstance(source, Path) or not text.lstrip().startswith("{"):
                try:
                    text = Path(source).read_text()
                except OSError as error:
                    raise LoopError(f"cannot read loop parameters: {error}") from error
            try:
                data = json.loads(text)
            except json.JSONDecodeError as error:
                raise LoopError(f"loop parameters are not JSON: {error}") from error
        if not isinstance(data, dict):
            raise LoopError("loop parameters must be a JSON object")
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls) if item.default is MISSING and item.default_factory is MISSING}
        missing = sorted(required - set(data))
        if missing:
            raise LoopError(f"loop parameters lack {', '.join(missing)}")
        unknown = sorted(set(data) - names)
        if unknown:
            raise LoopError(f"unknown loop parameters {', '.join(unknown)}")
        try:
            return cls(**data)
        except (TypeError, KeyError, AttributeError) as error:
            raise LoopError(f"malformed loop parameters: {error}") from error


# PHASE DETECTOR AND PUMP

class Detector:
    """Net charge into the filter a reference cycle against the phase error, positive when feedback lags.

    Between the measured points the charge is interpolated linearly. Beyond them the curve goes on
    at its own least-squares slope over the outer EXTENSION_SPAN_DEG of each end, which is 20 to 30
    degrees from the offset for the model bench's curve. A single source's current would miss the
    detector's own gain there.
    """

    def __init__(self, phase_deg, charge, up, dn, period):
        self.phase = np.asarray(phase_deg, dtype=float)
        self.charge_points = np.asarray(charge, dtype=float)
        self.up, self.dn, self.period = float(up), float(dn), float(period)
        if self.phase.ndim != 1 or self.phase.size < 3 or self.phase.shape != self.charge_points.shape:
            raise LoopError("the detector curve needs three or more equal phase and charge points")
        if not (np.all(np.isfinite(self.phase)) and np.all(np.isfinite(self.charge_points))):
            raise LoopError("the detector curve has non-finite points")
        if np.any(np.diff(self.phase) <= 0):
            raise LoopError("the detector curve's phases must increase")
        if not (self.up > 0 and self.dn > 0 and self.period > 0):
            raise LoopError("the detector curve needs positive up and down currents")
        if not (self.charge_points[0] < 0 < self.charge_points[-1]):
            raise LoopError("the detector curve must run from negative to positive charge")

        # end slopes
        low, high = self.phase[0], self.phase[-1]
        self.slope_above = self._fitted_slope(max(low, high - EXTENSION_SPAN_DEG), high)
        self.slope_below = self._fitted_slope(low, min(high, low + EXTENSION_SPAN_DEG))
        for name, value in (("upper", self.slope_above), ("lower", self.slope_below)):
            if not value > 0:
                raise LoopError(f"the detector's charge does not rise over the {name} end of its curve")

    def seconds(self, degrees):
        return np.asarray(degrees, dtype=float) / 360.0 * self.period

    def _fitted_slope(self, low, high, inside=True):
        """Least-squares slope in charge per second over low to high degrees, on an even grid of the
        interpolated curve, so that where the measured points fall does not weigh the fit."""
        phases = np.linspace(low, high, 401)
        charges = np.interp(phases, self.phase, self.charge_points) if inside else self.charge(phases)
        return float(np.polyfit(self.seconds(phases), charges, 1)[0])

    def charge(self, phase_deg):
        phase = np.asarray(phase_deg, dtype=float)
        inside = np.interp(phase, self.phase, self.charge_points)
        above = self.charge_points[-1] + self.slope_above * self.seconds(phase - self.phase[-1])
        below = self.charge_points[0] + self.slope_below * self.seconds(phase - self.phase[0])
        return np.where(phase > self.phase[-1], above, np.where(phase < self.phase[0], below, inside))

    def offset(self):
        return zero_crossing(self.phase, self.charge_points)

    def slope(self, at_deg=None, span_deg=SLOPE_SPANS_DEG[0]):
        """Least-squares charge per second of phase error over span_deg either side of at_deg (the offset)."""
        at = self.offset() if at_deg is None else float(at_deg)
        if not span_deg > 0:
            raise LoopError(f"the slope's span must be positive, got {span_deg}")
        gain = self._fitted_slope(at - span_deg, at + span_deg, inside=False)
        if not gain > 0:
            raise LoopError(f"the detector's charge falls with the phase error at {at:.2f} degrees")
        return gain


def zero_crossing(phase_deg, charge):
    """The static offset, where the net charge rises through zero, the crossing nearest zero phase."""
    phase, q = np.asarray(phase_deg, dtype=float), np.asarray(charge, dtype=float)
    crossings = []
    for k in np.nonzero((q[:-1] <= 0) & (q[1:] > 0))[0]:
        crossings.append(phase[k] + (phase[k + 1] - phase[k]) * -q[k] / (q[k + 1] - q[k]))
    if not crossings:
        raise LoopError("the detector's charge never rises through zero")
    return float(min(crossings, key=abs))


# OSCILLATOR

class Curve:
    """Frequency against vctrl of one band, a monotone cubic through the fitted points and straight beyond them.

    The slopes at the points follow Fritsch and Carlson, so the local gain has no overshoot between
    points, which a single polynomial through the S-shaped tuning curve would have at the window's ends.
    """

    def __init__(self, voltages, freqs):
        self.voltages = np.asarray(voltages, dtype=float)
        self.freqs = np.asarray(freqs, dtype=float)
        self.low, self.high = self.voltages[0], self.voltages[-1]
        self.slopes = pchip_slopes(self.voltages, self.freqs)

    def _segments(self, v):
        v = np.clip(np.asarray(v, dtype=float), self.low, self.high)
        index = np.clip(np.searchsorted(self.voltages, v, side="right") - 1, 0, self.voltages.size - 2)
        width = self.voltages[index + 1] - self.voltages[index]
        return index, width, (v - self.voltages[index]) / width

    def frequency(self, vctrl):
        v = np.asarray(vctrl, dtype=float)
        index, width, x = self._segments(v)
        f0, f1 = self.freqs[index], self.freqs[index + 1]
        d0, d1 = self.slopes[index] * width, self.slopes[index + 1] * width
        inside = ((2 * x ** 3 - 3 * x ** 2 + 1) * f0 + (x ** 3 - 2 * x ** 2 + x) * d0
                  + (-2 * x ** 3 + 3 * x ** 2) * f1 + (x ** 3 - x ** 2) * d1)
        below = self.freqs[0] + self.slopes[0] * (v - self.low)
        above = self.freqs[-1] + self.slopes[-1] * (v - self.high)
        return np.where(v < self.low, below, np.where(v > self.high, above, inside))

    def gain(self, vctrl):
        v = np.asarray(vctrl, dtype=float)
        index, width, x = self._segments(v)
        f0, f1 = self.freqs[index], self.freqs[index + 1]
        d0, d1 = self.slopes[index] * width, self.slopes[index + 1] * width
        inside = ((6 * x ** 2 - 6 * x) * f0 + (3 * x ** 2 - 4 * x + 1) * d0
                  + (-6 * x ** 2 + 6 * x) * f1 + (3 * x ** 2 - 2 * x) * d1) / width
        return np.where(v < self.low, self.slopes[0], np.where(v > self.high, self.slopes[-1], inside))

    def voltage_for(self, freq):
        """vctrl at which the band runs at freq, found on the fitted curve."""
        low, high = self.low - 1.0, self.high + 1.0
        if not self.frequency(low) <= freq <= self.frequency(high):
            raise LoopError(f"no vctrl gives {freq / 1e9:.4f} GHz")
        for _ in range(80):
            middle = 0.5 * (low + high)
            if self.frequency(middle) < freq:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def pchip_slopes(x, y):
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros_like(y)
    if x.size == 2:
        return np.full_like(y, delta[0])
    for k in range(1, x.size - 1):
        if delta[k - 1] * delta[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    for end, (h0, h1, d0, d1) in ((0, (h[0], h[1], delta[0], delta[1])), (-1, (h[-1], h[-2], delta[-1], delta[-2]))):
        slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if slope * d0 <= 0:
            slope = 0.0
        elif d0 * d1 <= 0 and abs(slope) > abs(3 * d0):
            slope = 3 * d0
        slopes[end] = slope
    return slopes


class LinearCurve:
    def __init__(self, vctrl, freq, kvco):
        self.vctrl, self.freq, self.kvco = vctrl, freq, kvco

    def frequency(self, vctrl):
        return self.freq + self.kvco * (np.asarray(vctrl, dtype=float) - self.vctrl)

    def gain(self, vctrl):
        return np.full_like(np.asarray(vctrl, dtype=float), self.kvco)

    def voltage_for(self, freq):
        return self.vctrl + (freq - self.freq) / self.kvco


def curve(params, band):
    if band not in params.bands:
        raise LoopError(f"band {band} was not fitted")
    return Curve(params.bands[band]["vctrl"], params.bands[band]["freq"])


def holding_bands(params, ratio):
    """Bands whose range over the window holds ratio times the reference."""
    target = ratio * params.f_ref
    found = []
    for band in sorted(params.bands):
        edges = curve(params, band).frequency(np.array(params.window))
        if edges.min() <= target <= edges.max():
            found.append(band)
    return found


# LINEAR LOOP

def impedance(params, f):
    """Pump current to vctrl, and pump current to the pump node, of the third-order filter."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    branch1 = params.r1 + 1 / (s * params.c1)
    branch3 = params.r3 + 1 / (s * params.c3)
    z_in = 1 / (s * params.c2 + 1 / branch1 + 1 / branch3)
    return z_in / (1 + s * params.r3 * params.c3), z_in


def loop_delay(params):
    """The PFD samples once a period, which acts as half a period of delay, and the divider adds its own."""
    return 0.5 / params.f_ref + params.divider_delay


def open_loop(params, kvco, f, gain=None):
    """Open-loop gain with the detector's gain (charge a cycle per second of phase error)."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    z, _ = impedance(params, f)
    gain = params.detector_gain() if gain is None else gain
    return gain * z * 2 * np.pi * kvco / (2 * np.pi * params.ratio * s) * np.exp(-s * loop_delay(params))


def open_loop_phase(params, f):
    """Phase of the open loop in degrees, unwrapped: each factor of the filter lies within (-90, 0]."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    _, z_in = impedance(params, f)
    ripple = 1 / (1 + s * params.r3 * params.c3)
    return np.degrees(np.angle(z_in) + np.angle(ripple)) - 90 - 360 * f * loop_delay(params)


def bandwidth_phase_margin(params, kvco, gain=None):
    if not kvco > 0:
        raise LoopError(f"oscillator gain must be positive, got {kvco}")
    gain = params.detector_gain() if gain is None else gain
    grid = np.logspace(3, 10, 141)
    magnitude = np.abs(open_loop(params, kvco, grid, gain))
    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0 or above[-1] == grid.size - 1:
        raise LoopError("the open loop has no unity-gain crossing between 1 kHz and 10 GHz")
    low, high = np.log(grid[above[-1]]), np.log(grid[above[-1] + 1])
    for _ in range(40):
        middle = 0.5 * (low + high)
        if abs(open_loop(params, kvco, math.exp(middle), gain)) >= 1:
            low = middle
        else:
            high = middle
    bandwidth = math.exp(0.5 * (low + high))
    return bandwidth, 180.0 + float(open_loop_phase(params, bandwidth))


# SWEEP OVER BANDS AND WINDOW

def farthest_from(values, target=TARGET_BANDWIDTH):
    values = [float(value) for value in values]
    if not values:
        raise LoopError("no bandwidth to choose from")
    return max(values, key=lambda value: abs(value - target))


def least(values):
    values = [float(value) for value in values]
    if not values:
        raise LoopError("no phase margin to choose from")
    return min(values)


def sweep(params, points=25, spans=SLOPE_SPANS_DEG):
    """Bandwidth and margin over every band that holds the lock frequency and over the whole window,
    with the detector's gain at each vctrl taken at each least-squares span of Q(phi). The printed
    figures are the worst over every span, so that a local bump near the offset cannot carry them."""
    result = {}
    voltages = np.linspace(params.window[0], params.window[1], points)
    for ratio in RATIOS:
        at_ratio = params.with_ratio(ratio)
        bands = holding_bands(params, ratio)
        if not bands:
            raise LoopError(f"no band holds {ratio * params.f_ref / 1e9:.4f} GHz over the window")
        rows, by_span = [], {}
        for span in spans:
            span_rows = []
            gains = {float(vctrl): at_ratio.detector_gain(vctrl, span_deg=span) for vctrl in voltages}
            for band in bands:
                for vctrl, kvco in zip(voltages, curve(params, band).gain(voltages)):
                    gain = gains[float(vctrl)]
                    bandwidth, margin = bandwidth_phase_margin(at_ratio, float(kvco), gain)
                    span_rows.append(dict(band=band, vctrl=float(vctrl), kvco=float(kvco), gain=gain, span=span,
                                          bandwidth=bandwidth, margin=margin))
            by_span[span] = dict(
                gain=at_ratio.detector_gain(span_deg=span),
                farthest_from_5mhz=farthest_from([row["bandwidth"] for row in span_rows]),
                least_margin=least([row["margin"] for row in span_rows]))
            rows += span_rows
        result[ratio] = dict(
            bands=bands, rows=rows, spans=by_span,
            farthest_from_5mhz=farthest_from([row["bandwidth"] for row in rows]),
            least_margin=least([row["margin"] for row in rows]))
    return result


# EDGE-BY-EDGE LOOP

@dataclass
class Cycle:
    t_ref: float                # nan without a reference
    t_fb: float                 # feedback edge nearest the reference edge, nan if none
    fb_edges: list
    phase_error: float          # degrees, positive when feedback lags
    vctrl: float
    up_time: float
    dn_time: float
    frequency: float
    far: bool
    vc_lo: bool
    vc_hi: bool
    amp_hi: bool


class Filter:
    """R1 C1 in series, C2 across, then R3 to C3 on vctrl, with the hold switch to vmid.

    States are the pump node, C1 and vctrl. Each interval of constant current is solved exactly
    in the eigenbasis of the network, which is real because an RC network is.
    """

    def __init__(self, params):
        self.params = params
        self.bases = {}

    def basis(self, hold):
        if hold not in self.bases:
            p = self.params
            g1, g3, gh = 1 / p.r1, 1 / p.r3, (1 / p.hold_resistance if hold else 0.0)
            a = np.array([[-(g1 + g3 + gh) / p.c2, g1 / p.c2, g3 / p.c2],
                          [g1 / p.c1, -g1 / p.c1, 0.0],
                          [g3 / p.c3, 0.0, -g3 / p.c3]])
            values, vectors = np.linalg.eig(a)
            self.bases[hold] = (values.real, vectors.real, np.linalg.inv(vectors.real), gh)
        return self.bases[hold]

    def states(self, state, current, hold, times):
        """States after each of times (s) with a constant current into the pump node."""
        p = self.params
        values, vectors, inverse, gh = self.basis(hold)
        drive = np.array([(current + gh * p.vmid) / p.c2, 0.0, 0.0])
        y0, c = inverse @ state, inverse @ drive
        t = np.atleast_1d(np.asarray(times, dtype=float))[:, None]
        product = values[None, :] * t
        small = np.abs(product) < 1e-6
        growth = np.where(small, t * (1 + 0.5 * product), np.expm1(product) / np.where(small, 1.0, values[None, :]))
        return (np.exp(product) * y0[None, :] + growth * c[None, :]) @ vectors.T


class Loop:
    """The synthesizer stepped one reference period at a time.

    Inputs that may change between steps: band, trim, ratio, hold, cp_en, reference (present),
    temp, running (oscillator alive) and bias_en.
    """

    SUBSTEPS = 24
    NODES, WEIGHTS = np.polynomial.legendre.leggauss(3)

    def __init__(self, params, band, vctrl, temp=None, curves=None):
        self.params = params
        self.period = 1 / params.f_ref
        self.curves = curves or {}
        self.band = band
        self.trim = 16
        self.ratio = params.ratio
        self.hold = False
        self.cp_en = True
        self.reference = True
        self.running = True
        self._bias_en = True
        self.bias_ready = -math.inf
        self.temp = params.temp if temp is None else temp
        self.filter = Filter(params)
        self.state = np.full(3, float(vctrl))
        self.reference_shift = 0.0
        self.cycle = 0
        self.time = -0.5 * self.period

        # Start in lock: the next oscillator count ends so that its feedback edge meets the reference at 0.
        self.pending_fb = []
        self.count = self.ratio - float(self.frequency_at(vctrl)) * (0.5 * self.period - params.divider_delay)
        self.cycles_run = 0.0
        self.up = self.dn = False
        self.up_since = self.dn_since = 0.0
        self.source_up = self.source_dn = False
        self.source_start = math.inf
        self.reset_at = math.inf

        # With a measured Q(phi) the both-on interval carries what makes the cycle's charge match it.
        self.detector = params.detector_curve(params.detector["vctrl"]) if params.detector else None
        self.detector_base = params.detector_scale() if params.detector else 1.0
        self.pulse_charge = 0.0
        self.reset_current = None

    # oscillator

    @property
    def bias_en(self):
        return self._bias_en

    @bias_en.setter
    def bias_en(self, value):
        if value and not self._bias_en:
            self.bias_ready = self.time + self.params.bias_start
        self._bias_en = bool(value)

    def band_curve(self):
        if self.band not in self.curves:
            self.curves[self.band] = curve(self.params, self.band)
        return self.curves[self.band]

    def oscillating(self, t):
        return self.running and self._bias_en and t >= self.bias_ready

    def frequency_at(self, vctrl):
        scale = 1 + self.params.freq_tempco * (self.temp - self.params.temp)
        return np.maximum(self.band_curve().frequency(vctrl) * scale, 0.0)

    def amp_hi(self):
        if not self.oscillating(self.time):
            return False
        entry = self.params.amplitude.get(self.band)
        if entry is None:
            raise LoopError(f"no amplitude entry for band {self.band}")
        return self.trim >= entry["trim"] + entry["slope"] * (self.temp - 27.0)

    def vctrl(self):
        return float(self.state[2])

    # pump

    def pump_current(self):
        p = self.params
        current = p.leakage
        node = self.state[0]
        if self.cp_en and self.source_up and self.source_dn and self.reset_current is not None:
            return current + self.reset_current
        if self.cp_en and (self.source_up or self.source_dn):
            up, dn = p.pump_currents(node)
            if self.source_up and node < p.vddl:
                current += up
            if self.source_dn and node > 0:
                current -= dn
        return current

    def phase_step(self, degrees):
        """A reference phase step: the reference edges come earlier by degrees of a period."""
        self.reference_shift -= degrees / 360.0 * self.period

    # one period

    def _advance(self, duration):
        """Integrate filter and oscillator over duration at constant pump current.

        Stops early where the divider's count completes and returns the time taken to get there,
        else returns None with the whole duration done.
        """
        current = self.pump_current()
        if not self.oscillating(self.time):
            self._settle_state(self.filter.states(self.state, current, self.hold, duration)[-1])
            return None
        steps = max(1, math.ceil(duration / self.period * self.SUBSTEPS))
        width = duration / steps
        starts = np.arange(steps) * width
        nodes = (starts[:, None] + 0.5 * width * (1 + self.NODES[None, :])).ravel()
        voltages = self.filter.states(self.state, current, self.hold, nodes)[:, 2]
        cycles = (self.frequency_at(voltages).reshape(steps, 3) @ self.WEIGHTS) * 0.5 * width
        total = np.cumsum(cycles)
        needed = self.ratio - self.count
        if total[-1] < needed:
            self.count += total[-1]
            self.cycles_run += total[-1]
            self._settle_state(self.filter.states(self.state, current, self.hold, duration)[-1])
            return None

        # Newton on the phase integral inside the substep where the count completes
        index = int(np.searchsorted(total, needed))
        before = total[index - 1] if index else 0.0
        start = starts[index]
        guess = start + (needed - before) / cycles[index] * width
        for _ in range(3):
            span = guess - start
            points = start + 0.5 * span * (1 + self.NODES)
            volts = self.filter.states(self.state, current, self.hold, points)[:, 2]
            done = before + float(self.frequency_at(volts) @ self.WEIGHTS) * 0.5 * span
            rate = float(self.frequency_at(self.filter.states(self.state, current, self.hold, guess)[-1, 2]))
            guess -= (done - needed) / rate
        guess = min(max(guess, 0.0), duration)
        self.cycles_run += needed
        self.count = 0.0
        self._settle_state(self.filter.states(self.state, current, self.hold, guess)[-1])
        return guess

    def _settle_state(self, state):
        # The pump's sources leave the pump node at the rails, which the linear network does not know.
        state[0] = min(max(state[0], 0.0), self.params.vddl)
        self.state = state

    def step(self):
        p = self.params
        start = self.time
        end = start + self.period
        cycles_before = self.cycles_run
        t_ref = self.cycle * self.period + self.reference_shift if self.reference else math.nan
        reference_due = t_ref if self.reference and start <= t_ref < end else math.inf
        fb_edges, up_time, dn_time, far = [], 0.0, 0.0, False
        up_start = max(start, self.up_since) if self.up else None
        dn_start = max(start, self.dn_since) if self.dn else None

        while self.time < end:
            fb_due = self.pending_fb[0] if self.pending_fb else math.inf
            horizon = min(end, reference_due, fb_due, self.reset_at, self.source_start)
            if (self.source_up or self.source_dn) and not 0.1 < self.state[0] < p.vddl - 0.1:
                horizon = min(horizon, self.time + self.period / 32)
            if horizon > self.time:
                pumped = self.pump_current() - p.leakage
                hit = self._advance(horizon - self.time)
                self.pulse_charge += pumped * (horizon - self.time if hit is None else hit)
                if hit is not None:
                    self.time += hit
                    self.pending_fb.append(self.time + p.divider_delay)
                    continue
            self.time = horizon
            now = self.time

            if now == self.source_start:
                self.source_start = math.inf
                self.source_up, self.source_dn = self.up, self.dn
            if now == self.reset_at:
                self.reset_at = math.inf
                self.reset_current = None
                up_time += now - up_start
                dn_time += now - dn_start
                far |= max(now - self.up_since, now - self.dn_since) > p.far_width
                self.up = self.dn = self.source_up = self.source_dn = False
                up_start = dn_start = None
            if now == reference_due:
                reference_due = math.inf
                if not self.up:
                    self.up, self.up_since, up_start = True, now, now
                    self._edge(now)
            if self.pending_fb and now == self.pending_fb[0]:
                self.pending_fb.pop(0)
                fb_edges.append(now)
                if not self.dn:
                    self.dn, self.dn_since, dn_start = True, now, now
                    self._edge(now)

        if self.up:
            up_time += end - up_start
            far |= end - self.up_since > p.far_width
        if self.dn:
            dn_time += end - dn_start
            far |= end - self.dn_since > p.far_width

        self.cycle += 1
        vctrl = self.vctrl()
        t_fb, error = math.nan, math.nan
        if fb_edges:
            t_fb = min(fb_edges, key=lambda edge: abs(edge - t_ref)) if self.reference else fb_edges[0]
            if self.reference:
                error = 360.0 * (t_fb - t_ref) / self.period
        return Cycle(t_ref=t_ref, t_fb=t_fb, fb_edges=fb_edges, phase_error=error, vctrl=vctrl,
                     up_time=up_time, dn_time=dn_time,
                     frequency=(self.cycles_run - cycles_before) / self.period if self.oscillating(end) else 0.0,
                     far=bool(far), vc_lo=vctrl < p.window[0], vc_hi=vctrl > p.window[1], amp_hi=self.amp_hi())

    def _edge(self, now):
        """A phase detector edge: sources follow after the dead zone, and both on start the reset delay."""
        p = self.params
        if self.up and self.dn:
            self.source_up = self.source_dn = True
            self.source_start = math.inf
            self.reset_at = now + p.pfd_reset
            if self.detector is not None:
                scale = p.detector_scale(float(self.state[0])) / self.detector_base
                phase = 360.0 * (self.dn_since - self.up_since) / self.period
                wanted = scale * float(self.detector.charge(phase)) - p.leakage * self.period
                self.reset_current = (wanted - self.pulse_charge) / p.pfd_reset
            return
        self.pulse_charge = 0.0
        if p.dead_zone > 0:
            self.source_start = now + p.dead_zone
        else:
            self.source_up, self.source_dn = self.up, self.dn


# PHASE STEP

def lock_voltage(params, band, ratio=None):
    return curve(params, band).voltage_for((ratio or params.ratio) * params.f_ref)


def settle(params, kvco, band, vctrl, step_deg=10.0, before=1000, after=1500):
    """Phase error at each reference edge around a reference phase step, taken after before cycles
    from vctrl and followed for after cycles, with the time of the step. The settle decision is
    measure.settle.step_settling's.

    With kvco given, the band is taken as a straight line of that gain through N times the reference
    at vctrl, which is what a transistor run measures about its own lock point. Without it the
    fitted band is used and vctrl is only where the loop starts.
    """
    target = params.ratio * params.f_ref
    curves = None
    if kvco is not None:
        if not kvco > 0:
            raise LoopError(f"oscillator gain must be positive, got {kvco}")
        curves = {band: LinearCurve(vctrl, target, kvco)}
    loop = Loop(params, band, vctrl, curves=curves)
    records = [loop.step() for _ in range(before)]
    step_time = loop.time
    loop.phase_step(step_deg)
    records += [loop.step() for _ in range(after)]
    errors = np.array([record.phase_error for record in records])
    if not np.all(np.isfinite(errors)):
        raise LoopError("the loop lost a feedback edge around the step")
    return dict(times=np.array([record.t_ref for record in records]), errors=errors, step_time=step_time)

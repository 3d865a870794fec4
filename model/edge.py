import json
import math
import os
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

F_REF = 250e6
T_REF = 1.0 / F_REF
DIVIDE_RATIOS = (12, 14, 16, 16)            # by div_sel; 3 is held as 16
HOLD_LEVELS = {1: "v_mid", 2: "v_lo", 3: "v_hi"}
BAND_COUNT = 16
PARAMS_FOLDER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "params")
MIN_FREQUENCY = 0.1e9                       # floor of the extrapolated band curves
PUMP_REFRESH = 0.25e-9                      # longest stretch of pump current before it is read again
TIME_TOLERANCE = 1e-16


class ParameterError(ValueError):
    pass


# PARAMETERS

def _number(data, key, low, high, where):
    if key not in data:
        raise ParameterError(f"{where}: {key} is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}: {key} is not a number")
    if not math.isfinite(value) or not low <= value <= high:
        raise ParameterError(f"{where}: {key} = {value!r} is outside {low:g} to {high:g}")
    return float(value)


def _array(data, key, shape, low, high, where):
    if key not in data:
        raise ParameterError(f"{where}: {key} is missing")
    try:
        array = np.asarray(data[key], dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{where}: {key} is not an array of numbers") from None
    if array.ndim != len(shape) or any(want is not None and got != want for got, want in zip(array.shape, shape)):
        raise ParameterError(f"{where}: {key} has shape {array.shape}, {shape} is needed")
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{where}: {key} is empty or not finite")
    if np.any(array < low) or np.any(array > high):
        raise ParameterError(f"{where}: {key} leaves the range {low:g} to {high:g}")
    return array


def _section(data, key):
    if not isinstance(data.get(key), dict):
        raise ParameterError(f"section {key} is missing")
    return data[key]


@dataclass(frozen=True)
class Params:
    corner: str
    vdd: float
    window: tuple
    vc_hold_levels: dict
    hold_settle_s: float
    r: float
    c1: float
    c2: float
    pump_vctrl: np.ndarray
    pump_up: dict                   # N: up current (A) over pump_vctrl
    pump_down: dict                 # N: down current (A) over pump_vctrl
    reset_width_s: float            # time the PFD holds up and down both high
    band_vctrl: np.ndarray          # measured points across the window
    band_hz: np.ndarray             # [band, point]
    replica_pole_hz: float
    divider_delay_s: float
    source: dict

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ParameterError("a parameter set is a mapping")
        vdd = _number(data, "vdd", 0.5, 1.0, "top")
        window = _array(data, "window", (2,), 0.0, vdd, "top")
        if window[0] >= window[1]:
            raise ParameterError("window ends are not in order")

        hold = _section(data, "hold")
        levels = {name: _number(hold, name, 0.0, vdd, "hold") for name in ("v_lo", "v_mid", "v_hi")}
        if not levels["v_lo"] < levels["v_mid"] < levels["v_hi"]:
            raise ParameterError("hold levels are not in order")
        settle = _number(hold, "settle_s", 1e-12, 10e-6, "hold")

        loop_filter = _section(data, "filter")
        r = _number(loop_filter, "r_ohm", 100.0, 1e6, "filter")
        c1 = _number(loop_filter, "c1_f", 1e-13, 1e-9, "filter")
        c2 = _number(loop_filter, "c2_f", 1e-14, 1e-10, "filter")

        pump = _section(data, "pump")
        vctrl = _array(pump, "vctrl_v", (None,), 0.0, vdd, "pump")
        if vctrl.size < 3 or np.any(np.diff(vctrl) <= 0):
            raise ParameterError("pump: vctrl_v is not increasing")
        up, down = {}, {}
        for direction, store in (("up_a", up), ("down_a", down)):
            currents = _section(pump, direction)
            for n in sorted(set(DIVIDE_RATIOS)):
                store[n] = _array(currents, str(n), vctrl.shape, 0.0, 1e-3, f"pump {direction}")
        for n in up:
            inside = (vctrl >= window[0]) & (vctrl <= window[1])
            if not inside.any() or np.any(up[n][inside] < 1e-6) or np.any(down[n][inside] < 1e-6):
                raise ParameterError(f"pump: N = {n} gives under 1 uA inside the window")

        pfd = _section(data, "pfd")
        reset_width = _number(pfd, "both_high_s", 1e-12, 1e-9, "pfd")

        ring = _section(data, "ring")
        band_vctrl = _array(ring, "vctrl_v", (None,), 0.0, vdd, "ring")
        if band_vctrl.size < 3 or np.any(np.diff(band_vctrl) <= 0):
            raise ParameterError("ring: vctrl_v is not three or more increasing points")
        band_hz = _array(ring, "band_hz", (BAND_COUNT, band_vctrl.size), 0.5e9, 20e9, "ring")
        if np.any(np.diff(band_hz, axis=1) <= 0):
            raise ParameterError("ring: a band's frequency does not rise with vctrl")
        if np.any(np.diff(band_hz, axis=0) <= 0):
            raise ParameterError("ring: the frequency does not rise with the band")
        pole = _number(ring, "replica_pole_hz", 1e6, 1e12, "ring")

        divider = _section(data, "divider")
        delay = _number(divider, "delay_s", 0.0, 1e-9, "divider")

        source = {key: data.get(key) for key in ("corner", "generated", "runs")}
        if not isinstance(data.get("corner"), str):
            raise ParameterError("corner is missing")
        return cls(corner=data["corner"], vdd=vdd, window=(float(window[0]), float(window[1])),
                   vc_hold_levels=levels, hold_settle_s=settle, r=r, c1=c1, c2=c2,
                   pump_vctrl=vctrl, pump_up=up, pump_down=down, reset_width_s=reset_width,
                   band_vctrl=band_vctrl, band_hz=band_hz, replica_pole_hz=pole,
                   divider_delay_s=delay, source=source)

    # BAND CURVES

    def __post_init__(self):
        curves = [PchipInterpolator(self.band_vctrl, row) for row in self.band_hz]
        object.__setattr__(self, "_curves", curves)
        object.__setattr__(self, "_end_slopes", [(curve(self.band_vctrl[0], 1), curve(self.band_vctrl[-1], 1))
                                                 for curve in curves])

    def band_frequency(self, band, vctrl):
        """Ring frequency (Hz): a monotone cubic through the measured points inside the window,
        straight on with the end slopes outside it."""
        v = np.asarray(vctrl, dtype=float)
        low, high = self.band_vctrl[0], self.band_vctrl[-1]
        slope_low, slope_high = self._end_slopes[band]
        frequency = (self._curves[band](np.clip(v, low, high))
                     + np.where(v < low, (v - low) * slope_low, 0.0)
                     + np.where(v > high, (v - high) * slope_high, 0.0))
        return np.maximum(frequency, MIN_FREQUENCY)

    def kvco(self, band, vctrl):
        """Local gain (Hz/V) of the band curve."""
        dv = 1e-4
        return float((self.band_frequency(band, vctrl + dv) - self.band_frequency(band, vctrl - dv)) / (2 * dv))

    def locked_vctrl(self, band, n, scale=1.0):
        """vctrl at which the band gives N times the reference, or None beyond the rails."""
        target = n * F_REF / scale
        low, high = 0.0, self.vdd
        if not self.band_frequency(band, low) <= target <= self.band_frequency(band, high):
            return None
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.band_frequency(band, middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    # PUMP

    def pump_currents(self, n, vctrl):
        """Up and down currents (A) of the pump at N and vctrl."""
        return (float(np.interp(vctrl, self.pump_vctrl, self.pump_up[n])),
                float(np.interp(vctrl, self.pump_vctrl, self.pump_down[n])))


def load(name):
    """A parameter set: a corner's committed set by name, or a JSON file by path."""
    path = name if os.path.sep in name or name.endswith(".json") else os.path.join(PARAMS_FOLDER, f"{name}.json")
    if not os.path.isfile(path):
        raise ParameterError(f"no parameter set {path}")
    with open(path) as handle:
        try:
            data = json.load(handle)
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: {error}") from None
    return Params.from_dict(data)


# WAVEFORMS

class Waveform:
    """constant + slope t + sum of amplitude exp(-t / tau), t from the start of a segment."""

    def __init__(self, constant, slope=0.0, terms=()):
        self.constant = constant
        self.slope = slope
        self.terms = [(amplitude, tau) for amplitude, tau in terms if amplitude != 0.0]

    def __call__(self, t):
        value = self.constant + self.slope * t
        for amplitude, tau in self.terms:
            value = value + amplitude * np.exp(-t / tau)
        return value

    def lag(self, tau, start):
        """First-order lag with time constant tau, starting from `start`."""
        terms = []
        for amplitude, term_tau in self.terms:
            if abs(term_tau - tau) < 1e-6 * tau:
                # equal time constants: nudge one, the error is far below a femtosecond
                term_tau *= 1 + 1e-5
            terms.append((amplitude * term_tau / (term_tau - tau), term_tau))
        forced = Waveform(self.constant - self.slope * tau, self.slope, terms)
        return Waveform(forced.constant, forced.slope, forced.terms + [(start - forced(0.0), tau)])


# GAUSS-LEGENDRE NODES FOR THE PHASE INTEGRAL
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(12)


# LOOP

class EdgeLoop:
    def __init__(self, params, band=8, div_sel=2, vc_hold=1):
        if not isinstance(params, Params):
            raise ParameterError("EdgeLoop needs a Params set")
        self.params = params
        self._check_controls(band, div_sel, vc_hold)
        self.band, self.div_sel, self.vc_hold = band, div_sel, vc_hold
        self.frequency_scale = 1.0

        level = params.vc_hold_levels[HOLD_LEVELS.get(vc_hold, "v_mid")]
        self.v_c1 = level                   # C1 node
        self.vctrl = level                  # C2 node, the control voltage
        self.v_ring = level                 # what the ring follows, behind the replica pole

        self.time = 0.0                     # reference edge reached; its edge has been applied
        self._now = 0.0
        self._shift = 0.0
        self._index = 0
        self.phase = 0.0                    # output cycles
        self._next_count = float(self.n)    # phase of the next divider output
        self._pending_fb = []
        self.up = False
        self.down = False
        self._reset_at = None
        if vc_hold == 0:
            self._pfd_edge("up", 0.0)

    # CONTROLS

    @property
    def n(self):
        return DIVIDE_RATIOS[self.div_sel]

    @staticmethod
    def _check_controls(band, div_sel, vc_hold):
        for name, value, limit in (("band", band, BAND_COUNT), ("div_sel", div_sel, 4), ("vc_hold", vc_hold, 4)):
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, np.integer))
                                      or not 0 <= value < limit):
                raise ValueError(f"{name} = {value!r} is not a code from 0 to {limit - 1}")

    def set_controls(self, band=None, div_sel=None, vc_hold=None):
        """New controls from the current time on; a new divide ratio starts with the next divider cycle."""
        self._check_controls(band, div_sel, vc_hold)
        if band is not None:
            self.band = int(band)
        if div_sel is not None:
            self.div_sel = int(div_sel)
        if vc_hold is not None:
            self.vc_hold = int(vc_hold)
            if self.vc_hold:
                self.up = self.down = False
                self._reset_at = None

    def shift_reference(self, seconds):
        """Move every reference edge after the current one."""
        if not -T_REF < seconds < T_REF:
            raise ValueError("a reference shift must be under one reference period")
        self._shift += seconds

    # LOCKED START

    @classmethod
    def in_lock(cls, params, band, div_sel, vctrl=None, phase=0.0):
        """A loop settled at vctrl (the band's locked vctrl if None), its feedback `phase`
        seconds after the reference edge at time 0 (negative: ahead)."""
        loop = cls(params, band=band, div_sel=div_sel, vc_hold=0)
        if vctrl is None:
            vctrl = params.locked_vctrl(band, loop.n)
            if vctrl is None:
                raise ValueError(f"band {band} cannot reach N = {loop.n} times the reference")
        loop.v_c1 = loop.vctrl = loop.v_ring = float(vctrl)
        frequency = params.band_frequency(band, vctrl) * loop.frequency_scale

        loop.up = loop.down = False
        loop._reset_at = None
        loop._pending_fb = []
        count_at = phase - params.divider_delay_s
        if count_at > 0:
            loop.phase = loop._next_count - frequency * count_at
        else:
            loop.phase = -frequency * count_at
            loop._next_count = float(loop.n)
        if phase > 0:
            loop._pfd_edge("up", 0.0)
            if count_at <= 0:
                loop._pending_fb.append(phase)
        else:
            loop._pfd_edge("down", phase)
            loop._pfd_edge("up", 0.0)
        return loop

    # SIMULATION

    def run_reference_cycle(self):
        """Run to the next reference edge and apply it; the feedback edges on the way, in order."""
        self._index += 1
        end = self._index * T_REF + self._shift
        if end <= self._now:
            raise ValueError("the next reference edge lies in the past")
        edges = []
        while True:
            events = [end]
            if self._reset_at is not None:
                events.append(self._reset_at)
            if self._pending_fb:
                events.append(self._pending_fb[0])
            stop = min(events)
            if self._pumping():
                stop = min(stop, self._now + PUMP_REFRESH)
            segment = self._segment()
            crossing = self._crossing(segment, stop - self._now)
            if crossing is not None:
                self._advance(segment, crossing)
                self._pending_fb.append(self._now + self.params.divider_delay_s)
                self._next_count += self.n
                continue
            self._advance(segment, stop - self._now)
            if self._pending_fb and self._pending_fb[0] <= self._now + TIME_TOLERANCE:
                edge = self._pending_fb.pop(0)
                edges.append(edge)
                self._pfd_edge("down", edge)
            elif self._reset_at is not None and self._reset_at <= self._now + TIME_TOLERANCE:
                self.up = self.down = False
                self._reset_at = None
            elif stop == end:
                self._pfd_edge("up", end)
                break
        self.time = end
        return edges

    def _pfd_edge(self, side, t):
        if self.vc_hold or self._reset_at is not None:
            return
        if side == "up":
            self.up = True
        else:
            self.down = True
        if self.up and self.down:
            self._reset_at = t + self.params.reset_width_s

    def _pumping(self):
        return self.up != self.down or (self.up and self.down)

    def _segment(self):
        """Waveforms of the C1 node, vctrl and the ring's control over the next stretch."""
        p = self.params
        if self.vc_hold:
            # The held C1 node settles to the level as measured, and vctrl follows it through R.
            level = p.vc_hold_levels[HOLD_LEVELS[self.vc_hold]]
            tau_hold, tau_c2 = p.hold_settle_s, p.r * p.c2
            if abs(tau_hold - tau_c2) < 1e-6 * tau_c2:
                tau_hold *= 1 + 1e-5
            c1_node = Waveform(level, 0.0, [(self.v_c1 - level, tau_hold)])
            carried = (self.v_c1 - level) * tau_hold / (tau_hold - tau_c2)
            vctrl = Waveform(level, 0.0, [(carried, tau_hold), (self.vctrl - level - carried, tau_c2)])
        else:
            # Charge on both capacitors grows with the pump current, and their difference
            # settles through R with the series capacitance.
            up, down = p.pump_currents(self.n, self.vctrl)
            current = up * self.up - down * self.down
            total = p.c1 + p.c2
            tau = p.r * p.c1 * p.c2 / total
            charge = p.c1 * self.v_c1 + p.c2 * self.vctrl
            difference = self.vctrl - self.v_c1
            final_difference = current * p.r * p.c1 / total
            vctrl = Waveform((charge + p.c1 * final_difference) / total, current / total,
                             [(p.c1 * (difference - final_difference) / total, tau)])
            c1_node = Waveform((charge - p.c2 * final_difference) / total, current / total,
                               [(-p.c2 * (difference - final_difference) / total, tau)])
        ring = vctrl.lag(1.0 / (2 * math.pi * p.replica_pole_hz), self.v_ring)
        return c1_node, vctrl, ring

    def _frequency(self, ring, t):
        return self.params.band_frequency(self.band, ring(t)) * self.frequency_scale

    def _cycles(self, ring, duration):
        """Output cycles over the first `duration` of a segment."""
        if duration <= 0:
            return 0.0
        pieces = max(1, int(math.ceil(duration / 0.5e-9)))
        bounds = np.linspace(0.0, duration, pieces + 1)
        total = 0.0
        for start, stop in zip(bounds[:-1], bounds[1:]):
            half = 0.5 * (stop - start)
            total += half * float(np.dot(_WEIGHTS, self._frequency(ring, start + half * (_NODES + 1))))
        return total

    def _crossing(self, segment, duration):
        """Time into the segment at which the phase reaches the next divider output, if within duration."""
        ring = segment[2]
        needed = self._next_count - self.phase
        if self._cycles(ring, duration) < needed:
            return None
        low, high = 0.0, duration
        t = min(duration, needed / self._frequency(ring, 0.0))
        for _ in range(60):
            error = self._cycles(ring, t) - needed
            if error < 0:
                low = t
            else:
                high = t
            if high - low < TIME_TOLERANCE:
                break
            step = t - error / self._frequency(ring, t)
            t = step if low < step < high else 0.5 * (low + high)
        return high

    def _advance(self, segment, duration):
        c1_node, vctrl, ring = segment
        self.phase += self._cycles(ring, duration)
        self.v_c1 = float(c1_node(duration))
        self.vctrl = float(vctrl(duration))
        self.v_ring = float(ring(duration))
        self._now += duration

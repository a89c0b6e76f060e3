"""Reference-cycle model of the kuntap loop, built from block measurements at one corner."""

import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np
from numba import njit

from . import bands, measure, spice

PARAMETERS = spice.ROOT / "kuntap" / "parameters"
CORNERS = ["tt", "ss_hot", "ff_cold"]
NOMINAL_HZ = 75e6

# vctrl of this many cycles back can still move the compared edge
TAPS = 6
# cycles of comparator start-up that the model carries at most
STARTUP_CYCLES = 64
VALID_SAMPLES = 2
PD_SMALL = 30e-12
STEP = 0.005
LOCK_ERROR = 100e-12

# parameter sets

@dataclasses.dataclass(frozen=True)
class Parameters:
    corner: str
    v_preset: float
    theta_under: float
    theta_over: float
    c_loop: float
    preset_tau: float
    leak_awake: float
    leak_standby: float
    recovery_sink: float
    recovery_source: float
    cal_current: float
    rail_response: tuple
    pd_startup_power_up: tuple
    pd_startup_standby: tuple
    bias_restart: float
    range_low: float
    range_high: float
    line_vctrl: tuple
    line_delay: tuple
    line_measured: tuple
    delay_at_preset: tuple
    shape_band: int
    pd_p8_late: tuple
    pd_trims: tuple
    pd_charge: tuple
    raw: dict = dataclasses.field(default=None, compare=False, repr=False)

    def delay(self, vctrl, band):
        """P0-to-P8 delay of the open line, in seconds; inf where the line passes no edge."""
        curve = _curve(self)
        return float(_delay(float(vctrl), curve[0], curve[1], curve[2], curve[3], _band_scale(self, band)))

    def charge(self, error, trim):
        """Pump charge into vctrl in one cycle for an error T - D, in coulombs."""
        errors, charges = _charge_curve(self, trim)
        return float(np.interp(error, errors, charges))

    def kpd(self, trim):
        """Small-signal gain: charge into vctrl per second of P8 lateness."""
        errors, charges = _charge_curve(self, trim)
        small = np.abs(errors) <= PD_SMALL
        return float(-np.polyfit(errors[small], charges[small], 1)[0])


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"parameter {name} is not a finite number: {value!r}")
    if positive and not value > 0:
        raise ValueError(f"parameter {name} must be positive: {value!r}")
    return float(value)


def _numbers(values, name, length=None, positive=False):
    if not isinstance(values, list) or not values:
        raise ValueError(f"parameter {name} is not a list of numbers")
    if length is not None and len(values) != length:
        raise ValueError(f"parameter {name} has {len(values)} values, {length} expected")
    return tuple(_number(v, f"{name}[{i}]", positive) for i, v in enumerate(values))


def parameters_from_dict(data, corner=None):
    """Check a measured set and turn it into Parameters; ValueError on any missing or garbled entry."""
    if not isinstance(data, dict):
        raise ValueError("parameter set is not a JSON object")
    try:
        line, pdcp = data["line"], data["pdcp"]
        if not isinstance(line, dict) or not isinstance(pdcp, dict):
            raise ValueError("line and pdcp must be objects")
        vctrl = _numbers(line["vctrl_v"], "line.vctrl_v")
        delay = _numbers(line["delay_s"], "line.delay_s", len(vctrl), positive=True)
        measured = line["measured"]
        if (not isinstance(measured, list) or len(measured) != len(vctrl)
                or not all(isinstance(m, bool) for m in measured)):
            raise ValueError("parameter line.measured is not a list of booleans matching line.vctrl_v")
        if any(b <= a for a, b in zip(vctrl, vctrl[1:])):
            raise ValueError("parameter line.vctrl_v is not increasing")
        if sum(measured) < 2:
            raise ValueError("line curve holds fewer than two measured points")
        shape_band = line["shape_band"]
        if not isinstance(shape_band, int) or not 0 <= shape_band < 8:
            raise ValueError(f"parameter line.shape_band is not a band code: {shape_band!r}")
        at_preset = _numbers(line["delay_at_preset_s"], "line.delay_at_preset_s", 8, positive=True)
        late = _numbers(pdcp["p8_late_s"], "pdcp.p8_late_s")
        trims = pdcp["trims"]
        if (not isinstance(trims, list) or not trims
                or not all(isinstance(t, int) and not isinstance(t, bool) and 0 <= t <= 15 for t in trims)
                or len(set(trims)) != len(trims)):
            raise ValueError(f"parameter pdcp.trims is not a list of distinct trim codes: {trims!r}")
        charges = pdcp["charge_c"]
        if not isinstance(charges, list) or len(charges) != len(trims):
            raise ValueError("parameter pdcp.charge_c needs one list a trim code")
        charge = tuple(_numbers(c, f"pdcp.charge_c[{i}]", len(late)) for i, c in enumerate(charges))
        if len(set(late)) != len(late):
            raise ValueError("parameter pdcp.p8_late_s repeats an error")
        parameters = Parameters(
            corner=str(data["corner"]),
            v_preset=_number(data["v_preset_v"], "v_preset_v", positive=True),
            theta_under=_number(data["theta_under"], "theta_under", positive=True),
            theta_over=_number(data["theta_over"], "theta_over", positive=True),
            c_loop=_number(data["c_loop_f"], "c_loop_f", positive=True),
            preset_tau=_number(data["preset_tau_s"], "preset_tau_s", positive=True),
            leak_awake=_number(data["leak_awake_a"], "leak_awake_a"),
            leak_standby=_number(data["leak_standby_a"], "leak_standby_a"),
            recovery_sink=_number(data["recovery_sink_a"], "recovery_sink_a", positive=True),
            recovery_source=_number(data["recovery_source_a"], "recovery_source_a", positive=True),
            cal_current=_number(data["cal_current_a"], "cal_current_a", positive=True),
            rail_response=_numbers(data["rail_response"], "rail_response"),
            pd_startup_power_up=_numbers(data["pd_startup_power_up"], "pd_startup_power_up"),
            pd_startup_standby=_numbers(data["pd_startup_standby"], "pd_startup_standby"),
            bias_restart=_number(data["bias_restart_s"], "bias_restart_s"),
            range_low=_number(data["range_low_v"], "range_low_v"),
            range_high=_number(data["range_high_v"], "range_high_v"),
            line_vctrl=vctrl,
            line_delay=delay,
            line_measured=tuple(measured),
            delay_at_preset=at_preset,
            shape_band=shape_band,
            pd_p8_late=late,
            pd_trims=tuple(trims),
            pd_charge=charge,
            raw=data,
        )
    except KeyError as missing:
        raise ValueError(f"parameter set lacks {missing}") from None
    except TypeError as garbled:
        raise ValueError(f"parameter set is garbled: {garbled}") from None
    if not parameters.theta_under < 1 < parameters.theta_over:
        raise ValueError(f"window thresholds {parameters.theta_under}, {parameters.theta_over} "
                         "do not bracket 1")
    if not parameters.range_low < parameters.range_high:
        raise ValueError("range trips out of order")
    response_weights(parameters.rail_response)
    for name in ["pd_startup_power_up", "pd_startup_standby"]:
        if len(getattr(parameters, name)) > STARTUP_CYCLES:
            raise ValueError(f"{name} holds more than {STARTUP_CYCLES} cycles")
    if parameters.bias_restart < 0:
        raise ValueError("bias_restart_s is negative")
    if corner is not None and parameters.corner != corner:
        raise ValueError(f"parameter set is for corner {parameters.corner}, not {corner}")
    return parameters


def load_parameters(corner):
    """The committed parameter set of a corner."""
    if not isinstance(corner, str) or not re.fullmatch(r"[a-z0-9_]+", corner):
        raise ValueError(f"not a corner name: {corner!r}")
    path = PARAMETERS / f"{corner}.json"
    if not path.is_file():
        raise ValueError(f"no parameter set for corner {corner} ({path} missing)")
    return read_parameters(path, corner)


def read_parameters(path, corner):
    """A parameter set from a file, which must be of the corner named."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as missing:
        raise ValueError(f"{path}: {missing}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as garbled:
        raise ValueError(f"{path}: not JSON: {garbled}") from None
    if isinstance(data, dict) and data.get("corner", corner) != corner:
        raise ValueError(f"{path}: a set of corner {data['corner']}, not {corner}")
    return parameters_from_dict(data, corner)


# line and comparator curves

def _pchip_slopes(x, y):
    """Monotone cubic slopes (Fritsch and Carlson) at the knots."""
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros_like(y)
    if len(x) == 2:
        return np.full_like(y, delta[0])
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    slopes[0], slopes[-1] = delta[0], delta[-1]
    return slopes


_CURVES = {}


def _curve(parameters):
    key = id(parameters)
    cached = _CURVES.get(key)
    if cached is not None and cached[0] is parameters:
        return cached[1]
    vctrl = np.array(parameters.line_vctrl)
    delay = np.array(parameters.line_delay)
    measured = np.array(parameters.line_measured)
    dead = vctrl[~measured]
    highest_dead = float(dead.max()) if len(dead) else -np.inf
    keep = measured & (vctrl > highest_dead)
    x, y = vctrl[keep], np.log(delay[keep])
    if len(x) < 2:
        raise ValueError("line curve holds fewer than two measured points above the dead region")
    # Below the lowest measured point nothing was measured. Where a point further down passed no
    # edge the line is taken as dead from there, otherwise its delay is held at that point.
    dead_below = float(x[0]) if len(dead) else -np.inf
    curve = (x, y, _pchip_slopes(x, y), dead_below)
    _CURVES[key] = (parameters, curve)
    return curve


def _band_scale(parameters, band):
    if not 0 <= band < 8:
        raise ValueError(f"band {band} out of range")
    # the shape band's curve holds its own point at the measured v_preset
    return parameters.delay_at_preset[band] / parameters.delay_at_preset[parameters.shape_band]


PDCP = spice.ROOT / "analog" / "kt_pdcp.spice"


def trim_law(netlist=None):
    """(fixed units, units of each window bit) of the comparison window as kt_pdcp draws it.

    The window ramp's capacitance is the fixed units plus the units that each set window bit
    switches on. A trim bit with no window units switches the pump gain instead.
    """
    text = (PDCP if netlist is None else netlist).read_text()
    body = re.search(r"^\.subckt kt_pdcp_window_ramp\b(.*?)^\.ends", text, flags=re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError("kt_pdcp has no kt_pdcp_window_ramp")
    fixed = len(re.findall(r"^Xfixed_\d+\s+ramp\s+vss\s", body.group(1), flags=re.MULTILINE))
    units = [len(re.findall(rf"^Xunit{bit}_\d+\s+trim{bit}\s+vss\s", body.group(1), flags=re.MULTILINE))
             for bit in range(4)]
    if fixed == 0 or not any(units):
        raise ValueError("kt_pdcp_window_ramp: no fixed or switched window units found")
    return fixed, tuple(units)


_LAW = {}


def _law():
    if "law" not in _LAW:
        _LAW["law"] = trim_law()
    return _LAW["law"]


def _window_units(trim):
    fixed, units = _law()
    return fixed + sum(count for bit, count in enumerate(units) if trim >> bit & 1)


def _gain_bits(trim):
    """The trim bits that switch the pump gain, not the window."""
    _, units = _law()
    return sum(1 << bit for bit, count in enumerate(units) if not count and trim >> bit & 1)


def _trim_exponent(parameters):
    """Exponent p of K_pd against the window's capacitance, from measured codes that share their
    pump gain bits."""
    pairs = [(t, k) for k, t in enumerate(parameters.pd_trims)]
    points = {}
    for trim, index in pairs:
        points.setdefault(_gain_bits(trim), []).append((_window_units(trim), _measured_kpd(parameters, index)))
    fits = [group for group in points.values() if len({w for w, _ in group}) >= 2]
    if not fits:
        raise ValueError("the trim scaling needs two measured codes of one pump gain and two windows")
    group = max(fits, key=len)
    return float(np.polyfit(np.log([w for w, _ in group]), np.log([g for _, g in group]), 1)[0])


def _measured_kpd(parameters, index):
    late = np.array(parameters.pd_p8_late)
    charge = np.array(parameters.pd_charge[index])
    small = np.abs(late) <= PD_SMALL
    gain = float(np.polyfit(late[small], charge[small], 1)[0])
    if not gain > 0:
        raise ValueError(f"comparator gain at trim {parameters.pd_trims[index]} is not positive")
    return gain


def _charge_curve(parameters, trim):
    """(errors T - D ascending, charge into vctrl) at a trim code.

    An unmeasured code takes the nearest measured curve of the same pump gain, scaled by the power
    law that the measured codes give against the window's capacitance.
    """
    if not 0 <= trim <= 15:
        raise ValueError(f"trim {trim} out of range")
    trims = list(parameters.pd_trims)
    same = [k for k in range(len(trims)) if _gain_bits(trims[k]) == _gain_bits(trim)]
    if not same:
        raise ValueError(f"no measured trim code has the pump gain of code {trim}")
    nearest = min(same, key=lambda k: (abs(trims[k] - trim), trims[k]))
    charge = np.array(parameters.pd_charge[nearest])
    if trims[nearest] != trim:
        ratio = _window_units(trim) / _window_units(trims[nearest])
        charge = charge * ratio ** _trim_exponent(parameters)
    errors = -np.array(parameters.pd_p8_late)
    order = np.argsort(errors)
    return errors[order], charge[order]


# per-cycle loop

# state: under_q, over_q, valid samples, error, the under sample before under_q, cycles since the
# bias came back, the comparator's start-up curve (-1 settled, 0 after power-up, 1 after standby)
# and the cycle on it, then vctrl after each of the last TAPS cycles, newest first
(UNDER, OVER, VALID, ERROR, UNDER_BEFORE, SINCE_EXIT, START_CURVE, START_CYCLE, V) = range(9)
SETTLED, POWER_UP, STANDBY_EXIT = -1.0, 0.0, 1.0
# constants of one parameter set, then the weights of the vctrl history
(C_DEAD, C_LOOP, C_LEAK, C_LEAK_STANDBY, C_SINK, C_SOURCE, C_PRESET, C_TAU, C_UNDER, C_OVER,
 C_RANGE_LOW, C_RANGE_HIGH, C_CAL, C_RESTART, C_WEIGHTS) = range(15)


def response_weights(response):
    """Weights of D at the vctrl of each past cycle, newest first, from the share of a vctrl step's
    final delay change that each compared edge sees (the edge in flight first)."""
    shares = [float(h) for h in response]
    if not shares or len(shares) >= TAPS or not all(0 <= h <= 1.5 for h in shares):
        raise ValueError(f"rail response {response!r}: one to {TAPS - 1} shares between 0 and 1.5")
    weights = [shares[0]] + [b - a for a, b in zip(shares, shares[1:])] + [1 - shares[-1]]
    return weights + [0.0] * (TAPS - len(weights))


@njit(cache=True)
def _delay(v, xs, ys, ms, dead_below, scale):
    if v < dead_below:
        return np.inf
    n = len(xs)
    if v <= xs[0]:
        y = ys[0]
    elif v >= xs[n - 1]:
        y = ys[n - 1] + ms[n - 1] * (v - xs[n - 1])
    else:
        i = 0
        while v > xs[i + 1]:
            i += 1
        h = xs[i + 1] - xs[i]
        t = (v - xs[i]) / h
        y = ((1 + 2 * t) * (1 - t) ** 2 * ys[i] + t * (1 - t) ** 2 * h * ms[i]
             + t * t * (3 - 2 * t) * ys[i + 1] + t * t * (t - 1) * h * ms[i + 1])
    return scale * np.exp(y)


@njit(cache=True)
def _startup_gain(state, curve, up, exit_):
    """The comparator's charge as a share of its settled charge in this cycle of its start-up."""
    if curve == SETTLED:
        return 1.0
    shares = exit_ if curve == STANDBY_EXIT else up
    k = int(state[START_CYCLE])
    state[START_CYCLE] += 1
    if k >= len(shares):
        state[START_CURVE] = SETTLED
        return 1.0
    return shares[k]


@njit(cache=True)
def _cycle(state, constants, xs, ys, ms, scale, errors, charges, up, exit_, period, preset, pump_en,
           standby, cal):
    """Advance one reference cycle; returns the flags sampled in it."""
    c = constants
    if standby:
        # no edges, no bias: vctrl drifts by leakage and the flags are cleared
        v = state[V] + c[C_LEAK_STANDBY] * period / c[C_LOOP]
        for j in range(TAPS):
            state[V + j] = v
        state[UNDER] = 0.0
        state[UNDER_BEFORE] = 0.0
        state[OVER] = 0.0
        state[VALID] = 0.0
        state[ERROR] = np.nan
        state[SINCE_EXIT] = 0.0
        state[START_CURVE] = STANDBY_EXIT
        state[START_CYCLE] = 0.0
        return False, False

    # Until kt_bias has restarted nothing but leakage acts on vctrl and the window generator
    # takes no sample.
    bias_up = state[SINCE_EXIT] * period >= c[C_RESTART]
    state[SINCE_EXIT] += 1

    # edge compared in this cycle, moved by the rails' response to the vctrl of past cycles
    delay = 0.0
    for j in range(TAPS):
        weight = c[C_WEIGHTS + j]
        if weight != 0:
            delay += weight * _delay(state[V + j], xs, ys, ms, c[C_DEAD], scale)
    if not np.isfinite(delay):
        delay = np.inf
    error = period - delay
    state[ERROR] = error

    # Pump and recovery follow the samples registered at the start of the cycle. pwin closes on
    # one sample out of the window, and the sink waits for two under samples in a row.
    # The comparator's start-up list runs from the standby exit, whose run holds the bias return,
    # or from power-up once the bias is back. A pwin that rises again does not restart it: the
    # loop bench's short transistor run starts with the window generator's flops cleared and
    # shows the full gain by its step.
    valid = state[VALID] >= VALID_SAMPLES and bias_up
    paired = valid and state[UNDER] == 0 and state[OVER] == 0 and not np.isinf(delay)
    gain = 0.0
    if bias_up or state[START_CURVE] == STANDBY_EXIT:
        gain = _startup_gain(state, state[START_CURVE], up, exit_)
    charge = c[C_LEAK] * period
    if paired and pump_en:
        charge += gain * np.interp(error, errors, charges)
    if cal and bias_up:
        charge += c[C_CAL] * period
    if valid and not preset:
        if state[UNDER] != 0 and state[UNDER_BEFORE] != 0:
            charge -= c[C_SINK] * period
        if state[OVER] != 0:
            charge += c[C_SOURCE] * period
    v = state[V] + charge / c[C_LOOP]
    if preset and bias_up:
        v = c[C_PRESET] + (v - c[C_PRESET]) * np.exp(-period / c[C_TAU])
    for j in range(TAPS - 1, 0, -1):
        state[V + j] = state[V + j - 1]
    state[V] = v

    # window sample of this cycle's edge, and the range comparators
    under = delay < c[C_UNDER] * period
    over = delay > c[C_OVER] * period
    under_flag = under and state[UNDER] != 0
    state[UNDER_BEFORE] = state[UNDER]
    state[UNDER] = 1.0 if under else 0.0
    state[OVER] = 1.0 if over else 0.0
    if bias_up:
        state[VALID] += 1
    if state[VALID] < VALID_SAMPLES:
        return False, False
    return under_flag or v < c[C_RANGE_LOW], over or v > c[C_RANGE_HIGH]


@njit(cache=True)
def _run(state, constants, xs, ys, ms, scale, errors, charges, up, exit_, periods, preset, pump_en):
    out = np.empty(len(periods))
    for k in range(len(periods)):
        _cycle(state, constants, xs, ys, ms, scale, errors, charges, up, exit_, periods[k], preset,
               pump_en, False, False)
        out[k] = state[ERROR]
    return out


def _constants(parameters, response):
    x, y, m, dead = _curve(parameters)
    p = parameters
    return np.array([dead, p.c_loop, p.leak_awake, p.leak_standby, p.recovery_sink, p.recovery_source,
                     p.v_preset, p.preset_tau, p.theta_under, p.theta_over, p.range_low, p.range_high,
                     p.cal_current, p.bias_restart, *response_weights(response)])


class Loop:
    """The loop cycle by cycle, driven by the controller's pins."""

    def __init__(self, parameters, reference_hz=NOMINAL_HZ, vctrl=None, response=None):
        """vctrl None is power-up: vctrl at 0 V, the bias restarting and the comparator following
        its power-up start-up once the bias is back. A given vctrl starts with both settled."""
        self.parameters = parameters
        self.reference_hz = reference_hz
        self.response = parameters.rail_response if response is None else tuple(response)
        if vctrl is None:
            start, since, curve = 0.0, 0.0, POWER_UP
        else:
            start, since, curve = float(vctrl), 1e9, SETTLED
        self._state = np.array([0.0, 0.0, 0.0, np.nan, 0.0, since, curve, 0.0] + [start] * TAPS)
        self._startup = (np.array(parameters.pd_startup_power_up), np.array(parameters.pd_startup_standby))
        self._trim_curves = {}

    @property
    def vctrl(self):
        return float(self._state[V])

    @property
    def error_s(self):
        """T - D of the last cycle's compared edge, positive when P8 arrives early.

        nan in standby, minus infinity where the line passes no edge.
        """
        return float(self._state[ERROR])

    def _tables(self, band, trim):
        p = self.parameters
        key = (id(p), band, trim)
        if key not in self._trim_curves or self._trim_curves[key][0] is not p:
            x, y, m, _ = _curve(p)
            errors, charges = _charge_curve(p, trim)
            self._trim_curves[key] = (p, _constants(p, self.response), x, y, m, _band_scale(p, band),
                                      errors, charges)
        return self._trim_curves[key][1:]

    def cycle(self, band, trim, preset, pump_en, standby, cal=False):
        constants, x, y, m, scale, errors, charges = self._tables(int(band), int(trim))
        under, over = _cycle(self._state, constants, x, y, m, scale, errors, charges, *self._startup,
                             1.0 / self.reference_hz, bool(preset), bool(pump_en), bool(standby),
                             bool(cal))
        return bool(under), bool(over)

    def run(self, band, trim, periods, preset=False, pump_en=True):
        """Many cycles at fixed pins; returns the error of each."""
        constants, x, y, m, scale, errors, charges = self._tables(int(band), int(trim))
        return _run(self._state, constants, x, y, m, scale, errors, charges, *self._startup,
                    np.asarray(periods, dtype=float), bool(preset), bool(pump_en))


# figures

def lock_vctrl(parameters, band, period=1 / NOMINAL_HZ):
    """vctrl at which the open line's delay equals the period, by bisection."""
    low, high = 0.0, 2.0
    if not parameters.delay(high, band) < period < parameters.delay(low, band):
        raise ValueError(f"band {band}: no vctrl from {low} to {high} V gives D = T")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if parameters.delay(middle, band) > period:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def line_gain(parameters, band, vctrl, step=1e-3):
    """-dD/dvctrl in s/V."""
    return (parameters.delay(vctrl - step, band) - parameters.delay(vctrl + step, band)) / (2 * step)


def band_search(parameters, reference_hz=NOMINAL_HZ, start=3):
    """The band the controller accepts, from the delays at v_preset; an end band when none fits."""
    if not np.all(np.diff(parameters.delay_at_preset) > 0):
        raise ValueError("delay at v_preset does not rise with the band code")
    return bands.search_band(parameters.delay_at_preset, 1 / reference_hz,
                             parameters.theta_under, parameters.theta_over, start)


def loop_factor(parameters, band, trim, reference_hz=NOMINAL_HZ):
    vctrl = lock_vctrl(parameters, band, 1 / reference_hz)
    return parameters.kpd(trim) * line_gain(parameters, band, vctrl) / parameters.c_loop


def bandwidth_hz(a, reference_hz=NOMINAL_HZ):
    """-3 dB frequency of the sampled closed loop a/(z - 1 + a), found on the unit circle."""
    if not 0 < a < 1:
        raise ValueError(f"loop factor {a} outside 0 to 1")

    def gain(f):
        z = np.exp(2j * np.pi * f / reference_hz)
        return abs(a / (z - 1 + a)) ** 2

    low, high = 0.0, reference_hz / 2
    if gain(high) >= 0.5:
        raise ValueError(f"loop factor {a}: no -3 dB point below half the reference")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if gain(middle) > 0.5:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def settle(parameters, band, trim, start_vctrl, periods, response=None):
    """Per-cycle errors T - D of the loop in track from start_vctrl, one reference period a cycle."""
    periods = np.asarray(periods, dtype=float)
    loop = Loop(parameters, 1 / periods[0], start_vctrl, response=response)
    return loop.run(band, trim, periods)


def step_response(parameters, band, trim, response=None, before=400, after=400, step=STEP,
                  reference_hz=NOMINAL_HZ):
    """Errors after a reference period step from lock; the step falls at cycle `before`."""
    period = 1 / reference_hz
    periods = np.concatenate([np.full(before, period), np.full(after, period * (1 + step))])
    return settle(parameters, band, trim, lock_vctrl(parameters, band, period), periods, response)


def step_time_constant(parameters, band, trim, response=None, reference_hz=NOMINAL_HZ):
    """Settling time constant in reference cycles after a +0.5 % period step from lock.

    A log-linear fit from the peak of the decay down to its floor, over 400 cycles. The loop bench
    sizes its step segment from it, and compares the transistors with the model's own errors on
    the short run's stimulus instead.
    """
    before = 400
    errors = step_response(parameters, band, trim, response, before=before, reference_hz=reference_hz)
    cycles = np.arange(len(errors), dtype=float)
    return measure.settle_tau(cycles, errors, before - 0.5)


def overshoot_pct(errors, before):
    """Largest swing past the final value after the step, as a percentage of the initial excursion."""
    after = errors[before:]
    final = after[-len(after) // 4:].mean()
    excursion = after[0] - final
    if excursion == 0:
        raise ValueError("the step moved nothing")
    past = float((-(after - final) / excursion).max())
    # rounding in the final value alone is no overshoot
    return past * 100 if past > 1e-9 else 0.0

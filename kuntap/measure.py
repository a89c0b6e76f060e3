"""Edge timing, lock and settling measurements on simulated waveforms."""

from dataclasses import dataclass

import numpy as np

LOCK_WANDER_MAX = 5e-12
LOCK_ERROR_MAX = 100e-12
LOCK_START_FRACTION = 0.1
SETTLE_MIN_POINTS = 4


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    return array


def _in_window(edges, window):
    start, stop = window
    if not stop > start:
        raise ValueError(f"window {window} is empty")
    edges = _vector(edges, "edges")
    return edges[(edges >= start) & (edges < stop)]


def crossings(t, v, level, rising=True):
    """Times at which v crosses level in one direction, interpolated linearly."""
    t = _vector(t, "t")
    v = _vector(v, "v")
    if len(t) != len(v):
        raise ValueError(f"t has {len(t)} points, v has {len(v)}")

    offset = v - level
    before, after = offset[:-1], offset[1:]
    if rising:
        index = np.flatnonzero((before < 0) & (after >= 0))
    else:
        index = np.flatnonzero((before > 0) & (after <= 0))

    fraction = -before[index] / (after[index] - before[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def pair_errors(t_p0, t_p8, period):
    """P0-to-P8 error of every P8 rising edge against its nearest P0 edge.

    Returns (P8 edge times, errors); an error is positive when P8 is late.
    """
    t_p0 = np.sort(_vector(t_p0, "t_p0"))
    t_p8 = _vector(t_p8, "t_p8")
    if len(t_p0) == 0 or len(t_p8) == 0:
        raise ValueError("no P0 or no P8 edges")
    if not period > 0:
        raise ValueError(f"period {period} is not positive")

    # nearest P0 edge
    following = np.searchsorted(t_p0, t_p8)
    right = np.minimum(following, len(t_p0) - 1)
    left = np.maximum(following - 1, 0)
    take_left = np.abs(t_p8 - t_p0[left]) <= np.abs(t_p0[right] - t_p8)
    nearest = np.where(take_left, t_p0[left], t_p0[right])

    errors = t_p8 - nearest
    unpaired = np.abs(errors) > period / 2
    if np.any(unpaired):
        first = t_p8[np.argmax(unpaired)]
        raise ValueError(f"P8 edge at {first:.6e} s has no P0 edge within half a period")
    return t_p8, errors


def tie_pp(edges, window):
    """Peak-to-peak time interval error of the edges in window (t0, t1).

    The ideal edges are a least-squares line through the edge times against
    their count. Returns (peak-to-peak error, mean period), both in seconds.
    """
    edges = np.sort(_in_window(edges, window))
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} edges in the window, at least 3 needed")

    count = np.arange(len(edges))
    period, start = np.polyfit(count, edges - edges[0], 1)
    residual = edges - edges[0] - (start + period * count)
    return float(residual.max() - residual.min()), float(period)


@dataclass(frozen=True)
class LockResult:
    locked: int
    static_error: float
    wander: float
    mean_magnitude: float


def _flag_high(flag, name):
    flag = np.asarray(flag, dtype=bool)
    if flag.size == 0:
        raise ValueError(f"{name} has no samples in the window")
    return bool(flag.any())


def lock_decision(times, errors, start_error, vunder, vover, lane_edges_ok, cycles=16):
    """Lock decision over the last `cycles` compared edge pairs.

    vunder and vover are booleans, or boolean samples taken inside that window.
    Figures are in seconds.
    """
    times = _vector(times, "times")
    errors = _vector(errors, "errors")
    if len(times) != len(errors):
        raise ValueError(f"{len(times)} times against {len(errors)} errors")
    if len(errors) < cycles:
        raise ValueError(f"{len(errors)} compared pairs, {cycles} needed")

    # last cycles
    window = errors[-cycles:]
    mean = window.mean()
    wander = window.max() - window.min()
    mean_magnitude = np.abs(window).mean()

    # criteria
    locked = (
        wander < LOCK_WANDER_MAX
        and mean_magnitude < LOCK_ERROR_MAX
        and mean_magnitude < LOCK_START_FRACTION * abs(start_error)
        and not _flag_high(vunder, "vunder")
        and not _flag_high(vover, "vover")
        and bool(lane_edges_ok)
    )
    return LockResult(
        locked=int(locked),
        static_error=float(abs(mean)),
        wander=float(wander),
        mean_magnitude=float(mean_magnitude),
    )


def settle_tau(times, errors, t_step):
    """Time constant in seconds of the error's exponential settling after t_step."""
    times = _vector(times, "times")
    errors = _vector(errors, "errors")
    if len(times) != len(errors):
        raise ValueError(f"{len(times)} times against {len(errors)} errors")

    after = times > t_step
    times, errors = times[after], errors[after]
    if len(errors) < 4 * SETTLE_MIN_POINTS:
        raise ValueError(f"{len(errors)} pairs after the step, too short to fit")

    # final value and excursion
    tail = errors[-(len(errors) // 4):]
    final = tail.mean()
    excursion = errors - final
    sign = 1.0 if excursion[np.argmax(np.abs(excursion))] > 0 else -1.0
    excursion *= sign
    peak_index = int(np.argmax(excursion))
    peak = excursion[peak_index]

    # The last quarter must move by under 5% of the step, which asks for a
    # record of about four time constants; a shorter one biases the final value.
    spread = tail.max() - tail.min()
    if not peak > 0 or spread > 0.05 * peak:
        raise ValueError("error does not settle within the record")

    # log-linear fit from the peak down to the floor
    floor = max(0.1 * peak, 2 * spread)
    below = np.flatnonzero(excursion[peak_index:] <= floor)
    stop = peak_index + (below[0] if len(below) else len(excursion) - peak_index)
    if stop - peak_index < SETTLE_MIN_POINTS:
        raise ValueError(f"{stop - peak_index} points above the floor, too short to fit")

    slope, _ = np.polyfit(times[peak_index:stop], np.log(excursion[peak_index:stop]), 1)
    if not slope < 0:
        raise ValueError("error does not decay after the step")
    return float(-1.0 / slope)


def lane_edges_ok(lane_edges_list, window, expected_per_lane):
    """True when every lane has exactly the expected rising edges in window."""
    if len(lane_edges_list) == 0:
        raise ValueError("no lanes given")
    return all(len(_in_window(edges, window)) == expected_per_lane for edges in lane_edges_list)


def exponential_fit(errors, skip=1):
    """Fit e[k] = final + amplitude * ratio**k to a per-cycle error record after a step.

    The first `skip` samples are left out, because the edge in flight at the step sees only
    part of the first correction. The ratio is searched on a fine grid and the two linear terms
    solved for each; returns (final, amplitude, ratio) in the units of errors.
    """
    errors = _vector(errors, "errors")[skip:]
    if len(errors) < 2 * SETTLE_MIN_POINTS:
        raise ValueError(f"{len(errors)} cycles to fit, at least {2 * SETTLE_MIN_POINTS} needed")
    count = np.arange(len(errors), dtype=float)
    best = None
    for ratio in np.linspace(0.02, 0.995, 1947):
        basis = np.column_stack([np.ones_like(count), ratio ** count])
        coefficients, *_ = np.linalg.lstsq(basis, errors, rcond=None)
        residual = float(np.sum((basis @ coefficients - errors) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(coefficients[0]), float(coefficients[1]), float(ratio))
    _, final, amplitude, ratio = best
    if ratio >= 0.99:
        raise ValueError("the error does not decay within the record")
    return final, amplitude, ratio


def cycles_constant(ratio):
    """Time constant in reference cycles of a per-cycle decay ratio."""
    if not 0 < ratio < 1:
        raise ValueError(f"decay ratio {ratio} outside 0 to 1")
    return -1.0 / np.log(ratio)

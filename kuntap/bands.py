"""Band coverage of the delay line from the line bench's band table."""

from dataclasses import dataclass

import numpy as np

VCTRL_RANGE = (0.5, 1.2)
REFERENCE_PERIOD = 1 / 75e6
MULTIPLIER = 8


def _delay_curve(vctrl, delay, vctrl_range, measured=None):
    vctrl = np.asarray(vctrl, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != delay.shape or len(vctrl) < 2:
        raise ValueError("band table needs matching vctrl and delay arrays of two points or more")
    measured = np.ones(len(vctrl), bool) if measured is None else np.asarray(measured, dtype=bool)
    if measured.shape != vctrl.shape:
        raise ValueError("band table needs one measured flag a point")
    if np.all(np.diff(vctrl) < 0):
        vctrl, delay, measured = vctrl[::-1], delay[::-1], measured[::-1]
    if not np.all(np.diff(vctrl) > 0):
        raise ValueError("vctrl is not monotonic in the band table")

    # Below a vctrl where the line passed no edge the delays are only lower bounds, so the band
    # counts from the first point above the highest such vctrl.
    first = int(np.flatnonzero(~measured)[-1]) + 1 if not measured.all() else 0
    if len(vctrl) - first < 2:
        raise ValueError("band table holds fewer than two points where the line passes every edge")
    low, high = vctrl_range
    if vctrl[-1] < high or (first == 0 and vctrl[0] > low):
        raise ValueError(
            f"band table spans {vctrl[0]:.3f} to {vctrl[-1]:.3f} V, not {low} to {high} V"
        )
    vctrl, delay = vctrl[first:], delay[first:]
    if not np.all(np.diff(delay) < 0):
        raise ValueError("delay does not fall as vctrl rises in the band table")
    return vctrl, delay


def acquirable_interval(vctrl, delay, v_preset, theta_under, theta_over, vctrl_range=VCTRL_RANGE,
                        measured=None):
    """Reference periods one band can acquire, as (shortest, longest) in seconds.

    measured marks the points where the line passed every edge; the rest count for nothing.
    The interval is empty (shortest >= longest) when the band can acquire none.
    """
    vctrl, delay = _delay_curve(vctrl, delay, vctrl_range, measured)
    if not vctrl[0] <= v_preset <= vctrl[-1]:
        raise ValueError(f"v_preset {v_preset} V lies outside the part of the band table that passes edges")
    if not 0 < theta_under < theta_over:
        raise ValueError(f"window thresholds {theta_under}, {theta_over} out of order")

    # accepted by band search
    delay_preset = np.interp(v_preset, vctrl, delay)
    accepted = (delay_preset / theta_over, delay_preset / theta_under)

    # reachable within the vctrl range
    lowest = max(vctrl_range[0], vctrl[0])
    reachable = (np.interp(vctrl_range[1], vctrl, delay), np.interp(lowest, vctrl, delay))

    return float(max(accepted[0], reachable[0])), float(min(accepted[1], reachable[1]))


@dataclass(frozen=True)
class BandCoverage:
    intervals: list
    fout_min_mhz: float
    fout_max_mhz: float
    band_overlap_min_pct: float


def _fout_mhz(period):
    return MULTIPLIER / period / 1e6


def band_coverage(
    table,
    v_preset,
    theta_under,
    theta_over,
    vctrl_range=VCTRL_RANGE,
    reference_period=REFERENCE_PERIOD,
):
    """Output range the loop can acquire and the least overlap of adjacent bands.

    table holds one (vctrl, delay) or (vctrl, delay, measured) tuple of arrays per band, in band
    code order.
    """
    if len(table) < 2:
        raise ValueError("band coverage needs two bands or more")
    intervals = [
        acquirable_interval(*band[:2], v_preset, theta_under, theta_over, vctrl_range, *band[2:])
        for band in table
    ]
    empty = [band for band, (shortest, longest) in enumerate(intervals) if shortest >= longest]
    if empty:
        raise ValueError(f"band {empty[0]} can acquire no reference period")

    # span around the reference
    span = None
    for shortest, longest in sorted(intervals):
        if span is not None and shortest <= span[1]:
            span[1] = max(span[1], longest)
        elif span is not None and span[0] <= reference_period <= span[1]:
            break
        else:
            span = [shortest, longest]
    if not span[0] <= reference_period <= span[1]:
        raise ValueError(f"no band acquires the reference period {reference_period:.4e} s")

    # adjacent band overlap
    overlaps = []
    for (low_a, high_a), (low_b, high_b) in zip(intervals, intervals[1:]):
        narrower = min(high_a - low_a, high_b - low_b)
        overlaps.append(100 * (min(high_a, high_b) - max(low_a, low_b)) / narrower)

    return BandCoverage(
        intervals=intervals,
        fout_min_mhz=_fout_mhz(span[1]),
        fout_max_mhz=_fout_mhz(span[0]),
        band_overlap_min_pct=float(min(overlaps)),
    )


def lock_gain(vctrl, delay, period=REFERENCE_PERIOD, measured=None):
    """vctrl where the band's delay equals period, and the line gain -dD/dv there in s/V.

    ln D is fitted through the two measured points around the lock point and the nearer of their
    neighbours, which follows the curve far better than a straight line in D. None when the band does not reach the period.
    """
    vctrl, delay = np.asarray(vctrl, dtype=float), np.asarray(delay, dtype=float)
    keep = np.ones(len(vctrl), bool) if measured is None else np.asarray(measured, dtype=bool)
    vctrl, delay = vctrl[keep], delay[keep]
    order = np.argsort(vctrl)
    vctrl, delay = vctrl[order], delay[order]
    if len(vctrl) < 2 or not delay[-1] <= period <= delay[0]:
        return None
    v_lock = float(np.interp(np.log(period), np.log(delay[::-1]), vctrl[::-1]))

    # the two points around the lock point and the nearer of their neighbours
    upper = min(int(np.searchsorted(vctrl, v_lock, side="right")), len(vctrl) - 1)
    nearest = [upper - 1, upper]
    neighbours = [k for k in (upper - 2, upper + 1) if 0 <= k < len(vctrl)]
    if neighbours:
        nearest.append(min(neighbours, key=lambda k: abs(vctrl[k] - v_lock)))
    nearest = np.sort(nearest)
    fit = np.polyfit(vctrl[nearest], np.log(delay[nearest]), len(nearest) - 1)
    v_lock = _solve_lock(fit, np.log(period), vctrl[nearest])
    slope = np.polyval(np.polyder(fit), v_lock)
    return v_lock, float(-period * slope)


def _solve_lock(fit, target, points):
    roots = np.roots(np.polysub(fit, [target]))
    real = [r.real for r in roots if abs(r.imag) < 1e-12 and points[0] <= r.real <= points[-1]]
    if not real:
        raise ValueError("lock point outside the fitted points")
    return float(min(real, key=lambda r: abs(r - np.mean(points))))


def search_band(delays, period, theta_under, theta_over, start=3):
    """The band that the controller's search takes from the open line's delays at v_preset.

    It steps from the start band toward the flag that is set and stays where neither is set, or
    at an end band that still flags outward. A step back into a band already left is the
    controller's band_fail, so it raises ValueError.
    """
    band, seen = start, {start}
    while True:
        ratio = delays[band] / period
        step = 1 if ratio < theta_under else -1 if ratio > theta_over else 0
        if step == 0 or not 0 <= band + step < len(delays):
            return band
        if band + step in seen:
            raise ValueError(f"band search alternates between bands {band} and {band + step}")
        band += step
        seen.add(band)

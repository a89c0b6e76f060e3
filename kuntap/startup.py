"""Start-up of the phase comparator after power-up and standby exit, and the bias restart."""

import argparse
import re
import resource
import sys
import time

import numpy as np

from . import blocks, line, rails, spice, window
from .waves import read_wrdata

ERROR_PS = 100.0
# Cycles after power-up and after the standby exit: enough for the slowest corner, ss_hot, to come
# within 5 % and then leave FINAL_CYCLES settled ones to read the final charge from. Every cycle
# costs about 2.5 s of one core under the comparator's step control.
CYCLES = (18, 24)
FINAL_CYCLES = 4
# Where the lists of a committed set are known, each case runs the list, the final cycles and
# this many more (CYCLES at most). That is the CYCLES of ss_hot, and at tt and ff_cold the
# settled charge moves by under 0.5 % against the full CYCLES.
SPARE_CYCLES = 2
# the final cycles must agree within this share of their mean
FINAL_SPREAD = 0.02
WITHIN = 0.05
# The deck's operating point is already the standby state, so one cycle of clocks into the
# sleeping block stands for a long standby.
STANDBY_CYCLES = 1
FIRST_EDGE = 3e-9
# A case whose charge is still moving in its last cycles is run again with twice the cycles, up
# to this many times. At ff_hot the feedback starts from 0.24 V and slews for about 30 cycles.
LONGER_RUNS = 2

RESTART_WITHIN = 0.05


def rises(cycles):
    return FIRST_EDGE + line.PERIOD * np.arange(cycles)


def comparator_deck(corner, kit, trim, vctrl, error_ps, standby, count, name):
    edges = rises(count + standby)
    until = edges[standby] - line.PERIOD / 2 if standby else None
    text = line.pdcp_deck(corner, kit, edges, edges + error_ps * 1e-12, name, trim, vctrl,
                          standby_until=until)
    # the last cycle's charge is read up to half a period after its edge
    return blocks.klu(blocks.end_at(text, edges[-1] + line.PERIOD / 2 + blocks.END_MARGIN, name))


def committed_cycles(power_up, standby):
    """Cycles of both cases from the lists of a committed set."""
    return tuple(min(full, len(shares) + FINAL_CYCLES + SPARE_CYCLES)
                 for full, shares in zip(CYCLES, (power_up, standby)))


def comparator_decks(corner, kit, trim, vctrl, error_ps, cycles=CYCLES):
    """The comparator deck of the start bench from power-up and from a standby exit, as jobs."""
    jobs = []
    for standby, count in zip((0, STANDBY_CYCLES), cycles):
        name = f"startup_t{trim}_e{error_ps:g}_s{standby}"
        jobs.append((comparator_deck(corner, kit, trim, vctrl, error_ps, standby, count, name),
                     corner.workdir, name))
    return jobs


class Unsettled(ValueError):
    pass


def cycle_charges(t, current, edges):
    return np.array([line.cycle_charge(t, current, rise)[1][-1] for rise in edges])


def start_shares(charges, error, final=FINAL_CYCLES, within=WITHIN):
    """Charge of each cycle as a share of the settled charge, up to the first cycle from which it
    stays within `within`, and the settled charge.

    The settled charge is the mean of the last `final` cycles, which must agree with each other
    and carry the sign of the error.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or len(charges) < final + 2:
        raise ValueError(f"{charges.size} cycles, at least {final + 2} needed")
    if not np.isfinite(charges).all():
        raise ValueError("a cycle's charge is not finite")
    settled = charges[-final:].mean()
    if not settled * error > 0:
        raise ValueError(f"settled charge {settled * 1e15:+.3f} fC against an error of {error * 1e12:+.1f} ps")
    if np.ptp(charges[-final:]) > FINAL_SPREAD * abs(settled):
        raise Unsettled("the charge has not settled in the last cycles")
    share = charges / settled
    outside = np.flatnonzero(np.abs(share - 1) > within)
    first = outside[-1] + 1 if len(outside) else 0
    if first > len(charges) - final:
        raise Unsettled(f"the charge is not within {within * 100:g} % before the last cycles")
    return share[:first + 1], settled


def comparator(corner, trim=None, vctrl=None, error_ps=ERROR_PS, cycles=CYCLES, simulate=True, workers=spice.WORKERS):
    """Shares by cycle after power-up and after a standby exit, with the settled charges and run time."""
    if vctrl is None:
        vctrl = rails.settings(corner)[1]
    if trim is None and corner.name not in line.PD_TRIM:
        raise ValueError(f"no trim code known at {corner.name}; give one")
    trim, vctrl = line.pdcp_settings(corner, trim, vctrl)
    kit = spice.kit_cells(line.KIT, corner.workdir / "kit_cells.spice")
    jobs = comparator_decks(corner, kit, trim, vctrl, error_ps, cycles)
    started = time.monotonic()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    if simulate:
        spice.run_all(jobs, workers=workers)
    result = dict(trim=trim, vctrl=vctrl, error_ps=error_ps)
    cases = [("power_up", 0, cycles[0]), ("standby_exit", STANDBY_CYCLES, cycles[1])]
    for (_, _, name), (key, standby, count) in zip(jobs, cases):
        for longer in range(LONGER_RUNS + 1):
            data = read_wrdata(corner.workdir / f"{name}.dat")
            charges = cycle_charges(data["time"], data["i(vhold)"], rises(count + standby)[standby:])
            try:
                shares, settled = start_shares(charges, error_ps * 1e-12)
                break
            except Unsettled:
                if longer == LONGER_RUNS:
                    raise
            count *= 2
            name = f"startup_t{trim}_e{error_ps:g}_s{standby}_n{count}"
            if simulate:
                spice.run(comparator_deck(corner, kit, trim, vctrl, error_ps, standby, count, name),
                          corner.workdir, name)
        result[key] = dict(shares=shares, settled=settled, charges=charges)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result.update(minutes=(time.monotonic() - started) / 60,
                  cpu_minutes=(after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime) / 60)
    return result


def read_echoes(text, keys):
    """The values of `name = number` lines of an ngspice log; each key must appear exactly once."""
    values = {}
    for key in keys:
        found = re.findall(rf"^{re.escape(key)} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{len(found)} lines of {key} in the log")
        try:
            values[key] = float(found[0])
        except ValueError:
            raise ValueError(f"{key} = {found[0]!r} is not a number") from None
        if not np.isfinite(values[key]):
            raise ValueError(f"{key} is not finite")
    return values


def restart_figures(text):
    """Restart time of ib_pd to within 5 % after standby, in seconds, and its final current."""
    values = read_echoes(text, ["t_start_pd_ns", "ib_pd_restart_ua", "meas_failures"])
    if values["meas_failures"] != 0:
        raise ValueError(f"{values['meas_failures']:g} measurements of the bias deck failed")
    if not values["t_start_pd_ns"] > 0 or not values["ib_pd_restart_ua"] > 0:
        raise ValueError("the bias deck gave no restart")
    return values["t_start_pd_ns"] * 1e-9, values["ib_pd_restart_ua"] * 1e-6


def bias_restart(corner_name, simulate=True):
    """kt_bias restart after standby from the bias block deck, with its run time."""
    corner = spice.corner_from_environment("bias_restart", corner_name)
    started = time.monotonic()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    if simulate:
        window.block_deck("bias", corner.name, corner.workdir)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    restart, current = restart_figures((corner.workdir / "bias.log").read_text(errors="replace"))
    return dict(restart=restart, ib_pd=current, minutes=(time.monotonic() - started) / 60,
                cpu_minutes=(after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime) / 60)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuntap.startup")
    parser.add_argument("bench", choices=["comparator", "bias"])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--trim", type=int, default=None)
    parser.add_argument("--vctrl", type=float, default=None)
    parser.add_argument("--error", type=float, default=ERROR_PS, help="steady P0-to-P8 error in ps")
    parser.add_argument("--cycles", type=int, nargs=2, default=CYCLES, metavar=("POWER_UP", "EXIT"))
    parser.add_argument("--report", action="store_true", help="read the last runs only")
    args = parser.parse_args(argv)
    if args.bench == "bias":
        result = bias_restart(args.corner, not args.report)
        print(f"bias_restart_ns = {result['restart'] * 1e9:.1f}")
        print(f"bias_ib_pd_ua = {result['ib_pd'] * 1e6:.3f}")
    else:
        corner = spice.corner_from_environment("startup", args.corner)
        result = comparator(corner, args.trim, args.vctrl, args.error, args.cycles, not args.report)
        print(f"trim {result['trim']}, vctrl {result['vctrl']:.3f} V, error {result['error_ps']:+g} ps")
        for key in ("power_up", "standby_exit"):
            start = result[key]
            print(f"{key}: settled {start['settled'] * 1e15:+.3f} fC; by cycle (fC) "
                  + " ".join(f"{q * 1e15:+.2f}" for q in start["charges"]))
            print(f"{key}_shares = " + " ".join(f"{s:.3f}" for s in start["shares"]))
            print(f"{key}_cycles_to_5pct = {len(start['shares']) - 1}")
    print(f"minutes = {result['minutes']:.2f}")
    print(f"cpu_minutes = {result['cpu_minutes']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"start-up bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

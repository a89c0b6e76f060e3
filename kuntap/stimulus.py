"""Clock waveforms with chosen edge times, as ngspice PWL sources."""

import numpy as np

EDGE = 100e-12


def clock_pwl(rises, high_times, vdd, edge=EDGE):
    """PWL points of a clock that rises at each time in rises and stays high for high_times."""
    rises = np.asarray(rises, dtype=float)
    highs = np.broadcast_to(np.asarray(high_times, dtype=float), rises.shape)
    if np.any(np.diff(rises) <= highs[:-1] + 2 * edge):
        raise ValueError("clock edges overlap")
    points = ["0 0"]
    for rise, high in zip(rises, highs):
        points += [
            f"{rise:.6e} 0",
            f"{rise + edge:.6e} {vdd}",
            f"{rise + high:.6e} {vdd}",
            f"{rise + high + edge:.6e} 0",
        ]
    return "\n+ ".join(points)


def driven_clock(name, node, rises, high_times, vdd, supply="vddb"):
    """A PWL source behind two bench inverters, so the block sees real edges."""
    return f"""v{name} {name}_src 0 pwl(
+ {clock_pwl(rises, high_times, vdd)} )
Xinv_a_{name} {name}_src 0 0 {supply} {supply} {name}_mid sky130_fd_sc_hd__inv_2
Xinv_b_{name} {name}_mid 0 0 {supply} {supply} {node} sky130_fd_sc_hd__inv_2"""

"""Logic bench: the controller's Icarus reset test and its cocotb bench around the model."""

import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from . import spice
from .calibration import TABLE as CAL_TABLE
from .calibration import read_table
from .model import CORNERS, load_parameters

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ["kt_controller.sv", "kt_controller_regs.sv", "kt_cal_rom.sv"]]
TB = ROOT / "tb"
RESET_TB = TB / "kt_controller_reset_tb.sv"
BENCH_MODULE = "test_kt_controller"
MISSES = ROOT / "tests" / "cases" / "logic_misses.toml"

# cases that expect band_fail, and print its flag line
UNREACHABLE_CASES = (
    ["unreachable_50mhz", "unreachable_100mhz"]
    + [f"{side}_every_band_{corner}" for side in ["below", "above"] for corner in CORNERS]
)

# vctrl steps across the range trips when the bands' reach is read off the model
REACH_STEP_V = 1e-3
# how far outside every band's reach the unreachable references sit
UNREACHABLE_MARGIN = 1.25
# least ratio from a drift's end to the kept band's reach, and to the reach of the band taking over
DRIFT_MARGIN = 1.1

# the kit's functional models, for the dlclkp clock gates
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class BenchFigures:
    failures: int
    band_fail_flagged: int
    failed_checks: dict


# reach of the bands on the model

def band_delays(parameters, band):
    """Shortest and longest P0-to-P8 delay of a band with vctrl between the range trips.

    Below the line's dead region no edge passes, so the longest delay is taken just above its edge,
    which is found by bisection between the last grid point without an edge and the first with one.
    """
    points = math.floor((parameters.range_high - parameters.range_low) / REACH_STEP_V)
    grid = [parameters.range_low + step * REACH_STEP_V for step in range(points + 1)]
    if grid[-1] < parameters.range_high:
        grid.append(parameters.range_high)
    delays = [parameters.delay(vctrl, band) for vctrl in grid]
    finite = [delay for delay in delays if math.isfinite(delay)]
    if not finite:
        raise ValueError(f"{parameters.corner} band {band}: the line passes no edge between the range trips")

    first = next(index for index, delay in enumerate(delays) if math.isfinite(delay))
    if first > 0:
        dead, live = grid[first - 1], grid[first]
        for _ in range(40):
            middle = 0.5 * (dead + live)
            if math.isfinite(parameters.delay(middle, band)):
                live = middle
            else:
                dead = middle
        finite.append(parameters.delay(live, band))
    return min(finite), max(finite)


def band_reach_hz(parameters, band):
    """Lowest and highest reference at which a band's window flags can both clear on the model."""
    shortest, longest = band_delays(parameters, band)
    return parameters.theta_under / longest, parameters.theta_over / shortest


def every_band_reach_hz(corners=CORNERS):
    """Lowest and highest reference that any band reaches at any of the corners."""
    reaches = [band_reach_hz(load_parameters(corner), band) for corner in corners for band in range(8)]
    return min(low for low, _ in reaches), max(high for _, high in reaches)


def unreachable_hz(side, corners=CORNERS):
    """A reference that no band reaches at any corner, below or above them all."""
    lowest, highest = every_band_reach_hz(corners)
    if side == "below":
        return lowest / UNREACHABLE_MARGIN
    if side == "above":
        return highest * UNREACHABLE_MARGIN
    raise ValueError(f"not a side of the bands' reach: {side!r}")


def drift_target_hz(parameters, band):
    """A reference that the band cannot follow and another band locks to.

    It sits midway, on a log scale, between the band's reach and the furthest reach of the other
    bands' delays, and both gaps must be at least DRIFT_MARGIN. We try above the band first, where
    the high range trip ends its reach.
    """
    low, high = band_reach_hz(parameters, band)
    others = [band_delays(parameters, other) for other in range(8) if other != band]
    fastest = 1 / min(shortest for shortest, _ in others)
    slowest = 1 / max(longest for _, longest in others)
    for gap, target in [(fastest / high, math.sqrt(high * fastest)), (low / slowest, math.sqrt(low * slowest))]:
        if math.sqrt(gap) >= DRIFT_MARGIN:
            return target
    raise ValueError(f"{parameters.corner}: no other band locks where band {band} cannot follow")


# known misses

def read_misses(path=None):
    """Cases that are known to fail, each with its reason, from the list in tests/cases."""
    path = Path(path) if path else MISSES
    if not path.is_file():
        raise ValueError(f"list of known misses {path} missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as garbled:
        raise ValueError(f"{path}: not TOML: {garbled}") from None
    if set(data) - {"miss"} or not isinstance(data.get("miss", []), list):
        raise ValueError(f"{path}: only [[miss]] tables belong in the list")
    misses = {}
    for entry in data.get("miss", []):
        if not isinstance(entry, dict) or set(entry) != {"case", "reason"}:
            raise ValueError(f"{path}: a miss needs exactly a case and a reason: {entry!r}")
        case, reason = entry["case"], entry["reason"]
        if not isinstance(case, str) or not re.fullmatch(r"\S+", case):
            raise ValueError(f"{path}: not a case name: {case!r}")
        if not isinstance(reason, str) or len(reason.split()) < 3:
            raise ValueError(f"{path}: the miss {case} needs a reason of three words or more")
        # the reason is printed beside the figures, and signoff judges every "name = number"
        if "=" in reason:
            raise ValueError(f"{path}: the reason of {case} holds '=', which could read as a figure")
        if case in misses:
            raise ValueError(f"{path}: the case {case} is listed twice")
        misses[case] = " ".join(reason.split())
    return misses


def kit_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"missing kit model {model}")
    return models


def parse_reset_log(text):
    """Number of controller outputs that the reset test saw unknown."""
    counts = re.findall(r"^reset test: (\d+) unknown outputs$", text, re.MULTILINE)
    if len(counts) != 1:
        raise ValueError("the reset test printed no single result line")
    return int(counts[0])


def parse_bench_log(text, misses=None):
    """Failed checks and the band_fail figure from the cocotb bench's log.

    Listed misses stay in the log and in failed_checks, but count in neither figure.
    """
    misses = misses or {}
    lines = text.splitlines()
    if not lines or not lines[0].startswith("cases "):
        raise ValueError("the bench log does not start with its list of cases")
    cases = lines[0].split()[1:]
    if not cases or len(set(cases)) != len(cases):
        raise ValueError("the bench log lists no cases or a case twice")

    failed_checks = {case: 0 for case in cases}
    results = {}
    flags = {}
    for line in lines[1:]:
        check = re.fullmatch(r"check (\S+) (\S+) (pass|FAIL)( .*)?", line)
        result = re.fullmatch(r"case (\S+) checks=(\d+) failed=(\d+)", line)
        flag = re.fullmatch(r"flag (\S+) band_fail_idle=([01])", line)
        if check:
            case = check.group(1)
            if case not in failed_checks or case in results:
                raise ValueError(f"check out of place: {line}")
            failed_checks[case] += check.group(3) == "FAIL"
        elif result:
            case = result.group(1)
            if case not in failed_checks or case in results:
                raise ValueError(f"result out of place: {line}")
            checks, failed = int(result.group(2)), int(result.group(3))
            if failed != failed_checks[case] or checks < failed or checks == 0:
                raise ValueError(f"result disagrees with its checks: {line}")
            results[case] = failed
        elif flag:
            if flag.group(1) not in UNREACHABLE_CASES or flag.group(1) in flags:
                raise ValueError(f"flag out of place: {line}")
            flags[flag.group(1)] = int(flag.group(2))
        else:
            raise ValueError(f"unreadable line in the bench log: {line!r}")

    missing = [case for case in cases if case not in results]
    if missing:
        raise ValueError(f"cases that did not finish: {' '.join(missing)}")
    for case in UNREACHABLE_CASES:
        if case not in cases:
            raise ValueError(f"the bench has no case {case}")
    for case in misses:
        if case not in cases:
            raise ValueError(f"the listed miss {case} is not a case of the bench")

    # band_fail counts only through cases that are not listed, and there must be one
    counted = [case for case in UNREACHABLE_CASES if case not in misses]
    band_fail_flagged = int(bool(counted) and all(flags.get(case) == 1 for case in counted))
    failures = sum(failed for case, failed in results.items() if case not in misses)
    return BenchFigures(failures, band_fail_flagged, results)


def miss_lines(figures, misses):
    """One line a listed miss: still failing, or passing now."""
    lines = []
    for case, reason in misses.items():
        failed = figures.failed_checks[case]
        if failed:
            lines.append(f"listed miss {case}: {failed} failed checks, not counted ({reason})")
        else:
            lines.append(f"listed miss {case} passes now ({reason})")
    return lines


def run_reset_test(workdir):
    binary = workdir / "reset_tb.vvp"
    compile_command = [
        "iverilog", "-g2012", *DEFINES, "-o", str(binary), "-s", "kt_controller_reset_tb",
        f"-Pkt_controller_reset_tb.CAL_TABLE=\"{Path(CAL_TABLE).resolve()}\"",
        str(RESET_TB), *map(str, RTL), *map(str, kit_models()),
    ]
    log = workdir / "reset_tb.log"
    with log.open("w") as output:
        compiled = subprocess.run(compile_command, stdout=output, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            raise BenchError(f"the reset test did not compile, see {log}")
        with spice.simulator_slot():
            ran = subprocess.run(["vvp", "-n", str(binary)], stdout=output, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise BenchError(f"the reset test stopped with code {ran.returncode}, see {log}")
    return parse_reset_log(log.read_text())


def run_cocotb_bench(workdir, misses):
    from cocotb_tools.runner import get_runner

    build = workdir / "sim_build"
    bench_log = workdir / "logic_bench.log"
    bench_log.unlink(missing_ok=True)

    # The runner hands its own sys.path to the simulator, so we order it there: the bench, then
    # PYTHONPATH (where the model's package may come from ahead of this tree), then this tree.
    ahead = [str(TB)] + [path for path in os.environ.get("PYTHONPATH", "").split(os.pathsep) if path]
    rest = [path for path in sys.path if path not in ("", ".", str(ROOT)) and path not in ahead]
    saved_path = list(sys.path)
    sys.path[:] = ahead + [str(ROOT)] + rest

    runner = get_runner("icarus")
    try:
        runner.build(
            sources=[*RTL, *kit_models()],
            hdl_toplevel="kt_controller",
            build_args=DEFINES,
            parameters={"CAL_TABLE": f'"{Path(CAL_TABLE).resolve()}"'},
            build_dir=build,
            always=True,
            log_file=workdir / "cocotb_build.log",
        )
        with spice.simulator_slot():
            runner.test(
                test_module=BENCH_MODULE,
                hdl_toplevel="kt_controller",
                build_dir=build,
                test_dir=workdir,
                extra_env={
                    "KT_LOGIC_LOG": str(bench_log),
                    "KT_CAL_TABLE": str(Path(CAL_TABLE).resolve()),
                },
                results_xml=str(workdir / "results.xml"),
                log_file=workdir / "cocotb_run.log",
            )
    except (RuntimeError, SystemExit, subprocess.CalledProcessError) as error:
        raise BenchError(f"the cocotb bench did not run ({error}), see {workdir}") from error
    finally:
        sys.path[:] = saved_path
    if not bench_log.is_file():
        raise BenchError(f"the cocotb bench wrote no log, see {workdir / 'cocotb_run.log'}")
    return parse_bench_log(bench_log.read_text(), misses)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "logic")
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ["iverilog", "vvp"]:
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        read_table(CAL_TABLE)
        misses = read_misses()
        reset_unknown_outputs = run_reset_test(workdir)
        figures = run_cocotb_bench(workdir, misses)
    except (BenchError, ValueError, OSError, ImportError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for line in miss_lines(figures, misses):
        print(line)
    print(f"failures = {figures.failures}")
    print(f"band_fail_flagged = {figures.band_fail_flagged}")
    print(f"reset_unknown_outputs = {reset_unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

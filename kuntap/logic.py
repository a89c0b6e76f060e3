"""Logic bench: the controller's Icarus reset test and its cocotb bench around the model."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .model import read_trim_table

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ["kt_controller.sv", "kt_controller_regs.sv", "kt_trim_rom.sv"]]
TRIM_TABLE = ROOT / "rtl" / "kt_trim_table.memh"
TB = ROOT / "tb"
RESET_TB = TB / "kt_controller_reset_tb.sv"
BENCH_MODULE = "test_kt_controller"
UNREACHABLE_CASES = ["unreachable_50mhz", "unreachable_100mhz"]

# the kit's functional models, for the dlclkp clock gates
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]


class BenchError(RuntimeError):
    pass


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


def parse_bench_log(text):
    """Failed checks and the band_fail figure from the cocotb bench's log."""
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
    band_fail_flagged = int(all(flags.get(case) == 1 for case in UNREACHABLE_CASES))
    return sum(results.values()), band_fail_flagged


def run_reset_test(workdir):
    binary = workdir / "reset_tb.vvp"
    compile_command = [
        "iverilog", "-g2012", *DEFINES, "-o", str(binary), "-s", "kt_controller_reset_tb",
        f"-Pkt_controller_reset_tb.TRIM_TABLE=\"{TRIM_TABLE}\"",
        str(RESET_TB), *map(str, RTL), *map(str, kit_models()),
    ]
    log = workdir / "reset_tb.log"
    with log.open("w") as output:
        compiled = subprocess.run(compile_command, stdout=output, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            raise BenchError(f"the reset test did not compile, see {log}")
        ran = subprocess.run(["vvp", "-n", str(binary)], stdout=output, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise BenchError(f"the reset test stopped with code {ran.returncode}, see {log}")
    return parse_reset_log(log.read_text())


def run_cocotb_bench(workdir, trim_codes):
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
            parameters={"TRIM_TABLE": f'"{TRIM_TABLE}"'},
            build_dir=build,
            always=True,
            log_file=workdir / "cocotb_build.log",
        )
        runner.test(
            test_module=BENCH_MODULE,
            hdl_toplevel="kt_controller",
            build_dir=build,
            test_dir=workdir,
            extra_env={
                "KT_LOGIC_LOG": str(bench_log),
                "KT_TRIM_CODES": ",".join(map(str, trim_codes)),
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
    return parse_bench_log(bench_log.read_text())


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "logic")
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ["iverilog", "vvp"]:
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        trim_codes = read_trim_table()
        reset_unknown_outputs = run_reset_test(workdir)
        failures, band_fail_flagged = run_cocotb_bench(workdir, trim_codes)
    except (BenchError, ValueError, OSError, ImportError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"band_fail_flagged = {band_fail_flagged}")
    print(f"reset_unknown_outputs = {reset_unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

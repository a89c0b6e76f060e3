"""Corner set-up and ngspice runs for the command benches."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

LEAVES = [
    "kt_bias",
    "kt_input_buffer",
    "kt_vcdl_bias",
    "kt_delay_cell",
    "kt_edge_combiner",
    "kt_output_buffer",
    "kt_window_gen",
    "kt_pdcp",
]

# the corners of the sign-off rows, for runs outside signoff
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27},
    "ss_hot": {"process": "ss", "vdd": 1.71, "temp": 125},
    "ff_cold": {"process": "ff", "vdd": 1.89, "temp": -40},
}

# the crossings that the specification's ranges also allow, for runs made once outside CI
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40},
    "ff_hot": {"process": "ff", "vdd": 1.71, "temp": 125},
    "ss_rc_low": {"process": "ss", "vdd": 1.8, "temp": 27},
    "ff_rc_high": {"process": "ff", "vdd": 1.8, "temp": 27},
}

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / (
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
)

# The kit's models are written for ngspice's HSPICE-compatible reading (ngbehavior=hsa), which
# signoff's own start-up file sets. Alone, a bench puts the kit's start-up file in its run folder,
# so that its figures and the committed parameter sets come from the same reading as signoff's.
KIT_SPINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice/spinit"

# Under signoff every bench and corner already runs side by side, one to a core, so a bench
# starts one ngspice at a time there. Alone, a bench takes a third of the machine.
if os.environ.get("SIGNOFF_DIR"):
    WORKERS = 1
else:
    WORKERS = int(os.environ.get("KUNTAP_WORKERS") or max(1, (os.cpu_count() or 1) // len(CORNERS)))

# ngspice prints these on a run that must not count
FATAL = re.compile(
    r"(^|\s)error|timestep too small|singular matrix|could not find|unknown subckt|"
    r"no such vector|simulation interrupted|aborted",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    cells: list
    workdir: Path
    seed: int


def corner_from_environment(bench, corner_name=None):
    """Corner of a signoff run, or of a local run when signoff is not around."""
    name = os.environ.get("SIGNOFF_CORNER") or corner_name or "tt"
    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = [Path(os.environ["SIGNOFF_NETLIST"])]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    else:
        known = {**CORNERS, **CROSSINGS}
        if name not in known:
            raise SystemExit(f"unknown corner {name}")
        header = ROOT / "benches" / "corners" / f"{name}.spice"
        cells = [ROOT / "analog" / f"{leaf}.spice" for leaf in LEAVES]
        workdir = ROOT / "build" / "run" / bench / name
        vdd = known[name]["vdd"]
        temp = known[name]["temp"]
        seed = 1
    for path in [header, *cells]:
        if not path.is_file():
            raise SimulationError(f"missing {path}")
    workdir.mkdir(parents=True, exist_ok=True)
    return Corner(name, vdd, temp, header, cells, workdir, seed)


def kit_cells(names, destination):
    """Copy the kit's standard cells that a bench instantiates into its run folder."""
    text = KIT_CELLS.read_text()
    out = []
    for name in names:
        match = re.search(
            rf"^\.subckt {name} .*?^\.ends", text, flags=re.MULTILINE | re.DOTALL
        )
        if not match:
            raise SimulationError(f"kit cell {name} not found")
        out.append(match.group(0))
    destination.write_text("* kit cells used by the bench\n" + "\n\n".join(out) + "\n")
    return destination


def includes(corner, extra=()):
    lines = [f".include {corner.header}"]
    lines += [f".include {cell}" for cell in corner.cells]
    lines += [f".include {ROOT / 'analog' / name}" for name in extra]
    return "\n".join(lines)


def fatal_lines(text):
    """Lines of an ngspice log that report a failure. ngspice echoes the deck's title after
    "Circuit:", and a title may well say "error", so that line is not read."""
    return [line for line in text.splitlines()
            if FATAL.search(line) and not line.lstrip().startswith("Circuit:")]


def run(deck_text, workdir, name):
    """Run one deck in batch mode and fail on any ngspice error."""
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    if not os.environ.get("SIGNOFF_DIR"):
        if not KIT_SPINIT.is_file():
            raise SimulationError(f"missing {KIT_SPINIT}")
        (workdir / ".spiceinit").write_text(KIT_SPINIT.read_text())
    result = subprocess.run(
        ["ngspice", "-b", "-o", str(log), str(deck)],
        cwd=workdir,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    text = log.read_text(errors="replace") if log.exists() else ""
    text += result.stdout
    bad = fatal_lines(text)
    if result.returncode != 0 or bad:
        raise SimulationError(
            f"{name}: ngspice exit {result.returncode}; " + "; ".join(bad[:5])
        )
    return text


def run_all(jobs, workers=WORKERS):
    """Run (deck_text, workdir, name) jobs side by side, one ngspice each, and fail on the first error.

    After a failure the jobs still queued are dropped and the running ones finish.
    """
    pool = ThreadPoolExecutor(max_workers=workers)
    futures = [pool.submit(run, *job) for job in jobs]
    try:
        return [future.result() for future in futures]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

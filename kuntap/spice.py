"""Corner set-up and ngspice runs for the command benches."""

import contextlib
import fcntl
import os
import queue
import re
import subprocess
import threading
import time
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

# Every simulator of every bench and configuration on the machine takes one of a fixed number of
# slots, a lock file each, so that the runs side by side never outnumber the cores whatever signoff
# starts at once. make signoff names the folder and the count; a bench run alone takes every core.
SLOTS = Path(os.environ.get("KUNTAP_SLOTS") or f"/tmp/kuntap-slots-{os.getuid()}")
SLOT_COUNT = int(os.environ.get("KUNTAP_SLOT_COUNT") or len(os.sched_getaffinity(0)))
SLOT_POLL = 0.5

# decks that one bench runs side by side; the slots bound them all together
WORKERS = int(os.environ.get("KUNTAP_WORKERS") or 3)

# A bench whose one long run sets the length of the whole sign-off queues ahead of the others.
AHEAD = False


def _alive(ticket):
    try:
        os.kill(int(ticket.name.split("-")[2]), 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        pass
    return True


def _ahead(queue, ticket):
    """How many live tickets stand before this one. A dead process's tickets are dropped."""
    count = 0
    for other in sorted(queue.iterdir()):
        if other.name >= ticket.name:
            break
        if _alive(other):
            count += 1
        else:
            other.unlink(missing_ok=True)
    return count


def _take_slot():
    """Wait for one of the machine's simulator slots and return its locked file.

    Waiting runs queue by ticket, and only the first SLOT_COUNT of them try for a freed slot, so
    that a short run started late cannot be passed over until its bench times out. The tickets of
    a bench that queues AHEAD sort before all others.
    """
    queue = SLOTS / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    rank = 0 if AHEAD else 1
    ticket = queue / f"{rank}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    ticket.touch()
    try:
        while True:
            if _ahead(queue, ticket) < SLOT_COUNT:
                for index in range(SLOT_COUNT):
                    candidate = open(SLOTS / f"slot{index}", "a")
                    try:
                        fcntl.flock(candidate, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        candidate.close()
                        continue
                    return candidate
            time.sleep(SLOT_POLL)
    finally:
        ticket.unlink(missing_ok=True)


def _give_slot(handle):
    fcntl.flock(handle, fcntl.LOCK_UN)
    handle.close()


class HeldSlots:
    """Slots that this process keeps between its own runs."""

    def __init__(self):
        self.free = queue.Queue()
        self.kept = []

    def give_back(self, count):
        """Return count of the kept slots to the machine once runs of this process free them."""
        for _ in range(count):
            handle = self.free.get()
            self.kept.remove(handle)
            _give_slot(handle)


HELD = None


@contextlib.contextmanager
def held_slots(count):
    """Keep count slots for this process's own runs until the block ends.

    A bench whose decks follow one another then never queues again between them. A run that
    finds every held slot busy queues on the machine like any other.
    """
    global HELD
    if HELD is not None:
        raise RuntimeError("slots are held already")
    held = HeldSlots()
    try:
        for _ in range(count):
            held.kept.append(_take_slot())
        for handle in held.kept:
            held.free.put(handle)
        HELD = held
        yield held
    finally:
        HELD = None
        for handle in held.kept:
            _give_slot(handle)


@contextlib.contextmanager
def simulator_slot():
    """Hold one of the machine's simulator slots while the block runs: a free one of this
    process's held slots where it keeps any, else one from the machine's queue."""
    held = HELD
    if held is not None:
        try:
            handle = held.free.get_nowait()
        except queue.Empty:
            handle = None
        if handle is not None:
            try:
                yield
            finally:
                held.free.put(handle)
            return
    handle = _take_slot()
    try:
        yield
    finally:
        _give_slot(handle)


# ngspice prints these on a run that must not count
FATAL = re.compile(
    r"(^|\s)error|timestep too small|singular matrix|could not find|unknown subckt|"
    r"no such vector|simulation interrupted|aborted",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


# wall and processor seconds of every ngspice run of this process, by deck name
RUNS = []
_RUNS_LOCK = threading.Lock()
STARTED = time.monotonic()


def record(name, wall, cpu):
    with _RUNS_LOCK:
        RUNS.append((name, wall, cpu))


def cost_lines(bench):
    """The bench's simulator cost, deck by deck and in all, for its log."""
    with _RUNS_LOCK:
        runs = list(RUNS)
    lines = [f"{bench}: deck {name} {wall / 60:.2f} min wall, {cpu / 60:.2f} core-min"
             for name, wall, cpu in runs]
    lines.append(f"{bench}: {len(runs)} ngspice runs, {sum(r[2] for r in runs) / 60:.1f} core-min, "
                 f"bench {(time.monotonic() - STARTED) / 60:.1f} min wall")
    return lines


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
    # Decks side by side include the same file, so it is replaced whole and never seen half written.
    partial = destination.with_name(f".{destination.name}.{os.getpid()}.{threading.get_ident()}")
    partial.write_text("* kit cells used by the bench\n" + "\n\n".join(out) + "\n")
    os.replace(partial, destination)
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
        # decks side by side in one folder must never read it half written
        spinit = workdir / ".spiceinit"
        if not spinit.is_file() or spinit.read_text() != KIT_SPINIT.read_text():
            partial = workdir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
            partial.write_text(KIT_SPINIT.read_text())
            partial.replace(spinit)
    output = workdir / f"{name}.out"
    with simulator_slot(), open(output, "w") as stream:
        started = time.monotonic()
        process = subprocess.Popen(["ngspice", "-b", "-o", str(log), str(deck)], cwd=workdir,
                                   stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 gives this child's own processor time, which getrusage cannot split between threads
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record(name, time.monotonic() - started, usage.ru_utime + usage.ru_stime)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += output.read_text(errors="replace")
    bad = fatal_lines(text)
    if process.returncode != 0 or bad:
        raise SimulationError(
            f"{name}: ngspice exit {process.returncode}; " + "; ".join(bad[:5])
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

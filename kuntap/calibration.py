"""The controller's sequence on the reference-cycle model, pump-trim calibration included."""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import model, spice

RTL = spice.ROOT / "rtl"
TABLE = RTL / "kt_cal_table.memh"
TABLE_LENGTH = 256
COUNT_LIMIT = TABLE_LENGTH - 1
SYNC_STAGES = 2

# loop factor the table aims at, the geometric middle of 0.15 and 0.25
TARGET_LOOP_FACTOR = math.sqrt(0.15 * 0.25)
REFERENCES_HZ = (62.5e6, 75e6, 87.5e6)
# references the table is designed over, from end to end of the range
DESIGN_REFERENCES_HZ = tuple(np.linspace(62.5e6, 87.5e6, 11))

# register defaults and fixed counts of the controller, by the names its source gives them
DEFAULT_NAMES = {
    "kt_controller_regs.sv": ["BIAS_CYCLES", "PRESET_CYCLES", "LOCK_CYCLES", "LOCK_LIMIT"],
    "kt_controller.sv": ["LOSS_CYCLES", "DRAIN_CYCLES", "MID_BAND", "TRIM_START"],
}

RESET, BIAS_WAIT, PRESET, SEARCH, LOCK_WAIT, TRACK, DRAIN, STANDBY, FAILED, CAL = range(10)
CLEAR, UNDER, OVER, BOTH = 0, 1, 2, 3
STEP_NONE, STEP_UP, STEP_DOWN = 0, 1, 2


def read_table(path=None):
    """The 128 trim codes of the count-to-trim table that the controller reads."""
    path = TABLE if path is None else Path(path)
    if not path.is_file():
        raise ValueError(f"calibration table {path} missing")
    codes = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        text = text.split("//")[0].strip()
        if not text:
            continue
        if not re.fullmatch(r"[0-9a-fA-F]", text):
            raise ValueError(f"{path}:{number}: not one hex digit: {text!r}")
        codes.append(int(text, 16))
    if len(codes) != TABLE_LENGTH:
        raise ValueError(f"{path}: {len(codes)} trim codes, {TABLE_LENGTH} expected")
    return codes


def _verilog_number(text):
    match = re.fullmatch(r"(?:\d+)?'([dhb])([0-9a-fA-F_]+)|(\d+)", text.strip())
    if not match:
        raise ValueError(f"not a Verilog number: {text!r}")
    if match.group(3):
        return int(match.group(3))
    base = {"d": 10, "h": 16, "b": 2}[match.group(1)]
    return int(match.group(2).replace("_", ""), base)


def controller_defaults(rtl=RTL):
    """The register defaults and fixed counts, read from the controller's source."""
    values = {}
    for name, keys in DEFAULT_NAMES.items():
        path = rtl / name
        if not path.is_file():
            raise ValueError(f"controller source {path} missing")
        text = re.sub(r"//[^\n]*", "", path.read_text())
        for key in keys:
            found = re.findall(rf"\b{key}\s*=\s*([0-9]*'?[dhb]?[0-9a-fA-F_]+)\s*[,;)]", text)
            if len(found) != 1:
                raise ValueError(f"{path}: {key} defined {len(found)} times, once expected")
            values[key.lower()] = _verilog_number(found[0])
    return values


def _reached(value, limit):
    return value + 1 >= limit


class Sequencer:
    """kt_controller cycle by cycle around a Loop, with the same states, counts and samples.

    Each step drives the loop for one reference cycle with the registered outputs, then takes the
    clock edge: the decision reads the flags of two cycles before, through the synchronisers.
    """

    def __init__(self, loop, table=None, defaults=None):
        self.loop = loop
        self.table = read_table() if table is None else list(table)
        if len(self.table) != TABLE_LENGTH:
            raise ValueError(f"calibration table of {len(self.table)} codes")
        self.defaults = controller_defaults() if defaults is None else dict(defaults)
        d = self.defaults
        self.state = RESET
        self.count = 0
        self.elapsed = 0
        self.band = d["mid_band"]
        self.trim = d["trim_start"]
        self.calibrated = False
        self.cal_fail = False
        self.cal_count = None
        self.band_fail = False
        self.lock_lost = False
        self.sample_last = CLEAR
        self.sample_seen = False
        self.last_step = STEP_NONE
        self.end_try = False
        self.sync = [CLEAR] * SYNC_STAGES
        self.standby_request = False
        self._outputs(RESET)
        self.cycles = 0
        self.errors = []
        self.states = []

    def _outputs(self, state):
        self.preset = state in (RESET, BIAS_WAIT, PRESET, SEARCH, FAILED)
        self.pump_en = state in (LOCK_WAIT, TRACK)
        self.standby = state == STANDBY
        self.locked = state == TRACK
        self.cal = state == CAL

    def _step_band(self, toward_up):
        self.band += 1 if toward_up else -1
        self.last_step = STEP_UP if toward_up else STEP_DOWN

    def _enter_lock_wait(self, end_try):
        self.count, self.elapsed, self.end_try = 0, 0, end_try
        return LOCK_WAIT

    def step(self):
        """One reference cycle; returns the state after the clock edge."""
        under, over = self.loop.cycle(self.band, self.trim, self.preset, self.pump_en, self.standby,
                                      self.cal)
        self.cycles += 1
        self.errors.append(self.loop.error_s)
        flags = (OVER if over else 0) | (UNDER if under else 0)

        # the sequencer's clock gate stops it in standby and after band_fail
        if self.state in (STANDBY, FAILED) and self.standby_request:
            self.states.append(self.state)
            return self.state
        sample = self.sync[-1]
        self.sync = [flags] + self.sync[:-1]
        state = self._next(sample)
        if self.standby_request and state not in (DRAIN, STANDBY):
            state, self.count = DRAIN, 0
        self.state = state
        self._outputs(state)
        self.band_fail = state == FAILED
        self.states.append(state)
        return state

    def _next(self, sample):
        d = self.defaults
        state = self.state
        toward_up = sample == UNDER
        at_end_band = self.band == (7 if toward_up else 0)
        reverses = self.last_step == (STEP_DOWN if toward_up else STEP_UP)

        if state == RESET:
            self.count = 0
            return BIAS_WAIT
        if state == BIAS_WAIT:
            if _reached(self.count, d["bias_cycles"]):
                self.count = 0
                return PRESET
            self.count += 1
            return state
        if state == PRESET:
            if _reached(self.count, d["preset_cycles"]):
                self.sample_seen = False
                return SEARCH
            self.count += 1
            return state
        if state == SEARCH:
            if sample == BOTH:
                self.sample_seen = False
            elif not self.sample_seen or sample != self.sample_last:
                self.sample_seen, self.sample_last = True, sample
            elif sample == CLEAR:
                return self._enter_lock_wait(False)
            elif at_end_band:
                # the end band still points outward: the loop tries its whole vctrl range
                return self._enter_lock_wait(True)
            elif reverses:
                return FAILED
            else:
                self.count = 0
                self._step_band(toward_up)
                return PRESET
            return state
        if state == LOCK_WAIT:
            self.elapsed += 1
            count = self.count
            if sample == CLEAR:
                self.count = min(count + 1, 255)
            elif sample != BOTH:
                self.count = 0
            if sample == CLEAR and _reached(count, d["lock_cycles"]):
                self.count = 0
                return TRACK if self.calibrated else CAL
            if self.elapsed >= d["lock_limit"] * 16:
                if self.end_try or sample in (CLEAR, BOTH) or at_end_band or reverses:
                    return FAILED
                self.count = 0
                self._step_band(toward_up)
                return PRESET
            return state
        if state == CAL:
            if sample == UNDER:
                self.trim = self.table[self.count]
                self.cal_count = self.count
                self.calibrated = True
                return self._enter_lock_wait(False)
            if self.count >= COUNT_LIMIT:
                self.cal_fail = True
                self.cal_count = self.count
                self.calibrated = True
                return self._enter_lock_wait(False)
            self.count += 1
            return state
        if state == TRACK:
            if sample == CLEAR:
                self.count = 0
            elif sample != BOTH:
                if _reached(self.count, d["loss_cycles"]):
                    self.lock_lost = True
                    self.count, self.last_step = 0, STEP_NONE
                    return PRESET
                self.count += 1
            return state
        if state == DRAIN:
            if _reached(self.count, d["drain_cycles"]):
                return STANDBY
            self.count += 1
            return state
        if state == STANDBY:
            if not self.standby_request:
                self.count, self.last_step = 0, STEP_NONE
                return BIAS_WAIT
            return state
        return state

    def run_until(self, done, limit):
        """Steps until done(self) holds; ValueError after limit cycles."""
        for _ in range(limit):
            self.step()
            if done(self):
                return self.cycles
        raise ValueError(f"sequence: state {self.state} after {limit} cycles, band {self.band}, "
                         f"vctrl {self.loop.vctrl:.3f} V")


@dataclasses.dataclass(frozen=True)
class ColdStart:
    band: int
    count: int
    trim: int
    cal_fail: bool
    loop_factor: float
    lock_cycles: int
    lock_s: float


# cycles allowed for a cold start: eight band trials, two lock waits and the calibration
COLD_LIMIT = 20000
TRACK_CHECK = 3000


def lock_seconds(sequencer, start, track=TRACK_CHECK):
    """Seconds from cycle `start` until the error stays within the lock error, tracking `track`
    cycles past the locked flag."""
    sequencer.run_until(lambda s: s.locked, COLD_LIMIT)
    first = sequencer.cycles
    for _ in range(track):
        sequencer.step()
    errors = np.abs(np.array(sequencer.errors[start:]))
    outside = np.flatnonzero(~(errors < model.LOCK_ERROR))
    if len(outside) and outside[-1] + start >= first + track - track // 4:
        raise ValueError(f"no lock within {track} cycles of track")
    settled = start + (outside[-1] + 1 if len(outside) else 0)
    return settled, (settled - start) / sequencer.loop.reference_hz


def cold_start(parameters, reference_hz=model.NOMINAL_HZ, table=None, defaults=None):
    """Power-up with vctrl at 0 V through the whole sequence, calibration included."""
    loop = model.Loop(parameters, reference_hz, None)
    sequencer = Sequencer(loop, table, defaults)
    cycles, seconds = lock_seconds(sequencer, 0)
    if sequencer.band_fail or sequencer.cal_count is None:
        raise ValueError(f"cold start at {reference_hz / 1e6:g} MHz: no calibration, band "
                         f"{sequencer.band}, state {sequencer.state}")
    a = model.loop_factor(parameters, sequencer.band, sequencer.trim, reference_hz)
    return ColdStart(sequencer.band, sequencer.cal_count, sequencer.trim, sequencer.cal_fail, a,
                     cycles, seconds)


def relock_seconds(parameters, band, trim, reference_hz=model.NOMINAL_HZ, defaults=None):
    """Standby exit to lock with the codes kept, from the largest preset error that band search
    lets through: the kept band's delay at v_preset sits just inside the threshold further from T."""
    period = 1 / reference_hz
    if parameters.theta_over - 1 >= 1 - parameters.theta_under:
        edge = parameters.theta_over * 0.999
    else:
        edge = parameters.theta_under * 1.001
    shifted = dataclasses.replace(parameters, v_preset=model.lock_vctrl(parameters, band, edge * period))
    loop = model.Loop(shifted, reference_hz, model.lock_vctrl(parameters, band, period))
    sequencer = Sequencer(loop, [trim] * TABLE_LENGTH, defaults)
    sequencer.state, sequencer.band, sequencer.trim, sequencer.calibrated = STANDBY, band, trim, True
    sequencer._outputs(STANDBY)
    sequencer.standby_request = True
    sequencer.step()
    start = sequencer.cycles
    sequencer.standby_request = False
    return lock_seconds(sequencer, start)[1]


# count-to-trim table

def calibration_product(parameters, reference_hz, table, defaults=None):
    """(count, a·count for every trim code) of a cold start at one reference."""
    start = cold_start(parameters, reference_hz, table, defaults)
    if start.cal_fail:
        raise ValueError(f"{parameters.corner} at {reference_hz / 1e6:g} MHz: the count ran out")
    products = [model.loop_factor(parameters, start.band, code, reference_hz) * start.count
                for code in range(16)]
    return start.count, products


def design_table(parameter_sets, references=DESIGN_REFERENCES_HZ, defaults=None):
    """Count-to-trim table: each count takes the code whose a·count, averaged in log over the
    corners and references, gives the target loop factor at that count.

    The table in use only picks where the loop relocks after calibration, never the count, so the
    sequence runs once with any table.
    """
    flat = [8] * TABLE_LENGTH
    products = np.array([calibration_product(p, hz, flat, defaults)[1] for p in parameter_sets for hz in references])
    typical = np.exp(np.log(products).mean(axis=0))
    table = []
    for count in range(TABLE_LENGTH):
        if count == 0:
            table.append(0)
            continue
        predicted = typical / count
        table.append(int(np.argmin(np.abs(np.log(predicted / TARGET_LOOP_FACTOR)))))
    return table, typical


def write_table(table, typical, path=TABLE):
    lines = [
        "// Pump trim code by calibration count, one hex digit a line, counts 0 to 255",
        "// Generated by python3 -m kuntap.calibration --write-table from the committed parameter",
        f"// sets; a·count by code {' '.join(f'{x:.2f}' for x in typical)}",
    ]
    lines += [f"{code:x}" for code in table]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuntap.calibration")
    parser.add_argument("--write-table", action="store_true",
                        help="design the count-to-trim table from the committed sets and write it")
    args = parser.parse_args(argv)
    sets = [model.load_parameters(corner) for corner in model.CORNERS]
    if args.write_table:
        table, typical = design_table(sets)
        write_table(table, typical)
    table = read_table()
    for parameters in sets:
        for hz in REFERENCES_HZ:
            start = cold_start(parameters, hz, table)
            print(f"{parameters.corner} {hz / 1e6:5.1f} MHz: band {start.band}, count {start.count}, "
                  f"trim {start.trim}, a = {start.loop_factor:.3f}, "
                  f"{model.bandwidth_hz(start.loop_factor, hz) / 1e6:.2f} MHz, "
                  f"lock {start.lock_s * 1e6:.2f} us" + (", count ran out" if start.cal_fail else ""))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as failure:
        print(f"calibration: {failure}", file=sys.stderr)
        sys.exit(1)

"""Self-checking cocotb bench of the controller, closed around the reference-cycle model."""

import os
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge, Timer

from kuntap.calibration import COUNT_LIMIT, cold_start, read_table
from kuntap.logic import UNREACHABLE_CASES, drift_target_hz, unreachable_hz
from kuntap.model import Loop, load_parameters

# addresses of the register block
CONTROL = 0x0
STATUS = 0x1
CODES = 0x2
BIAS_CYCLES = 0x3
PRESET_CYCLES = 0x4
LOCK_CYCLES = 0x5
LOCK_LIMIT = 0x6
STATE = 0x7
CAL_COUNT = 0x8

FAILED_STATE = 8
TRIM_START = 8
DEFAULTS = {BIAS_CYCLES: 36, PRESET_CYCLES: 28, LOCK_CYCLES: 80, LOCK_LIMIT: 24}

CORNERS = ["tt", "ss_hot", "ff_cold"]
COLD_LOCK_HZ = [62.5e6, 75e6, 87.5e6]

# cycles allowed for a cold lock: bias, eight band trials, one timed-out lock wait, lock,
# calibration and relock
LOCK_CYCLE_LIMIT = 36 + 8 * 40 + 24 * 16 + 100 + 200 + (COUNT_LIMIT + 1) + 200

# error that counts as locked on the model
LOCKED_ERROR_S = 100e-12

LOG = Path(os.environ.get("KT_LOGIC_LOG", "logic_bench.log"))
CAL_CODES = read_table(Path(os.environ["KT_CAL_TABLE"]))

# cal cycle, counted from 0, whose vunder the timing case raises
FORCED_UNDER_CYCLE = 20


def cold_case(corner, reference_hz):
    return f"cold_lock_{corner}_{reference_hz / 1e6:g}mhz"


def calibration_case(corner, reference_hz):
    return f"calibration_{corner}_{reference_hz / 1e6:g}mhz"


CASES = (
    [cold_case(corner, hz) for corner in CORNERS for hz in COLD_LOCK_HZ]
    + [
        "standby_keeps_codes",
        "wake_at_87.5mhz",
        "drift_out_of_band",
        "drift_past_kept_band",
        "lock_loss_count",
        "both_flags_wait",
    ]
    + UNREACHABLE_CASES
    + [calibration_case(corner, hz) for corner in CORNERS for hz in COLD_LOCK_HZ]
    + [
        "calibration_count_timing",
        "calibration_runs_out",
        "standby_keeps_calibration",
        "lock_loss_keeps_calibration",
        "restart_calibrates_again",
    ]
)


def record(line):
    with LOG.open("a") as log:
        log.write(line + "\n")


if not LOG.exists() or LOG.stat().st_size == 0:
    record("cases " + " ".join(CASES))


class Bench:
    """The controller, its reference clock and the model, one reference cycle at a time."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.checks = 0
        self.failed = 0
        self.loop = None
        self.cycle_count = 0
        self.forced_flags = None
        self.cal_flags = None
        self.cal_cycle = None
        self.calibrations = []
        self.flag_history = []
        self.closed_cycles = 0
        self.closed_time_s = 0.0
        self.preset_openings = []
        self.band_steps = []
        self.gated_edges = 0
        self.watch_gates = False
        self.pending_write = None
        self.invariant_failed = set()

    # checks
    def check(self, name, passed, detail=""):
        self.checks += 1
        if not passed:
            self.failed += 1
        record(f"check {self.case} {name} {'pass' if passed else 'FAIL'} {detail}".rstrip())
        return passed

    def invariant(self, name, passed, detail):
        # counted once a case, so a stuck output is one failure rather than thousands
        if not passed and name not in self.invariant_failed:
            self.invariant_failed.add(name)
            self.check(name, False, f"cycle {self.cycle_count}: {detail}")

    def finish(self):
        for name in ["trim_from_calibration", "outputs_consistent", "step_toward_flag"]:
            if name not in self.invariant_failed and self.cycle_count > 0:
                self.check(name, True)
        record(f"case {self.case} checks={self.checks} failed={self.failed}")

    # signals
    def outputs(self):
        dut = self.dut
        return {
            "band": int(dut.band.value),
            "trim": int(dut.trim.value),
            "preset": int(dut.preset.value),
            "pump_en": int(dut.pump_en.value),
            "cal": int(dut.cal.value),
            "standby": int(dut.standby.value),
            "locked": int(dut.locked.value),
            "lock_lost": int(dut.lock_lost.value),
            "band_fail": int(dut.band_fail.value),
        }

    def half_period_ps(self):
        return round(0.5e12 / self.loop.reference_hz)

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.vunder.value = 0
        dut.vover.value = 0
        await Timer(5, "ns")
        for clock in [dut.sequencer_gated_clk, dut.registers.gated_clk]:
            cocotb.start_soon(self.count_edges(clock))
        await self.run(4)
        dut.rst_n.value = 1
        self.previous = self.outputs()

    async def count_edges(self, clock):
        while True:
            await RisingEdge(clock)
            if self.watch_gates:
                self.gated_edges += 1

    async def run(self, cycles, until=None):
        """Advance whole reference cycles; stop early once until(outputs) holds."""
        dut = self.dut
        for _ in range(cycles):
            half = self.half_period_ps()
            dut.clk.value = 1
            await Timer(half, "ps")
            dut.clk.value = 0
            await Timer(1, "ps")
            dut.reg_we.value = 0
            if self.pending_write is not None:
                dut.reg_addr.value, dut.reg_wdata.value = self.pending_write
                dut.reg_we.value = 1
                self.pending_write = None
            state = self.outputs()
            self.observe(state)
            vunder, vover = self.loop.cycle(
                state["band"], state["trim"], bool(state["preset"]), bool(state["pump_en"]),
                bool(state["standby"]), cal=bool(state["cal"]))
            if self.forced_flags is not None:
                vunder, vover = self.forced_flags
            if self.cal_flags is not None and state["cal"]:
                vunder, vover = self.cal_flags(self.cal_cycle, vunder, vover)
            self.flag_history = (self.flag_history + [(bool(vunder), bool(vover))])[-8:]
            dut.vunder.value = int(bool(vunder))
            dut.vover.value = int(bool(vover))
            self.cycle_count += 1
            await Timer(half - 1, "ps")
            if until is not None and until(state):
                return True
        return False

    def observe(self, state):
        previous = getattr(self, "previous", state)

        # cal cycles counted from 0, and each calibration as (cycles with cal high, count, trim)
        if state["cal"]:
            self.cal_cycle = 0 if not previous["cal"] else self.cal_cycle + 1
        elif previous["cal"]:
            count = int(self.dut.cal_count.value)
            self.calibrations.append((self.cal_cycle + 1, count, state["trim"]))
            self.invariant("trim_from_calibration", state["trim"] in (previous["trim"], CAL_CODES[count]),
                           f"trim {previous['trim']} to {state['trim']} at count {count}")
        if state["trim"] != previous["trim"] and not (previous["cal"] and not state["cal"]):
            self.invariant("trim_from_calibration", False,
                           f"trim {previous['trim']} to {state['trim']} outside the end of a calibration")

        consistent = not (state["preset"] and state["pump_en"])
        consistent &= not (state["cal"] and (state["preset"] or state["pump_en"] or state["standby"]
                                             or state["locked"]))
        consistent &= not (state["standby"] and (state["pump_en"] or state["locked"]))
        consistent &= not (state["locked"] and (state["preset"] or not state["pump_en"]))
        self.invariant("outputs_consistent", consistent, str(state))

        # preset closed time before each opening, counted from the bias wait or the last band step
        if int(self.dut.state.value) <= 1 or state["band"] != previous["band"]:
            self.closed_cycles = 0
            self.closed_time_s = 0.0
        if state["preset"]:
            self.closed_cycles += 1
            self.closed_time_s += 1.0 / self.loop.reference_hz
        elif previous["preset"]:
            self.preset_openings.append((self.closed_cycles, self.closed_time_s))
        if not state["preset"]:
            self.closed_cycles = 0
            self.closed_time_s = 0.0

        # every band step goes toward the flag the model raised last
        if state["band"] != previous["band"]:
            flagged = [flags for flags in self.flag_history if flags[0] != flags[1]]
            up = state["band"] > previous["band"]
            toward = bool(flagged) and (flagged[-1][0] if up else flagged[-1][1])
            self.band_steps.append((previous["band"], state["band"]))
            self.invariant("step_toward_flag", toward,
                           f"band {previous['band']} to {state['band']} after flags {flagged[-1:]}")

        self.previous = state

    # register port, driven at the falling edge and taken at the next rising edge
    async def write(self, address, data):
        self.pending_write = (address, data)
        await self.run(2)

    async def read(self, address):
        self.dut.reg_addr.value = address
        await Timer(1, "ps")
        return int(self.dut.reg_rdata.value)

    # common steps
    async def lock(self, limit=LOCK_CYCLE_LIMIT):
        reached = await self.run(limit, until=lambda state: state["locked"])
        self.check("locks", reached, f"after {self.cycle_count} cycles, band {self.previous['band']}")
        return reached

    async def settle_and_check(self, label, cycles=150):
        await self.run(cycles)
        state = self.outputs()
        error = self.loop.error_s
        self.check(f"{label}_stays_locked", state["locked"] == 1, str(state))
        self.check(f"{label}_model_error_under_100ps", abs(error) < LOCKED_ERROR_S,
                   f"error {error * 1e12:.1f} ps, vctrl {self.loop.vctrl:.3f} V")

    def check_preset_time(self, label):
        tau = self.loop.parameters.preset_tau
        openings = self.preset_openings
        shortest = min(openings, default=(0, 0.0), key=lambda opening: opening[1])
        self.check(f"{label}_preset_five_tau", bool(openings) and shortest[1] >= 5 * tau,
                   f"shortest closed {shortest[1] * 1e9:.0f} ns ({shortest[0]} cycles), tau {tau * 1e9:.0f} ns")


async def case(dut, name, body, corner="tt", reference_hz=75e6):
    bench = Bench(dut, name)
    try:
        if callable(reference_hz):
            reference_hz = reference_hz()
        bench.loop = Loop(load_parameters(corner), reference_hz=reference_hz)
        await body(bench)
    except Exception as error:  # a case that breaks stays in as a failure
        bench.check("completes", False, f"{type(error).__name__}: {error}")
    bench.finish()


def register(name, body, corner, reference_hz):
    """A cocotb test of one case, named after it."""

    async def test(dut):
        await case(dut, name, body, corner, reference_hz)

    test.__name__ = f"test_{name}".replace(".", "_")
    test.__qualname__ = test.__name__
    globals()[test.__name__] = cocotb.test()(test)


def register_cold_lock(corner, reference_hz):
    name = cold_case(corner, reference_hz)

    async def body(bench):
        await bench.start()
        state = bench.outputs()
        bench.check("reset_codes", state["band"] == 3 and state["preset"] == 1
                    and state["pump_en"] == 0 and state["standby"] == 0, str(state))
        if await bench.lock():
            await bench.settle_and_check("lock")
        bench.check_preset_time("search")
        state = bench.outputs()
        bench.check("no_lock_lost_or_band_fail", not state["lock_lost"] and not state["band_fail"],
                    str(state))

    register(name, body, corner, reference_hz)


for corner in CORNERS:
    for hz in COLD_LOCK_HZ:
        register_cold_lock(corner, hz)


@cocotb.test()
async def test_standby_keeps_codes(dut):
    async def body(bench):
        await bench.start()
        for address, value in DEFAULTS.items():
            bench.check(f"default_{address}", await bench.read(address) == value)
        bench.check("preset_default_0.3us_at_87.5mhz", DEFAULTS[PRESET_CYCLES] / 87.5e6 >= 0.3e-6)
        if not await bench.lock():
            return
        await bench.run(100)
        kept = bench.outputs()

        await bench.write(CONTROL, 0x01)
        drain = 0
        while not bench.outputs()["standby"] and drain < 10:
            state = bench.outputs()
            bench.check(f"drain_cycle_{drain}_pump_off", not state["pump_en"], str(state))
            await bench.run(1)
            drain += 1
        bench.check("drain_three_periods", drain == 3, f"{drain} cycles before standby")

        bench.watch_gates = True
        await bench.run(200)
        bench.watch_gates = False
        state = bench.outputs()
        bench.check("standby_codes_kept", state["band"] == kept["band"] and state["trim"] == kept["trim"]
                    and state["standby"] and not state["locked"], f"{kept} then {state}")
        codes = await bench.read(CODES)
        status = await bench.read(STATUS)
        bench.check("codes_register", codes == kept["trim"] << 4 | kept["band"], f"read {codes:#04x}")
        cal_fail = int(bench.dut.registers.cal_fail.value)
        bench.check("status_register", status == cal_fail << 3 | state["band_fail"] << 2 | state["lock_lost"] << 1
                    | state["locked"], f"read {status:#04x}")
        bench.check("standby_clocks_gated", bench.gated_edges == 0, f"{bench.gated_edges} gated edges")

        bench.preset_openings = []
        steps_before_wake = len(bench.band_steps)
        await bench.write(CONTROL, 0x00)
        bench.check("wake_closes_preset", bench.outputs()["preset"] and not bench.outputs()["standby"],
                    str(bench.outputs()))
        if await bench.lock():
            bench.check("wake_same_band", bench.outputs()["band"] == kept["band"]
                        and len(bench.band_steps) == steps_before_wake,
                        f"band {bench.outputs()['band']} after {kept['band']}")
            await bench.settle_and_check("wake")
        bench.check_preset_time("wake")

    await case(dut, "standby_keeps_codes", body)


@cocotb.test()
async def test_wake_at_87_5mhz(dut):
    async def body(bench):
        await bench.start()
        if not await bench.lock():
            return
        await bench.run(100)
        await bench.write(CONTROL, 0x01)
        await bench.run(100)
        bench.loop.reference_hz = 87.5e6
        await bench.run(20)
        bench.preset_openings = []
        await bench.write(CONTROL, 0x00)
        if await bench.lock():
            await bench.settle_and_check("wake")
        bench.check_preset_time("wake")
        bench.check("no_band_fail", bench.outputs()["band_fail"] == 0)

    await case(dut, "wake_at_87.5mhz", body)


def drift(target_hz):
    """Lock, slew the reference to target_hz(band) over 3000 cycles, and expect a new band."""

    async def body(bench):
        await bench.start()
        if not await bench.lock():
            return
        await bench.run(100)
        first_band = bench.outputs()["band"]
        start_hz = bench.loop.reference_hz
        end_hz = target_hz(bench.loop.parameters, first_band)

        steps = 3000
        lost_at = "never"
        for step in range(steps):
            period = 1 / start_hz + (1 / end_hz - 1 / start_hz) * (step + 1) / steps
            bench.loop.reference_hz = 1 / period
            await bench.run(1)
            if bench.outputs()["lock_lost"] and lost_at == "never":
                lost_at = f"at {bench.loop.reference_hz / 1e6:.2f} MHz"
        bench.check("lock_lost_raised", bench.outputs()["lock_lost"] == 1,
                    f"lost {lost_at}, band {bench.outputs()['band']} at {end_hz / 1e6:.2f} MHz, model error "
                    f"{bench.loop.error_s * 1e12:.1f} ps, vctrl {bench.loop.vctrl:.3f} V")
        if await bench.lock():
            bench.check("new_band", bench.outputs()["band"] != first_band,
                        f"band {first_band} then {bench.outputs()['band']}")
            await bench.settle_and_check("relock")
        bench.check("no_band_fail", bench.outputs()["band_fail"] == 0)

        await bench.write(STATUS, 0x02)
        bench.check("lock_lost_cleared", bench.outputs()["lock_lost"] == 0)

    return body


@cocotb.test()
async def test_drift_out_of_band(dut):
    await case(dut, "drift_out_of_band", drift(lambda parameters, band: 87.5e6), "tt", 62.5e6)


@cocotb.test()
async def test_drift_past_kept_band(dut):
    # past the kept band's reach on the model, and within another band's
    await case(dut, "drift_past_kept_band", drift(drift_target_hz), "tt", 62.5e6)


@cocotb.test()
async def test_lock_loss_count(dut):
    async def body(bench):
        await bench.start()
        if not await bench.lock():
            return
        await bench.run(50)

        # three flagged cycles are a blip, four are a loss
        bench.forced_flags = (True, False)
        await bench.run(3)
        bench.forced_flags = None
        await bench.run(10)
        state = bench.outputs()
        bench.check("three_cycles_keep_lock", state["locked"] and not state["lock_lost"], str(state))

        bench.forced_flags = (False, True)
        lost = await bench.run(12, until=lambda state: state["lock_lost"])
        bench.forced_flags = None
        bench.check("four_cycles_lose_lock", lost, f"cycle {bench.cycle_count}")
        await bench.run(1)
        state = bench.outputs()
        bench.check("restart_at_preset", state["preset"] and not state["locked"], str(state))
        if await bench.lock():
            await bench.settle_and_check("relock")

    await case(dut, "lock_loss_count", body)


@cocotb.test()
async def test_both_flags_wait(dut):
    async def body(bench):
        await bench.start()
        await bench.run(20)
        before = bench.outputs()
        bench.forced_flags = (True, True)
        await bench.run(150)
        state = bench.outputs()
        bench.check("band_held", state["band"] == before["band"], f"{before} then {state}")
        bench.check("preset_held", state["preset"] and not state["pump_en"], str(state))
        bench.forced_flags = None
        if await bench.lock():
            await bench.settle_and_check("lock")

    await case(dut, "both_flags_wait", body)


def register_unreachable(name, corner, reference_hz):
    async def body(bench):
        await bench.start()
        failed = await bench.run(LOCK_CYCLE_LIMIT, until=lambda state: state["band_fail"])
        bench.check("band_fail", failed, f"{bench.loop.reference_hz / 1e6:.2f} MHz, band {bench.outputs()['band']}, "
                    f"model error {bench.loop.error_s * 1e12:.1f} ps, vctrl {bench.loop.vctrl:.3f} V")
        bench.watch_gates = True
        before = bench.outputs()
        await bench.run(100)
        bench.watch_gates = False
        state = bench.outputs()
        held = state == before and not state["pump_en"] and not state["locked"]
        idle = await bench.read(STATE) == FAILED_STATE and bench.gated_edges == 0
        bench.check("sequencer_idle", held and idle,
                    f"{state}, {bench.gated_edges} gated edges")
        record(f"flag {name} band_fail_idle={int(failed and held and idle)}")

        # a restart clears band_fail and searches again from the band it failed in
        await bench.write(CONTROL, 0x02)
        state = bench.outputs()
        bench.check("restart_clears_band_fail", not state["band_fail"] and state["preset"], str(state))
        again = await bench.run(LOCK_CYCLE_LIMIT, until=lambda state: state["band_fail"])
        bench.check("fails_again", again)

    register(name, body, corner, reference_hz)


# each at the corner that puts it furthest out of reach: the fast line for the long period
register_unreachable("unreachable_50mhz", "ff_cold", 50e6)
register_unreachable("unreachable_100mhz", "ss_hot", 100e6)

# outside every band at every corner, read off the committed parameter sets
for side in ["below", "above"]:
    for corner in CORNERS:
        register_unreachable(f"{side}_every_band_{corner}", corner, lambda side=side: unreachable_hz(side))


# calibration

async def calibrated_lock(bench):
    """Reset, lock, calibrate and relock; False when no lock came."""
    await bench.start()
    if not await bench.lock():
        return False
    bench.check("one_calibration", len(bench.calibrations) == 1, f"calibrations {bench.calibrations}")
    return len(bench.calibrations) == 1


def register_calibration(corner, reference_hz):
    name = calibration_case(corner, reference_hz)

    async def body(bench):
        expected = cold_start(bench.loop.parameters, reference_hz)
        if not await calibrated_lock(bench):
            return
        state = bench.outputs()
        count = await bench.read(CAL_COUNT)
        status = await bench.read(STATUS)
        bench.check("band_as_model", state["band"] == expected.band,
                    f"band {state['band']}, model {expected.band}")
        bench.check("count_as_model", count == expected.count, f"count {count}, model {expected.count}")
        bench.check("trim_as_model", state["trim"] == expected.trim,
                    f"trim {state['trim']}, model {expected.trim} (loop factor {expected.loop_factor:.3f})")
        bench.check("no_cal_fail", not status & 0x8, f"status {status:#04x}")
        await bench.settle_and_check("calibrated")

    register(name, body, corner, reference_hz)


for corner in CORNERS:
    for hz in COLD_LOCK_HZ:
        register_calibration(corner, hz)


@cocotb.test()
async def test_calibration_count_timing(dut):
    """vunder alone from a known cal cycle on: the count, the trim and how long cal stays high."""

    async def body(bench):
        def under_from(cycle, vunder, vover):
            return cycle >= FORCED_UNDER_CYCLE, False

        bench.cal_flags = under_from
        if not await calibrated_lock(bench):
            return
        cycles, count, trim = bench.calibrations[0]
        # two synchroniser stages, then the sample that ends the count
        bench.check("count_two_past_flag", count == FORCED_UNDER_CYCLE + 2,
                    f"vunder from cal cycle {FORCED_UNDER_CYCLE}, count {count}")
        bench.check("cal_cycles", cycles == count + 1, f"cal high for {cycles} cycles, count {count}")
        bench.check("trim_from_table", trim == CAL_CODES[count], f"trim {trim}, table {CAL_CODES[count]}")
        bench.check("count_register", await bench.read(CAL_COUNT) == count)

    await case(dut, "calibration_count_timing", body)


@cocotb.test()
async def test_calibration_runs_out(dut):
    async def body(bench):
        bench.cal_flags = lambda cycle, vunder, vover: (False, vover)
        if not await calibrated_lock(bench):
            return
        bench.cal_flags = None
        cycles, count, trim = bench.calibrations[0]
        status = await bench.read(STATUS)
        bench.check("count_runs_out", count == COUNT_LIMIT and cycles == COUNT_LIMIT + 1,
                    f"count {count}, cal high for {cycles} cycles")
        bench.check("cal_fail", status & 0x8 != 0, f"status {status:#04x}")
        bench.check("trim_kept", trim == TRIM_START, f"trim {trim}")
        await bench.settle_and_check("tracks")

        await bench.write(STATUS, 0x08)
        bench.check("cal_fail_cleared", await bench.read(STATUS) & 0x8 == 0)

    await case(dut, "calibration_runs_out", body)


@cocotb.test()
async def test_standby_keeps_calibration(dut):
    async def body(bench):
        if not await calibrated_lock(bench):
            return
        await bench.run(50)
        kept = bench.outputs()
        count = await bench.read(CAL_COUNT)

        await bench.write(CONTROL, 0x01)
        await bench.run(100)
        bench.check("trim_kept_in_standby", bench.outputs()["trim"] == kept["trim"], str(bench.outputs()))
        await bench.write(CONTROL, 0x00)
        if await bench.lock():
            await bench.settle_and_check("wake")
        bench.check("no_calibration_on_wake", len(bench.calibrations) == 1 and bench.outputs()["trim"] == kept["trim"]
                    and await bench.read(CAL_COUNT) == count,
                    f"calibrations {bench.calibrations}, trim {bench.outputs()['trim']}")

    await case(dut, "standby_keeps_calibration", body)


@cocotb.test()
async def test_lock_loss_keeps_calibration(dut):
    async def body(bench):
        if not await calibrated_lock(bench):
            return
        await bench.run(50)
        kept = bench.outputs()

        bench.forced_flags = (False, True)
        lost = await bench.run(12, until=lambda state: state["lock_lost"])
        bench.forced_flags = None
        bench.check("lock_lost", lost, f"cycle {bench.cycle_count}")
        if await bench.lock():
            await bench.settle_and_check("relock")
        bench.check("no_calibration_on_relock", len(bench.calibrations) == 1
                    and bench.outputs()["trim"] == kept["trim"],
                    f"calibrations {bench.calibrations}, trim {bench.outputs()['trim']}")

    await case(dut, "lock_loss_keeps_calibration", body)


@cocotb.test()
async def test_restart_calibrates_again(dut):
    async def body(bench):
        # the first calibration runs out, so the second must move the trim off its start
        bench.cal_flags = lambda cycle, vunder, vover: (False, vover)
        if not await calibrated_lock(bench):
            return
        bench.cal_flags = None
        await bench.run(50)

        await bench.write(CONTROL, 0x02)
        bench.check("restart_clears_cal_fail", await bench.read(STATUS) & 0x8 == 0)
        if await bench.lock():
            count = await bench.read(CAL_COUNT)
            bench.check("calibrates_again", len(bench.calibrations) == 2
                        and bench.calibrations[1][1:] == (count, CAL_CODES[count])
                        and bench.outputs()["trim"] == CAL_CODES[count],
                        f"calibrations {bench.calibrations}, trim {bench.outputs()['trim']}")
            bench.check("no_cal_fail", await bench.read(STATUS) & 0x8 == 0)
            await bench.settle_and_check("relock")

    await case(dut, "restart_calibrates_again", body)

"""Cases of the bring-up library on sq_logic's APB bus around the loop model, one a
simulation, chosen by SW_CASE."""

import os
import sys
from pathlib import Path

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import ClockCycles, Timer

TB = Path(__file__).resolve().parent
sys.path.insert(0, str(TB))
sys.path.insert(0, str(TB.parent / "sw"))

import sinquad  # noqa: E402
from logic_cases import (BLOCKS, Apb, CaseFailure, check, frequency_step,  # noqa: E402
                         model_pump, reset, spread_depth)
from logic_run import recorded  # noqa: E402
from loop_harness import FAIL, LOCK, RESET, SPREAD, Harness, value  # noqa: E402
from pump_code import RESET_TABLE, pump_code  # noqa: E402
from sinquad import (CONTROL, FRACTION_HIGH, FRACTION_LOW, N_INT, PUMP_TABLE,  # noqa: E402
                     STATUS, BandError, CalibrationFailed, ChannelError, LockTimeout,
                     LoopDisabled, LoopEnabled, NullPointer, PollCountError, PumpCodeError,
                     SpreadError)

POLL_PAUSE_NS = 1000
POLLS = 100                        # 100 us, past the 40 us lock time
SETTLED_WINDOW = 1500              # REF cycles averaged for the settled frequency
MASH_CYCLES = 3                    # oscillator cycles a window gains from the MASH and phase error
REGISTERS = range(9)


# LIBRARY ON THE BUS

class Chip:
    """The C library through the bridge. Each call runs in a thread of its own
    while the harness keeps REF and FB going, and each register access goes
    back into the simulation."""

    def __init__(self, dut, harness, read=True, write=True):
        self.dut = dut
        self.harness = harness
        self.apb = Apb(dut)
        self.writes = []
        self.watch = None
        self.device = sinquad.Sinquad(resume(self._read) if read else None,
                                      resume(self._write) if write else None,
                                      resume(self._pause))

    async def _read(self, address):
        return await self.apb.read(address)

    async def _write(self, address, data):
        self.writes.append((address, data))
        await self.apb.write(address, data)

    async def _pause(self):
        await Timer(POLL_PAUSE_NS, unit="ns")

    def _until(self, stop):
        def until(harness):
            if self.watch is not None:
                self.watch(harness)
            return stop(harness)
        return until

    async def during(self, awaitable, limit=150e-6):
        """Awaits with the harness running, which places no REF or FB edge while
        it is not awaited."""
        stopped = []
        until = self._until(lambda harness: bool(stopped))
        task = cocotb.start_soon(self.harness.run(limit, until=until))
        try:
            return await awaitable
        finally:
            stopped.append(True)
            await task

    async def call(self, name, *arguments):
        return await self.during(bridge(getattr(self.device, name))(*arguments))

    async def read(self, address):
        return await self.during(self.apb.read(address))

    async def run(self, duration, until=lambda harness: False):
        return await self.harness.run(duration, until=self._until(until))

    async def registers(self):
        return [await self.read(address) for address in REGISTERS]


async def refused(chip, error, name, *arguments):
    """The call raises exactly error with the library's string and writes nothing."""
    writes = len(chip.writes)
    try:
        await chip.call(name, *arguments)
    except sinquad.SinquadError as raised:
        check(type(raised) is error, f"{name}{arguments} raised {type(raised).__name__}, "
                                     f"not {error.__name__}")
        check(str(raised) == sinquad.error_string(raised.code),
              f"{name}{arguments}: message {raised} is not the library's")
    else:
        raise CaseFailure(f"{name}{arguments} was accepted")
    check(len(chip.writes) == writes, f"{name}{arguments} wrote {chip.writes[writes:]}")


async def started(dut, harness):
    await reset(dut, harness)
    # the registers leave reset two PCLK edges after rst_n
    await ClockCycles(dut.pclk, 3)
    return Chip(dut, harness)


class LockWatch:
    """REF edge of the first lock, and whether the triangle moved before it."""

    def __init__(self, dut):
        self.dut = dut
        self.lock_edge = None
        self.triangle_before_lock = False

    def __call__(self, harness):
        if self.lock_edge is None:
            if harness.last.get("lock") == 1:
                self.lock_edge = harness.ref_edges
            elif value(self.dut.triangle.position) != 0 or value(self.dut.triangle.offset) != 0:
                self.triangle_before_lock = True


def settled_error(harness, n0, window=SETTLED_WINDOW):
    """Oscillator cycles by which the model ran from N0 x REF over the last window."""
    frequencies = [f for _, f in harness.frequencies[-window:]]
    check(len(frequencies) == window, f"only {len(frequencies)} cycles with the loop closed")
    return sum(frequencies) * harness.blocks.ref_period - window * n0


# CASES

async def case_channel(dut, harness):
    chip = await started(dut, harness)
    hz = 1_012_300_000
    n_int, fraction = sinquad.encode(hz)
    n0 = n_int + fraction / 2 ** sinquad.FRACTION_BITS
    await chip.call("set_frequency", hz)
    await chip.call("set_band", None)
    await chip.call("set_spread", 0)
    await chip.call("enable")

    try:
        await chip.call("wait_lock", 2)
    except LockTimeout:
        pass
    else:
        raise CaseFailure("lock within two polls of enable")
    await chip.call("wait_lock", POLLS)
    lock_at, _ = harness.first("lock", 1)
    check(lock_at is not None and lock_at <= harness.time, "wait_lock returned before lock")
    returned_us = 1e6 * (harness.time - lock_at)

    status = await chip.call("status")
    check(status.lock == 1 and status.lol == 0 and status.cal_fail == 0 and status.ref_lost == 0,
          f"status {status} after lock")
    check(status.state == LOCK, f"state {status.state} after lock")
    check(status.band == harness.last["band"], f"band {status.band}, the logic's is "
                                               f"{harness.last['band']}")
    channel = await chip.call("channel")
    check(channel == (n_int, fraction), f"channel reads {channel}, written {(n_int, fraction)}")
    control = await chip.read(CONTROL)
    check(control == sinquad.ENABLE, f"CONTROL reads {control:#x}")
    check(chip.writes[:3]
          == [(N_INT, n_int), (FRACTION_LOW, fraction & 0xFFFF), (FRACTION_HIGH, fraction >> 16)],
          f"channel written as {chip.writes[:3]}")

    await chip.run(20e-6, until=lambda h: h.last.get("lol") == 1)
    lol_at, _ = harness.first("lol", 1)
    check(lol_at is None, f"lol at {lol_at}, after lock at {lock_at}")
    error = settled_error(harness, n0)
    check(abs(error) <= MASH_CYCLES,
          f"the model ran {error:+.2f} oscillator cycles from N0 = {n0:.6f} "
          f"over {SETTLED_WINDOW} REF cycles")
    return {"n0": n0, "lock_us": 1e6 * lock_at, "returned_after_lock_us": returned_us,
            "band": status.band, "settled_cycles": error,
            "settled_ppm": 1e6 * error / (SETTLED_WINDOW * n0)}


async def case_spread_before_lock(dut, harness):
    chip = await started(dut, harness)
    watch = LockWatch(dut)
    chip.watch = watch
    await chip.call("set_channel", 9, 6207570)
    await chip.call("enable")
    before = await chip.call("status")
    await chip.call("set_spread", sinquad.SPREAD_PPM)
    after = await chip.call("status")
    check(before.lock == 0 and after.lock == 0, f"locked at the spread call ({before}, {after})")
    check(after.state < LOCK, f"state {after.state} at the spread call")

    await chip.call("wait_lock", POLLS)
    check(watch.lock_edge is not None, "no lock seen by the watch")
    check(not watch.triangle_before_lock, "the triangle moved before lock")
    lock_at, _ = harness.first("lock", 1)
    spread_at, _ = harness.first("state", SPREAD)
    check(spread_at is None or spread_at >= lock_at, "spread state before lock")

    await chip.run(33e-6, until=lambda h: h.last.get("lol") == 1)
    check(harness.first("lol", 1)[0] is None, "lol during the spread")
    status = await chip.call("status")
    check(status.state == SPREAD and status.lock == 1, f"status {status} during the spread")
    control = await chip.read(CONTROL)
    check(control == sinquad.ENABLE | sinquad.SPREAD, f"CONTROL reads {control:#x}")
    depth, middle = spread_depth(harness, watch.lock_edge)
    check(0.0045 <= depth <= 0.0055, f"spread {100 * depth:.3f}%")
    return {"lock_us": 1e6 * lock_at, "spread_pct": 100 * depth, "spread_bottom_cycle": middle}


async def case_loss_of_lock(dut, harness):
    chip = await started(dut, harness)
    await chip.call("set_frequency", 937_000_000)
    await chip.call("enable")
    await chip.call("wait_lock", POLLS)
    await chip.run(3e-6)
    locked = await chip.call("status")
    check(locked.lock == 1 and locked.lol == 0, f"status {locked} before the step")

    start, lol_at = await frequency_step(harness)
    await chip.run(1e-6)
    status = await chip.call("status")
    check(status.lol == 1 and status.lock == 0, f"status {status} after a 1% step")
    check(status.ref_lost == 0 and status.cal_fail == 0, f"status {status} after a 1% step")
    check(status.state not in (LOCK, SPREAD), f"state {status.state} after lol")
    try:
        await chip.call("wait_lock", 3)
    except LockTimeout:
        pass
    else:
        raise CaseFailure("wait_lock returned with the oscillator held 1% off")
    return {"lol_cycles": (lol_at - start) / harness.blocks.ref_period, "state": status.state}


async def case_cal_fail(dut, harness):
    chip = await started(dut, harness)
    await chip.call("set_frequency", 937_000_000)
    await chip.call("enable")
    try:
        await chip.call("wait_lock", POLLS)
    except CalibrationFailed as error:
        check(str(error) == sinquad.error_string(error.code), f"message {error}")
    else:
        raise CaseFailure("wait_lock returned without cal_fail")
    status = await chip.call("status")
    check(status.cal_fail == 1 and status.lock == 0, f"status {status} with cal_fail")
    check(status.state == FAIL, f"state {status.state} with cal_fail")
    check(status.band == harness.last["band"], f"band {status.band}, the logic's is "
                                               f"{harness.last['band']}")
    fail_at, _ = harness.first("cal_fail", 1)
    return {"cal_fail_us": 1e6 * fail_at, "band": status.band}


BAD_ARGUMENTS = [
    (ChannelError, "set_channel", 9, 3355442),          # one word below 9.2
    (ChannelError, "set_channel", 10, 6710887),         # one word above 10.4
    (ChannelError, "set_channel", 8, 0xFFFFFF),
    (ChannelError, "set_channel", 11, 0),
    (ChannelError, "set_channel", 9, 1 << 24),
    (ChannelError, "set_channel", 2 ** 32 + 10, 0),
    (ChannelError, "set_frequency", 919_999_999),
    (ChannelError, "set_frequency", 1_040_000_001),
    (ChannelError, "set_frequency", 2 * 1_000_000_000),
    (ChannelError, "set_frequency", 500_000_000),
    (BandError, "set_band", 64),
    (BandError, "set_band", -2),
    (SpreadError, "set_spread", 1),
    (SpreadError, "set_spread", 4999),
    (SpreadError, "set_spread", 5001),
    (SpreadError, "set_spread", 10000),
    (PollCountError, "wait_lock", 0),
    (LoopDisabled, "wait_lock", 10),
    (PumpCodeError, "set_pump_table", (0, 0, 4, 0)),
    (PumpCodeError, "set_pump_table", (0xFFFFFFFF, 1, 1, 1)),
]


async def case_bad_arguments(dut, harness):
    chip = await started(dut, harness)
    await chip.call("set_channel", 10, 2063597)
    await chip.call("set_band", 17)
    await chip.call("set_spread", sinquad.SPREAD_PPM)
    await chip.call("set_pump_table", (0, 1, 2, 3))
    before = await chip.registers()
    check(before[:6] == [sinquad.SPREAD | sinquad.OVERRIDE, 10, 2063597 & 0xFFFF, 2063597 >> 16,
                         17, 61] and before[PUMP_TABLE] == 0xE4,
          f"registers read {before} after the library's writes")
    await chip.run(0.5e-6)
    request = value(dut.regs.config_request)

    for error, name, *arguments in BAD_ARGUMENTS:
        await refused(chip, error, name, *arguments)
    for null in (Chip(dut, harness, read=False), Chip(dut, harness, write=False)):
        await refused(null, NullPointer, "set_channel", 10, 0)
        await refused(null, NullPointer, "enable")
    library = sinquad.load()
    codes = [library.sq_set_channel(None, 10, 0), library.sq_set_band(None, 5),
             library.sq_set_spread(None, 0), library.sq_enable(None), library.sq_disable(None),
             library.sq_read_status(None, None), library.sq_wait_lock(None, 10),
             library.sq_get_channel(None, None, None)]
    check(set(codes) == {sinquad.CODES[NullPointer]}, f"null bus gave codes {codes}")

    await chip.run(0.5e-6)
    after = await chip.registers()
    check(after == before, f"registers {before} became {after}")
    check(value(dut.regs.config_request) == request, "a refused call reached the REF domain")

    await chip.call("enable")
    before = await chip.registers()
    for name, *arguments in [("set_channel", 9, 6207570), ("set_frequency", 937_000_000),
                             ("set_band", 5), ("set_band", None),
                             ("set_pump_table", (3, 3, 3, 3))]:
        await refused(chip, LoopEnabled, name, *arguments)
    after = await chip.registers()
    check(after[:6] == before[:6] and after[PUMP_TABLE] == before[PUMP_TABLE],
          f"registers {before} became {after} with the loop on")
    check(await chip.call("channel") == (10, 2063597), "channel changed with the loop on")
    await chip.call("disable")
    control = await chip.read(CONTROL)
    check(control == sinquad.SPREAD | sinquad.OVERRIDE, f"CONTROL {control:#x} after disable")
    await chip.run(1e-6)
    status = await chip.read(STATUS)
    check(status >> 4 == RESET, f"state {status >> 4} after disable")
    return {"refused": len(BAD_ARGUMENTS) + 5, "null_calls": 4 + len(codes)}


async def case_pump_table(dut, harness):
    """The library's table reaches the pump code of the band that the search keeps."""
    chip = await started(dut, harness)
    table = (3, 2, 1, 0)
    check(await chip.call("pump_table") == RESET_TABLE, "PUMP_TABLE not at reset")
    await chip.call("set_pump_table", table)
    check(await chip.call("pump_table") == table, "PUMP_TABLE reads back differently")
    await chip.call("set_frequency", 937_000_000)
    await chip.call("enable")
    await chip.call("wait_lock", POLLS)
    status = await chip.call("status")
    code = pump_code(status.band, table)
    pc = value(dut.pc)
    check(pc == code, f"pc {pc} in band {status.band}, the table gives {code}")
    model_pump(harness, pc)
    await refused(chip, LoopEnabled, "set_pump_table", RESET_TABLE)
    check(await chip.call("pump_table") == table, "PUMP_TABLE changed by a refused call")
    return {"band": status.band, "pc": pc}


CASES = {
    "channel": case_channel,
    "spread_before_lock": case_spread_before_lock,
    "loss_of_lock": case_loss_of_lock,
    "cal_fail": case_cal_fail,
    "bad_arguments": case_bad_arguments,
    "pump_table": case_pump_table,
}


# ENTRY

@cocotb.test()
async def case(dut):
    name = os.environ["SW_CASE"]
    result_path = Path(os.environ["SW_RESULT"])
    harness = Harness(dut, os.environ.get("SW_BLOCKS", BLOCKS), seed=1)
    await recorded(name, result_path, CASES[name](dut, harness))

"""Cases of the logic bench, one a simulation, chosen by LOGIC_CASE."""

import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))

import synthetic_blocks  # noqa: E402
from loop_harness import (ACQUIRE, BIAS, FAIL, LOCK, ROOT, SEARCH,  # noqa: E402
                          SPREAD, Harness, value)
from logic_run import recorded  # noqa: E402
from mash import mash11, split  # noqa: E402
from pump_code import RESET_TABLE, pump_code  # noqa: E402

BLOCKS = os.environ.get("LOGIC_BLOCKS", str(ROOT / "tests" / "cases" / "logic_blocks_tt.json"))
PCLK_NS = 25

# REGISTER MAP
CONTROL, N_INT, FRACTION_LOW, FRACTION_HIGH, BAND_OVERRIDE, MISS_LIMIT, BAND, STATUS, \
    PUMP_TABLE = range(9)
ENABLE, SPREAD_BIT, OVERRIDE = 1, 2, 4

LOCK_LIMIT = 40e-6                 # the specification's lock time
BAND_ERROR_LIMIT = 0.028           # half a band step plus one count
LOL_CYCLES = 400
WATCHDOG_FB_CYCLES = 32 + 3 + 8    # timeout, synchroniser and edge, REF/16 phase


class CaseFailure(AssertionError):
    pass


def table_word(table):
    """PUMP_TABLE as written: quarter 0's code in bits 1:0 up to quarter 3's in bits 7:6."""
    return sum(code << 2 * quarter for quarter, code in enumerate(table))


def check(condition, reason):
    if not condition:
        raise CaseFailure(reason)


# APB

class Apb:
    def __init__(self, dut):
        self.dut = dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await FallingEdge(dut.pclk)
        check(value(dut.pready) == 1, "pready low")
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await Timer(1, unit="ns")
        check(value(dut.pready) == 1, "pready low")
        data = value(dut.prdata)
        await FallingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        return data

    async def channel(self, n0, spread=False, table=None):
        # the registers leave reset two PCLK edges after rst_n
        await ClockCycles(self.dut.pclk, 3)
        n_int, fraction = split(n0)
        if table is not None:
            await self.write(PUMP_TABLE, table_word(table))
        await self.write(N_INT, n_int)
        await self.write(FRACTION_LOW, fraction & 0xFFFF)
        await self.write(FRACTION_HIGH, fraction >> 16)
        await self.write(CONTROL, ENABLE | (SPREAD_BIT if spread else 0))


# COMMON STEPS

PCLK_STARTED = []


async def reset(dut, harness):
    if not PCLK_STARTED:
        cocotb.start_soon(Clock(dut.pclk, PCLK_NS, unit="ns").start())
        PCLK_STARTED.append(True)
    apb = Apb(dut)
    dut.rst_n.value = 0
    await harness.run(55e-9)
    dut.rst_n.value = 1
    return apb


async def cold_start(dut, harness, n0, spread=False, limit=60e-6, table=None):
    """Reset, pump table and channel written, run to lock or cal_fail. Returns the
    bus and the time of reset release."""
    apb = await reset(dut, harness)
    release = harness.time
    cocotb.start_soon(apb.channel(n0, spread, table))
    await harness.run(limit, until=lambda h: h.last.get("lock") == 1 or h.last.get("cal_fail") == 1)
    return apb, release


def model_pump(harness, pc):
    """The model's pump current in amperes, which must be the one at pc."""
    loop = harness.loop
    check(loop.code == pc and loop.pump() == harness.blocks.pump_at(pc),
          f"the model's pump at code {loop.code}, pc is {pc}")
    return sum(loop.pump()) / 2


def band_error(harness, band, n0):
    return harness.blocks.vmid_frequency[band] / (n0 / harness.blocks.ref_period) - 1


def mash_mismatch(harness, n0, count=1000):
    """Index of the first divider word that differs from the MASH model after
    the search's divide of 15 ends, or None."""
    values = harness.p_values
    start = next((i for i, p in enumerate(values) if p != 7), None)
    check(start is not None, "the divider word never left 7")
    run = values[start:start + count]
    check(len(run) == count, f"only {len(run)} divider words after the search")
    expected = [ratio - 8 for ratio in mash11(n0, count)]
    for index, (p, model) in enumerate(zip(run, expected)):
        if p != model:
            return index
    return None


def spread_depth(harness, spread_start, window=64):
    """Deepest 64-cycle mean frequency below the locked mean, and where it falls."""
    samples = [(edge, f) for edge, f in harness.frequencies if edge >= spread_start - 256]
    before = [f for edge, f in samples if edge < spread_start]
    after = [f for edge, f in samples if edge >= spread_start]
    check(len(before) >= 128 and len(after) >= 3125, "record too short for the spread")
    reference = sum(before) / len(before)
    means = [sum(f for f in after[i:i + window]) / window for i in range(0, len(after) - window)]
    deepest = min(range(len(means)), key=means.__getitem__)
    return 1 - means[deepest] / reference, deepest + window // 2


# CASES

async def case_cold(dut, harness, n0, spread, table=None):
    _, release = await cold_start(dut, harness, n0, spread, table=table)
    lock_at, _ = harness.first("lock", 1)
    check(harness.last["cal_fail"] == 0, "cal_fail raised")
    check(lock_at is not None, "no lock within 60 us")
    lock_us = (lock_at - release) * 1e6
    band = harness.last["band"]
    error = band_error(harness, band, n0)
    figures = {"lock_us": lock_us, "band": band, "band_error_pct": 100 * error}
    check(lock_us <= LOCK_LIMIT * 1e6, f"lock after {lock_us:.2f} us")
    check(abs(error) <= BAND_ERROR_LIMIT, f"band {band} is {100 * error:.2f}% from the target")

    if spread:
        lock_edge = harness.ref_edges
        await harness.run(33e-6, until=lambda h: h.last.get("lol") == 1)
        check(harness.first("lol", 1)[0] is None, "lol during the spread")
        check(harness.last["state"] == SPREAD, f"state {harness.last['state']}, not spread")
        depth, middle = spread_depth(harness, lock_edge)
        figures.update(spread_pct=100 * depth, spread_bottom_cycle=middle)
        check(0.0045 <= depth <= 0.0055, f"spread {100 * depth:.3f}%")
        check(abs(middle - 1562) <= 200, f"spread bottom at cycle {middle}, not near 1562")
    else:
        await harness.run(10e-6, until=lambda h: h.last.get("lol") == 1)
        check(harness.first("lol", 1)[0] is None, "lol in the 10 us after lock")
        mismatch = mash_mismatch(harness, n0)
        check(mismatch is None, f"divider word {mismatch} differs from the MASH model")

    if table is not None:
        code = pump_code(band, table)
        pc = harness.last["pc"]
        check(pc == code, f"pc {pc} in band {band}, the table gives {code}")
        figures.update(pc=pc, pump_ua=1e6 * model_pump(harness, pc))
    return figures


async def wait_state(harness, state, limit=40e-6):
    reached = await harness.run(limit, until=lambda h: h.last.get("state") == state)
    check(reached, f"state {state} not reached")


async def case_open_fb(dut, harness, offset, watch=40e-6):
    """Once the loop closes, FB comes from an oscillator held offset from N0."""
    n0 = 9.37
    apb = await reset(dut, harness)
    cocotb.start_soon(apb.channel(n0))
    await wait_state(harness, ACQUIRE)
    start = harness.time
    target = n0 / harness.blocks.ref_period * (1 + offset)
    harness.frozen = True
    harness.frequency_override = lambda t, f: target
    await harness.run(watch, until=lambda h: h.last.get("lock") == 1)
    lock_at, _ = harness.first("lock", 1)
    return start, lock_at


async def case_offset(dut, harness, offset=0.005, starts=4):
    """FB offset from N0 at several start phases of the oscillator, each watched
    for three times the lock count."""
    for seed in range(1, starts + 1):
        trial = harness if seed == 1 else Harness(dut, BLOCKS, seed=seed)
        start, lock_at = await case_open_fb(dut, trial, offset, watch=15.36e-6)
        if lock_at is not None:
            raise CaseFailure(f"lock {1e6 * (lock_at - start):.2f} us after the loop closed "
                              f"with FB {100 * offset}% off (start phase {seed})")
    return {"offset_pct": 100 * offset, "start_phases": starts}


async def case_jitter(dut, harness):
    start, lock_at = await case_open_fb(dut, harness, 0.0)
    check(lock_at is not None, "no lock with FB on frequency and the MASH running")
    cycles = (lock_at - start) / harness.blocks.ref_period
    check(cycles <= 600, f"lock after {cycles:.0f} cycles")
    return {"lock_cycles": cycles}


async def locked_at(dut, harness, n0=9.37):
    apb, _ = await cold_start(dut, harness, n0)
    check(harness.last.get("lock") == 1, "no lock before the case's own step")
    await harness.run(3e-6)
    return apb


async def frequency_step(harness):
    harness.frozen = True
    stepped = harness.loop.frequency() * 1.01
    harness.frequency_override = lambda t, f: stepped
    start = harness.time
    await harness.run(LOL_CYCLES * 2 * harness.blocks.ref_period,
                      until=lambda h: h.last.get("lol") == 1)
    lol_at, _ = harness.first("lol", 1, after=start)
    check(lol_at is not None, "no lol after a 1% step")
    return start, lol_at


async def case_step(dut, harness):
    await locked_at(dut, harness)
    start, lol_at = await frequency_step(harness)
    cycles = (lol_at - start) / harness.blocks.ref_period
    check(cycles <= LOL_CYCLES, f"lol {cycles:.0f} cycles after the step")
    check(harness.last["lock"] == 0, "lock still asserted with lol")
    return {"lol_cycles": cycles}


async def case_lol_search(dut, harness):
    await locked_at(dut, harness)
    _, lol_at = await frequency_step(harness)
    await harness.run(1e-6, until=lambda h: h.last.get("state") == SEARCH)
    check(harness.last["state"] == SEARCH, f"state {harness.last['state']} after lol, not search")
    check(harness.last["hold"] == 1 and harness.last["pfd_en"] == 0, "search without hold")
    harness.frozen = False
    harness.frequency_override = None
    await harness.run(40e-6, until=lambda h: h.last.get("lock") == 1)
    relock, _ = harness.first("lock", 1, after=lol_at)
    check(relock is not None, "no lock after the search that followed lol")
    check(harness.last["lol"] == 0, "lol still asserted after the new lock")
    return {"relock_us": 1e6 * (relock - lol_at)}


async def case_band_edge(dut, harness):
    fast, slow = harness.blocks.vmid_frequency[10], harness.blocks.vmid_frequency[11]
    n0 = round(math.sqrt(fast * slow) * harness.blocks.ref_period, 4)
    _, release = await cold_start(dut, harness, n0)
    band = harness.last["band"]
    lock_at, _ = harness.first("lock", 1)
    check(lock_at is not None, f"no lock at N0 = {n0}, band {band}")
    check(band in (10, 11), f"band {band} for a target between bands 10 and 11")
    trials = search_trials(harness)
    check(len(trials) == 7, f"{len(trials)} trials: {trials}")
    check(abs(trials[6] - trials[5]) == 1 and band in trials[5:],
          f"trials {trials} end on band {band}, not on the sixth trial or its neighbour")
    await harness.run(5e-6, until=lambda h: h.last.get("lol") == 1)
    check(harness.last["lol"] == 0, "lol after lock")
    return {"n0": n0, "band": band, "trials": trials, "lock_us": 1e6 * (lock_at - release)}


def search_trials(harness):
    """Bands that the first search visited, in order."""
    start, _ = harness.first("state", SEARCH)
    end, _ = harness.first("state", ACQUIRE, after=start)
    bands = [32] + [level for time, name, level, _ in harness.events
                    if name == "band" and start <= time < end]
    # one change more when the search goes back to the sixth trial's band
    return bands if len(bands) == 7 else bands[:-1]


async def case_past_fastest(dut, harness):
    n0 = 13.0
    apb, release = await cold_start(dut, harness, n0, limit=30e-6)
    check(harness.last["cal_fail"] == 1, f"no cal_fail at N0 = {n0}")
    check(harness.last["band"] == 0, f"band {harness.last['band']}, not the fastest")
    check(harness.first("pfd_en", 1)[0] is None, "the loop was closed")
    await harness.run(5e-6)
    check(harness.first("lock", 1)[0] is None, "lock asserted")
    check(harness.last["hold"] == 1 and harness.last["state"] == FAIL, "not held in fail")
    status = await read_while_running(harness, apb, STATUS)
    check(status & 4, f"STATUS {status:#x} shows no cal_fail")
    fail_at, _ = harness.first("cal_fail", 1)
    return {"n0": n0, "cal_fail_us": 1e6 * (fail_at - release)}


async def read_while_running(harness, apb, address, duration=1e-6):
    task = cocotb.start_soon(harness.run(duration))
    data = await apb.read(address)
    await task
    return data


async def stop_reference(harness):
    """Stops REF 7 ns after a rising edge; returns that edge's time and FB count."""
    await harness.run(10e-6, until=lambda h: True)
    last_edge = harness.time
    harness.stop_ref(last_edge + 7e-9)
    fb_count = harness.fb_edges
    return last_edge, fb_count


async def case_ref_stop(dut, harness):
    apb = await locked_at(dut, harness)
    last_edge, fb_count = await stop_reference(harness)
    task = cocotb.start_soon(harness.run(3e-6))
    await Timer(1500, unit="ns")
    status = await apb.read(STATUS)
    n_int = await apb.read(N_INT)
    await apb.write(MISS_LIMIT, 50)
    miss = await apb.read(MISS_LIMIT)
    await task

    lol_at, lol_fb = harness.first("lol", 1, after=last_edge)
    check(lol_at is not None, "no lol with REF stopped")
    fb_cycles = lol_fb - fb_count
    check(fb_cycles <= WATCHDOG_FB_CYCLES, f"lol {fb_cycles} FB cycles after the last REF edge")
    check(harness.last["pfd_en"] == 0 and harness.last["lock"] == 0, "detector or lock left on")
    check(not harness.osc_running, "FB still running with en_vco low")
    check(status & 0b1011 == 0b1010, f"STATUS {status:#06x} with REF stopped")
    check(n_int == 9 and miss == 50, f"registers read {n_int} and {miss} with REF stopped")
    return {"lol_fb_cycles": fb_cycles, "lol_ns": 1e9 * (lol_at - last_edge)}


async def case_ref_restore(dut, harness):
    await locked_at(dut, harness)
    await stop_reference(harness)
    await harness.run(2e-6)
    fb_before = harness.fb_edges
    await harness.run(1e-6)
    check(harness.fb_edges == fb_before, "FB kept running with REF stopped")
    check(harness.last.get("lol") == 1, "no lol with REF stopped")
    restart = harness.time
    harness.start_ref(restart)
    await harness.run(60e-6, until=lambda h: h.last.get("lock") == 1)
    relock, _ = harness.first("lock", 1, after=restart)
    vco_on, _ = harness.first("en_vco", 1, after=restart)
    bias, _ = harness.first("state", BIAS, after=restart)
    check(bias is not None, "the sequencer did not start again from bias")
    check(vco_on is not None, "en_vco did not rise again")
    check(relock is not None, "no lock after REF came back")
    check(harness.last["lol"] == 0, "lol still asserted after the new lock")
    check(value(dut.detector.ref_lost) == 0, "watchdog request not cleared")
    return {"relock_us": 1e6 * (relock - restart)}


async def case_alias(dut, harness):
    """The oscillator is swept through 0.75 GHz during the search, where FB at a
    divide of 15 is half of REF."""
    n0 = 9.37
    apb = await reset(dut, harness)
    cocotb.start_soon(apb.channel(n0))
    await wait_state(harness, SEARCH)
    start = harness.time
    sweep = 10e-6
    harness.frequency_override = lambda t, f: 0.74e9 + 0.02e9 * min((t - start) / sweep, 1.0)
    await harness.run(12e-6, until=lambda h: h.last.get("state") != SEARCH)
    fb = [harness.frequency_override(start + s, 0) / 15 for s in (0, sweep)]
    check(harness.first("lol", 1)[0] is None, "lol (watchdog) while FB passed 50 MHz")
    check(value(dut.detector.wd_request) == 0, "watchdog request set")
    check(harness.last["state"] in (FAIL, ACQUIRE), f"search ended in state {harness.last['state']}")
    return {"fb_start_mhz": fb[0] / 1e6, "fb_end_mhz": fb[1] / 1e6,
            "search_us": 1e6 * (harness.time - start)}


RESET_VALUES = {CONTROL: 0, N_INT: 9, FRACTION_LOW: 0xB852, FRACTION_HIGH: 0x5E,
                BAND_OVERRIDE: 32, MISS_LIMIT: 61, BAND: 32, STATUS: 0,
                PUMP_TABLE: table_word(RESET_TABLE), 15: 0}


async def case_registers(dut, harness):
    apb = await reset(dut, harness)
    await harness.run(1e-6)
    for address, expected in RESET_VALUES.items():
        data = await read_while_running(harness, apb, address, 0.2e-6)
        check(data == expected, f"register {address} reads {data:#x} after reset, not {expected:#x}")

    writes = [(N_INT, 13), (N_INT, 10), (FRACTION_LOW, 0x1234), (FRACTION_HIGH, 0xAB),
              (MISS_LIMIT, 100), (PUMP_TABLE, 0xE4), (BAND_OVERRIDE, 17),
              (CONTROL, ENABLE | OVERRIDE)]
    for address, data in writes:
        await apb.write(address, data)
    for address, data in writes[1:]:
        read = await apb.read(address)
        check(read == data, f"register {address} reads {read:#x} after writing {data:#x}")

    await harness.run(20e-6, until=lambda h: h.last.get("state") == ACQUIRE)
    await harness.run(0.5e-6)
    check(harness.last["band"] == 17, f"band {harness.last['band']} with override 17")
    check(value(dut.regs.fraction) == 0xAB1234 and value(dut.regs.n_int) == 10
          and value(dut.regs.pump_table) == 0xE4, "REF domain copy differs from the registers")
    # band 17 is quarter 1, code 1 in 0xE4
    check(value(dut.pc) == 1, f"pc {value(dut.pc)} in band 17 with table 0xE4")
    band = await read_while_running(harness, apb, BAND)
    status = await read_while_running(harness, apb, STATUS)
    check(band == 17, f"BAND reads {band}")
    check(status >> 4 in (ACQUIRE, LOCK), f"STATUS {status:#x} does not show the loop closed")
    return {"registers": len(RESET_VALUES)}


async def case_out_of_range(dut, harness):
    apb = await reset(dut, harness)
    await harness.run(1e-6)
    refused = [(N_INT, 8), (N_INT, 14), (N_INT, 0xFFFF), (BAND_OVERRIDE, 64),
               (BAND_OVERRIDE, 200), (MISS_LIMIT, 1024), (FRACTION_HIGH, 0x100), (CONTROL, 8),
               (PUMP_TABLE, 0x100), (PUMP_TABLE, 0xFF00)]
    request = value(dut.regs.config_request)
    for address, data in refused:
        await apb.write(address, data)
        read = await apb.read(address)
        check(read == RESET_VALUES[address], f"register {address} took {data:#x} (reads {read:#x})")
    await harness.run(0.2e-6)
    check(value(dut.regs.config_request) == request, "a refused write reached the REF domain")
    check(value(dut.regs.n_int) == 9 and value(dut.regs.override_band) == 32,
          "REF domain copy changed")
    await apb.write(N_INT, 13)
    await apb.write(BAND_OVERRIDE, 63)
    await apb.write(PUMP_TABLE, 0xFF)
    check(await apb.read(N_INT) == 13 and await apb.read(BAND_OVERRIDE) == 63
          and await apb.read(PUMP_TABLE) == 0xFF, "a write at the edge of the range was refused")
    return {"refused": len(refused)}


# PUMP CODE

# Reading the quarters reversed changes every code of this table, and exchanging
# a code's two bits changes those of quarters 0 and 3.
QUARTER_TABLE = (2, 0, 3, 1)
# Synthetic Blocks whose bands 13, 24, 40 and 56 sit at N0 = 9.37, one in each quarter
QUARTER_FASTEST = (1.18e9, 1.42e9, 1.86e9, 2.45e9)


def pc_changes(harness, after=0.0):
    return [(time, level) for time, name, level, _ in harness.events
            if name == "pc" and time >= after]


async def write_while_running(harness, apb, address, data, duration=0.2e-6):
    task = cocotb.start_soon(harness.run(duration))
    await apb.write(address, data)
    await task


def kept_code(harness, table, since):
    """The code of the band that the search kept, and the time the loop closed
    after since. pc must have changed at that edge and at no other."""
    closed, _ = harness.first("state", ACQUIRE, after=since)
    check(closed is not None, "the loop never closed")
    band = harness.last["band"]
    code = pump_code(band, table)
    pc = harness.last["pc"]
    check(pc == code, f"pc {pc} in band {band} (quarter {band >> 4}), the table gives {code}")
    changes = pc_changes(harness, since)
    check(all(time == closed for time, _ in changes),
          f"pc changed at {[f'{1e6 * time:.3f} us' for time, _ in changes]}, "
          f"the loop closed at {1e6 * closed:.3f} us")
    model_pump(harness, pc)
    return band, code, closed


async def case_pump_by_quarter(dut, harness):
    """A cold start at N0 = 9.37 on Blocks that put the kept band in each quarter."""
    figures = {}
    reset_code = pump_code(32, RESET_TABLE)
    for quarter, fastest in enumerate(QUARTER_FASTEST):
        trial = Harness(dut, synthetic_blocks.blocks(fastest), seed=quarter + 1)
        _, release = await cold_start(dut, trial, 9.37, table=QUARTER_TABLE)
        check(trial.last["lock"] == 1, f"no lock with the band in quarter {quarter}")
        reset_pc = [level for time, name, level, _ in trial.events
                    if name == "pc" and time <= release][-1]
        check(reset_pc == reset_code, f"pc {reset_pc} after reset, not {reset_code}")
        band, code, _ = kept_code(trial, QUARTER_TABLE, release)
        check(band >> 4 == quarter, f"band {band} kept, not in quarter {quarter}")
        await trial.run(2e-6, until=lambda h: h.last.get("lol") == 1)
        check(trial.last["lol"] == 0 and trial.last["pc"] == code, "pc or lock moved after lock")
        figures[f"band_q{quarter}"] = band
        figures[f"pc_q{quarter}"] = code
    return figures


async def case_table_write(dut, harness):
    """A table written over the bus reaches pc at the end of the next search and not
    before, and a write that does not fit is refused."""
    first, second = (3, 2, 1, 0), (1, 0, 3, 2)
    apb = await reset(dut, harness)
    await harness.run(1e-6)
    await apb.write(PUMP_TABLE, table_word(first))
    await harness.run(0.5e-6)
    request = value(dut.regs.config_request)
    for data in (0x100, 0x1FF, 0x8000, 0xFFFF):
        await apb.write(PUMP_TABLE, data)
    read = await apb.read(PUMP_TABLE)
    check(read == table_word(first), f"PUMP_TABLE reads {read:#x} after refused writes")
    await harness.run(0.5e-6)
    check(value(dut.regs.config_request) == request, "a refused write reached the REF domain")
    check(value(dut.regs.pump_table) == table_word(first), "REF domain copy of the table differs")

    release = harness.time
    cocotb.start_soon(apb.channel(9.37))
    await harness.run(60e-6, until=lambda h: h.last.get("lock") == 1)
    check(harness.last["lock"] == 1, "no lock with the first table")
    band, code, _ = kept_code(harness, first, release)

    # a write while the loop runs waits for the next search
    written = harness.time
    await write_while_running(harness, apb, PUMP_TABLE, table_word(second))
    await harness.run(3e-6)
    check(value(dut.regs.pump_table) == table_word(second), "the second table did not reach REF")
    check(not pc_changes(harness, written), "pc moved while the loop ran")
    check(harness.last["lol"] == 0, "lol after the table write")

    await write_while_running(harness, apb, CONTROL, 0, duration=1e-6)
    restart = harness.time
    await write_while_running(harness, apb, CONTROL, ENABLE)
    await harness.run(60e-6, until=lambda h: h.last.get("lock") == 1)
    check(harness.last["lock"] == 1, "no lock after the second search")
    band_again, code_again, _ = kept_code(harness, second, restart)
    check(code_again != code, f"the second table gives the same code {code} in band {band_again}")
    return {"band": band, "pc_first": code, "pc_second": code_again}


async def case_lock_time(dut, harness, n0, spread):
    limit = float(os.environ.get("LOGIC_LIMIT", 80e-6))
    _, release = await cold_start(dut, harness, n0, spread, limit=limit)
    lock_at, _ = harness.first("lock", 1)
    return {"lock_us": math.inf if lock_at is None else 1e6 * (lock_at - release),
            "band": harness.last["band"], "cal_fail": harness.last["cal_fail"]}


CASES = {
    "cold_9.21": (case_cold, {"n0": 9.21, "spread": False}),
    "cold_9.37": (case_cold, {"n0": 9.37, "spread": False}),
    "cold_10.123": (case_cold, {"n0": 10.123, "spread": False}),
    "cold_10.4": (case_cold, {"n0": 10.4, "spread": False}),
    "cold_9.21_spread": (case_cold, {"n0": 9.21, "spread": True}),
    "cold_9.37_spread": (case_cold, {"n0": 9.37, "spread": True}),
    "cold_10.123_spread": (case_cold, {"n0": 10.123, "spread": True}),
    "cold_10.4_spread": (case_cold, {"n0": 10.4, "spread": True}),
    "offset_0.5pct": (case_offset, {}),
    "jittered_fb_locks": (case_jitter, {}),
    "step_1pct_lol": (case_step, {}),
    "lol_returns_to_search": (case_lol_search, {}),
    "band_edge": (case_band_edge, {}),
    "past_fastest_band": (case_past_fastest, {}),
    "ref_stopped": (case_ref_stop, {}),
    "ref_restored": (case_ref_restore, {}),
    "trial_through_750mhz": (case_alias, {}),
    "registers": (case_registers, {}),
    "out_of_range_writes": (case_out_of_range, {}),
    "pump_code_by_quarter": (case_pump_by_quarter, {}),
    "pump_table_write": (case_table_write, {}),
    "cold_9.37_pump_0": (case_cold, {"n0": 9.37, "spread": False, "table": (0, 0, 0, 0)}),
    "cold_9.37_pump_3": (case_cold, {"n0": 9.37, "spread": False, "table": (3, 3, 3, 3)}),
}


# ENTRY

@cocotb.test()
async def case(dut):
    name = os.environ["LOGIC_CASE"]
    result_path = Path(os.environ["LOGIC_RESULT"])
    seed = int(os.environ.get("LOGIC_SEED", "1"))
    start_delay = os.environ.get("LOGIC_START_DELAY")
    harness = Harness(dut, BLOCKS, seed=seed,
                      start_delay=None if start_delay is None else float(start_delay))
    if name == "lock_time":
        function = case_lock_time
        arguments = {"n0": float(os.environ["LOGIC_N0"]),
                     "spread": os.environ.get("LOGIC_SPREAD") == "1"}
    else:
        function, arguments = CASES[name]

    await recorded(name, result_path, function(dut, harness, **arguments))

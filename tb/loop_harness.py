"""REF, FB and the sampled loop model around sq_logic in cocotb."""

import math
import random
import sys
from pathlib import Path

from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from loop import Blocks, SampledLoop  # noqa: E402
from pump_code import RESET_TABLE, pump_code  # noqa: E402

PS = 1e-12
REF_HIGH = 5000                      # ps
FB_HIGH = 2500                       # ps, shorter than the fastest FB half period

# Sequencer states, as sq_seq numbers them
RESET, BIAS, REGULATOR, OSCILLATOR, SEARCH, ACQUIRE, LOCK, SPREAD, FAIL = range(9)


def value(handle):
    """Integer value of a DUT signal; an unknown bit is an error."""
    try:
        return int(handle.value)
    except ValueError as error:
        raise AssertionError(f"{handle._name} is {handle.value}") from error


class Harness:
    """Places REF and FB edges in time and closes the loop through the model.

    REF is an ideal 100 MHz clock. The oscillator phase advances at the
    model's frequency, held over each reference cycle, and an FB edge comes
    8 + p oscillator cycles after the one before, p being the value the RTL
    loaded on that earlier edge. The pump sees a tri-state detector: its net
    on-time in each reference cycle goes to the model's cycle(), whose pump
    current is the one at the code that the logic drives on pc."""

    def __init__(self, dut, blocks, seed=1, start_delay=None):
        self.dut = dut
        self.blocks = blocks if isinstance(blocks, Blocks) else Blocks.load(blocks)
        self.period = round(self.blocks.ref_period / PS)
        self.random = random.Random(seed)
        # the pump runs at the code on pc, not at the Blocks' own table
        self.loop = SampledLoop(self.blocks, 32, self.blocks.vmid, hold=True, pfd_en=False,
                                code=pump_code(32, RESET_TABLE))

        self.now = 0                                         # ps
        if start_delay is None:
            start_delay = self.random.uniform(0, self.blocks.ref_period)
        self.ref_next = round(start_delay / PS) + self.period
        self.ref_fall = None
        self.ref_running = True
        self.fb_fall = None

        self.osc_running = False
        self.osc_left = 0.0                                  # oscillator cycles to the next FB edge
        self.frequency = 0.0
        self.ldo_on_since = None

        # detector state, seconds of net pump on-time in the current cycle
        self.up_since = None
        self.down_since = None
        self.net = 0.0

        # what a case may change
        self.frequency_override = None                       # f(now_s, model_f) -> f
        self.frozen = False                                  # model not advanced

        # records
        self.ref_edges = 0
        self.fb_edges = 0
        self.p_values = []
        self.frequencies = []                                # (ref edge, f) while the loop is closed
        self.events = []                                     # (time_s, name, value, fb_edges)
        self.last = {}
        self.stops = []                                      # (time_ps, action)

        dut.clk_ref.value = 0
        dut.clk_fb.value = 0

    @property
    def time(self):
        return self.now * PS

    # OUTPUT WATCH

    def watch(self):
        names = ("band", "pc", "hold", "pfd_en", "en_vco", "en_ldo", "lock", "lol", "cal_fail")
        current = {name: value(getattr(self.dut, name)) for name in names}
        current["state"] = value(self.dut.seq.state)
        for name, level in current.items():
            if self.last.get(name) != level:
                self.events.append((self.time, name, level, self.fb_edges))
        self.last = current
        return current

    def first(self, name, level, after=0.0):
        """Time and FB edge count at which name first went to level after a time."""
        for time, event, event_level, fb_edges in self.events:
            if event == name and event_level == level and time >= after:
                return time, fb_edges
        return None, None

    # OSCILLATOR

    def model_frequency(self):
        frequency = self.loop.frequency()
        if self.frequency_override is not None:
            frequency = self.frequency_override(self.time, frequency)
        return frequency

    def advance_oscillator(self, to):
        if self.osc_running:
            self.osc_left -= self.frequency * (to - self.now) * PS
        self.now = to

    def fb_due(self):
        if not self.osc_running:
            return None
        return self.now + max(1, math.ceil(self.osc_left / self.frequency / PS))

    # DETECTOR

    def close_window(self):
        if self.up_since is not None:
            self.net += self.time - self.up_since
            self.up_since = self.time
        if self.down_since is not None:
            self.net -= self.time - self.down_since
            self.down_since = self.time
        limit = 0.999 * self.blocks.ref_period
        error = min(max(self.net, -limit), limit)
        self.net = 0.0
        return error

    def detector_ref(self):
        if self.down_since is not None:
            self.net -= self.time - self.down_since
            self.down_since = None
        elif self.up_since is None:
            self.up_since = self.time

    def detector_fb(self):
        if self.up_since is not None:
            self.net += self.time - self.up_since
            self.up_since = None
        elif self.down_since is None:
            self.down_since = self.time

    # EDGES

    def on_ref(self):
        outputs = self.watch()
        loop = self.loop
        error = self.close_window() if loop.pfd_en else 0.0
        if not self.frozen:
            loop.cycle(error)
        loop.band = outputs["band"]
        loop.code = outputs["pc"]
        loop.hold = bool(outputs["hold"])
        loop.pfd_en = bool(outputs["pfd_en"])
        if not loop.pfd_en:
            self.up_since = self.down_since = None
            self.net = 0.0

        if outputs["en_ldo"]:
            if self.ldo_on_since is None:
                self.ldo_on_since = self.time
        else:
            self.ldo_on_since = None
        started = (outputs["en_vco"] and self.ldo_on_since is not None
                   and self.time - self.ldo_on_since >= (self.blocks.startup or 0.0))
        if started and not self.osc_running:
            # the divider starts at a random phase, so counts do too
            self.osc_running = True
            self.osc_left = (8 + value(self.dut.p)) * self.random.random()
        elif not outputs["en_vco"]:
            self.osc_running = False
        self.frequency = self.model_frequency()
        if loop.pfd_en:
            self.frequencies.append((self.ref_edges, self.frequency))
            self.detector_ref()
        self.ref_edges += 1

    def on_fb(self):
        if not self.ref_running:
            self.watch()
        if not value(self.dut.en_vco):
            self.osc_running = False
            return False
        p = value(self.dut.p)
        self.p_values.append(p)
        self.osc_left += 8 + p
        if self.loop.pfd_en:
            self.detector_fb()
        self.fb_edges += 1
        return True

    # SCHEDULING

    def stop_ref(self, at):
        self.stops.append((round(at / PS), "stop"))

    def start_ref(self, at):
        self.stops.append((round(at / PS), "start"))

    async def run(self, duration, until=None):
        """Runs for duration seconds or until until(harness) is true at a REF edge."""
        # time may have passed outside the harness (register access alone)
        actual = round(get_sim_time(unit="ps"))
        if actual > self.now:
            self.advance_oscillator(actual)
            while self.ref_running and self.ref_next <= actual:
                self.ref_next += self.period
            if self.ref_fall is not None and self.ref_fall <= actual:
                self.dut.clk_ref.value = 0
                self.ref_fall = None
            if self.fb_fall is not None and self.fb_fall <= actual:
                self.dut.clk_fb.value = 0
                self.fb_fall = None
        end = self.now + round(duration / PS)
        dut = self.dut
        while self.now < end:
            candidates = [end]
            if self.ref_running:
                candidates.append(self.ref_next)
            if self.ref_fall is not None:
                candidates.append(self.ref_fall)
            if self.fb_fall is not None:
                candidates.append(self.fb_fall)
            fb = self.fb_due()
            if fb is not None:
                candidates.append(fb)
            candidates += [time for time, _ in self.stops]
            at = max(min(candidates), self.now)
            if at > self.now:
                await Timer(at - self.now, unit="ps")
            self.advance_oscillator(at)

            for time, action in list(self.stops):
                if time <= at:
                    self.stops.remove((time, action))
                    if action == "stop":
                        self.ref_running = False
                    elif not self.ref_running:
                        self.ref_running = True
                        self.ref_next = at + self.period
            if self.ref_fall is not None and self.ref_fall <= at:
                dut.clk_ref.value = 0
                self.ref_fall = None
            if self.fb_fall is not None and self.fb_fall <= at:
                dut.clk_fb.value = 0
                self.fb_fall = None
            if fb is not None and fb <= at and self.fb_fall is None:
                if self.on_fb():
                    dut.clk_fb.value = 1
                    self.fb_fall = at + FB_HIGH
            if self.ref_running and self.ref_next <= at:
                self.on_ref()
                dut.clk_ref.value = 1
                self.ref_fall = at + REF_HIGH
                self.ref_next += self.period
                if until is not None and until(self):
                    return True
        return False

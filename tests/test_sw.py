import random
import re
import subprocess
import sys
from ctypes import byref
from fractions import Fraction
from types import SimpleNamespace

import pytest

from conftest import ROOT
from pump_code import RESET_TABLE

sys.path.insert(0, str(ROOT / "sw"))
sys.path.insert(0, str(ROOT / "tb"))
import sinquad  # noqa: E402
import sw_cases  # noqa: E402
import sw_run  # noqa: E402
from sinquad import (BAND, BAND_OVERRIDE, CONTROL, ENABLE, FRACTION_HIGH,  # noqa: E402
                     FRACTION_LOW, MISS_LIMIT, N_INT, OVERRIDE, PUMP_TABLE, SPREAD, STATUS)

HEADER = ROOT / "sw" / "sinquad.h"
MODULUS = 1 << 24


@pytest.fixture(scope="session")
def library():
    built = subprocess.run(["make", "-C", str(ROOT), "sw"], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return sinquad.load()


# REGISTER-FILE DOUBLE

RESET = {CONTROL: 0, N_INT: 9, FRACTION_LOW: 0xB852, FRACTION_HIGH: 0x5E, BAND_OVERRIDE: 32,
         MISS_LIMIT: 61, BAND: 32, STATUS: 0,
         PUMP_TABLE: sum(code << 2 * quarter for quarter, code in enumerate(RESET_TABLE))}
FITS = {CONTROL: lambda data: data < 8, N_INT: lambda data: 9 <= data <= 13,
        FRACTION_LOW: lambda data: True, FRACTION_HIGH: lambda data: data < 0x100,
        BAND_OVERRIDE: lambda data: data < 64, MISS_LIMIT: lambda data: data < 1024,
        PUMP_TABLE: lambda data: data < 0x100}


class Registers:
    """sq_regs as the bus sees it: a write that does not fit its field is refused
    and the register keeps its value. STATUS reads follow a list whose last entry
    repeats."""

    def __init__(self, status=(0,), band=32):
        self.values = dict(RESET)
        self.values[BAND] = band
        self.status = list(status)
        self.log = []

    def read(self, address):
        self.log.append(("read", address))
        if address == STATUS:
            return self.status.pop(0) if len(self.status) > 1 else self.status[0]
        return self.values.get(address, 0)

    def write(self, address, data):
        self.log.append(("write", address, data))
        if address in FITS and FITS[address](data):
            self.values[address] = data

    def pause(self):
        self.log.append(("pause",))

    @property
    def writes(self):
        return [entry[1:] for entry in self.log if entry[0] == "write"]

    def count(self, kind, address=None):
        return sum(1 for entry in self.log
                   if entry[0] == kind and (address is None or entry[1] == address))

    def n0(self):
        fraction = self.values[FRACTION_HIGH] << 16 | self.values[FRACTION_LOW]
        return self.values[N_INT] + Fraction(fraction, MODULUS)


def device(registers, library):
    return sinquad.Sinquad(registers.read, registers.write, registers.pause, library)


def test_double_refuses_as_sq_regs():
    registers = Registers()
    for address, data in [(N_INT, 8), (N_INT, 14), (FRACTION_HIGH, 0x100), (BAND_OVERRIDE, 64),
                          (MISS_LIMIT, 1024), (CONTROL, 8), (BAND, 5), (STATUS, 1),
                          (PUMP_TABLE, 0x100)]:
        registers.write(address, data)
    assert registers.values == RESET
    registers.write(N_INT, 13)
    registers.write(BAND_OVERRIDE, 63)
    assert registers.values[N_INT] == 13 and registers.values[BAND_OVERRIDE] == 63


# HEADER AND BRIDGE

def header_values():
    text = HEADER.read_text()
    values = {name: int(number) for name, number in
              re.findall(r"#define (SQ_\w+)\s+\(?(-?\d+)u?\)?", text)}
    values.update({name: int(number) for name, number in
                   re.findall(r"(SQ_ERROR_\w+)\s*=\s*(\d+)", text)})
    return values


def test_word_limits_are_the_nearest_words():
    values = header_values()
    assert values["SQ_WORD_MIN"] == round(Fraction("9.2") * MODULUS) == 154350387
    assert values["SQ_WORD_MAX"] == round(Fraction("10.4") * MODULUS) == 174483046
    assert values["SQ_SPREAD_PPM"] == 5000 and values["SQ_BAND_MAX"] == 63
    assert values["SQ_PUMP_QUARTERS"] == 4 and values["SQ_PUMP_CODE_MAX"] == 3


def test_error_codes_match_the_header(library):
    values = header_values()
    codes = {name: code for name, code in values.items() if name.startswith("SQ_ERROR_")}
    assert sorted(codes.values()) == sorted(sinquad.ERRORS)
    names = {"NULL": "NullPointer", "CHANNEL": "ChannelError", "BAND": "BandError",
             "SPREAD": "SpreadError", "POLLS": "PollCountError", "ENABLED": "LoopEnabled",
             "DISABLED": "LoopDisabled", "BUS": "BusError", "CAL_FAIL": "CalibrationFailed",
             "LOCK_TIMEOUT": "LockTimeout", "PUMP_CODE": "PumpCodeError"}
    for name, code in codes.items():
        assert sinquad.ERRORS[code].__name__ == names[name[len("SQ_ERROR_"):]]
    strings = [sinquad.error_string(code) for code in range(len(codes) + 1)]
    assert strings[0] == "no error" and len(set(strings)) == len(strings)
    assert sinquad.error_string(99) == "unknown error"


def test_missing_library_fails():
    with pytest.raises(OSError, match="make sw"):
        sinquad.load(ROOT / "build" / "sw" / "absent" / "libsinquad.so")


# ENCODING

@pytest.mark.parametrize("hz, n_int, fraction", [
    (937_000_000, 9, 0x5EB852),            # the reset channel, N0 = 9.37
    (1_000_000_000, 10, 0),
    (1_012_300_000, 10, 2063598),
    (920_000_000, 9, 3355443),
    (1_040_000_000, 10, 6710886),
    (950_000_006, 9, 8388609),             # 6 Hz is one word up
])
def test_encode_known_channels(library, hz, n_int, fraction):
    assert sinquad.encode(hz, library) == (n_int, fraction)


def test_encode_rounds_to_the_nearest_word(library):
    generator = random.Random(7)
    for hz in [generator.randrange(920_000_000, 1_040_000_001) for _ in range(2000)]:
        exact = Fraction(hz * MODULUS, 100_000_000)
        n_int, fraction = sinquad.encode(hz, library)
        word = n_int * MODULUS + fraction
        assert abs(word - exact) < Fraction(1, 2), hz


def test_encode_rounds_both_ways(library):
    # 2.98 Hz is half a word, so 3 Hz rounds up and 2 Hz down
    assert sinquad.encode(1_000_000_003, library) == (10, 1)
    assert sinquad.encode(1_000_000_002, library) == (10, 0)
    assert sinquad.encode(999_999_997, library) == (9, MODULUS - 1)
    assert sinquad.encode(999_999_998, library) == (10, 0)


@pytest.mark.parametrize("hz", [919_999_999, 1_040_000_001, 0, 460_000_000, 2_000_000_000,
                                2 ** 64 - 1, -1, 2 ** 64 + 1_000_000_000])
def test_encode_refuses_outside_the_range(library, hz):
    with pytest.raises(sinquad.ChannelError, match="0.92 to 1.04 GHz"):
        sinquad.encode(hz, library)


def test_encode_refuses_a_float(library):
    with pytest.raises(TypeError):
        sinquad.encode(937e6, library)


@pytest.mark.parametrize("n_int, fraction, fits", [
    (9, 3355443, True), (9, 3355442, False), (10, 6710886, True), (10, 6710887, False),
    (9, MODULUS - 1, True), (9, MODULUS, False), (8, MODULUS - 1, False), (11, 0, False),
    (10, 0, True), (2 ** 32 + 10, 0, False), (2 ** 28 + 9, 3355443, False),
])
def test_channel_limits(library, n_int, fraction, fits):
    if fits:
        sinquad.check_channel(n_int, fraction, library)
    else:
        with pytest.raises(sinquad.ChannelError):
            sinquad.check_channel(n_int, fraction, library)


# REGISTER WRITES

def test_channel_words_and_order(library):
    registers = Registers()
    device(registers, library).set_frequency(1_012_300_000)
    # 2063598 = 0x1F7CEE, so a swapped word or a factor of 2 shows
    assert registers.writes == [(N_INT, 10), (FRACTION_LOW, 0x7CEE), (FRACTION_HIGH, 0x1F)]
    assert abs(registers.n0() - Fraction(1_012_300_000, 100_000_000)) < Fraction(1, 2 * MODULUS)


def test_channel_read_back(library):
    registers = Registers()
    chip = device(registers, library)
    assert chip.channel() == (9, 0x5EB852)
    chip.set_channel(10, 0xABCDE)
    assert chip.channel() == (10, 0xABCDE)
    assert registers.values[FRACTION_LOW] == 0xBCDE and registers.values[FRACTION_HIGH] == 0x0A


def test_bring_up_writes_control_last(library):
    registers = Registers()
    chip = device(registers, library)
    chip.set_frequency(960_000_000)
    chip.set_band(17)
    chip.set_spread(5000)
    chip.enable()
    assert registers.writes[3:] == [(BAND_OVERRIDE, 17), (CONTROL, OVERRIDE),
                                    (CONTROL, OVERRIDE | SPREAD),
                                    (CONTROL, OVERRIDE | SPREAD | ENABLE)]
    assert [address for address, _ in registers.writes[:3]] == [N_INT, FRACTION_LOW,
                                                                FRACTION_HIGH]


def test_control_bits_kept(library):
    registers = Registers()
    registers.values[CONTROL] = ENABLE | OVERRIDE
    chip = device(registers, library)
    chip.set_spread(5000)
    assert registers.values[CONTROL] == ENABLE | OVERRIDE | SPREAD
    chip.set_spread(0)
    assert registers.values[CONTROL] == ENABLE | OVERRIDE
    chip.disable()
    assert registers.values[CONTROL] == OVERRIDE
    chip.set_band(None)
    assert registers.values[CONTROL] == 0 and registers.values[BAND_OVERRIDE] == 32
    chip.enable()
    assert registers.values[CONTROL] == ENABLE


def test_spread_before_lock_is_held_in_control(library):
    registers = Registers(status=[0x40])          # searching, not locked
    registers.values[CONTROL] = ENABLE
    chip = device(registers, library)
    chip.set_spread(5000)
    assert registers.writes == [(CONTROL, ENABLE | SPREAD)]
    assert registers.count("read", STATUS) == 0


# PUMP TABLE

def test_pump_table_word(library):
    registers = Registers()
    chip = device(registers, library)
    assert chip.pump_table() == RESET_TABLE
    # quarter 0 in the low bits, so a reversed or shifted table shows
    chip.set_pump_table((2, 0, 3, 1))
    assert registers.writes == [(PUMP_TABLE, 0b01_11_00_10)]
    assert chip.pump_table() == (2, 0, 3, 1)
    chip.set_pump_table([3, 3, 3, 3])
    assert registers.values[PUMP_TABLE] == 0xFF and chip.pump_table() == (3, 3, 3, 3)


def test_pump_table_read_ignores_the_upper_byte(library):
    registers = Registers()
    registers.values[PUMP_TABLE] = 0xAB1B
    assert device(registers, library).pump_table() == (3, 2, 1, 0)


@pytest.mark.parametrize("codes", [(0, 0, 0), (0, 0, 0, 0, 0), ()])
def test_pump_table_of_the_wrong_length_fails(library, codes):
    registers = Registers()
    with pytest.raises(ValueError, match="pump codes"):
        device(registers, library).set_pump_table(codes)
    assert registers.count("write") == 0 and registers.count("read") == 0


# BAD ARGUMENTS

BAD = [
    (sinquad.ChannelError, "set_channel", 9, 3355442),
    (sinquad.ChannelError, "set_channel", 10, 6710887),
    (sinquad.ChannelError, "set_channel", 8, MODULUS - 1),
    (sinquad.ChannelError, "set_channel", 9, MODULUS),
    (sinquad.ChannelError, "set_channel", 13, 0),
    (sinquad.ChannelError, "set_channel", -1, 0),
    (sinquad.ChannelError, "set_frequency", 919_999_999),
    (sinquad.ChannelError, "set_frequency", 1_040_000_001),
    (sinquad.ChannelError, "set_frequency", 2_000_000_000),
    (sinquad.BandError, "set_band", 64),
    (sinquad.BandError, "set_band", 255),
    (sinquad.BandError, "set_band", -2),
    (sinquad.SpreadError, "set_spread", 1),
    (sinquad.SpreadError, "set_spread", 4999),
    (sinquad.SpreadError, "set_spread", 5001),
    (sinquad.SpreadError, "set_spread", 2 ** 32 + 5000),
    (sinquad.PollCountError, "wait_lock", 0),
    (sinquad.PumpCodeError, "set_pump_table", (0, 0, 0, 4)),
    (sinquad.PumpCodeError, "set_pump_table", (4, 0, 0, 0)),
    (sinquad.PumpCodeError, "set_pump_table", (1, 1, 2 ** 32 + 1, 1)),
]


@pytest.mark.parametrize("error, name, arguments", [(error, name, arguments)
                                                    for error, name, *arguments in BAD])
def test_bad_argument_writes_nothing(library, error, name, arguments):
    registers = Registers()
    before = dict(registers.values)
    with pytest.raises(error) as raised:
        getattr(device(registers, library), name)(*arguments)
    assert type(raised.value) is error
    assert str(raised.value) == sinquad.error_string(raised.value.code, library)
    assert registers.count("write") == 0 and registers.values == before


@pytest.mark.parametrize("name, arguments", [("set_channel", (9, 6207570)),
                                             ("set_frequency", (937_000_000,)),
                                             ("set_band", (5,)), ("set_band", (None,)),
                                             ("set_pump_table", ((1, 1, 1, 1),))])
def test_channel_and_band_refused_while_enabled(library, name, arguments):
    registers = Registers()
    registers.values[CONTROL] = ENABLE
    with pytest.raises(sinquad.LoopEnabled):
        getattr(device(registers, library), name)(*arguments)
    assert registers.count("write") == 0


def test_null_pointers(library):
    null = sinquad.CODES[sinquad.NullPointer]
    assert library.sq_set_channel(None, 10, 0) == null
    assert library.sq_set_channel_hz(None, 1_000_000_000) == null
    assert library.sq_set_band(None, 3) == null
    assert library.sq_set_spread(None, 5000) == null
    assert library.sq_enable(None) == null and library.sq_disable(None) == null
    assert library.sq_wait_lock(None, 10) == null
    assert library.sq_read_status(None, None) == null
    assert library.sq_get_channel(None, None, None) == null
    assert library.sq_encode_hz(1_000_000_000, None, None) == null
    assert library.sq_set_pump_table(None, None) == null
    assert library.sq_get_pump_table(None, None) == null

    registers = Registers()
    chip = device(registers, library)
    assert library.sq_read_status(byref(chip.bus), None) == null
    assert library.sq_get_channel(byref(chip.bus), None, None) == null
    assert library.sq_set_pump_table(byref(chip.bus), None) == null
    assert library.sq_get_pump_table(byref(chip.bus), None) == null
    for read, write in [(None, registers.write), (registers.read, None)]:
        with pytest.raises(sinquad.NullPointer, match="null pointer"):
            sinquad.Sinquad(read, write, None, library).set_channel(10, 0)
    assert registers.log == []


# LOCK WAIT AND STATUS

def test_wait_lock_counts_polls(library):
    registers = Registers(status=[0x10, 0x40, 0x50, 0x61])
    registers.values[CONTROL] = ENABLE
    device(registers, library).wait_lock(10)
    assert registers.count("read", STATUS) == 4 and registers.count("pause") == 3


def test_wait_lock_poll_limit(library):
    registers = Registers(status=[0x50])
    registers.values[CONTROL] = ENABLE
    with pytest.raises(sinquad.LockTimeout, match="poll count"):
        device(registers, library).wait_lock(7)
    assert registers.count("read", STATUS) == 7 and registers.count("pause") == 6


def test_wait_lock_cal_fail(library):
    registers = Registers(status=[0x40, 0x84])
    registers.values[CONTROL] = ENABLE
    with pytest.raises(sinquad.CalibrationFailed, match="cal_fail"):
        device(registers, library).wait_lock(50)
    assert registers.count("read", STATUS) == 2


def test_wait_lock_disabled(library):
    registers = Registers(status=[0x61])
    with pytest.raises(sinquad.LoopDisabled):
        device(registers, library).wait_lock(5)
    assert registers.count("read", STATUS) == 0


@pytest.mark.parametrize("flags, band, expected", [
    (0x7B, 45, (1, 1, 0, 1, 7, 45)),
    (0x86, 1, (0, 1, 1, 0, 8, 1)),
    (0x61, 13, (1, 0, 0, 0, 6, 13)),
])
def test_status_fields(library, flags, band, expected):
    registers = Registers(status=[flags], band=band)
    assert tuple(device(registers, library).status()) == expected


def test_bus_failure_raises_with_its_cause(library):
    registers = Registers()

    def failing(address, data):
        raise RuntimeError("pslverr")

    chip = sinquad.Sinquad(registers.read, failing, None, library)
    with pytest.raises(sinquad.BusError, match="bus access failed") as raised:
        chip.set_channel(10, 0)
    assert isinstance(raised.value.__cause__, RuntimeError)

    chip = sinquad.Sinquad(lambda address: 0x10000, registers.write, None, library)
    with pytest.raises(sinquad.BusError):
        chip.status()


# SIMULATION MEASURES

def fake_harness(frequencies, period=10e-9):
    return SimpleNamespace(frequencies=list(enumerate(frequencies)),
                           blocks=SimpleNamespace(ref_period=period))


def test_settled_error_known_answer():
    n0 = 10.123
    window = sw_cases.SETTLED_WINDOW
    exact = fake_harness([n0 * 100e6] * window)
    assert abs(sw_cases.settled_error(exact, n0)) < 1e-6
    off = fake_harness([n0 * 100e6 * (1 + 1e-4)] * (window + 10))
    assert sw_cases.settled_error(off, n0) == pytest.approx(window * n0 * 1e-4, rel=1e-6)
    halved = fake_harness([n0 * 50e6] * window)
    assert sw_cases.settled_error(halved, n0) == pytest.approx(-window * n0 / 2, rel=1e-6)


def test_settled_error_short_record_fails():
    with pytest.raises(AssertionError):
        sw_cases.settled_error(fake_harness([1e9] * 100), 10.0)


# AGAINST THE LOGIC AND THE MODEL

@pytest.fixture(scope="session")
def simulation(library):
    return sw_run.FOLDER


def case(name, folder, **arguments):
    result = sw_run.run_case(name, folder, **arguments)
    assert result["passed"], f"{name}: {result['reason']}"
    return result["figures"]


def test_cold_start_to_lock_at_a_channel(simulation):
    figures = case("channel", simulation)
    assert figures["lock_us"] <= 40
    assert figures["returned_after_lock_us"] <= 2 * sw_cases.POLL_PAUSE_NS * 1e-3
    assert abs(figures["settled_cycles"]) <= sw_cases.MASH_CYCLES


def test_spread_requested_before_lock(simulation):
    figures = case("spread_before_lock", simulation)
    assert 0.45 <= figures["spread_pct"] <= 0.55


def test_loss_of_lock_read_by_the_library(simulation):
    figures = case("loss_of_lock", simulation)
    assert figures["lol_cycles"] <= 400


def test_cal_fail_read_by_the_library(simulation):
    case("cal_fail", simulation, blocks=sw_run.slow_blocks(simulation))


def test_bad_arguments_leave_the_registers(simulation):
    figures = case("bad_arguments", simulation)
    assert figures["refused"] == len(sw_cases.BAD_ARGUMENTS) + 5


def test_pump_table_set_by_the_library(simulation):
    figures = case("pump_table", simulation)
    assert figures["pc"] == (3, 2, 1, 0)[figures["band"] >> 4]


def test_unknown_case_fails(simulation):
    result = sw_run.run_case("no_such_case", simulation)
    assert not result["passed"] and result["reason"]

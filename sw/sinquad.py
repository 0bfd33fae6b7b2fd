"""ctypes bridge to build/sw/libsinquad.so (make sw)."""

import ctypes
from collections import namedtuple
from ctypes import CFUNCTYPE, POINTER, Structure, byref, c_char_p, c_int, c_uint16, c_uint32, \
    c_uint64, c_void_p
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "sw" / "libsinquad.so"

# REGISTER MAP
CONTROL, N_INT, FRACTION_LOW, FRACTION_HIGH, BAND_OVERRIDE, MISS_LIMIT, BAND, STATUS, \
    PUMP_TABLE = range(9)
ENABLE, SPREAD, OVERRIDE = 1, 2, 4
RESET, BIAS, REGULATOR, OSCILLATOR, SEARCH, ACQUIRE, LOCK, SPREADING, FAIL = range(9)

REF_HZ = 100_000_000
FRACTION_BITS = 24
SPREAD_PPM = 5000
BAND_SEARCH = -1
PUMP_QUARTERS = 4


# ERRORS

class SinquadError(Exception):
    """An error code of the library, with the library's own string."""

    def __init__(self, code, message):
        super().__init__(message)
        self.code = code


class NullPointer(SinquadError):
    pass


class ChannelError(SinquadError):
    pass


class BandError(SinquadError):
    pass


class SpreadError(SinquadError):
    pass


class PollCountError(SinquadError):
    pass


class LoopEnabled(SinquadError):
    pass


class LoopDisabled(SinquadError):
    pass


class BusError(SinquadError):
    pass


class CalibrationFailed(SinquadError):
    pass


class LockTimeout(SinquadError):
    pass


class PumpCodeError(SinquadError):
    pass


ERRORS = {1: NullPointer, 2: ChannelError, 3: BandError, 4: SpreadError, 5: PollCountError,
          6: LoopEnabled, 7: LoopDisabled, 8: BusError, 9: CalibrationFailed, 10: LockTimeout,
          11: PumpCodeError}
CODES = {error: code for code, error in ERRORS.items()}


# C TYPES

READ = CFUNCTYPE(c_int, c_void_p, c_uint32, POINTER(c_uint16))
WRITE = CFUNCTYPE(c_int, c_void_p, c_uint32, c_uint16)
PAUSE = CFUNCTYPE(None, c_void_p)


class CBus(Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("pause", PAUSE), ("context", c_void_p)]


class CStatus(Structure):
    _fields_ = [(name, c_uint32) for name in ("lock", "lol", "cal_fail", "ref_lost", "state",
                                              "band")]


Status = namedtuple("Status", [name for name, _ in CStatus._fields_])

BUS = POINTER(CBus)
CODES_ARRAY = c_uint32 * PUMP_QUARTERS
SIGNATURES = {
    "sq_error_string": (c_char_p, [c_int]),
    "sq_check_channel": (c_int, [c_uint32, c_uint32]),
    "sq_encode_hz": (c_int, [c_uint64, POINTER(c_uint32), POINTER(c_uint32)]),
    "sq_set_channel": (c_int, [BUS, c_uint32, c_uint32]),
    "sq_set_channel_hz": (c_int, [BUS, c_uint64]),
    "sq_get_channel": (c_int, [BUS, POINTER(c_uint32), POINTER(c_uint32)]),
    "sq_set_band": (c_int, [BUS, c_int]),
    "sq_set_spread": (c_int, [BUS, c_uint32]),
    "sq_set_pump_table": (c_int, [BUS, POINTER(c_uint32)]),
    "sq_get_pump_table": (c_int, [BUS, POINTER(c_uint32)]),
    "sq_enable": (c_int, [BUS]),
    "sq_disable": (c_int, [BUS]),
    "sq_read_status": (c_int, [BUS, POINTER(CStatus)]),
    "sq_wait_lock": (c_int, [BUS, c_uint32]),
}

_loaded = {}


def load(path=LIBRARY):
    path = Path(path).resolve()
    if path not in _loaded:
        if not path.is_file():
            raise OSError(f"{path}: no such library, run make sw")
        library = ctypes.CDLL(str(path))
        for name, (result, arguments) in SIGNATURES.items():
            function = getattr(library, name)
            function.restype = result
            function.argtypes = arguments
        _loaded[path] = library
    return _loaded[path]


def error_string(code, library=None):
    return (library or load()).sq_error_string(code).decode()


def raise_for(code, library=None, cause=None):
    if code != 0:
        error = ERRORS.get(code, SinquadError)
        raise error(code, error_string(code, library)) from cause


def fit(value, low, high, error=None, library=None):
    """ctypes wraps an integer silently, so one outside the C type is refused here,
    with the library's error where the library would refuse it."""
    if not isinstance(value, int):
        raise TypeError(f"{value!r} is not an integer")
    if not low <= value <= high:
        if error is None:
            raise ValueError(f"{value} outside {low} to {high}")
        raise_for(CODES[error], library)
    return value


U32 = (0, 2 ** 32 - 1)
U64 = (0, 2 ** 64 - 1)


# ENCODING

def check_channel(n_int, fraction, library=None):
    library = library or load()
    fit(n_int, *U32, ChannelError, library)
    fit(fraction, *U32, ChannelError, library)
    raise_for(library.sq_check_channel(n_int, fraction), library)


def encode(hz, library=None):
    """N_INT and the 24-bit fraction of the nearest channel to hz at the 100 MHz reference."""
    library = library or load()
    fit(hz, *U64, ChannelError, library)
    n_int, fraction = c_uint32(), c_uint32()
    raise_for(library.sq_encode_hz(hz, byref(n_int), byref(fraction)), library)
    return n_int.value, fraction.value


# DEVICE

class Sinquad:
    """The library on a bus of Python callables: read(address) -> int,
    write(address, data) and pause(). A callable left as None is a null pointer."""

    def __init__(self, read, write, pause=None, library=None):
        self.library = library or load()
        self.read_function, self.write_function, self.pause_function = read, write, pause
        self._failure = None
        # the callbacks must live as long as the bus
        self._callbacks = (READ(self._read) if read else READ(),
                           WRITE(self._write) if write else WRITE(),
                           PAUSE(self._pause) if pause else PAUSE())
        self.bus = CBus(*self._callbacks, None)

    # CALLBACKS
    # An exception cannot cross the C library, so it is kept, the access fails
    # and the call raises it afterwards.

    def _read(self, context, address, data):
        try:
            value = self.read_function(address)
            if not isinstance(value, int) or not 0 <= value <= 0xFFFF:
                raise ValueError(f"bus read {value!r} from register {address}")
            data[0] = value
            return 0
        except BaseException as failure:  # noqa: BLE001
            self._failure = self._failure or failure
            return -1

    def _write(self, context, address, data):
        try:
            self.write_function(address, data)
            return 0
        except BaseException as failure:  # noqa: BLE001
            self._failure = self._failure or failure
            return -1

    def _pause(self, context):
        try:
            self.pause_function()
        except BaseException as failure:  # noqa: BLE001
            self._failure = self._failure or failure

    def _call(self, name, *arguments):
        self._failure = None
        code = getattr(self.library, name)(byref(self.bus), *arguments)
        failure, self._failure = self._failure, None
        if failure is not None and code != CODES[BusError]:
            raise failure
        raise_for(code, self.library, failure)

    # CONFIGURATION

    def set_channel(self, n_int, fraction):
        fit(n_int, *U32, ChannelError, self.library)
        fit(fraction, *U32, ChannelError, self.library)
        self._call("sq_set_channel", n_int, fraction)

    def set_frequency(self, hz):
        fit(hz, *U64, ChannelError, self.library)
        self._call("sq_set_channel_hz", hz)

    def channel(self):
        n_int, fraction = c_uint32(), c_uint32()
        self._call("sq_get_channel", byref(n_int), byref(fraction))
        return n_int.value, fraction.value

    def set_band(self, band):
        """A band from 0 to 63 overrides the search, None returns to it."""
        band = BAND_SEARCH if band is None else band
        fit(band, -2 ** 31, 2 ** 31 - 1, BandError, self.library)
        self._call("sq_set_band", band)

    def set_spread(self, ppm):
        fit(ppm, *U32, SpreadError, self.library)
        self._call("sq_set_spread", ppm)

    def set_pump_table(self, codes):
        """One pump code for each quarter of the bands, quarter 0 (bands 0 to 15) first."""
        codes = list(codes)
        if len(codes) != PUMP_QUARTERS:
            raise ValueError(f"{len(codes)} pump codes, expected {PUMP_QUARTERS}")
        for code in codes:
            fit(code, *U32, PumpCodeError, self.library)
        self._call("sq_set_pump_table", CODES_ARRAY(*codes))

    def pump_table(self):
        codes = CODES_ARRAY()
        self._call("sq_get_pump_table", codes)
        return tuple(codes)

    # LOOP

    def enable(self):
        self._call("sq_enable")

    def disable(self):
        self._call("sq_disable")

    def status(self):
        status = CStatus()
        self._call("sq_read_status", byref(status))
        return Status(*(getattr(status, name) for name in Status._fields))

    def wait_lock(self, polls):
        fit(polls, *U32)
        self._call("sq_wait_lock", polls)

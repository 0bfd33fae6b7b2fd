# sinquad bring-up library

libsinquad is a C99 library that brings sq_logic up through its APB registers. Every register
access goes through a bus that the caller supplies, a read and a write callback with a context
pointer, so the same library runs on a CPU, in a cocotb simulation or against a register model.
An optional pause callback runs between two polls of STATUS. `make sw` builds
build/sw/libsinquad.so and build/sw/libsinquad.a with gcc.

We validate every argument before the first bus access, so a refused call writes nothing. The
channel and the band override reach the loop only when the sequencer enters its search, and the
pump table only when a search keeps its band, so all three are refused while CONTROL[0] is set
rather than left waiting in the registers. Spread may be requested at any time. Before lock it
is held in CONTROL[1], and the sequencer starts the triangle once the loop locks.

| call | registers written, in order | refused with |
|---|---|---|
| `sq_set_channel(bus, n_int, fraction)` | N_INT, FRACTION_LOW, FRACTION_HIGH | CHANNEL, ENABLED |
| `sq_set_channel_hz(bus, hz)` | as sq_set_channel, the nearest word to hz / 100 MHz | CHANNEL, ENABLED |
| `sq_get_channel(bus, &n_int, &fraction)` | none | |
| `sq_set_band(bus, band)` | BAND_OVERRIDE then CONTROL[2], or CONTROL[2] cleared for SQ_BAND_SEARCH | BAND, ENABLED |
| `sq_set_spread(bus, ppm)` | CONTROL[1] | SPREAD |
| `sq_set_pump_table(bus, codes)` | PUMP_TABLE, codes[0] for bands 0 to 15 in bits 1:0 up to codes[3] for bands 48 to 63 in bits 7:6 | PUMP_CODE, ENABLED |
| `sq_get_pump_table(bus, codes)` | none (PUMP_TABLE read) | |
| `sq_enable(bus)`, `sq_disable(bus)` | CONTROL[0] | |
| `sq_read_status(bus, &status)` | none (STATUS and BAND read) | |
| `sq_wait_lock(bus, polls)` | none (STATUS read up to polls times) | POLLS, DISABLED, CAL_FAIL, LOCK_TIMEOUT |
| `sq_encode_hz(hz, &n_int, &fraction)` | no bus | CHANNEL |

Every call that takes a bus returns SQ_ERROR_NULL for a null bus, a null callback or a null
result pointer, and SQ_ERROR_BUS when a callback fails. `sq_error_string()` gives the text of
each code. The CONTROL writes keep the other two bits as read.

| argument | accepted |
|---|---|
| channel word N_INT x 2^24 + FRACTION | 154350387 to 174483046, the nearest words to N0 = 9.2 and 10.4 |
| hz | 920000000 to 1040000000 |
| band | 0 to 63, or SQ_BAND_SEARCH (-1) |
| spread | 0 (off) or 5000 ppm, the triangle's own depth |
| pump codes | four, each 0 to 3 (sq_cp carries 6 + code units of its reference) |
| polls | at least 1 |

A frequency is rounded to the nearest word in 64-bit integers, and a whole number of hertz never
falls on a half word, because one word is 5.96 Hz. A wait for lock is bounded by its count of
polls and not by time, so the caller sets the time through its pause callback.

sw/sinquad.py is the ctypes bridge. It loads build/sw/libsinquad.so, wraps Python callables as
the bus, and raises a SinquadError subclass per code that carries the library's string. An
exception raised inside a callback fails the access and is raised again as the cause of the
BusError. Its `set_pump_table()` takes a sequence of exactly four codes and raises ValueError for
any other length, and `pump_table()` returns the four codes as a tuple.

## Tests

tests/test_sw.py runs the encoding and the register writes against a Python double of the
register file that refuses out-of-field writes as sq_regs does. It then runs six cocotb cases
of tb/sw_cases.py on sq_logic in Icarus with the loop harness, each library call in a bridge
thread whose register accesses resume into the simulation.

| case | what is checked |
|---|---|
| channel | cold start at 1.0123 GHz, lock read through wait_lock, every field read back, the model's mean frequency over 1500 REF cycles within 3 oscillator cycles of N0 x 100 MHz |
| spread_before_lock | spread requested after enable and before lock, the triangle still at rest until lock, then a fall of 0.45 to 0.55% |
| loss_of_lock | lol and a dropped lock read after a 1% step of the oscillator |
| cal_fail | CalibrationFailed from wait_lock with every band too slow, and cal_fail and FAIL in the status |
| bad_arguments | every bad argument and null pointer refused, all nine registers and the REF-side copy unchanged |
| pump_table | a table written and read back, then pc equal to the table's code for the band that the search keeps, and a new table refused with the loop enabled |

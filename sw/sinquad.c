#include "sinquad.h"

#include <stddef.h>

#define FRACTION_MODULUS (UINT64_C(1) << SQ_FRACTION_BITS)
#define CONTROL_BITS     (SQ_CONTROL_ENABLE | SQ_CONTROL_SPREAD | SQ_CONTROL_OVERRIDE)

/* ERRORS */
const char *sq_error_string(int error)
{
    switch (error) {
    case SQ_OK:                 return "no error";
    case SQ_ERROR_NULL:         return "null pointer";
    case SQ_ERROR_CHANNEL:      return "channel outside N0 = 9.2 to 10.4 (0.92 to 1.04 GHz)";
    case SQ_ERROR_BAND:         return "band outside 0 to 63";
    case SQ_ERROR_SPREAD:       return "spread depth other than 0 or 5000 ppm";
    case SQ_ERROR_POLLS:        return "poll count of zero";
    case SQ_ERROR_ENABLED:      return "loop enabled, the sequencer takes this only at its next search";
    case SQ_ERROR_DISABLED:     return "loop not enabled";
    case SQ_ERROR_BUS:          return "bus access failed";
    case SQ_ERROR_CAL_FAIL:     return "band search failed (cal_fail)";
    case SQ_ERROR_LOCK_TIMEOUT: return "no lock within the poll count";
    case SQ_ERROR_PUMP_CODE:    return "pump code outside 0 to 3";
    default:                    return "unknown error";
    }
}

/* BUS ACCESS */
static int bus_valid(const sq_bus *bus)
{
    return bus != NULL && bus->read != NULL && bus->write != NULL;
}

static int bus_read(const sq_bus *bus, uint32_t address, uint16_t *data)
{
    return bus->read(bus->context, address, data) == 0 ? SQ_OK : SQ_ERROR_BUS;
}

static int bus_write(const sq_bus *bus, uint32_t address, uint16_t data)
{
    return bus->write(bus->context, address, data) == 0 ? SQ_OK : SQ_ERROR_BUS;
}

static int read_control(const sq_bus *bus, uint16_t *control)
{
    int error;

    *control = 0;
    error = bus_read(bus, SQ_CONTROL, control);
    *control &= CONTROL_BITS;
    return error;
}

static int update_control(const sq_bus *bus, uint16_t set, uint16_t clear)
{
    uint16_t control;
    int error = read_control(bus, &control);
    if (error != SQ_OK)
        return error;
    return bus_write(bus, SQ_CONTROL, (uint16_t)((control & ~clear) | set));
}

/* Channel and band reach the loop only when the sequencer enters its search, so
   a change while the loop runs is refused rather than left pending. */
static int require_disabled(const sq_bus *bus)
{
    uint16_t control;
    int error = read_control(bus, &control);
    if (error != SQ_OK)
        return error;
    return (control & SQ_CONTROL_ENABLE) ? SQ_ERROR_ENABLED : SQ_OK;
}

/* ENCODING */
int sq_check_channel(uint32_t n_int, uint32_t fraction)
{
    uint64_t word;

    if (fraction >= FRACTION_MODULUS || n_int > 15)
        return SQ_ERROR_CHANNEL;
    word = ((uint64_t)n_int << SQ_FRACTION_BITS) | fraction;
    if (word < SQ_WORD_MIN || word > SQ_WORD_MAX)
        return SQ_ERROR_CHANNEL;
    return SQ_OK;
}

int sq_encode_hz(uint64_t hz, uint32_t *n_int, uint32_t *fraction)
{
    uint64_t word;

    if (n_int == NULL || fraction == NULL)
        return SQ_ERROR_NULL;
    if (hz < SQ_HZ_MIN || hz > SQ_HZ_MAX)
        return SQ_ERROR_CHANNEL;

    /* nearest word, exact in 64 bits, and whole hertz never fall on a half word */
    word = (hz * FRACTION_MODULUS + SQ_REF_HZ / 2) / SQ_REF_HZ;
    *n_int = (uint32_t)(word >> SQ_FRACTION_BITS);
    *fraction = (uint32_t)(word & (FRACTION_MODULUS - 1));
    return sq_check_channel(*n_int, *fraction);
}

/* CONFIGURATION */
int sq_set_channel(const sq_bus *bus, uint32_t n_int, uint32_t fraction)
{
    int error;

    if (!bus_valid(bus))
        return SQ_ERROR_NULL;
    error = sq_check_channel(n_int, fraction);
    if (error == SQ_OK)
        error = require_disabled(bus);
    if (error != SQ_OK)
        return error;

    error = bus_write(bus, SQ_N_INT, (uint16_t)n_int);
    if (error == SQ_OK)
        error = bus_write(bus, SQ_FRACTION_LOW, (uint16_t)(fraction & 0xFFFFu));
    if (error == SQ_OK)
        error = bus_write(bus, SQ_FRACTION_HIGH, (uint16_t)(fraction >> 16));
    return error;
}

int sq_set_channel_hz(const sq_bus *bus, uint64_t hz)
{
    uint32_t n_int, fraction;
    int error;

    if (!bus_valid(bus))
        return SQ_ERROR_NULL;
    error = sq_encode_hz(hz, &n_int, &fraction);
    if (error != SQ_OK)
        return error;
    return sq_set_channel(bus, n_int, fraction);
}

int sq_get_channel(const sq_bus *bus, uint32_t *n_int, uint32_t *fraction)
{
    uint16_t integer, low, high;
    int error;

    if (!bus_valid(bus) || n_int == NULL || fraction == NULL)
        return SQ_ERROR_NULL;
    error = bus_read(bus, SQ_N_INT, &integer);
    if (error == SQ_OK)
        error = bus_read(bus, SQ_FRACTION_LOW, &low);
    if (error == SQ_OK)
        error = bus_read(bus, SQ_FRACTION_HIGH, &high);
    if (error != SQ_OK)
        return error;
    *n_int = integer & 0xFu;
    *fraction = ((uint32_t)(high & 0xFFu) << 16) | low;
    return SQ_OK;
}

int sq_set_band(const sq_bus *bus, int band)
{
    int error;

    if (!bus_valid(bus))
        return SQ_ERROR_NULL;
    if (band != SQ_BAND_SEARCH && (band < 0 || band > SQ_BAND_MAX))
        return SQ_ERROR_BAND;
    error = require_disabled(bus);
    if (error != SQ_OK)
        return error;

    if (band == SQ_BAND_SEARCH)
        return update_control(bus, 0, SQ_CONTROL_OVERRIDE);
    error = bus_write(bus, SQ_BAND_OVERRIDE, (uint16_t)band);
    if (error != SQ_OK)
        return error;
    return update_control(bus, SQ_CONTROL_OVERRIDE, 0);
}

/* The sequencer starts the triangle only once locked, so a spread requested
   earlier is simply held in CONTROL until lock. */
int sq_set_spread(const sq_bus *bus, uint32_t ppm)
{
    if (!bus_valid(bus))
        return SQ_ERROR_NULL;
    if (ppm != 0 && ppm != SQ_SPREAD_PPM)
        return SQ_ERROR_SPREAD;
    if (ppm == 0)
        return update_control(bus, 0, SQ_CONTROL_SPREAD);
    return update_control(bus, SQ_CONTROL_SPREAD, 0);
}

/* The table reaches the pump code only when a search keeps its band, so like
   the channel it is refused while the loop runs. */
int sq_set_pump_table(const sq_bus *bus, const uint32_t codes[SQ_PUMP_QUARTERS])
{
    uint16_t word = 0;
    int quarter, error;

    if (!bus_valid(bus) || codes == NULL)
        return SQ_ERROR_NULL;
    for (quarter = 0; quarter < SQ_PUMP_QUARTERS; quarter++) {
        if (codes[quarter] > SQ_PUMP_CODE_MAX)
            return SQ_ERROR_PUMP_CODE;
        word |= (uint16_t)(codes[quarter] << (2 * quarter));
    }
    error = require_disabled(bus);
    if (error != SQ_OK)
        return error;
    return bus_write(bus, SQ_PUMP_TABLE, word);
}

int sq_get_pump_table(const sq_bus *bus, uint32_t codes[SQ_PUMP_QUARTERS])
{
    uint16_t word;
    int quarter, error;

    if (!bus_valid(bus) || codes == NULL)
        return SQ_ERROR_NULL;
    error = bus_read(bus, SQ_PUMP_TABLE, &word);
    if (error != SQ_OK)
        return error;
    for (quarter = 0; quarter < SQ_PUMP_QUARTERS; quarter++)
        codes[quarter] = (word >> (2 * quarter)) & SQ_PUMP_CODE_MAX;
    return SQ_OK;
}

/* LOOP */
int sq_enable(const sq_bus *bus)
{
    if (!bus_valid(bus))
        return SQ_ERROR_NULL;
    return update_control(bus, SQ_CONTROL_ENABLE, 0);
}

int sq_disable(const sq_bus *bus)
{
    if (!bus_valid(bus))
        return SQ_ERROR_NULL;
    return update_control(bus, 0, SQ_CONTROL_ENABLE);
}

int sq_read_status(const sq_bus *bus, sq_status *status)
{
    uint16_t flags, band;
    int error;

    if (!bus_valid(bus) || status == NULL)
        return SQ_ERROR_NULL;
    error = bus_read(bus, SQ_STATUS, &flags);
    if (error == SQ_OK)
        error = bus_read(bus, SQ_BAND, &band);
    if (error != SQ_OK)
        return error;
    status->lock = (flags & SQ_STATUS_LOCK) != 0;
    status->lol = (flags & SQ_STATUS_LOL) != 0;
    status->cal_fail = (flags & SQ_STATUS_CAL_FAIL) != 0;
    status->ref_lost = (flags & SQ_STATUS_REF_LOST) != 0;
    status->state = (flags >> 4) & 0xFu;
    status->band = band & 0x3Fu;
    return SQ_OK;
}

int sq_wait_lock(const sq_bus *bus, uint32_t polls)
{
    uint16_t control, flags;
    uint32_t poll;
    int error;

    if (!bus_valid(bus))
        return SQ_ERROR_NULL;
    if (polls == 0)
        return SQ_ERROR_POLLS;
    error = read_control(bus, &control);
    if (error != SQ_OK)
        return error;
    if (!(control & SQ_CONTROL_ENABLE))
        return SQ_ERROR_DISABLED;

    for (poll = 0; poll < polls; poll++) {
        if (poll > 0 && bus->pause != NULL)
            bus->pause(bus->context);
        error = bus_read(bus, SQ_STATUS, &flags);
        if (error != SQ_OK)
            return error;
        if (flags & SQ_STATUS_CAL_FAIL)
            return SQ_ERROR_CAL_FAIL;
        if (flags & SQ_STATUS_LOCK)
            return SQ_OK;
    }
    return SQ_ERROR_LOCK_TIMEOUT;
}

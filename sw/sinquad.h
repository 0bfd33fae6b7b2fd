#ifndef SINQUAD_H
#define SINQUAD_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* REGISTER MAP */
enum sq_register {
    SQ_CONTROL       = 0x0,
    SQ_N_INT         = 0x1,
    SQ_FRACTION_LOW  = 0x2,
    SQ_FRACTION_HIGH = 0x3,
    SQ_BAND_OVERRIDE = 0x4,
    SQ_MISS_LIMIT    = 0x5,
    SQ_BAND          = 0x6,
    SQ_STATUS        = 0x7,
    SQ_PUMP_TABLE    = 0x8
};

#define SQ_CONTROL_ENABLE   0x1u
#define SQ_CONTROL_SPREAD   0x2u
#define SQ_CONTROL_OVERRIDE 0x4u

#define SQ_STATUS_LOCK      0x1u
#define SQ_STATUS_LOL       0x2u
#define SQ_STATUS_CAL_FAIL  0x4u
#define SQ_STATUS_REF_LOST  0x8u

enum sq_state {
    SQ_STATE_RESET      = 0,
    SQ_STATE_BIAS       = 1,
    SQ_STATE_REGULATOR  = 2,
    SQ_STATE_OSCILLATOR = 3,
    SQ_STATE_SEARCH     = 4,
    SQ_STATE_ACQUIRE    = 5,
    SQ_STATE_LOCK       = 6,
    SQ_STATE_SPREAD     = 7,
    SQ_STATE_FAIL       = 8
};

/* LIMITS */
#define SQ_REF_HZ        100000000u
#define SQ_FRACTION_BITS 24
#define SQ_HZ_MIN        920000000u
#define SQ_HZ_MAX        1040000000u
#define SQ_WORD_MIN      154350387u      /* nearest word to N0 = 9.2 */
#define SQ_WORD_MAX      174483046u      /* nearest word to N0 = 10.4 */
#define SQ_BAND_MAX      63
#define SQ_BAND_SEARCH   (-1)
#define SQ_SPREAD_PPM    5000u           /* the triangle's own depth */
#define SQ_PUMP_QUARTERS 4               /* one code for each quarter of the bands, band / 16 */
#define SQ_PUMP_CODE_MAX 3

enum sq_error {
    SQ_OK                 = 0,
    SQ_ERROR_NULL         = 1,
    SQ_ERROR_CHANNEL      = 2,
    SQ_ERROR_BAND         = 3,
    SQ_ERROR_SPREAD       = 4,
    SQ_ERROR_POLLS        = 5,
    SQ_ERROR_ENABLED      = 6,
    SQ_ERROR_DISABLED     = 7,
    SQ_ERROR_BUS          = 8,
    SQ_ERROR_CAL_FAIL     = 9,
    SQ_ERROR_LOCK_TIMEOUT = 10,
    SQ_ERROR_PUMP_CODE    = 11
};

/* BUS */
/* read and write return 0 on success. pause runs between two polls of STATUS
   and may be NULL. */
typedef struct sq_bus {
    int (*read)(void *context, uint32_t address, uint16_t *data);
    int (*write)(void *context, uint32_t address, uint16_t data);
    void (*pause)(void *context);
    void *context;
} sq_bus;

typedef struct sq_status {
    uint32_t lock;
    uint32_t lol;
    uint32_t cal_fail;
    uint32_t ref_lost;
    uint32_t state;
    uint32_t band;
} sq_status;

const char *sq_error_string(int error);

/* ENCODING */
int sq_check_channel(uint32_t n_int, uint32_t fraction);
int sq_encode_hz(uint64_t hz, uint32_t *n_int, uint32_t *fraction);

/* CONFIGURATION */
int sq_set_channel(const sq_bus *bus, uint32_t n_int, uint32_t fraction);
int sq_set_channel_hz(const sq_bus *bus, uint64_t hz);
int sq_get_channel(const sq_bus *bus, uint32_t *n_int, uint32_t *fraction);
int sq_set_band(const sq_bus *bus, int band);
int sq_set_spread(const sq_bus *bus, uint32_t ppm);
int sq_set_pump_table(const sq_bus *bus, const uint32_t codes[SQ_PUMP_QUARTERS]);
int sq_get_pump_table(const sq_bus *bus, uint32_t codes[SQ_PUMP_QUARTERS]);

/* LOOP */
int sq_enable(const sq_bus *bus);
int sq_disable(const sq_bus *bus);
int sq_read_status(const sq_bus *bus, sq_status *status);
int sq_wait_lock(const sq_bus *bus, uint32_t polls);

#ifdef __cplusplus
}
#endif

#endif

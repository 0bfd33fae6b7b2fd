"""Pump code of the band in use, as sq_logic sets it from its pump table."""

BANDS = 64
CODES = 4
UNITS_AT_ZERO = 6                 # sq_cp carries (6 + code) units of its reference

# reset value of the logic's pump table, one code for each quarter of the bank (band[5:4])
RESET_TABLE = (1, 1, 1, 1)


def pump_code(band, table=RESET_TABLE):
    band = int(band)
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} outside 0 to {BANDS - 1}")
    if len(table) != 4 or not all(isinstance(code, int) and 0 <= code < CODES for code in table):
        raise ValueError(f"pump table {table!r} is not four codes of 0 to {CODES - 1}")
    return table[band >> 4]


def units(code):
    """sq_cp's current at code, in units of its reference."""
    if not (isinstance(code, int) and 0 <= code < CODES):
        raise ValueError(f"pump code {code!r} outside 0 to {CODES - 1}")
    return UNITS_AT_ZERO + code


def bits(code):
    """PC1 and PC0 of a code."""
    units(code)
    return code >> 1, code & 1

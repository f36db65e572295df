"""The band code as the logic decodes it onto the ring's fifteen thermometer unit lines."""

UNITS = 15
HIGHEST = 15

# unit 14 first, the order of the ring's ports
UNIT_NODES = " ".join(f"unit{unit}" for unit in range(UNITS - 1, -1, -1))


def unit_on(band, unit):
    """Band 15 is the fastest and has no unit on; unit k is on for every band below 15 - k."""
    if not 0 <= band <= HIGHEST:
        raise ValueError(f"band {band} is outside 0 to {HIGHEST}")
    return band < HIGHEST - unit


def unit_levels(band, vdd):
    """(node, volts) for every unit line, unit 14 first."""
    return [(f"unit{unit}", vdd if unit_on(band, unit) else 0.0) for unit in range(UNITS - 1, -1, -1)]


def band_of(lines):
    """The band that a set of unit lines (unit 14 first, true when on) decodes from; None unless
    the lines form a thermometer code."""
    on = [bool(line) for line in lines]
    if len(on) != UNITS:
        return None
    for band in range(HIGHEST + 1):
        if on == [unit_on(band, unit) for unit in range(UNITS - 1, -1, -1)]:
            return band
    return None

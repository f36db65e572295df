import pytest

from traclk.band import UNIT_NODES, band_of, unit_levels, unit_on


def test_band_15_has_no_unit_on():
    assert not any(unit_on(15, unit) for unit in range(15))


def test_band_0_has_every_unit_on():
    assert all(unit_on(0, unit) for unit in range(15))


def test_each_band_down_adds_the_next_unit():
    for band in range(15):
        added = [unit for unit in range(15) if unit_on(band, unit) and not unit_on(band + 1, unit)]
        assert added == [14 - band]


def test_levels_follow_the_port_order():
    levels = unit_levels(14, 1.8)
    assert [node for node, _ in levels] == UNIT_NODES.split()
    assert levels[-1] == ("unit0", 1.8)
    assert all(volts == 0.0 for _, volts in levels[:-1])


def test_band_of_round_trip_and_garbled_lines():
    for band in range(16):
        assert band_of([volts > 0 for _, volts in unit_levels(band, 1.8)]) == band
    assert band_of([True] + [False] * 14) is None
    assert band_of([False] * 14) is None
    with pytest.raises(ValueError):
        unit_on(16, 0)

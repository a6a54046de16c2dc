import re
import pathlib

import numpy as np
import pytest

from tinshade import measure, overload

ROOT = pathlib.Path(__file__).resolve().parent.parent
LSB = 2 * measure.HALF_LSB


def codes_for(volts):
    return [round(value / measure.HALF_LSB) for value in volts]


def test_tolerance_is_two_lsb_and_half_a_percent():
    assert overload.TOLERANCE == pytest.approx(2 * 2.4 / 1024 + 0.006)


def test_recovery_counts_wrong_codes_up_to_the_last():
    settled = [0.013] * 9
    assert overload.recovery_conversions(codes_for(settled), 0.013) == 0
    assert overload.recovery_conversions(codes_for([0.3, 0.05] + settled), 0.013) == 2
    # a late wrong code counts, even after good ones
    assert overload.recovery_conversions(codes_for([0.3, 0.013, 0.013, 0.05] + settled), 0.013) == 4


def test_recovery_tolerance_edge_on_both_sides():
    inside = 0.013 + 0.9 * overload.TOLERANCE
    outside = 0.013 - 1.1 * overload.TOLERANCE
    assert overload.recovery_conversions(codes_for([inside] + [0.013] * 8), 0.013) == 0
    assert overload.recovery_conversions(codes_for([outside] + [0.013] * 8), 0.013) == 1


def test_recovery_never_reached_reads_every_code():
    assert overload.recovery_conversions(codes_for([1.2] * 10), 0.013) == 10


def test_recovery_needs_enough_codes():
    with pytest.raises(measure.MeasureError):
        overload.recovery_conversions(codes_for([0.013] * 5), 0.013)


def test_excursion_above_and_below_in_either_order():
    time = np.linspace(0, 1, 11)
    high = np.full_like(time, 1.0)
    high[4] = 1.8 + 0.25
    low = np.full_like(time, 0.5)
    low[7] = -0.12
    assert overload.rail_excursion([high, low], 1.8) == pytest.approx((0.25, 0))
    assert overload.rail_excursion([low, high], 1.8) == pytest.approx((0.25, 1))
    low[7] = -0.4
    assert overload.rail_excursion([high, low], 1.8) == pytest.approx((0.4, 1))


def test_excursion_is_zero_inside_the_rails():
    wave = np.array([0.1, 0.9, 1.7])
    assert overload.rail_excursion([wave], 1.8) == (0.0, 0)


def test_excursion_needs_a_node():
    with pytest.raises(measure.MeasureError):
        overload.rail_excursion([], 1.8)


def test_deck_writes_the_nodes_in_order():
    deck = (ROOT / "benches" / "overload.sp").read_text().replace("\n+", "")
    line = next(line for line in deck.split("\n") if line.startswith("wrdata overload_nodes.txt"))
    written = re.findall(r"v\(xdut\.xanalog\.([^)]+)\)", line)
    assert written == overload.NODES

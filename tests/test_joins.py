import numpy as np
import pytest

from tinshade import coupling, joins, measure

VDD = 1.8
STEP = 0.1e-9


def grid():
    return np.arange(0, coupling.edge(coupling.CYCLES * joins.CONVERSIONS) + 2e-9, STEP)


def test_joins_follow_the_k1_turns():
    windows = joins.join_windows(1.5e-9, 0.0)
    pairs = {(index, round(start * 1e9, 1)) for index, start, _ in windows}
    # conversion 0: K2 and K1a, conversion 1: K2 and K1b, on the FE (0 to 2) and the BE (3 to 5)
    assert (0, 31.0) in pairs and (1, 31.0) in pairs and (2, 31.0) not in pairs
    assert (2, 231.0) in pairs and (1, 231.0) not in pairs
    assert (4, 141.0) in pairs and (5, 341.0) in pairs
    ends = {round(end * 1e9, 1) for index, start, end in windows if index == 0}
    assert 136.5 in ends and 137.0 not in ends
    late = {round(end * 1e9, 1) for index, start, end in joins.join_windows(1.5e-9, 0.5e-9) if index == 0}
    assert 137.0 in late


def test_an_opening_inside_a_join_is_found_in_either_order():
    time = grid()
    gates = [np.zeros_like(time) for _ in range(7)]
    windows = joins.join_windows(1.5e-9, 0.0)
    gates[3][(time > 160e-9) & (time < 161e-9)] = 0.9       # K2 on the BE, conversion 0
    gates[2][(time > 250e-9) & (time < 251e-9)] = 1.8       # K1b on the FE, conversion 1
    assert joins.worst_open(time, gates, windows, VDD) == pytest.approx(100.0)
    gates[2][:] = 0.0
    assert joins.worst_open(time, gates, windows, VDD) == pytest.approx(50.0)
    # the same pulse on the idle K1b in conversion 0 is not inside any of its joins
    gates[3][:] = 0.0
    gates[5][(time > 160e-9) & (time < 161e-9)] = 1.8
    assert joins.worst_open(time, gates, windows, VDD) == pytest.approx(0.0)


def test_a_run_that_ends_early_fails():
    time = np.arange(0, 100e-9, STEP)
    gates = [np.zeros_like(time) for _ in range(7)]
    with pytest.raises(measure.MeasureError):
        joins.worst_open(time, gates, joins.join_windows(1.5e-9, 0.0), VDD)


def test_precharge_dip_after_the_window_opens():
    time = grid()
    pre = np.full_like(time, VDD)
    pre[(time > coupling.edge(11) + 1.5e-9) & (time < coupling.edge(12) + 1.6e-9)] = 0.0
    assert joins.precharge_glitch(time, pre, 1.5e-9, 0.0, VDD) == pytest.approx(0.0)
    pre[(time > coupling.edge(13) + 1.4e-9) & (time < coupling.edge(13) + 1.9e-9)] = 1.35
    assert joins.precharge_glitch(time, pre, 1.5e-9, 0.0, VDD) == pytest.approx(25.0)


def test_lag_of_the_inner_plate_and_the_lowest_top_plate():
    time = grid()
    bp = np.full_like(time, 1.4)
    bn = np.full_like(time, 1.3)
    plates = []
    for pair in joins.PAIRS:
        plates += [bp.copy(), np.full_like(time, 1.2), bn.copy(), np.full_like(time, 1.2)]
    window = (time > coupling.edge(32) + 3e-9) & (time < coupling.edge(32) + 5e-9)
    plates[2][window] -= 0.02                  # K2 n side, conversion 1
    plates[3][window] += 0.005
    plates[6][window] -= 0.05                  # K1a is idle in conversion 1
    lag, outer, low = joins.window_load(time, plates, bp, bn, 1.5e-9)
    assert lag == pytest.approx(0.02) and outer == pytest.approx(0.005) and low == pytest.approx(1.3)


def test_strobe_margins_spend_the_redundancy():
    time = grid()
    fe = np.zeros_like(time)
    # step 1 of conversion 1 still 10 mV (input-referred) from its level at its strobe
    strobe = coupling.edge(coupling.CYCLES + 3) + joins.HALF
    fe[(time > strobe - 1e-9) & (time < strobe + 1e-9)] = 0.010 * joins.ALPHA
    margins, creep, drift = joins.settling(time, fe, 1.5e-9)
    assert margins[0] == pytest.approx(2 * joins.UNIT - 0.010, abs=1e-6)
    assert margins[6] == pytest.approx(joins.UNIT / 2, abs=1e-6)
    assert creep == pytest.approx(0.0) and drift == pytest.approx(0.0)
    # a residue that creeps 2 mV after D7 and is still moving at the window
    rising = time > coupling.edge(2 * coupling.CYCLES + 10) + joins.HALF
    fe[rising] = 0.002 * joins.ALPHA * np.minimum(1, (time[rising] - time[rising][0]) / 25e-9)
    margins, creep, drift = joins.settling(time, fe, 1.5e-9)
    assert creep == pytest.approx(0.002 * 16.5 / 25, rel=0.02)
    assert drift == pytest.approx(0.002 * 2 / 25, rel=0.05)

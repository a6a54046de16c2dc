import pytest

from tinshade import coupling


def trace_with(conversions, fe_bits, be_bits):
    """A record where every conversion makes the same FE and BE comparator outputs (1 means d = -1)."""
    trace = [(0, 0)] * (coupling.CYCLES * conversions)
    for conversion in range(conversions):
        for step, bit in enumerate(fe_bits, 1):
            index = coupling.fe_edge(conversion, step)
            trace[index] = (bit, trace[index][1])
        for step, bit in enumerate(be_bits, 1):
            index = coupling.be_edge(conversion, step)
            trace[index] = (trace[index][0], bit)
    return trace


def test_edges_of_the_frame():
    assert coupling.fe_edge(0, 1) == 4 and coupling.fe_edge(0, 7) == 10
    assert coupling.be_edge(0, 1) == 14 and coupling.be_edge(2, 5) == 58
    assert coupling.edge(0) == pytest.approx(25e-9) and coupling.edge(20) == pytest.approx(225e-9)


def test_decisions_read_comparator_ones_as_minus_one():
    trace = trace_with(3, [1, 0, 0, 0, 0, 0, 1], [0, 1, 1, 1, 1])
    fe, be = coupling.decisions(trace, 1)
    assert fe == [-1, 1, 1, 1, 1, 1, -1]
    assert be == [1, -1, -1, -1, -1]
    assert coupling.residue(be) == pytest.approx((8 - 4 - 2 - 1 - 0.5) * 2.4 / 1024)


def test_decisions_refuse_a_short_record():
    with pytest.raises(coupling.BenchError):
        coupling.decisions(trace_with(2, [0] * 7, [0] * 5), 2)


def test_ratio_conversion_swings_evenly_about_zero():
    # D7 = +1 and a residue of -15.2 mV: inverting D7 moves it to +22.3 mV, midpoint +3.5 mV
    near = trace_with(12, [0] * 7, [1, 0, 1, 1, 0])
    assert coupling.midpoint(near, 6) == pytest.approx(3.52e-3, abs=0.01e-3)
    assert coupling.choose_ratio_conversion(near, 6, 9) == 6
    # D7 = +1 and a residue of +15.2 mV would land at +52.7 mV
    far = trace_with(12, [0] * 7, [0, 1, 0, 0, 1])
    with pytest.raises(coupling.BenchError):
        coupling.choose_ratio_conversion(far, 6, 9)


def test_ratio_conversion_takes_the_nearest_midpoint_in_either_order():
    trace = trace_with(12, [0] * 7, [0, 1, 0, 0, 1])
    better = trace_with(12, [0] * 7, [1, 0, 1, 1, 0])
    trace[coupling.CYCLES * 8:coupling.CYCLES * 9] = better[coupling.CYCLES * 8:coupling.CYCLES * 9]
    assert coupling.choose_ratio_conversion(trace, 6, 9) == 8
    trace = trace_with(12, [0] * 7, [1, 0, 1, 1, 1])  # midpoint +1.2 mV
    trace[coupling.CYCLES * 7:coupling.CYCLES * 8] = better[coupling.CYCLES * 7:coupling.CYCLES * 8]
    assert coupling.choose_ratio_conversion(trace, 6, 9) == 6


def test_gain_conversion_cancels_with_a_group_of_opposite_sign():
    trace = trace_with(12, [0, 0, 0, 0, 1, 0, 0], [1, 0, 1, 1, 0])
    conversion, edge = coupling.choose_gain_conversion(trace, 6, 9)
    assert conversion == 6 and edge == coupling.fe_edge(7, 5)
    same_sign = trace_with(12, [0] * 7, [1, 0, 1, 1, 0])
    with pytest.raises(coupling.BenchError):
        coupling.choose_gain_conversion(same_sign, 6, 9)


def test_trace_reading(tmp_path):
    good = tmp_path / "trace.txt"
    good.write_text("00\n10\n01\n")
    assert coupling.read_trace(good) == [(0, 0), (1, 0), (0, 1)]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("00\n1x\n")
    with pytest.raises(coupling.BenchError):
        coupling.read_trace(garbled)
    with pytest.raises(OSError):
        coupling.read_trace(tmp_path / "missing.txt")


def test_logic_netlist_takes_the_delay_and_skews_one_group():
    plain = coupling.logic_netlist(2.5e-9, 0.0)
    assert "delay=2.5e-09" in plain and "delay=1.5e-9" not in plain and "d_buffer" not in plain
    late = coupling.logic_netlist(1.5e-9, 0.5e-9)
    assert "a_kbe_k2 [d_kbe_k2_late] [KBE_K2] ctrl_out" in late
    assert "a_intg [d_intg_late] [INTG] ctrl_out" in late
    assert "a_preb [d_preb] [PREB] ctrl_out" in late
    assert "rise_delay=5e-10 fall_delay=5e-10" in late
    early = coupling.logic_netlist(1.5e-9, -0.5e-9)
    assert "a_preb [d_preb_late] [PREB] ctrl_out" in early
    assert "a_kfe_k2 [d_kfe_k2] [KFE_K2] ctrl_out" in early


def test_logic_netlist_without_its_delay_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "rtl" / "ctrl_cosim.spice"
    netlist.parent.mkdir()
    netlist.write_text('sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=2e-9\n')
    monkeypatch.setattr(coupling, "ROOT", tmp_path)
    with pytest.raises(coupling.BenchError):
        coupling.logic_netlist(1.5e-9, 0.0)


def test_ratio_conversion_within_the_candidates_given():
    trace = trace_with(12, [0] * 7, [0, 1, 0, 0, 1])
    better = trace_with(12, [0] * 7, [1, 0, 1, 1, 0])
    trace[coupling.CYCLES * 8:coupling.CYCLES * 9] = better[coupling.CYCLES * 8:coupling.CYCLES * 9]
    trace[coupling.CYCLES * 5:coupling.CYCLES * 6] = better[coupling.CYCLES * 5:coupling.CYCLES * 6]
    assert coupling.choose_ratio_conversion(trace, 5, 8, [6, 8]) == 8
    assert coupling.choose_ratio_conversion(trace, 5, 8, [5, 7]) == 5
    with pytest.raises(coupling.BenchError):
        coupling.choose_ratio_conversion(trace, 6, 7, [7])


def test_gain_record_reaches_the_last_injection_read():
    for last in (5, 9, 11):
        assert coupling.gain_record_stop(last) > coupling.injection_time(last + 2)
        assert coupling.gain_record_stop(last) > coupling.residue_time(last + 1)
        # and the whole of k4 + 1.5 ns is not needed: the read sits before the first DAC step lands
        assert coupling.injection_time(last + 2) < coupling.edge(coupling.CYCLES * (last + 2) + 4) + 1.5e-9


def test_a_row_can_cross_the_corner_with_another_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.delenv("SIGNOFF_SUPPLY", raising=False)
    assert coupling.corner_conditions() == {"vdd": 1.62, "temp": -40.0}
    monkeypatch.setenv("SIGNOFF_SUPPLY", "1.98")
    assert coupling.corner_conditions() == {"vdd": 1.98, "temp": -40.0}
    monkeypatch.setenv("SIGNOFF_SUPPLY", "high")
    with pytest.raises(ValueError):
        coupling.corner_conditions()

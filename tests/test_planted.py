import pathlib

import pytest

from tinshade import planted

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_offset_source_sits_between_tp_and_the_comparator():
    text = planted.planted_top((ROOT / "top" / "tinshade.spice").read_text(), -0.012)
    lines = text.split("\n")
    source = lines.index("vfe_offset TP TP_SEEN -0.012")
    assert lines[source + 1].startswith("xfecomp VDD VSS TP_SEEN TN ")
    # nothing else moved off TP
    assert text.count("TP_SEEN") == 2


def test_positive_offset_keeps_its_sign():
    text = planted.planted_top("xfecomp VDD VSS TP TN CLK FEN FCMP fe_comp\n", 0.004)
    assert text.startswith("vfe_offset TP TP_SEEN 0.004\n")


def test_netlist_without_the_comparator_fails():
    with pytest.raises(planted.BenchError):
        planted.planted_top("xintegrator VDD VSS TP TN BP BN integ\n", 0.012)


def test_netlist_with_two_comparators_fails():
    line = "xfecomp VDD VSS TP TN CLK FEN FCMP fe_comp\n"
    with pytest.raises(planted.BenchError):
        planted.planted_top(line + line, 0.012)

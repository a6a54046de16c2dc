import pytest

from tinshade import coupling, measure, post

LOG = """Measurements for Transient Analysis

bp_low              =  1.292800e+00 at=  3.540536e-06
kout_low_v          =  9.45595e-01
kout_headroom_v     =  3.70791e-01
"""


def test_measured_reads_each_named_result(tmp_path):
    log = tmp_path / "dc.log"
    log.write_text(LOG)
    found = post.measured(log, ["kout_low_v", "bp_low", "kout_headroom_v"])
    assert found == {"kout_low_v": 0.945595, "bp_low": 1.2928, "kout_headroom_v": 0.370791}


@pytest.mark.parametrize("text", [LOG.replace("kout_low_v", "kout_lo_v"),
                                  LOG + "kout_low_v          =  9.1e-01\n",
                                  LOG.replace("9.45595e-01", "failed")])
def test_measured_refuses_a_missing_repeated_or_garbled_result(tmp_path, text):
    log = tmp_path / "dc.log"
    log.write_text(text)
    with pytest.raises(measure.MeasureError):
        post.measured(log, ["kout_low_v"])


def test_the_dc_bench_measures_every_level_of_its_include():
    names = post.MEASURED.findall(coupling.DC_MEASURES.read_text())
    assert {"be_low_v", "kout_low_v", "kout_headroom_v"} <= set(names)
    assert len(names) == 17


def test_dc_deck_includes_the_measures(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", "/some/cells.spice")
    monkeypatch.setattr(coupling, "link_logic", lambda folder, compiled: None)
    deck = coupling.dc_deck(tmp_path, 0.013, "whole converter")
    assert f".include {coupling.DC_MEASURES}" in deck
    assert deck.index(".include /some/cells.spice") < deck.index(f".include {coupling.DC_MEASURES}") < deck.index("tran 0.5n")

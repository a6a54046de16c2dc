import re
import types

import pytest

from model import converter
from tinshade import modelbench

PATH = {"g2": 0.95, "g1": 0.9, "ratio": 1.0, "a_int": 7.5, "be_lsb_v": 9.375e-3,
        "curvature_k2_per_v": 0.1, "curvature_k3_per_v2": -5.0}
NOISE = {"fe_comp_noise_v": 0.5e-3, "be_comp_noise_v": 1e-3, "array_sampling_noise_v": 60e-6,
         "k2_sampling_noise_v": 20e-6, "k1_sampling_noise_v": 30e-6, "method": "estimates from .noise"}


# LOGS

def test_printed_values_read_every_name():
    log = "Circuit: x\nw_e0 = 7.9927103771e+00\n  offset_mv = -2.695\nNo. of Data Rows : 1\n"
    assert modelbench.printed_values(log) == {"w_e0": 7.9927103771, "offset_mv": -2.695}


def test_printed_values_refuse_a_name_twice():
    with pytest.raises(modelbench.BenchError):
        modelbench.printed_values("offset_mv = 1\noffset_mv = 2\n")


def test_weights_refuse_a_missing_or_absurd_group():
    values = {f"w_{group}": size for group, size in converter.NOMINAL_UNITS.items()}
    assert modelbench.front_end_weights(values)["g4"] == 4
    with pytest.raises(modelbench.BenchError):
        modelbench.front_end_weights({name: value for name, value in values.items() if name != "w_r2"})
    with pytest.raises(modelbench.BenchError):
        modelbench.front_end_weights({**values, "w_e3": 16.0})


def test_offset_without_a_trip_point_fails():
    assert modelbench.offset_v({"offset_mv": -2.5}, "fecomp") == pytest.approx(-2.5e-3)
    with pytest.raises(modelbench.BenchError):
        modelbench.offset_v({}, "fecomp")


def test_blocks_refuse_to_run_without_signoffs_init_file(monkeypatch, tmp_path):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(modelbench.BenchError):
        modelbench.blocks(tmp_path, {})


# PATH AND NOISE

def test_alpha_follows_from_the_ratio_the_be_lsb_and_a_int():
    assert modelbench.path_parameters(PATH)["alpha"] == pytest.approx(64 / 120, rel=1e-6)
    doubled = modelbench.path_parameters({**PATH, "a_int": 15.0})
    assert doubled["alpha"] == pytest.approx(32 / 120, rel=1e-6)


def test_path_keeps_both_k1_pairs_and_the_curvature_terms():
    found = modelbench.path_parameters(PATH)
    assert (found["g2"], found["g1a"], found["g1b"]) == (0.95, 0.9, 0.9)
    assert found["curvature"] == (0.1, -5.0)
    found = modelbench.path_parameters({**PATH, "g1b": 0.8, "curvature": [0.2, 0.0, 3.0]})
    assert (found["g1a"], found["g1b"]) == (0.9, 0.8)
    assert found["curvature"] == (0.2, 0.0, 3.0)


@pytest.mark.parametrize("broken", [{"g2": float("nan")}, {"ratio": -1.0}, {"a_int": 0.0}])
def test_path_refuses_a_garbled_figure(broken):
    with pytest.raises(modelbench.BenchError):
        modelbench.path_parameters({**PATH, **broken})


def test_path_refuses_a_missing_figure():
    with pytest.raises(modelbench.BenchError):
        modelbench.path_parameters({name: value for name, value in PATH.items() if name != "g1"})


def test_noise_needs_every_term():
    found = modelbench.noise_parameters(NOISE)
    assert (found["k2_noise_v"], found["k1_noise_v"], found["array_noise_v"]) == (20e-6, 30e-6, 60e-6)
    assert "integ_noise_v" not in found
    assert modelbench.noise_parameters({**NOISE, "integ_noise_v": 40e-6})["integ_noise_v"] == 40e-6
    with pytest.raises(modelbench.BenchError):
        modelbench.noise_parameters({name: value for name, value in NOISE.items() if name != "k1_sampling_noise_v"})
    with pytest.raises(modelbench.BenchError):
        modelbench.noise_parameters({**NOISE, "be_comp_noise_v": -1e-3})
    with pytest.raises(modelbench.BenchError):
        modelbench.noise_parameters({**NOISE, "fe_comp_noise_v": float("inf")})


def test_trim_takes_the_code_of_a_search_result(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_TRIM", raising=False)
    assert modelbench.trim(types.SimpleNamespace(trim_code=lambda folder: (18, {16: 0.98})), tmp_path) == 18
    assert modelbench.trim(types.SimpleNamespace(trim_code=lambda folder: 11), tmp_path) == 11
    with pytest.raises(modelbench.BenchError):
        modelbench.trim(types.SimpleNamespace(trim_code=lambda folder: 40), tmp_path)


def test_missing_path_module_fails(monkeypatch):
    def refuse(name):
        raise ImportError(f"No module named '{name}'")

    monkeypatch.setattr(modelbench.importlib, "import_module", refuse)
    with pytest.raises(modelbench.BenchError):
        modelbench.pairs_module()


def test_terms_split_the_ratio_from_the_couplings():
    parameters = converter.Parameters(ratio=1.1, g2=0.99, g1a=0.88, g1b=1.1, curvature=(0.1, 5.0))
    alone = modelbench.terms_alone(parameters)
    assert (alone["ratio"].ratio, alone["ratio"].g2, alone["ratio"].g1b) == (1.1, 1.1, 1.1)
    assert alone["coupling"].ratio == 1.0
    assert (alone["coupling"].g2, alone["coupling"].g1a, alone["coupling"].g1b) == pytest.approx((0.9, 0.8, 1.0))
    assert alone["curvature"].ratio == 1.0 and alone["curvature"].curvature == (0.1, 5.0)
    assert alone["mismatch"].g2 == 1.0 and alone["sampling"].fe_units == converter.NOMINAL_UNITS


# AGREEMENT

def test_agreement_is_the_same_in_both_orders():
    assert modelbench.agreement_pct(0.0131, 0.0119) == pytest.approx(0.1)
    assert modelbench.agreement_pct(0.0119, 0.0131) == pytest.approx(0.1)


# DECKS

def test_block_deck_keeps_the_title_first(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=7\n.param vdd=1.8\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", "/some/cells.spice")
    lines = modelbench.block_deck("fecomp", {}).split("\n")
    assert lines[0] == "fe_comp input-referred offset by bisection"
    assert lines.index(".option seed=7") < lines.index(".include /some/cells.spice") < lines.index("vdd vdd 0 {vdd}")


def test_dc_deck_reads_the_converter_from_the_project(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", "/some/cells.spice")
    monkeypatch.setattr(modelbench.coupling, "link_logic", lambda folder, compiled: None)
    deck = modelbench.coupling.dc_deck(tmp_path, -1.05, "whole converter")
    assert f".include {modelbench.ROOT / 'top' / 'tinshade.spice'}" in deck
    assert "../" not in deck
    assert "vinp inp_src 0 0.075" in deck and "vinn inn_src 0 1.125" in deck


# WHOLE BENCH

def test_sndr_bench_prints_the_figure_from_its_parameters(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.delenv("SIGNOFF_TRIM", raising=False)
    blocks = {"fe_units": dict(converter.NOMINAL_UNITS), "fe_offset_v": 2e-3, "be_offset_v": -4e-3}
    fake = types.SimpleNamespace(trim_code=lambda folder: (17, {}), path=lambda folder, conditions, code: dict(PATH),
                                 noise=lambda folder, conditions: {**NOISE, "array_sampling_noise_v": 200e-6})
    monkeypatch.setattr(modelbench, "blocks", lambda folder, conditions: blocks)
    monkeypatch.setattr(modelbench, "pairs_module", lambda: fake)
    modelbench.sndr()
    out = capsys.readouterr().out
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", out))
    assert figures["trim_code"] == "17"
    # 200 uV of array noise and 50 uV of injected pair noise, unshaped, dominate: 51.5 uV in band, 78.3 dB
    assert float(figures["sndr_db"]) == pytest.approx(78.3, abs=1.0)
    assert float(figures["term_sampling_uv"]) == pytest.approx(51.5, rel=0.1)

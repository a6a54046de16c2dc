import numpy as np
import pytest

from tinshade import coupling, pairs

U = pairs.UNIT
LSB = pairs.LSB


# DECISIONS

def test_search_lands_on_its_target():
    for target in (-65, -11, 1, 11, 65):
        decisions = pairs.search(target, pairs.FE_WEIGHTS)
        assert pairs.estimate(decisions, pairs.FE_WEIGHTS) == target
    assert pairs.search(11, pairs.FE_WEIGHTS) == [1, -1, -1, 1, -1, 1, -1]
    assert pairs.estimate(pairs.search(-31, pairs.BE_HALVES), pairs.BE_HALVES) == -31


def test_search_refuses_a_threshold_or_an_unreachable_target():
    with pytest.raises(pairs.PathError):
        pairs.search(12, pairs.FE_WEIGHTS)
    with pytest.raises(pairs.PathError):
        pairs.search(67, pairs.FE_WEIGHTS)


def test_loop_injects_twice_the_last_error_and_minus_the_one_before():
    first = (pairs.search(11, pairs.FE_WEIGHTS), pairs.search(1, pairs.BE_HALVES))
    second = (pairs.search(13, pairs.FE_WEIGHTS), pairs.search(-1, pairs.BE_HALVES))
    third = (pairs.search(13, pairs.FE_WEIGHTS), pairs.search(1, pairs.BE_HALVES))
    residues, errors = pairs.loop(0.25, [first, second, third], gain2=0.9, gain1=0.8)
    assert residues[0] == pytest.approx(0.25 - 11 * U)
    assert errors[0] == pytest.approx(residues[0] - LSB / 2)
    assert residues[1] == pytest.approx(0.25 + 2 * 0.9 * errors[0] - 13 * U)
    assert residues[2] == pytest.approx(0.25 + 2 * 0.9 * errors[1] - 0.8 * errors[0] - 13 * U)


def test_path_plan_spreads_the_integrator_input_and_cancels_in_conversion_three():
    plan = pairs.path_plan()
    recorded, replayed, n = plan["recorded"], plan["replayed"], plan["first"]
    assert n == 2 and len(recorded) == len(replayed) == 5
    assert recorded[:n] == replayed[:n]
    # B inverts exactly D7 of n, the cancelling group of n + 1 and B1 of n + 2
    assert [a != b for a, b in zip(recorded[n][0], replayed[n][0])] == [False] * 6 + [True]
    assert sum(a != b for a, b in zip(recorded[n + 1][0], replayed[n + 1][0])) == 1
    assert recorded[n + 1][0][plan["cancel"] - 1] == -recorded[n][0][6]
    assert recorded[n + 2][1][0] == -replayed[n + 2][1][0] and recorded[n + 2][1][1:] == replayed[n + 2][1][1:]
    assert recorded[n + 2][0] == replayed[n + 2][0] and recorded[n][1] == replayed[n][1]
    residues, errors = pairs.loop(plan["vin"], recorded)
    flipped, _ = pairs.loop(plan["vin"], replayed)
    assert residues[0] == pytest.approx(-2 * U) and residues[1] > 1.8 * U
    assert abs(residues[n] + flipped[n]) < 0.25 * U and abs(residues[n]) > 0.75 * U
    assert flipped[n + 1] == pytest.approx(residues[n + 1])
    assert abs(errors[n]) < LSB and abs(errors[n + 1]) < LSB
    for gain in (0.8, 1.0):
        for conversions in (recorded, replayed):
            assert max(abs(level) for level in pairs.loop(plan["vin"], conversions, gain, gain)[0]) < 2.5 * U


def test_trace_reads_comparator_ones_as_minus_one():
    fe = pairs.search(11, pairs.FE_WEIGHTS)
    be = pairs.search(5, pairs.BE_HALVES)
    lines = pairs.trace([(fe, be)]).split("\n")
    assert len(lines) == pairs.TRACE_LINES + 1
    recorded = [(int(line[0]), int(line[1])) for line in lines if line]
    assert coupling.decisions(recorded, 0) == (fe, be)


# FRAME

def test_control_sources_change_after_the_output_delay(monkeypatch):
    monkeypatch.setattr(pairs, "analog_ports", lambda: ["VDD", "FCMP", "BCMP", "TRK", "INTG"])
    names = ["trk", "intg"]
    first = ["10", "10", "01", "01"]
    second = ["10", "10", "00", "01"]
    controls, values = pairs.control_sources(names, [first, second], 1.8)
    assert controls == ["TRK", "INTG"]
    start = coupling.edge(1) + pairs.OUTPUT_DELAY
    assert values["TRK"][0] == pytest.approx([0, 1.8, start, 1.8, start + 150e-12, 0])
    # INTG rises in the first run only, yet both runs carry the same corners
    assert values["INTG"][0] == pytest.approx([0, 0, start, 0, start + 150e-12, 1.8, start + 10e-9, 1.8,
                                               start + 10e-9 + 150e-12, 1.8])
    assert values["INTG"][1][4:] == pytest.approx([start + 150e-12, 0, start + 10e-9, 0, start + 10e-9 + 150e-12, 1.8])
    assert len(values["INTG"][0]) == len(values["INTG"][1])


def test_control_sources_refuse_a_control_without_an_output(monkeypatch):
    monkeypatch.setattr(pairs, "analog_ports", lambda: ["FCMP", "BCMP", "TRK", "PREB"])
    with pytest.raises(pairs.PathError):
        pairs.control_sources(["trk"], [["1", "0"]], 1.8)


def test_frame_lists_every_control_of_the_analog_part():
    names = pairs.output_names()
    ports = pairs.analog_ports()
    assert names[0] == "trk" and names[-1] == "dvalid" and "dout10" in names
    assert all(port.lower() in names for port in ports[ports.index("BCMP") + 1:])


def test_a_garbled_frame_fails(tmp_path, monkeypatch):
    def garbled(command, cwd, **options):
        (cwd / "frame.txt").write_text("01x\n")
        return type("Done", (), {"returncode": 0, "stdout": "", "stderr": ""})()
    monkeypatch.setattr(pairs.subprocess, "run", garbled)
    with pytest.raises(pairs.PathError):
        pairs.frame(tmp_path, [], 1)


# MEASUREMENTS

def synthetic_runs(plan, gain2, gain1, a_int, alpha, be_lsb, cubic):
    """Runs A and B as a loop with known gains and an integrator y = a_int x + cubic x^3 would make
    them, sampled at every time that path() reads."""
    runs = []
    for conversions in (plan["recorded"], plan["replayed"]):
        residues, errors = pairs.loop(plan["vin"], conversions, gain2, gain1)
        samples = {}
        for n, (fe, be) in enumerate(conversions):
            injection = (2 * gain2 * errors[n - 1] if n else 0) - (gain1 * errors[n - 2] if n > 1 else 0)
            plates = -alpha * residues[n]
            held = a_int * plates + cubic * plates ** 3
            samples[coupling.injection_time(n)] = (-alpha * (plan["vin"] + injection), 0.0)
            samples[coupling.residue_time(n)] = (plates, 0.0)
            samples[pairs.window_time(n)] = (plates, 0.0)
            samples[pairs.integrated_time(n)] = (plates, held)
            samples[pairs.be_before_time(n)] = (plates, held)
            samples[pairs.stored_time(n)] = (0.0, held + be_lsb * pairs.estimate(be, pairs.BE_HALVES) / 2)
        times = sorted(samples)
        runs.append((np.array(times), np.array([samples[t][0] for t in times]),
                     np.array([samples[t][1] for t in times])))
    return runs


@pytest.mark.parametrize("gain2, gain1", [(0.88, 0.87), (0.87, 0.88), (1.05, -0.9)])
def test_path_recovers_known_gains_ratio_and_curvature(tmp_path, monkeypatch, gain2, gain1):
    a_int, alpha, be_lsb, cubic = 7.5, 0.5, 9.2e-3, -60.0
    runs = synthetic_runs(pairs.path_plan(), gain2, gain1, a_int, alpha, be_lsb, cubic)
    monkeypatch.setattr(pairs, "pair_of_runs", lambda *arguments: runs)
    figures = pairs.path(tmp_path, {"vdd": 1.8, "temp": 27}, 18)
    assert figures["g2"] == pytest.approx(gain2, abs=1e-9)
    assert figures["g1"] == pytest.approx(gain1, abs=1e-9)
    assert figures["alpha"] == pytest.approx(alpha)
    assert figures["be_lsb_v"] == pytest.approx(be_lsb)
    # the secant over +-U about the midpoint of D7 carries the cubic term
    expected = a_int * alpha * 2 * U / (16 * be_lsb)
    assert figures["ratio"] == pytest.approx(expected, rel=2e-3)
    assert figures["a_int"] == pytest.approx(a_int, rel=2e-3)
    assert figures["curvature_k3_per_v2"] == pytest.approx(alpha ** 2 * cubic / a_int, rel=1e-6)
    assert figures["curvature_k2_per_v"] == pytest.approx(0, abs=1e-9)
    assert figures["gain_change_45mv_pct"] == pytest.approx(100 * alpha ** 2 * cubic / a_int * 0.045 ** 2)


def test_ratio_from_steps_follows_the_decisions_of_run_a():
    # D7 = -1 inverted moves the BE top plates up by 150 mV, B1 = +1 inverted moves them down by 16 LSB
    assert pairs.ratio_from_steps(0.15, -1, -16 * 9.375e-3, 1) == pytest.approx(1.0)
    assert pairs.ratio_from_steps(0.15, -1, -32 * 9.375e-3, 1) == pytest.approx(0.5)
    assert pairs.ratio_from_steps(0.15, 1, -16 * 9.375e-3, 1) == pytest.approx(-1.0)


def test_fit_curvature_needs_five_levels():
    with pytest.raises(pairs.PathError):
        pairs.fit_curvature([0.0, 0.01, 0.02, 0.03], [0, 1, 2, 3], 0.5)


def test_fit_curvature_reads_square_and_cube_in_the_input():
    x = np.linspace(-0.02, 0.02, 7)
    k2, k3, worst = pairs.fit_curvature(x, 7.0 * x + 3.0 * x ** 2 - 40.0 * x ** 3, 0.5)
    assert k2 == pytest.approx(-0.5 * 3.0 / 7.0)
    assert k3 == pytest.approx(0.25 * -40.0 / 7.0)
    assert worst < 1e-12
    _, doubled, _ = pairs.fit_curvature(x, 7.0 * x - 80.0 * x ** 3, 0.5)
    assert doubled == pytest.approx(2 * k3)


def test_trim_code_follows_the_coupling_search(tmp_path, monkeypatch):
    # ratio = (100 + code) / 117.4: 16 reads 0.988, the 1/(48 + code) guess is 17, the slope then gives 17
    tried = []

    def ratio(folder, conditions, code):
        tried.append(code)
        assert conditions == {"vdd": 1.8, "temp": 27}
        return (100 + code) / 117.4
    monkeypatch.setattr(pairs, "ratio", ratio)
    code, ratios = pairs.trim_code(tmp_path)
    assert tried == [16, 17] and code == 17
    tried.clear()
    monkeypatch.setattr(pairs, "ratio", lambda folder, conditions, code: tried.append(code) or (100 + code) / 126.0)
    code, ratios = pairs.trim_code(tmp_path)
    assert tried[0] == 16 and code == 26 and set(tried) == set(ratios)


# NOISE

def test_windowed_noise_of_a_white_density():
    frequency = np.logspace(3, 11, 401)
    density = np.full_like(frequency, 1e-8)
    window = 200e-12
    assert pairs.windowed_noise(frequency, density, window) == pytest.approx(1e-8 * np.sqrt(1 / (2 * window)), rel=0.02)
    assert pairs.windowed_noise(frequency, density, 2 * window) == pytest.approx(
        pairs.windowed_noise(frequency, density, window) / np.sqrt(2), rel=0.02)


def test_windowed_noise_refuses_an_empty_or_garbled_spectrum():
    with pytest.raises(pairs.PathError):
        pairs.windowed_noise([1e3], [1e-8], 1e-10)
    with pytest.raises(pairs.PathError):
        pairs.windowed_noise([1e4, 1e3], [1e-8, 1e-8], 1e-10)


def test_sampling_noise_is_kt_over_c():
    kelvin = 300.15
    kt = pairs.BOLTZMANN * kelvin
    assert pairs.sampled_noise(1e-12, 1e-12, kelvin) == pytest.approx(np.sqrt(2 * kt / 1e-12))
    # more capacitance on the top plate than samples the input raises the input-referred noise
    assert pairs.sampled_noise(2e-12, 1e-12, kelvin) == pytest.approx(np.sqrt(2 * kt * 2e-12) / 1e-12)
    assert pairs.pair_noise(0.64e-12, kelvin) == pytest.approx(np.sqrt(2 * kt / 0.64e-12) / 4)
    with pytest.raises(pairs.PathError):
        pairs.sampled_noise(1e-12, 2e-12, kelvin)
    with pytest.raises(pairs.PathError):
        pairs.pair_noise(0.0, kelvin)


def test_integration_time_from_strobe_to_drains():
    time_points = np.linspace(0, 4e-9, 4001)
    strobe = np.where(time_points > 1e-9, 1.8, 0.0)
    drains = np.where(time_points > 1.25e-9, 0.0, 1.8)
    assert pairs.integration_time(time_points, strobe, drains, drains, 1.8) == pytest.approx(0.25e-9, abs=2e-12)
    with pytest.raises(pairs.PathError):
        pairs.integration_time(time_points, np.zeros_like(time_points), drains, drains, 1.8)


def test_printed_figure_must_appear_once():
    log = "c_top = 1.48e-12\nc_k2 = 6.5e-13\nc_k2 = 6.6e-13\n"
    assert pairs.printed(log, "c_top") == pytest.approx(1.48e-12)
    with pytest.raises(pairs.PathError):
        pairs.printed(log, "c_k2")
    with pytest.raises(pairs.PathError):
        pairs.printed(log, "c_k1")


# MISMATCH

HEADER = """* tt
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=3
.temp 27
.param vdd=1.8
"""


def test_trim_header_drops_the_mismatch_and_the_sample(tmp_path, monkeypatch):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    assert pairs.has_mismatch()
    nominal = pairs.header({"vdd": 1.8, "temp": 27}, False)
    assert ".param MC_MM_SWITCH=0" in nominal and "MC_MM_SWITCH=1" not in nominal
    assert ".option seed=1" in nominal and "seed=3" not in nominal
    # another sample, another corner of the process and a bench input give the same nominal header
    path.write_text(HEADER.replace("* tt", "* ss_hot sample 7").replace("seed=3", "seed=7") + ".param vin=0.77\n")
    assert pairs.header({"vdd": 1.8, "temp": 27}, False) == nominal
    path.write_text(HEADER)
    sample = pairs.header({"vdd": 1.62, "temp": -40}, True)
    assert ".param MC_MM_SWITCH=1" in sample and ".param vdd=1.62" in sample and ".temp -40" in sample
    assert ".option seed=3" in sample
    path.write_text(HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    assert not pairs.has_mismatch()


def test_a_header_without_its_mismatch_switch_fails(tmp_path, monkeypatch):
    path = tmp_path / "header.spice"
    path.write_text(HEADER.replace(".param MC_MM_SWITCH=1\n", ""))
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    with pytest.raises(pairs.PathError):
        pairs.has_mismatch()


def test_frame_follows_the_conversion_table(tmp_path):
    plan = pairs.ratio_plan()
    names, rows = pairs.frame(tmp_path, plan["recorded"], 22)
    high = {name: [cycle for cycle in range(20) if rows[cycle + 1][names.index(name)] == "1"]
            for name in ("trk", "topb", "intg", "preb", "fen", "ben", "kfe_k2", "kbe_k2", "ksh_k2")}
    assert high["trk"] == [0, 1, 2]
    assert high["topb"] == list(range(2, 20))
    assert high["intg"] == [12]
    assert high["preb"] == [0] + list(range(2, 11)) + list(range(13, 20))
    assert high["fen"] == list(range(3, 10)) and high["ben"] == list(range(13, 18))
    assert high["kfe_k2"] == list(range(0, 11)) and high["kbe_k2"] == list(range(11, 20))
    assert high["ksh_k2"] == list(range(3, 11))
    # D7 of run A is -1, so g1 is at DN from k10 on
    assert rows[11][names.index("fdn_g1")] == "1" and rows[10][names.index("fdn_g1")] == "0"


def test_the_analog_netlist_begins_with_the_warm_up_cells():
    assert pairs.first_cells() == pairs.FIRST_CELLS


def test_a_sample_warm_up_fails_where_the_netlist_lists_other_cells_first(tmp_path, monkeypatch):
    reordered = "\n".join(["xsample a b fe_sample", "xbias a b bias", "xinteg a b integ", "xvcm a b vcm_ref"])
    monkeypatch.setattr(pairs, "analog_netlist", lambda: reordered)
    monkeypatch.setattr(pairs.coupling, "warm_up", lambda *arguments, **options: pytest.fail("warm-up ran"))
    with pytest.raises(pairs.PathError):
        pairs.warm_up(tmp_path / "warm", {"vdd": 1.8, "temp": 27}, 16, True)

import collections
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MIM = "sky130_fd_pr__cap_mim_m3_1"


def cards(name):
    """(instance, nodes, model, parameters) of every element line of a cell."""
    text = (ROOT / "cells" / f"{name}.spice").read_text().replace("\n+", " ")
    found = []
    for line in text.split("\n"):
        line = re.sub(r"\s+(\$|;).*", "", line).strip()
        if not line or line[0] in "*." or line[0].lower() not in "xc":
            continue
        words = line.split()
        position = next((index for index, word in enumerate(words) if "=" in word), len(words))
        found.append((words[0], words[1:position - 1], words[position - 1], dict(word.split("=") for word in words[position:])))
    return found


def units(name, top):
    """{bottom node: number of MIM units} of the array units whose top plate is `top`."""
    counted = collections.Counter()
    for _, nodes, model, parameters in cards(name):
        if model == MIM and nodes[0] == top:
            assert "m" not in parameters, "units that must mismatch need instances of their own"
            counted[nodes[1]] += 1
    return counted


@pytest.mark.parametrize("side, top", [("P", "TP"), ("N", "TN")])
def test_front_end_samples_on_exactly_64_units(side, top):
    counted = units("fe_core", top)
    sampling = {node: count for node, count in counted.items() if node != f"{side}R2"}
    assert sum(sampling.values()) == 64
    assert counted[f"{side}R2"] == 2
    assert [counted[f"{side}E{index}"] for index in range(7)] == [8] * 7
    assert [counted[f"{side}{group}"] for group in ("G4", "G2", "G1", "D")] == [4, 2, 1, 1]


@pytest.mark.parametrize("pair, count", [("K2", 32), ("K1A", 16), ("K1B", 16)])
def test_coupling_banks_are_half_and_quarter_of_the_array(pair, count):
    for side in "PN":
        assert sum(units("fe_core", f"{pair}{side}I").values()) == count


def test_every_unit_has_one_size():
    sizes = {(parameters["w"], parameters["l"]) for _, _, model, parameters in cards("fe_core") if model == MIM}
    assert sizes == {("3.0", "3.0")}


def switch_targets(name, inner):
    """The nodes that a pair's inner plate reaches through the switches of a cell."""
    reached = set()
    for _, nodes, model, _ in cards(name):
        if "fet" in model and inner in (nodes[0], nodes[2]):
            reached.add(nodes[2] if nodes[0] == inner else nodes[0])
    return reached


def test_k2_lands_straight_and_k1_crossed_on_the_front_end():
    assert switch_targets("fe_switch", "K2PI") == {"TP"}
    assert switch_targets("fe_switch", "K2NI") == {"TN"}
    for pair in ("K1A", "K1B"):
        assert switch_targets("fe_switch", f"{pair}PI") == {"TN"}
        assert switch_targets("fe_switch", f"{pair}NI") == {"TP"}


def test_pairs_land_straight_on_the_back_end():
    for pair in ("K2", "K1A", "K1B"):
        assert switch_targets("be_cdac", f"{pair}PI") == {"BP"}
        assert switch_targets("be_cdac", f"{pair}NI") == {"BN"}


def test_every_transistor_has_junction_areas():
    for cell in sorted((ROOT / "cells").glob("*.spice")):
        for instance, _, model, parameters in cards(cell.stem):
            if "fet" in model:
                assert {"ad", "as", "pd", "ps"} <= set(parameters), f"{cell.stem} {instance}"


def test_only_the_three_kit_devices():
    for cell in sorted((ROOT / "cells").glob("*.spice")):
        for instance, _, model, _ in cards(cell.stem):
            if instance.lower().startswith("x"):
                assert model in (MIM, "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"), f"{cell.stem} {instance}"


def test_generated_core_is_current(tmp_path):
    target = tmp_path / "fe_core.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_fe_core.py"), str(target)], check=True)
    assert target.read_text() == (ROOT / "cells" / "fe_core.spice").read_text()


def test_card_reader_refuses_nothing_it_should_count(tmp_path):
    assert units("fe_core", "nowhere") == collections.Counter()
    with pytest.raises(FileNotFoundError):
        cards("missing_cell")


def subcircuit_ports():
    """{name: number of ports} of every .subckt in the cells, the top level and the logic wrapper."""
    ports = {}
    for path in [*(ROOT / "cells").glob("*.spice"), ROOT / "top" / "tinshade.spice", ROOT / "rtl" / "ctrl_cosim.spice"]:
        text = path.read_text().replace("\n+", " ")
        for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", text):
            ports[match.group(1).lower()] = len([word for word in match.group(2).split() if "=" not in word])
    return ports


def instances(path, known):
    """(line, subcircuit, node count) of every instance of a known subcircuit in a deck."""
    text = path.read_text().replace("\n+", " ")
    for line in text.split("\n"):
        line = re.sub(r"\s+(\$|;).*", "", line).strip()
        if not line or line[0].lower() != "x":
            continue
        words = [word for word in line.split() if "=" not in word]
        if words[-1].lower() in known:
            yield line[:40], words[-1].lower(), len(words) - 2


def test_every_bench_connects_each_port_of_a_project_cell():
    known = subcircuit_ports()
    decks = [*(ROOT / "benches").glob("*.sp"), ROOT / "top" / "tinshade.spice", ROOT / "benches" / "converter.inc"]
    wrong = [(path.name, line, name, count, known[name]) for path in decks
             for line, name, count in instances(path, known) if count != known[name]]
    assert not wrong


def test_port_count_check_sees_a_missing_node(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("title\nxvcm vdd 0 VREF CLK vcm_ref\n")
    ((_, name, count),) = instances(deck, subcircuit_ports())
    assert name == "vcm_ref" and count == subcircuit_ports()["vcm_ref"] - 1

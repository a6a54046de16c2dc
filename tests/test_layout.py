import collections
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("fe_core_layout", ROOT / "layout" / "fe_core.py")
LAYOUT = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(LAYOUT)
OTHER_SIDE = str.maketrans("PN", "NP")


def side_of(site):
    top = site[0]
    return {"TP": "P", "TN": "N"}.get(top, top[-2])


def places(side):
    """{(top net, bottom net): [(column, row), ...]} of one side's units."""
    found = collections.defaultdict(list)
    for place, site in LAYOUT.sites().items():
        if site and side_of(site) == side:
            found[site].append(place)
    return found


@pytest.mark.parametrize("side, middle", [("P", 9), ("N", 26)])
def test_groups_and_pairs_share_the_centre_of_their_side(side, middle):
    for site, spots in places(side).items():
        if len(spots) > 1:
            centroid = (sum(c for c, _ in spots) / len(spots), sum(r for _, r in spots) / len(spots))
            assert centroid == (middle, 4.5), site


@pytest.mark.parametrize("side", "PN")
def test_units_per_net_follow_the_schematic(side):
    top = "TP" if side == "P" else "TN"
    expected = {(top, f"{side}{name.upper()}"): units for name, units, _ in LAYOUT.GROUPS}
    expected.update({(f"{name.upper()}{side}I", f"{name.upper()}{side}O"): units for name, units in LAYOUT.PAIRS})
    assert {site: len(spots) for site, spots in places(side).items()} == expected


def test_sides_are_mirror_images():
    placed = LAYOUT.sites()
    columns = max(column for column, _ in placed) + 1
    for (column, row), site in placed.items():
        mirror = placed[(columns - 1 - column, row)]
        assert mirror == (site and tuple(net.translate(OTHER_SIDE) for net in site))

import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from gen_fe_core import GROUPS, PAIRS, UNIT_UM, ports  # noqa: E402

# LAYERS
MET1, MET1_LABEL = (68, 20), (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4, MET4_LABEL = (71, 20), (71, 5)
CAPM = (89, 44)

# PLACEMENT
ROWS = 8
# Sampling units of one side over its eight array columns, top row first. The lower half repeats
# the upper half turned through 180 degrees, with g1 and its dummy d exchanged, so every group
# has its centroid at the middle of the side.
UPPER = [
    "e0 e1 e2 e3 e4 e5 e6 g4",
    "e4 e5 e6 g2 e0 e1 e2 e3",
    "e1 e2 e3 e4 e5 e6 g4 e0",
    "e5 e6 g1 e0 e1 e2 e3 e4",
]
CENTRE = {3: "r2", 4: "r2"}  # rows of the middle column, the rest are dummies
TURNED = {"g1": "d", "d": "g1"}

# UNIT CELL
PITCH = UNIT_UM + 2.0  # keeps 1.2 um between bottom plates and 1.34 um from capm to other met3
CAPM_AT = 1.0
PLATE_MARGIN = 0.14
TAB = (0.45, CAPM_AT - PLATE_MARGIN)  # bottom-plate strip below the capacitor, for the vias
WING = 0.3
STRIP = 1.0
LEAD = 0.4  # past the units, where a strip only crosses dummies and the shield
SLOT_PITCH = 0.44
DUMMY_SLOT = 0.76
LINE = 0.28
SHIELD = 0.4

# ROUTING LEVELS
SHIELD_TOP = -1.0
TRUNK_PITCH = 0.5
BUS = 1.0
BUS_PITCH = 4.0


def sampling_table():
    """Group name of each (array column, row) of one side, row 0 at the bottom."""
    upper = [line.split() for line in UPPER]
    lower = [[TURNED.get(name, name) for name in reversed(line)] for line in reversed(upper)]
    rows = list(reversed(upper + lower))
    table = {(column, row): rows[row][column] for row in range(ROWS) for column in range(len(rows[0]))}
    counted = {name: 0 for name, _, _ in GROUPS}
    for name in list(table.values()) + list(CENTRE.values()):
        counted[name] += 1
    assert counted == {name: units for name, units, _ in GROUPS}, counted
    return table


def column_plan():
    """Kind of each column of one side from its outer edge inward: ('array', i), ('pair', name) or ('centre',)."""
    # Pair columns alternate with array columns and nest about the centre, K2 innermost. Each pair's
    # strips then reach its bus below the array without crossing another pair's bus.
    inward = []
    for name, units in PAIRS:
        assert units % (2 * ROWS) == 0, name
        inward += [name] * (units // ROWS // 2)
    outward = list(reversed(inward))
    side = []
    for index, pair in enumerate(outward):
        side += [("array", index), ("pair", pair)]
    arrays = len(outward)
    assert 2 * arrays == len(UPPER[0].split()), "one array column for each pair column"
    left = side
    right = [("array", 2 * arrays - 1 - kind[1]) if kind[0] == "array" else kind for kind in reversed(side)]
    return left + [("centre",)] + right


def sites():
    """(grid column, grid row) -> (top net, bottom net), with None for a dummy, ring included."""
    table = sampling_table()
    plan = column_plan()
    width = len(plan)
    found = {}
    for side, top in (("P", "TP"), ("N", "TN")):
        for index, kind in enumerate(plan):
            column = 1 + index if side == "P" else 2 * width - index
            for row in range(ROWS):
                if kind[0] == "array":
                    group = table[(kind[1], row)]
                    found[(column, row + 1)] = (top, f"{side}{group.upper()}")
                elif kind[0] == "pair":
                    name = kind[1].upper()
                    found[(column, row + 1)] = (f"{name}{side}I", f"{name}{side}O")
                elif row in CENTRE:
                    found[(column, row + 1)] = (top, f"{side}{CENTRE[row].upper()}")
    for column in range(2 * width + 2):
        for row in range(ROWS + 2):
            found.setdefault((column, row), None)
    return found


# DRAWING
def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def slots():
    right = CAPM_AT + UNIT_UM + PLATE_MARGIN + WING - 0.065 - 0.1  # via2 enclosure and half width
    count = int((right - (DUMMY_SLOT + SLOT_PITCH)) / SLOT_PITCH) + 1
    return [DUMMY_SLOT + SLOT_PITCH * (index + 1) for index in range(count)]


def unit(cell, layers, x, y, slot, dummy):
    """One MIM unit with its bottom-plate via at `slot`, origin at the corner of its pitch."""
    capm0, capm1 = CAPM_AT, CAPM_AT + UNIT_UM
    middle = (capm0 + capm1) / 2
    tab_middle = (TAB[0] + TAB[1]) / 2
    box(cell, layers["capm"], x + capm0, y + capm0, x + capm1, y + capm1)
    box(cell, layers["met3"], x + capm0 - PLATE_MARGIN, y + TAB[0], x + capm1 + PLATE_MARGIN, y + capm1 + PLATE_MARGIN)
    box(cell, layers["met3"], x + capm0 - PLATE_MARGIN - WING, y + TAB[0], x + capm1 + PLATE_MARGIN + WING, y + TAB[1])
    if slot is not None:
        square(cell, layers["via2"], x + slot, y + tab_middle, 0.2)

    if dummy:
        # Shorted through its own tab, so LVS drops it.
        square(cell, layers["via3"], x + DUMMY_SLOT, y + tab_middle, 0.2)
        square(cell, layers["via3"], x + capm0 + 0.24, y + middle, 0.2)
        box(cell, layers["met4"], x + DUMMY_SLOT - 0.165, y + tab_middle - 0.165, x + capm0 + 0.405, y + middle + 0.165)
        return

    via_y = capm0 + 0.4
    while via_y + 0.1 <= capm1 - 0.3:
        for offset in (-0.3, 0.3):
            square(cell, layers["via3"], x + middle + offset, y + via_y, 0.2)
        via_y += 0.5


def draw(target):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("fe_core")
    layers = {name: layout.layer(*number) for name, number in
              (("met1", MET1), ("met1_label", MET1_LABEL), ("via1", VIA1), ("met2", MET2), ("via2", VIA2),
               ("met3", MET3), ("via3", VIA3), ("met4", MET4), ("met4_label", MET4_LABEL), ("capm", CAPM))}

    placed = sites()
    columns = max(column for column, _ in placed) + 1
    half = columns // 2
    middle = (CAPM_AT + CAPM_AT + UNIT_UM) / 2
    line_slots = slots()

    # TRUNK ORDER
    # Outer plates of the pairs float during the injection, so their trunks come first, with the
    # shortest run under the shield and a wider gap to their neighbours.
    trunks = {}
    for side in "PN":
        y = SHIELD_TOP - 0.5
        for name, _ in PAIRS:
            trunks[(side, f"{name.upper()}{side}O")] = y
            y -= 2 * TRUNK_PITCH
        for net in ["VSS"] + [f"{side}{name.upper()}" for name, _, _ in GROUPS]:
            trunks[(side, net)] = y
            y -= TRUNK_PITCH
    shield_bottom = min(trunks.values()) - 0.5
    pair_bus = {name.upper(): shield_bottom - 1.5 - BUS / 2 - BUS_PITCH * index for index, (name, _) in enumerate(PAIRS)}
    top_bus = (ROWS + 2) * PITCH + 0.6 + BUS / 2

    # UNITS AND BOTTOM-PLATE LINES
    def bottom(column, row):
        site = placed[(column, row)]
        if site:
            return site[1]
        ring_row = row in (0, ROWS + 1) and column not in (0, columns - 1)
        return None if ring_row else "VSS"

    reach = {}
    for column in range(columns):
        side = "P" if column < half else "N"
        bottoms = []
        for row in range(ROWS + 2):
            if bottom(column, row) not in bottoms + [None]:
                bottoms.append(bottom(column, row))
        assert len(bottoms) <= len(line_slots), (column, bottoms)
        slot_of = {net: line_slots[index] for index, net in enumerate(net for net in bottoms if net != "VSS")}
        slot_of["VSS"] = line_slots[-1]
        for row in range(ROWS + 2):
            unit(cell, layers, column * PITCH, row * PITCH, slot_of.get(bottom(column, row)), not placed[(column, row)])

        for net in bottoms:
            x = column * PITCH + slot_of[net]
            highest = max(row for row in range(ROWS + 2) if bottom(column, row) == net)
            trunk = trunks[(side, net)]
            box(cell, layers["met2"], x - LINE / 2, highest * PITCH + (TAB[0] + TAB[1]) / 2 + 0.2, x + LINE / 2, trunk - 0.2)
            square(cell, layers["via1"], x, trunk, 0.15)
            if column in (0, columns - 1):
                square(cell, layers["via2"], x, SHIELD_TOP - 0.2, 0.2)
            reach.setdefault((side, net), []).append(x)

    # DUMMY RING
    # The top and bottom rows of dummies are joined through their tabs and reach VSS through the end
    # columns, which keeps a VSS line out of every pair column.
    for row in (0, ROWS + 1):
        for column in range(columns - 1):
            x0 = column * PITCH + CAPM_AT + UNIT_UM + PLATE_MARGIN + WING
            x1 = (column + 1) * PITCH + CAPM_AT - PLATE_MARGIN - WING
            box(cell, layers["met3"], x0, row * PITCH + TAB[0], x1, row * PITCH + TAB[1])

    # TOP-PLATE STRIPS
    spans = {}
    for column in range(columns):
        x = column * PITCH + middle
        tops = {}
        for row in range(1, ROWS + 1):
            site = placed[(column, row)]
            if site:
                tops.setdefault(site[0], []).append(row)
        for net, rows in tops.items():
            low, high = min(rows) * PITCH + CAPM_AT, max(rows) * PITCH + CAPM_AT + UNIT_UM
            # Between the units a strip narrows to the lead, over the bottom-plate lines, and an array
            # strip also reaches the tab of its lowest unit as it passes every other unit's tab. A full
            # strip in the gaps, ending at the lowest capacitor, left the groups up to 0.2% apart.
            foot = min(rows) * PITCH + TAB[0] if net in ("TP", "TN") else low
            for row in rows:
                box(cell, layers["met4"], x - STRIP / 2, row * PITCH + CAPM_AT, x + STRIP / 2, row * PITCH + CAPM_AT + UNIT_UM)
            box(cell, layers["met4"], x - LEAD / 2, foot, x + LEAD / 2, high)
            if net in ("TP", "TN"):
                box(cell, layers["met4"], x - LEAD / 2, high, x + LEAD / 2, top_bus + BUS / 2)
            else:
                box(cell, layers["met4"], x - LEAD / 2, low, x + LEAD / 2, pair_bus[net[:-2]] - BUS / 2)
            spans.setdefault(net, []).append(x)

    # COLUMN SHIELDS
    # A VSS line on met4 between every two columns. Without them an array unit coupled to the strips
    # of the pair columns beside it, which join TP, TN or float by turns, and the groups placed
    # between the K2 columns read up to 0.17% heavy. Each line reaches VSS through the met4 piece of
    # the ring dummy at its foot.
    for column in range(1, columns):
        x = column * PITCH
        box(cell, layers["met4"], x - SHIELD / 2, CAPM_AT + 0.8, x + SHIELD / 2, (ROWS + 1) * PITCH + CAPM_AT + UNIT_UM)
        box(cell, layers["met4"], x - SHIELD / 2, CAPM_AT + 0.8, x + DUMMY_SLOT + 0.2, CAPM_AT + 1.2)

    # BUSES AND PORTS
    for net, xs in spans.items():
        y = top_bus if net in ("TP", "TN") else pair_bus[net[:-2]]
        box(cell, layers["met4"], min(xs) - LEAD / 2, y - BUS / 2, max(xs) + LEAD / 2, y + BUS / 2)
        label(cell, layers["met4_label"], net, (min(xs) + max(xs)) / 2, y)

    left, right = -3.0, columns * PITCH + 3.0
    for (side, net), y in trunks.items():
        xs = reach[(side, net)]
        outer = left if side == "P" else right
        box(cell, layers["met1"], min(xs + [outer]) - 0.2, y - LINE / 2, max(xs + [outer]) + 0.2, y + LINE / 2)
        if net != "VSS" or side == "P":
            label(cell, layers["met1_label"], net, outer, y)

    box(cell, layers["met3"], 0, SHIELD_TOP, columns * PITCH, shield_bottom)

    labelled = {shape.text_string for name in ("met1_label", "met4_label") for shape in cell.each_shape(layers[name])}
    assert labelled == set(ports()), set(ports()) ^ labelled
    pathlib.Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.write(target)


if __name__ == "__main__":
    # klayout -zz -r passes the target as -rd output=PATH, python as the first argument.
    draw(globals().get("output") or (sys.argv[1] if len(sys.argv) > 1 else "build/gds/fe_core.gds"))

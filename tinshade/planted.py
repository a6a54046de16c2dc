"""Whole-converter DC run with an offset planted at the front-end comparator's input, in a copy.

The copy of the converter netlist puts a voltage source between TP and the comparator's positive
input, so the comparator trips at TP - TN = offset. The product netlist is left as it is.
"""

import pathlib
import re
import sys

from . import coupling, measure, post

ROOT = pathlib.Path(__file__).resolve().parent.parent
COMPARATOR = re.compile(r"(?m)^(xfecomp\s+\S+\s+\S+\s+)TP(\s+TN\s.*fe_comp\s*)$")


class BenchError(RuntimeError):
    """A netlist that cannot take the offset, or a simulation that failed."""


def planted_top(text, offset_v):
    """The converter netlist with the FE comparator's positive input moved behind an offset source."""
    found = COMPARATOR.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} front-end comparators on TP and TN, exactly one was expected")
    source = f"vfe_offset TP TP_SEEN {offset_v:.6g}\n"
    return COMPARATOR.sub(lambda match: source + match.group(1) + "TP_SEEN" + match.group(2), text)


def deck(folder, vin, offset_v):
    top = folder / "tinshade_planted.spice"
    top.write_text(planted_top((ROOT / "top" / "tinshade.spice").read_text(), offset_v))
    return coupling.dc_deck(folder, vin, "whole converter with a planted front-end comparator offset", top)


def main():
    folder = post.folder()
    vin = float(post.environment("vin"))
    offset_v = float(post.environment("offset_mv")) * 1e-3
    (folder / "planted.sp").write_text(deck(folder, vin, offset_v))
    coupling.run_ngspice(folder, "planted.sp")
    print(f"planted offset: {offset_v * 1e3:g} mV")
    post.dc()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, coupling.BenchError, measure.MeasureError, OSError, KeyError) as error:
        sys.exit(f"error: {error}")

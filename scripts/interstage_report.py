"""Writes doc/interstage.rst from the interstage bench at the four corners."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COMMAND = ["signoff", "sim", "signoff/tinshade.toml", "interstage", "--corner", ",".join(CORNERS)]


def figures(text):
    """{corner: {figure: value}} from the summary lines of signoff sim."""
    found = {}
    for corner, rest in re.findall(r"(?m)^interstage (\S+): (.*)$", text):
        values = {name: float(value) for name, value in re.findall(r"(\w+)=(-?[\d.eE+-]+)(?:,|$)", rest)}
        if "failed" in rest or not {"trim_code", "ratio_untrimmed", "ratio_trimmed"} <= set(values):
            raise ValueError(f"the run at {corner} gave no figures: {rest[:200]}")
        found[corner] = values
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ValueError(f"no figures for {', '.join(missing)}")
    return found


def document(found):
    lines = [
        ".. Written by scripts/interstage_report.py (make interstage); do not edit.",
        "",
        "Interstage ratio over corners",
        "=============================",
        "",
        "The interstage ratio is the BE top-plate step from one FE LSB over 16 BE LSB steps, read from a",
        "recorded whole-converter run and its replay with D7 and B5 of one conversion inverted. It is 1",
        "when the input-referred interstage gain is 4. The trim code of each process is the one whose",
        "ratio is nearest 1 at 1.8 V and 27 C. All figures come from the schematic, by",
        f"``{' '.join(COMMAND)}``.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Trim code",
        "     - Ratio, untrimmed (10000)",
        "     - Ratio, trimmed",
    ]
    for corner in CORNERS:
        values = found[corner]
        lines += [
            f"   * - {corner}",
            f"     - {int(values['trim_code'])}",
            f"     - {values['ratio_untrimmed']:.4f}",
            f"     - {values['ratio_trimmed']:.4f}",
        ]
    return "\n".join(lines) + "\n"


def main():
    done = subprocess.run(COMMAND, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    try:
        found = figures(done.stdout)
    except ValueError as error:
        sys.exit(f"interstage_report: {error}")
    (ROOT / "doc" / "interstage.rst").write_text(document(found))
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())

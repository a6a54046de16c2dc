"""Figures of the datasheet, from the values table of one sign-off run."""

import csv
import functools
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "tinshade.toml"
TYPICAL = "tt"
DRAWN = "fe_core"
LOGIC_BENCHES = {"rtl": "logic (Icarus)", "reset": "logic (Icarus)", "flow": "routed logic (OpenROAD)"}
MODEL_BENCHES = {"model": "model, parameters from block simulations", "agree": "model against transistors"}
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.M | re.I)


class DatasheetError(ValueError):
    """A values table or configuration that cannot give the datasheet's figures."""


def rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes, in their order."""
    found, seen = [], set()

    def read(path):
        if path in seen:
            raise DatasheetError(f"{path} is included twice")
        seen.add(path)
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
        for included in ([table["include"]] if isinstance(table.get("include"), str) else table.get("include", [])):
            read(ROOT / included)
        found.extend(table.get("spec", []))

    read(pathlib.Path(config))
    names = [row["name"] for row in found]
    if len(names) != len(set(names)):
        raise DatasheetError("a row name appears twice")
    return found


def read_values(path):
    """Rows of spec/values.csv: {row: [(where, value, unit, netlist)]}."""
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values table of a sign-off run")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value is not finite")
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def dc_sweep(folder):
    """(vin, mean_v, err_pct) of every run of a dc sweep: run folders CORNER_vin_X, each with the
    command.log of the dc bench."""
    points = []
    for run in sorted(pathlib.Path(folder).glob("*_vin_*")):
        vin = float(run.name.rsplit("_vin_", 1)[1])
        figures = {}
        for line in (run / "command.log").read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if equals and name in ("mean_v", "err_pct"):
                try:
                    figures[name] = float(value)
                except ValueError:
                    raise DatasheetError(f"{run}/command.log: {line!r} is not a figure") from None
        if set(figures) != {"mean_v", "err_pct"}:
            raise DatasheetError(f"{run}/command.log: mean_v or err_pct is missing")
        points.append((vin, figures["mean_v"], figures["err_pct"]))
    if not points:
        raise DatasheetError(f"{folder}: no dc runs")
    return sorted(points)


def read_columns(path, names):
    """Columns of a two-column CSV table written by the model's sweep, as lists of floats."""
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != list(names):
            raise DatasheetError(f"{path}: columns {reader.fieldnames} where {list(names)} were expected")
        columns = [[] for _ in names]
        for number, line in enumerate(reader, 2):
            try:
                values = [float(line[name]) for name in names]
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise DatasheetError(f"{path}:{number}: not finite")
            for column, value in zip(columns, values):
                column.append(value)
    if len(columns[0]) < 2:
        raise DatasheetError(f"{path}: fewer than two rows")
    return columns


def corner_of(where):
    return re.split(r"[ ,]", where.strip(), maxsplit=1)[0]


def summary(row, entries):
    """Least, typical (the tt entry furthest toward the row's limit) and greatest value, and the source."""
    numbers = [value for _, value, _, _ in entries]
    typical = [value for where, value, _, _ in entries if corner_of(where) == TYPICAL]
    if "max" in row:
        typ = max(typical) if typical else None
    elif "min" in row:
        typ = min(typical) if typical else None
    else:
        typ = typical[0] if len(typical) == 1 else None
    return min(numbers), typ, max(numbers), source_of(row)


@functools.lru_cache(maxsize=None)
def benches(config=CONFIG):
    with open(config, "rb") as stream:
        return {bench["name"]: bench for bench in tomllib.load(stream).get("bench", [])}


def mentions_drawn(path, seen=None):
    """Whether a deck or a file it includes from the project instantiates the drawn core."""
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return False
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    seen.add(path)
    text = path.read_text()
    if DRAWN in text:
        return True
    return any(mentions_drawn(path.parent / name, seen) for name in INCLUDE.findall(text))


def source_of(row, config=CONFIG):
    """Where a row's figure comes from: the model, the logic, or transistors with or without the drawn core."""
    name = row["figure"].split(".")[0]
    if name in MODEL_BENCHES:
        return MODEL_BENCHES[name]
    if name in LOGIC_BENCHES:
        return LOGIC_BENCHES[name]
    bench = benches(config).get(name)
    if bench is None:
        raise DatasheetError(f"row {row['name']} names bench {name}, which the configuration lacks")
    drawn = DRAWN in bench.get("cell", []) if "command" in bench else mentions_drawn(ROOT / bench["deck"])
    return "transistors, fe_core extracted, other cells schematic" if drawn else "transistors, schematic"


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if not parts:
        return "reported"
    return f"{' and '.join(parts)} {unit}".strip()


def number(value):
    if value is None:
        return ""
    if value != 0 and (abs(value) >= 1e4 or abs(value) < 1e-3):
        return f"{value:.3g}"
    return f"{value:.4g}"


def table(config, values, run):
    lines = [
        ".. Generated by python3 -m tinshade.datasheet from the values table of the run named below.",
        "",
        f"Every figure comes from {run}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Figure",
        "     - Min",
        "     - Typ (tt)",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - Source",
    ]
    for row in rows(config):
        entries = values.get(row["name"])
        cells = [row["name"], row.get("about", row["figure"])]
        if entries:
            least, typ, greatest, source = summary(row, entries)
            cells += [number(least), number(typ), number(greatest)]
        else:
            cells += ["", "", ""]
            source = "not measured in this run"
        cells += [row.get("unit", ""), limit_text(row) + (" (stretch)" if row.get("stretch") else ""), source]
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: python3 -m tinshade.datasheet VALUES_CSV 'RUN NAME' OUTPUT_RST")
    values_path, run, output = arguments
    try:
        text = table(CONFIG, read_values(values_path), run)
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"error: {error}")
    pathlib.Path(output).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])

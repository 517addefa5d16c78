# ==============================================================================
# datasheet.py                  Results table with margins from a sign-off run
# ==============================================================================
"""python3 -m esspel.datasheet --run "sign-off run of abc1234" signoff/esspel.toml:build/signoff/esspel ..."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
VIEWS   = {"schematic": "schematic", "layout": "extracted", "configured": "configured"}
SOURCES = {"model": "fitted model", "logic": "model and logic", "flow": "routed logic"}


class ResultsError(ValueError):
    pass


def rows(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    config = Path(config)
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    found = []
    for path in [included] if isinstance(included, str) else included:
        found += rows(path)
    return found + data.get("spec", [])


def margin(row, value):
    """Distance from the value to the nearer bound, positive when the row holds."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise ResultsError(f"row {row['name']} has no bound")
    return min(distances)


def read_values(path):
    """{(row, corner): [(value, view), ...]} from a run's values.csv. A value
    under a condition (vdd=1.71, temp=-40, a sample) counts at its corner."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no values at {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} lacks the columns row, where, value and netlist")
        found = {}
        for line in reader:
            corner = line["where"].split()[0] if line["where"] else ""
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: row {line['row']} has the value {line['value']!r}")
            if not math.isfinite(value):
                raise ResultsError(f"{path}: row {line['row']} is not finite")
            found.setdefault((line["row"], corner), []).append((value, line["netlist"]))
    if not found:
        raise ResultsError(f"{path} holds no value")
    return found


def worst(row, values):
    """The value with the least margin, and its view."""
    return min(values, key=lambda item: margin(row, item[0]))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"min {row['min']:g}")
    if "max" in row:
        parts.append(f"max {row['max']:g}")
    return " ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def table(configs):
    """RST list-table lines for every row of the configurations."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 22 14 10 10 10 12 22", "",
             "   * - Row", "     - Limit", "     - tt", "     - ss_hot", "     - ff_cold", "     - Least margin",
             "     - Source"]
    for config, folder in configs:
        values = read_values(Path(folder) / "spec" / "values.csv")
        for row in rows(config):
            cells, margins, views = [], [], set()
            for corner in CORNERS:
                found = values.get((row["name"], corner))
                if not found:
                    cells.append("")
                    continue
                value, view = worst(row, found)
                cells.append(f"{value:.4g}")
                margins.append(margin(row, value))
                views.add(VIEWS.get(view, view))
            bench = row["figure"].split(".")[0]
            if margins:
                least = f"{min(margins):.3g}"
                view = SOURCES.get(bench, " and ".join(sorted(views)))
                source = f"{bench}, {view}"
            else:
                least, source = "not measured", f"{bench}, open"
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            lines += [f"   * - ``{name}``", f"     - {limit_text(row)}"]
            lines += [f"     - {cell}" for cell in cells]
            lines += [f"     - {least}", f"     - {source}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table with margins from a sign-off run")
    parser.add_argument("--run", required=True, help="the run that made the values, named in the output")
    parser.add_argument("pairs", nargs="+", help="CONFIG:RUN_FOLDER, such as signoff/esspel.toml:build/signoff/esspel")
    arguments = parser.parse_args(argv)
    try:
        configs = [tuple(pair.split(":", 1)) for pair in arguments.pairs]
        if any(len(pair) != 2 for pair in configs):
            raise ResultsError("each pair is CONFIG:RUN_FOLDER")
        lines = table(configs)
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f".. Generated by esspel/datasheet.py (make results) from the {arguments.run}; do not edit.")
    print()
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

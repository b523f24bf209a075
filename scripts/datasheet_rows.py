"""Print the datasheet's table of rows from the values of one signoff run.

usage: datasheet_rows.py VALUES_CSV CONFIG [CONFIG ...]

VALUES_CSV is spec/values.csv of a run; each CONFIG is a TOML file holding [[spec]] rows (the locked
limits and the project's configuration). The worst figure is the one nearest its limit, or for a
row with both limits the one nearest either.
"""

import csv
import sys
import tomllib

SOURCES = {"model": "model against extracted", "range_ron": "schematic, switch alone", "tgc_seq": "logic in Icarus",
           "tgc_ramp": "extracted, sequencer in Icarus", "tgc_glitch": "extracted, sequencer in Icarus"}


class RowsError(Exception):
    pass


def read_rows(paths):
    rows = []
    for path in paths:
        try:
            with open(path, "rb") as handle:
                rows += tomllib.load(handle).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RowsError(f"{path}: {error}") from error
    return rows


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    except (OSError, KeyError, ValueError) as error:
        raise RowsError(f"{path}: {error}") from error
    return values


def margin(row, value):
    """Distance to the nearer limit, negative when the limit is missed."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise RowsError(f"row {row['name']} has no limit")
    return min(distances)


def worst(row, measured):
    return min(measured, key=lambda item: margin(row, item[1]))


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f"≥ {row['min']:g} {unit}"
    return f"≤ {row['max']:g} {unit}"


def table(rows, values):
    lines = ["| Row | Limit | tt | Worst (where) | Met | Source | Bench |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        measured = values.get(row["name"])
        unit = row.get("unit", "")
        if not measured:
            lines.append(f"| {row['name']} | {limit_text(row)} | | no value | no | | {bench} |")
            continue
        typical = [value for where, value in measured if where == "tt"]
        where, value = worst(row, measured)
        met = all(margin(row, item[1]) >= 0 for item in measured)
        status = ("yes" if met else "no") + (" (stretch)" if row.get("stretch") else "")
        source = SOURCES.get(bench, "extracted")
        tt = f"{typical[0]:.4g} {unit}" if typical else ""
        lines.append(f"| {row['name']} | {limit_text(row)} | {tt} | {value:.4g} {unit} ({where}) | {status} | "
                     f"{source} | {bench} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        print(table(read_rows(argv[2:]), read_values(argv[1])))
    except RowsError as error:
        print(f"datasheet_rows.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""The electrical table of the datasheet, from the rows of the configuration and a sign-off run's values.

python3 -m lulad.datasheet RUN OUT writes OUT (reStructuredText) from signoff/lulad.toml, the limits it
includes, and RUN/spec/values.csv.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# what each bench simulates
SOURCES = {
    "drive": "analog extracted", "rails_first": "analog extracted", "vdd_first": "analog extracted",
    "vdd_fast": "analog extracted", "together": "analog extracted", "supply_order": "analog extracted",
    "vdd_absent": "analog extracted",
    "shifter": "analog extracted", "trim": "analog extracted", "loop": "analog extracted",
    "startup": "analog extracted", "rails_reapplied": "analog extracted", "model": "model against analog extracted",
    "logic": "RTL", "reset": "routed netlist", "flow": "routed layout",
}


class DatasheetError(RuntimeError):
    pass


def rows(config):
    """[[spec]] rows of a configuration and of the files it includes, includes first."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{config}: {error}") from None
    found = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found += rows(ROOT / name if not Path(name).is_absolute() else name)
    return found + list(data.get("spec", []))


def values(path):
    """{row: [(where, value)]} from a run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: unreadable value {line['value']!r} for {line['row']}") from None
            found.setdefault(line["row"], []).append((line["where"], value))
    return found


def number(value):
    return f"{value:.4g}"


def limit(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)} {unit}".strip()
    if high is not None:
        return f"at most {number(high)} {unit}".strip()
    if low is not None:
        return f"at least {number(low)} {unit}".strip()
    raise DatasheetError(f"row {row['name']} has no limit")


def worst(row, measured):
    """(figure, where) of the value closest to breaking the row's limit; a two-sided row gives its range."""
    if not measured:
        return None, None
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    smallest = min(measured, key=lambda item: item[1])
    largest = max(measured, key=lambda item: item[1])
    if low is not None and high is not None:
        if smallest[0] == largest[0]:
            return f"{number(smallest[1])} {unit}".strip(), smallest[0]
        return f"{number(smallest[1])} to {number(largest[1])} {unit}".strip(), f"{smallest[0]}, {largest[0]}"
    item = largest if high is not None else smallest
    return f"{number(item[1])} {unit}".strip(), item[0]


def where(text, count):
    """The place of a worst figure; a range's two places are its lowest and its highest."""
    places = text.split(", ")
    if len(places) == 2:
        places = [f"{places[0]} (lowest)", f"{places[1]} (highest)"]
    if count > 3 and "sample" in text:
        dies = ", ".join(place.replace("tt_27C_1v80 ", "") for place in places)
        return f"{count} dies at tt_27C_1v80, {'' if len(places) == 2 else 'worst '}{dies}"
    return ", ".join(places)


def table(spec_rows, measured):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 18 30 14 14 14 10", "",
             "   * - Row", "     - Figure", "     - Limit", "     - Worst", "     - Where", "     - From"]
    for row in spec_rows:
        name, figure = row["name"], row["figure"]
        bench = figure.split(".")[0]
        if bench not in SOURCES:
            raise DatasheetError(f"row {name}: no source is known for the bench {bench}")
        found = measured.get(name, [])
        value, place = worst(row, found)
        about = row.get("about", "").replace("|", "\\|")
        if row.get("stretch"):
            about = f"{about} (stretch)"
        lines += [f"   * - {name}", f"     - {about}", f"     - {limit(row)}",
                  f"     - {value if value is not None else 'not measured'}",
                  f"     - {where(place, len(found)) if place else ''}", f"     - {SOURCES[bench]}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m lulad.datasheet RUN OUT", file=sys.stderr)
        return 2
    run, out = Path(argv[0]), Path(argv[1])
    try:
        text = table(rows(ROOT / "signoff" / "lulad.toml"), values(run / "spec" / "values.csv"))
    except DatasheetError as error:
        print(f"lulad.datasheet: {error}", file=sys.stderr)
        return 1
    out.write_text(".. generated by python3 -m lulad.datasheet from a sign-off run; do not edit\n\n" + text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

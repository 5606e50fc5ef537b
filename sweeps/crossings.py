"""Tabulate a run of sweeps/crossings.toml into doc/crossings.rst, and check its cells against signoff/padripple.toml."""

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
LETTERS = "abcdefghijklmnopqrstuvwxyz"
BLOCKS = {
    "start": "bias",
    "dc": "error amplifier",
    "loop": "error amplifier",
    "trim": "feed-forward path",
    "sa_loop": "feed-forward path",
    "leak": "pass stage",
    "dropout": "pass stage",
}
PASSIVES = {None: "nominal", "low": "low", "high": "high"}


class TableError(Exception):
    """Raised when the configuration or the run's values cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    letter: str
    process: str
    vdd: float
    temp: float
    passives: str

    def label(self):
        return f"({self.letter})"

    def cell(self):
        # A bare (a) would open an enumerated list in a table cell.
        return f"\\({self.letter})"

    def words(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, res and cap {self.passives}"


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    bench: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    conditions: int

    def limit(self):
        if self.low is None and self.high is None:
            return "none"
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return " and ".join(parts)

    def margin(self, value):
        margins = [math.inf]
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def misses(self, value):
        return self.margin(value) < 0


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    condition: str
    value: float
    netlist: str


@dataclass(frozen=True)
class Miss:
    row: Row
    corner: Corner
    text: str


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as err:
        raise TableError(f"cannot read {path}: {err.strerror}") from err
    except tomllib.TOMLDecodeError as err:
        raise TableError(f"{path}: {err}") from err


def read_config(path):
    config = read_toml(path)
    corners = []
    for index, entry in enumerate(config.get("corner", [])):
        try:
            passives = PASSIVES[entry.get("res")]
            if entry.get("cap") != entry.get("res"):
                raise TableError(f"{path}: corner {entry['name']} has res and cap apart")
            corners.append(Corner(entry["name"], LETTERS[index], entry["process"], float(entry["vdd"]), float(entry["temp"]), passives))
        except (KeyError, IndexError, TypeError, ValueError) as err:
            raise TableError(f"{path}: corner {index + 1} is incomplete or unusual ({err})") from err

    rows = []
    for entry in config.get("spec", []):
        try:
            conditions = math.prod(len(levels) if isinstance(levels, list) else 1 for levels in entry.get("at", {}).values())
            row = Row(
                entry["name"],
                entry.get("about", entry["name"]),
                entry["figure"].split(".")[0],
                entry.get("unit", ""),
                float(entry["min"]) if "min" in entry else None,
                float(entry["max"]) if "max" in entry else None,
                bool(entry.get("stretch", False)),
                conditions,
            )
        except (KeyError, TypeError, ValueError) as err:
            raise TableError(f"{path}: spec row {entry.get('name', '?')} is incomplete ({err})") from err
        if row.low is None and row.high is None and (not row.stretch or row.conditions > 1):
            raise TableError(f"{path}: spec row {row.name} has no limit, so it must be a stretch row with one run a corner")
        if "samples" in entry:
            raise TableError(f"{path}: spec row {row.name} has samples, which this table does not show")
        rows.append(row)

    if not corners or not rows:
        raise TableError(f"{path}: no [[corner]] or no [[spec]]")
    return corners, rows


# values

def read_values(path, corners, rows):
    by_name = {corner.name: corner for corner in corners}
    known_rows = {row.name: row for row in rows}
    values = []
    seen = set()
    try:
        handle = open(path, newline="")
    except OSError as err:
        raise TableError(f"cannot read {path}: {err.strerror}") from err
    with handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: the header is not {','.join(HEADER)}")

    for line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise TableError(f"{path}:{line}: {len(fields)} fields")
        row, where, text, unit, netlist = fields
        corner, _, condition = where.partition(" ")
        if row not in known_rows:
            raise TableError(f"{path}:{line}: row {row} is not in the configuration")
        if unit != known_rows[row].unit:
            raise TableError(f"{path}:{line}: unit {unit!r} where the configuration has {known_rows[row].unit!r}")
        if corner not in by_name:
            raise TableError(f"{path}:{line}: corner {corner} is not in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{line}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{line}: value {text} is not finite")
        if not netlist:
            raise TableError(f"{path}:{line}: no netlist")
        key = (row, corner, condition)
        if key in seen:
            raise TableError(f"{path}:{line}: {row} at {where} is given twice")
        seen.add(key)
        values.append(Value(row, corner, condition, value, netlist))
    return values


def read_netlists(folder):
    """Cells simulated from their extracted layout, and cells simulated from their schematic."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TableError(f"{folder} is missing")
    extracted, schematic = [], []
    for path in sorted(folder.iterdir()):
        if path.name.endswith(".schematic.spice"):
            schematic.append(path.name.removesuffix(".schematic.spice"))
        elif path.name.endswith(".spice"):
            extracted.append(path.name.removesuffix(".spice"))
        else:
            raise TableError(f"{path} is neither NAME.spice nor NAME.schematic.spice")
    if not extracted and not schematic:
        raise TableError(f"{folder} holds no netlist")
    return extracted, schematic


def names(cells):
    return cells[0] if len(cells) == 1 else f"{', '.join(cells[:-1])} and {cells[-1]}"


def netlist_words(extracted, schematic):
    parts = []
    if extracted:
        parts.append(f"{names(extracted)} extracted from {'its' if len(extracted) == 1 else 'their'} layout")
    if schematic:
        parts.append(f"{names(schematic)} from {'its schematic' if len(schematic) == 1 else 'their schematics'}")
    return " and ".join(parts)


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:#.4g}"


def worst(row, values):
    return min(values, key=lambda value: row.margin(value.value))


def judge(corners, rows, values):
    """The worst value of each row at each crossing, or None, and every miss."""
    cells = {}
    misses = []
    for row in rows:
        for corner in corners:
            found = [value for value in values if value.row == row.name and value.corner == corner.name]
            cells[row.name, corner.name] = worst(row, found) if found else None
            if len(found) < row.conditions:
                misses.append(Miss(row, corner, f"no figure from {row.conditions - len(found)} of {row.conditions} runs"))
            for value in found:
                if row.misses(value.value):
                    words = [number(value.value), row.unit, f"({value.condition})" if value.condition else "", "against", row.limit()]
                    misses.append(Miss(row, corner, " ".join(word for word in words if word)))
    return cells, misses


# document

def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def render(corners, rows, values, netlists, command, finished, generator):
    cells, misses = judge(corners, rows, values)

    lines = [
        f".. Generated by {generator} from the run of ``{command}``. Edit the generator or rerun ``make crossings``.",
        "",
        "Block benches at the corner crossings",
        "=====================================",
        "",
        "The three sign-off corners pair slow transistors with low supply, cold and high resistors and",
        "capacitors, and fast transistors with the opposite. We run each block's shortest benches once more",
        "at five crossings that those corners leave out, to see that no block stops working there.",
        "Crossings (b) and (c) swap the supply of the two corners, (d) and (e) swap their resistors and",
        "capacitors, and (a) keeps those nominal. The trim bench still searches its code at 27 C and 1.8 V",
        "and then holds it. Every limit is that of the specification's row of the same figure.",
        "",
        f"The figures come from ``{command}``, finished {finished:%Y-%m-%d %H:%M} UTC, with",
        f"{netlist_words(*netlists)}. This page is generated from that run by {generator}.",
        "",
    ]

    lines += list_table(
        ["Crossing", "Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
        [[corner.cell(), f"``{corner.name}``", corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", corner.passives] for corner in corners],
        [10, 30, 10, 10, 14, 16],
    )

    lines += [
        "The feed-forward path in the table is the feed-forward amplifier, the summing amplifier and the",
        "trim bank. Where a row is taken at several loads or ramps, the table gives the worst of them. A",
        "figure that misses its limit is in bold, and a stretch row gates nothing.",
        "",
    ]
    body = []
    for row in rows:
        bench = f"{row.bench} ({BLOCKS[row.bench]})" if row.bench in BLOCKS else row.bench
        limit = row.limit() if row.limit() == "none" else f"{row.limit()} {row.unit}".strip()
        limit += ", stretch" if row.stretch else ""
        entries = []
        for corner in corners:
            value = cells[row.name, corner.name]
            if value is None:
                entries.append("**none**")
            else:
                text = number(value.value)
                entries.append(f"**{text}**" if row.misses(value.value) else text)
        body.append([row.about, bench, limit] + entries)
    lines += list_table(["Row", "Bench", "Limit"] + [corner.cell() for corner in corners], body, [34, 16, 14] + [7] * len(corners))

    lines += ["Misses", "------", ""]
    if misses:
        for miss in misses:
            stretch = ", a stretch row" if miss.row.stretch else ""
            lines.append(f"- ``{miss.row.name}`` at {miss.corner.label()} {miss.corner.words()}{stretch}: {miss.text}.")
    else:
        lines.append("No figure misses its limit at any crossing.")
    return "\n".join(lines) + "\n", misses


def write_table(run, config, command, out, generator):
    corners, rows = read_config(config)
    csv_path = Path(run) / "spec" / "values.csv"
    values = read_values(csv_path, corners, rows)
    netlists = read_netlists(Path(run) / "netlists")
    finished = datetime.fromtimestamp(csv_path.stat().st_mtime, timezone.utc)
    text, misses = render(corners, rows, values, netlists, command, finished, generator)
    Path(out).write_text(text)
    return misses


# cells

def cell_differences(config_path, reference_path):
    config = read_toml(config_path)
    reference = read_toml(reference_path)
    differences = [f"[{key}] differs" for key in ("library", "spice") if config.get(key) != reference.get(key)]
    if config.get("cell", []) != reference.get("cell", []):
        differences.append("[[cell]] differs")
    benches = {bench.get("name"): bench for bench in reference.get("bench", [])}
    for bench in config.get("bench", []):
        name = bench.get("name")
        if name not in benches:
            differences.append(f"bench {name} is not in {reference_path}")
        elif bench != benches[name]:
            differences.append(f"bench {name} differs")
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    table = commands.add_parser("table", help="write the table of a finished run")
    table.add_argument("run", help="the run's folder, holding spec/values.csv")
    table.add_argument("--config", required=True)
    table.add_argument("--command", required=True, help="the command that made the run")
    table.add_argument("--out", required=True)
    cells = commands.add_parser("cells", help="fail unless the cells and benches equal those of a reference configuration")
    cells.add_argument("config")
    cells.add_argument("reference")
    arguments = parser.parse_args(argv)

    try:
        if arguments.action == "cells":
            differences = cell_differences(arguments.config, arguments.reference)
            for difference in differences:
                print(f"crossings.py: {arguments.config}: {difference} from {arguments.reference}", file=sys.stderr)
            return 1 if differences else 0
        misses = write_table(arguments.run, arguments.config, arguments.command, arguments.out, "sweeps/crossings.py")
    except TableError as err:
        print(f"crossings.py: {err}", file=sys.stderr)
        return 1
    print(f"{arguments.out}: {len(misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Write doc/characteristics.rst from the spec table of the last `signoff run signoff/padripple.toml`."""

import argparse
import csv
import json
import math
import statistics
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ("row", "where", "value", "unit", "netlist")
TYPICAL = "tt"
DASH = "—"

# ffrc_core is simulated as the extraction of its layout in every bench of the whole regulator.
# signoff's netlist column reads "schematic" for these rows because four of the five blocks are,
# so the label is set here from the bench instead.
WHOLE_REGULATOR = {
    "trim", "whole", "whole_logic", "loop", "sa_loop", "dc", "dropout", "step", "iq", "leak", "modes", "loop_code",
    "sa_loop_code", "shutdown", "enable", "inrush", "noise",
}
OTHER_LABELS = {
    "start": "schematic", "resistor_noise": "schematic", "model": "model", "logic": "RTL", "flow": "routed logic",
}


class SheetError(Exception):
    """Raised when the run, the configuration or the pending list cannot be read."""


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    bench: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    corners: tuple
    conditions: int
    samples: int

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {number(self.low)}")
        if self.high is not None:
            parts.append(f"at most {number(self.high)}")
        text = " and ".join(parts) or "none"
        return f"{text}, stretch" if self.stretch else text


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    sample: int | None
    condition: tuple
    value: float


@dataclass(frozen=True)
class Line:
    row: Row
    condition: tuple
    low: float | None
    typical: float | None
    high: float | None
    label: str


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as err:
        raise SheetError(f"cannot read {path}: {err.strerror}") from err
    except tomllib.TOMLDecodeError as err:
        raise SheetError(f"{path}: {err}") from err


def merged_config(path, root=ROOT):
    """The configuration with its included files, those first, as signoff reads it."""
    config = read_toml(path)
    included = config.get("include", [])
    merged = {"corner": [], "spec": [], "bench": []}
    for name in [included] if isinstance(included, str) else included:
        part = merged_config(Path(root) / name, root)
        for key in merged:
            merged[key] += part[key]
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def read_config(path, root=ROOT):
    config = merged_config(path, root)
    corners = [entry.get("name") for entry in config["corner"]]
    if TYPICAL not in corners or len(corners) < 2:
        raise SheetError(f"{path}: the corners are {corners}, and {TYPICAL} and at least one extreme are needed")
    try:
        described = {entry["name"]: corner_words(entry) for entry in config["corner"]}
    except (KeyError, TypeError, ValueError) as err:
        raise SheetError(f"{path}: a corner is incomplete ({err})") from err

    rows = []
    for entry in config["spec"]:
        try:
            at = entry.get("at", {})
            rows.append(
                Row(
                    entry["name"],
                    entry.get("about", entry["name"]),
                    entry["figure"].split(".")[0],
                    entry.get("unit", ""),
                    float(entry["min"]) if "min" in entry else None,
                    float(entry["max"]) if "max" in entry else None,
                    bool(entry.get("stretch", False)),
                    tuple(entry.get("corners", corners)),
                    math.prod(len(levels) if isinstance(levels, list) else 1 for levels in at.values()),
                    int(entry.get("samples", 0)),
                )
            )
        except (KeyError, TypeError, ValueError) as err:
            raise SheetError(f"{path}: spec row {entry.get('name', '?')} is incomplete ({err})") from err
    for row in rows:
        unknown = [corner for corner in row.corners if corner not in corners]
        if unknown:
            raise SheetError(f"{path}: spec row {row.name} names unknown corners {unknown}")
    if not rows:
        raise SheetError(f"{path}: no [[spec]] rows")
    return described, rows


def corner_words(entry):
    process = "" if entry["process"] == entry["name"] else f"{entry['process']}, "
    text = f"{entry['name']} ({process}{float(entry['vdd']):g} V, {float(entry['temp']):g} C"
    if entry.get("res"):
        text += f", resistors and capacitors {entry['res']}"
    return text + ")"


def read_pending(path, name):
    """Rows of the pending list that stand for a spec row of this configuration."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise SheetError(f"cannot read {path}: {err.strerror}") from err
    prefix = f"{name}:spec:"
    rows = {}
    for line in text.splitlines():
        key, _, reason = line.strip().partition(" ")
        if key.startswith(prefix):
            rows[key.removeprefix(prefix)] = reason.strip()
    return rows


# run

def parse_where(text):
    """Split a where field such as 'tt sample 3' or 'slow code=15 iload=0.01'."""
    words = text.split()
    if not words:
        raise ValueError("empty")
    corner, rest = words[0], words[1:]
    sample = None
    if rest[:1] == ["sample"]:
        if len(rest) < 2 or not rest[1].isdigit():
            raise ValueError("sample without a number")
        sample, rest = int(rest[1]), rest[2:]
    condition = []
    for word in rest:
        key, equals, level = word.partition("=")
        if not equals or not key or not level:
            raise ValueError(f"{word!r} is not NAME=VALUE")
        condition.append((key, float(level)))
    return corner, sample, tuple(condition)


def read_values(path, rows):
    known = {row.name: row for row in rows}
    try:
        handle = open(path, newline="")
    except OSError as err:
        raise SheetError(f"cannot read {path}: {err.strerror}") from err
    with handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise SheetError(f"{path}: no {', '.join(missing)} column")
        records = list(reader)

    values = []
    for line, record in enumerate(records, start=2):
        if None in record or any(record[column] is None for column in COLUMNS):
            raise SheetError(f"{path}:{line}: the line does not have {len(reader.fieldnames)} fields")
        name = record["row"]
        if name not in known:
            raise SheetError(f"{path}:{line}: row {name!r} is not in the configuration")
        if record["unit"] != known[name].unit:
            raise SheetError(f"{path}:{line}: unit {record['unit']!r} where the configuration has {known[name].unit!r}")
        try:
            corner, sample, condition = parse_where(record["where"])
        except ValueError as err:
            raise SheetError(f"{path}:{line}: where {record['where']!r} cannot be read ({err})") from None
        try:
            value = float(record["value"])
        except ValueError:
            raise SheetError(f"{path}:{line}: value {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise SheetError(f"{path}:{line}: value {record['value']} is not finite")
        values.append(Value(name, corner, sample, condition, value))
    return values


def core_extracted(folder):
    """True when the run simulated ffrc_core from its layout, False for its schematic."""
    folder = Path(folder)
    if (folder / "ffrc_core.spice").is_file():
        return True
    if (folder / "ffrc_core.schematic.spice").is_file():
        return False
    raise SheetError(f"{folder} holds no netlist of ffrc_core")


def read_verdict(path):
    try:
        report = json.loads(Path(path).read_text())
        return report["verdict"], report.get("not_run", [])
    except OSError as err:
        raise SheetError(f"cannot read {path}: {err.strerror}") from err
    except (ValueError, KeyError, TypeError) as err:
        raise SheetError(f"{path} has no verdict ({err})") from err


# table

def label(bench, extracted):
    if bench in WHOLE_REGULATOR:
        return "extracted" if extracted else "schematic"
    if bench in OTHER_LABELS:
        return OTHER_LABELS[bench]
    raise SheetError(f"bench {bench} is not known to be extracted, schematic or model")


def spread(row, condition, found):
    """Minimum, typical and maximum of one row under one condition over its corners (and samples)."""
    by_corner = {}
    for value in found:
        by_corner.setdefault(value.corner, []).append(value)
    for corner in row.corners:
        runs = by_corner.get(corner, [])
        if not runs:
            raise SheetError(f"row {row.name}{words(condition, ' under ')} has no value at {corner}")
        expected = row.samples or 1
        if len(runs) != expected:
            raise SheetError(f"row {row.name}{words(condition, ' under ')} has {len(runs)} values at {corner}, not {expected}")
    stray = sorted(set(by_corner) - set(row.corners))
    if stray:
        raise SheetError(f"row {row.name} has values at {', '.join(stray)}, which it does not name")

    levels = [value.value for value in found]
    typical = None
    if TYPICAL in by_corner:
        typical = statistics.median(value.value for value in by_corner[TYPICAL])
    if len(levels) == 1:
        # One run alone is typical at tt, and otherwise the bound that the row's limit faces.
        if typical is not None:
            return None, typical, None
        if row.low is not None and row.high is None:
            return levels[0], None, None
        return None, None, levels[0]
    return min(levels), typical, max(levels)


def lines_of(rows, values, pending, extracted):
    lines, waiting = [], []
    for row in rows:
        found = [value for value in values if value.row == row.name]
        if not found:
            if row.name not in pending:
                raise SheetError(f"row {row.name} has no value in the run and is not in the pending list")
            waiting.append((row, label(row.bench, extracted), pending[row.name]))
            continue
        conditions = sorted({value.condition for value in found})
        if len(conditions) != row.conditions:
            raise SheetError(f"row {row.name} has {len(conditions)} conditions in the run, not {row.conditions}")
        for condition in conditions:
            subset = [value for value in found if value.condition == condition]
            lines.append(Line(row, condition, *spread(row, condition, subset), label(row.bench, extracted)))
    return lines, waiting


# words

def number(value):
    if value is None:
        return DASH
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def seconds(value):
    for scale, unit in ((1.0, "s"), (1e-3, "ms"), (1e-6, "us"), (1e-9, "ns")):
        if abs(value) >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} s"


def level_words(key, level):
    if key == "iload":
        return f"{level * 1e3:g} mA"
    if key == "code":
        return f"code {level:g}"
    if key == "ramp":
        return f"{seconds(level)} ramp"
    return f"{key} {level:g}"


def words(condition, lead=""):
    if not condition:
        return ""
    return lead + ", ".join(level_words(key, level) for key, level in condition)


def condition_cell(line, corners):
    parts = [words(line.condition)] if line.condition else []
    every = set(line.row.corners) == set(corners)
    if line.row.samples:
        where = "at each corner" if len(line.row.corners) > 1 else f"at {line.row.corners[0]}"
        parts.append(f"{line.row.samples} mismatch samples {where}")
    elif not every:
        parts.append(f"{' and '.join(line.row.corners)} only")
    return ", ".join(parts) or "all corners"


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def render(corners, lines, waiting, command, finished, verdict, extracted, generator):
    names = list(corners)
    text = [
        f".. Generated by {generator} from the run of ``{command}``. Edit the generator, not this page.",
        "",
        "Electrical characteristics",
        "==========================",
        "",
        "padripple regulates VOUT to 1.2 V from a 1.62 to 1.98 V supply and delivers 0 to 10 mA into",
        "1 uF with 50 mOhm ESR. Unless a row says otherwise, VIN is fed through 0.1 Ohm, VREF is 0.6 V",
        "through 10 kOhm with 2 pF, FF_EN is high and the trim code is the one that the trim search",
        "picks at 27 C and 1.8 V.",
        "",
        f"Typical is the corner {corners[TYPICAL]}. Minimum and maximum are the lowest and highest value",
        f"over the corners of the specification, {', '.join(corners[name] for name in names[:-1])} and",
        f"{corners[names[-1]]}. A row taken at fewer corners says so, and a dash marks a column that it",
        f"has no run for. Where a row has mismatch samples, typical is the median of the {TYPICAL} samples",
        "and the bounds cover every sample.",
        "",
    ]
    if extracted:
        text += [
            "The netlist column says what was simulated. In every bench of the whole regulator, ffrc_core",
            "is the extraction of its drawn layout with capacitance, next to the schematics of the bias,",
            "soft start, error amplifier and pass stage, so those rows read *extracted*. The start-up bench of the bias",
            "simulates the bias schematic alone, and the resistor noise deck one poly unit of the kit.",
            "",
        ]
    else:
        text += [
            "The netlist column says what was simulated. This run took ffrc_core from its schematic, so",
            "no row comes from a drawn layout.",
            "",
        ]
    text += [
        f"Every figure comes from ``{command}``, which finished {finished:%Y-%m-%d %H:%M} UTC with the",
        f"verdict {verdict}. This page is written from that run's spec/values.csv by {generator}.",
        "",
    ]
    body = [
        [
            line.row.about,
            condition_cell(line, corners),
            number(line.low),
            number(line.typical),
            number(line.high),
            line.row.unit or DASH,
            line.row.limit(),
            line.label,
        ]
        for line in lines
    ]
    text += list_table(
        ["Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Netlist"], body, [34, 18, 7, 7, 7, 7, 12, 8]
    )
    if waiting:
        text += ["Not yet measured", "----------------", "", "These rows of the specification have no figure yet.", ""]
        text += list_table(
            ["Parameter", "Netlist", "Why"],
            [[row.about, what, reason] for row, what, reason in waiting],
            [40, 12, 48],
        )
    return "\n".join(text).rstrip("\n") + "\n"


def write_sheet(run, config, pending, command, out, generator="doc/characteristics.py"):
    corners, rows = read_config(config)
    name = read_toml(config).get("name", Path(config).stem)
    csv_path = Path(run) / "spec" / "values.csv"
    values = read_values(csv_path, rows)
    extracted = core_extracted(Path(run) / "netlists")
    verdict, not_run = read_verdict(Path(run) / "report.json")
    if not_run and "spec" in not_run:
        raise SheetError(f"{run}: the run left out the spec check")
    lines, waiting = lines_of(rows, values, read_pending(pending, name), extracted)
    finished = datetime.fromtimestamp(csv_path.stat().st_mtime, timezone.utc)
    verdict_words = f"SIGNOFF {verdict}" + (f" (not run: {', '.join(not_run)})" if verdict == "PARTIAL" else "")
    Path(out).write_text(render(corners, lines, waiting, command, finished, verdict_words, extracted, generator))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run's folder, holding spec/values.csv, netlists/ and report.json")
    parser.add_argument("--config", required=True)
    parser.add_argument("--pending", required=True)
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        lines = write_sheet(arguments.run, arguments.config, arguments.pending, arguments.command, arguments.out)
    except SheetError as err:
        print(f"characteristics.py: {err}", file=sys.stderr)
        return 1
    print(f"{arguments.out}: {len(lines)} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())

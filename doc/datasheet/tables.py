import csv
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CORNERS = ("typical", "slow_cold", "fast_hot")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SOURCES = {"schematic": "schematic", "layout": "extracted"}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    corners: list
    samples: int
    stretch: bool
    at: dict
    bench: dict
    block: str = ""


@dataclass
class Line:
    row: Row
    values: dict = field(default_factory=dict)
    source: str = ""
    pending: str = ""


# CONFIGURATION

def read_configuration(path):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
        if "include" in data:
            with open(path.parent.parent / data["include"], "rb") as stream:
                included = tomllib.load(stream)
            for key in ("spec", "corner", "bench"):
                data[key] = included.get(key, []) + data.get(key, [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the configuration {path}: {error}")
    return data


def rows_of(configuration, block=""):
    known = [corner["name"] for corner in configuration.get("corner", [])]
    if sorted(known) != sorted(CORNERS):
        raise DatasheetError(f"the configuration's corners are {known}, the datasheet needs {list(CORNERS)}")
    benches = {bench["name"]: bench for bench in configuration.get("bench", [])}
    rows = []
    for entry in configuration.get("spec", []):
        samples = entry.get("samples", 0)
        corners = entry.get("corners") or (["typical"] if samples else list(CORNERS))
        figure = entry["figure"]
        rows.append(Row(entry["name"], figure, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        entry.get("about", ""), corners, samples, entry.get("stretch", False),
                        entry.get("at", {}), benches.get(figure.split(".")[0], {}), block))
    if not rows:
        raise DatasheetError("the configuration has no [[spec]] row")
    return rows


def read_pending(path, configuration_name):
    reasons = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read the pending list: {error}")
    for line in text.splitlines():
        key, _, reason = line.partition("  ")
        parts = key.strip().split(":")
        if len(parts) == 3 and parts[0] == configuration_name and parts[1] == "spec":
            reasons[parts[2]] = reason.strip()
    return reasons


# VALUES

def read_values(path):
    try:
        with open(path, newline="") as stream:
            records = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    if not records or records[0] != COLUMNS:
        raise DatasheetError(f"{path} does not begin with the columns {','.join(COLUMNS)}")
    values = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(COLUMNS):
            raise DatasheetError(f"{path} line {number} has {len(record)} columns, not {len(COLUMNS)}")
        name, where, text, unit, netlist = record
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: '{text}' is not a number")
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: {text} is not finite")
        if not where.strip():
            raise DatasheetError(f"{path} line {number} says nowhere where {name} was measured")
        values.append({"row": name, "where": where, "corner": where.split()[0], "value": value,
                       "unit": unit, "netlist": netlist})
    if not values:
        raise DatasheetError(f"{path} holds no figure")
    return values


# Figures of the logic, which no netlist column names
LOGIC_SOURCES = {
    "sequencer.unknown_outputs": "RTL",
    "sequencer.failures": "RTL and model",
    "sequencer.directed_failures": "RTL",
    "flow.route_violations": "routed layout",
    "flow.setup_slack_ns": "routed layout",
    "flow.hold_slack_ns": "routed layout",
}
EXTRACTED_MARK = "extracted by Magic"


def benches_with_extracted_blocks(run):
    """Benches whose cells in the run include a block extracted from its layout."""
    found = set()
    for cells in Path(run, "spec").glob("*/*/cells.spice"):
        if EXTRACTED_MARK in cells.read_text(errors="replace"):
            found.add(cells.parent.parent.name)
    return found


def source_of(row, netlists, extracted_benches=frozenset()):
    if row.figure.startswith("model."):
        return "model"
    if row.figure in LOGIC_SOURCES:
        return LOGIC_SOURCES[row.figure]
    if len(netlists) != 1:
        raise DatasheetError(f"row {row.name} mixes the netlists {sorted(netlists)}")
    netlist = netlists.pop()

    # The channel's benches simulate the extracted peak detector with the other blocks as schematics, and
    # signoff calls such a bench schematic.
    if netlist == "schematic" and row.figure.split(".")[0] in extracted_benches:
        return "schematic, extracted peak detector"
    if netlist in SOURCES:
        return SOURCES[netlist]

    # A models configuration calls every netlist "configured" when no block of the bench is a schematic.
    if netlist == "configured":
        return "extracted"
    raise DatasheetError(f"row {row.name} has the unknown netlist '{netlist}'")


def collect(rows, values, pending, extracted_benches=frozenset()):
    known = {row.name for row in rows}
    for value in values:
        if value["row"] not in known:
            raise DatasheetError(f"values.csv has row {value['row']}, which the configuration does not hold")
        if value["corner"] not in CORNERS:
            raise DatasheetError(f"row {value['row']} was measured at an unknown corner: {value['where']}")
    lines = []
    for row in rows:
        mine = [value for value in values if value["row"] == row.name]
        if not mine:
            if row.name not in pending:
                raise DatasheetError(f"row {row.name} has no figure in values.csv and is not pending")
            lines.append(Line(row, source="model" if row.figure.startswith("model.") else "", pending=pending[row.name]))
            continue
        for value in mine:
            if value["unit"] != row.unit:
                raise DatasheetError(f"row {row.name} is in '{value['unit']}', the configuration says '{row.unit}'")
        by_corner = {}
        for value in mine:
            by_corner.setdefault(value["corner"], []).append(value["value"])
        missing = [corner for corner in row.corners if corner not in by_corner]
        if missing:
            raise DatasheetError(f"row {row.name} has no figure at {', '.join(missing)}")
        extra = [corner for corner in by_corner if corner not in row.corners]
        if extra:
            raise DatasheetError(f"row {row.name} has figures at {', '.join(extra)}, outside its corners")
        if row.samples and len(by_corner["typical"]) != row.samples:
            raise DatasheetError(f"row {row.name} has {len(by_corner['typical'])} samples, not {row.samples}")
        lines.append(Line(row, by_corner, source_of(row, {value["netlist"] for value in mine}, extracted_benches)))
    return lines


# FORMATTING

def number(value):
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.3e}"
    return text


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        if row.minimum == row.maximum:
            return f"exactly {number(row.minimum)}"
        return f"{number(row.minimum)} to {number(row.maximum)}"
    if row.minimum is not None:
        return f"at least {number(row.minimum)}"
    return f"at most {number(row.maximum)}"


def within(row, value):
    return (row.minimum is None or value >= row.minimum) and (row.maximum is None or value <= row.maximum)


def status_of(line):
    if line.pending:
        return "pending"
    met = all(within(line.row, value) for values in line.values.values() for value in values)
    if line.row.stretch:
        return "stretch, met" if met else "stretch, unmet"
    return "met" if met else "unmet"


def conditions(row):
    words = []
    if row.at:
        words += [f"{value} C" if name == "temp" else f"{name} {value}" for name, value in row.at.items()]
    if row.samples:
        words.append(f"{row.samples} mismatch samples at typical")
    elif row.corners == ["typical"]:
        words.append("typical only")
    return ", ".join(words)


def figures(line):
    every = [value for values in line.values.values() for value in values]
    typical = line.values["typical"]
    middle = sum(typical) / len(typical)
    return min(every), middle, max(every)


def label(line):
    name = line.row.name + (" (block alone)" if line.row.block else "")
    extra = conditions(line.row)
    return f"{name}, {extra}" if extra else name


def table_rows(lines):
    result = []
    for line in lines:
        if line.pending:
            cells = ["none"] * 3
        else:
            cells = [number(value) for value in figures(line)]
        result.append([label(line), *cells, limit_text(line.row), line.row.unit or "-",
                       line.source or "none", status_of(line)])
    return result


def rst_table(lines):
    header = ["row", "min", "typ", "max", "limit", "unit", "source", "status"]
    body = table_rows(lines)
    widths = [max(len(cells[index]) for cells in [header, *body]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def render(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, render(header), rule, *(render(cells) for cells in body), rule])


def pending_list(lines):
    return "\n".join(f"- {line.row.name}: {line.pending}" for line in lines if line.pending)


def markdown_table(lines):
    out = ["| row | limit | unit | typical | min to max | source | status |", "|---|---|---|---|---|---|---|"]
    for line in lines:
        if line.pending:
            typical, spread = "none", "none"
        else:
            low, middle, high = figures(line)
            typical = number(middle)
            spread = number(low) if low == high else f"{number(low)} to {number(high)}"
        out.append(f"| {label(line)} | {limit_text(line.row)} | {line.row.unit} | {typical} | {spread} | "
                   f"{line.source or 'none'} | {status_of(line)} |")
    return "\n".join(out)


# GENERATED REGIONS

def replace_region(text, name, body, opening, closing):
    start = re.search(rf"^{re.escape(opening.format(name=name))}.*$", text, re.M)
    end = re.search(rf"^{re.escape(closing.format(name=name))}.*$", text, re.M)
    if not start or not end or end.start() < start.end():
        raise DatasheetError(f"the page has no generated region '{name}' between its markers")
    return text[:start.end()] + "\n\n" + body.strip("\n") + "\n\n" + text[end.start():]


# FIGURES FROM THE RUN LOGS

def printed(path, name):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise DatasheetError(f"{path} prints no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise DatasheetError(f"{path}: {name} = {found[-1]} is not a number")
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {name} = {found[-1]} is not finite")
    return value


def details(run, run_name):
    spec = Path(run) / "spec"
    readouts = []
    for corner in CORNERS:
        levels = [printed(spec / "chain" / corner / "post.log", f"readout_{index}_mv") for index in range(1, 5)]
        readouts.append(", ".join(f"{level:.1f}" for level in levels[:-1]) + f" and {levels[-1]:.1f} mV at {corner}")
    codes = [f"{printed(spec / 'shaping' / corner / 'run.log', 'chosen_code'):.0f} at {corner}" for corner in CORNERS]
    return (f"For 2, 30, 15 and 10 fC the chain bench read {'; '.join(readouts)} above the baseline. The shaping "
            f"bench chose trim code {', '.join(codes[:-1])} and {codes[-1]}. Both come from run {run_name}.")

# ------------------------------------------------------------------
# datasheet_tables.py
# Generates the datasheet's tables from sign-off runs
# ------------------------------------------------------------------
"""spec/values.csv names neither a row's bench nor its corners, so both are
taken from the configuration, and a row that lacks one of its corners fails.
A signoff sim run at one corner also prints rows held at other corners; such
values are left out with a note."""

import argparse
import csv
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import datasheet_sources as sources

TYPICAL = "tt"
HEADER  = ["row", "where", "value", "unit", "netlist"]

# unit as printed: (unit as tabulated, factor)
UNITS = {"Hz": ("kHz", 1e-3)}

# a row's own settings (its at) follow the corner, as in "tt gain_lo=1"
SETTINGS     = r"(?P<settings>(?: [a-z_][a-z0-9_]*=[^ ,=]+)*)"
WHERE_PLAIN  = re.compile(r"^(?P<corner>[a-z0-9_]+)" + SETTINGS + "$")
WHERE_SAMPLE = re.compile(r"^(?P<corner>[a-z0-9_]+)" + SETTINGS + r" sample (?P<sample>[1-9][0-9]*)$")
WHERE_STAT   = re.compile(r"^(?P<corner>[a-z0-9_]+)" + SETTINGS + r", (?P<statistic>\S+) of "
                          r"(?P<count>[1-9][0-9]*) samples$")


class TableError(Exception):
    pass


# ------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------

class Row:
    def __init__(self, entry, corners, origin):
        try:
            self.name = entry["name"]
            self.bench, self.figure = entry["figure"].split(".", 1)
        except (KeyError, ValueError):
            raise TableError(f"spec entry {entry} has no name or no BENCH.NAME figure")
        self.minimum = entry.get("min")
        self.maximum = entry.get("max")
        self.unit = entry.get("unit", "")
        self.about = entry.get("about", self.name)
        self.stretch = entry.get("stretch", False)
        self.samples = entry.get("samples", 0)
        self.statistic = entry.get("statistic")
        self.at = entry.get("at", {})
        # a row of mismatch samples with no corners of its own runs at the typical corner
        default = [TYPICAL] if self.samples else corners
        self.corners = entry.get("corners", default)
        self.origin = origin
        unknown = [corner for corner in self.corners if corner not in corners]
        if unknown:
            raise TableError(f"row {self.name} names unknown corners {unknown}")
        if self.statistic not in (None, "3sigma"):
            raise TableError(f"row {self.name}: statistic {self.statistic} is not tabulated")
        if self.statistic and not self.samples:
            raise TableError(f"row {self.name} has a statistic but no samples")

    @property
    def kind(self):
        if self.statistic:
            return "3sigma"
        return "samples" if self.samples else "plain"


def load_config(path):
    """Corner names, bench names and spec rows of a configuration and its includes."""
    def read(name):
        try:
            with open(name, "rb") as handle:
                return tomllib.load(handle)
        except OSError as error:
            raise TableError(f"cannot read {name}: {error.strerror}")
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{name}: {error}")

    top = read(path)
    included = top.get("include", [])
    if isinstance(included, str):
        included = [included]
    parts = [(read(name), "specification") for name in included] + [(top, "project")]

    corners = [corner["name"] for part, _ in parts for corner in part.get("corner", [])]
    benches = {bench["name"] for part, _ in parts for bench in part.get("bench", [])}
    if TYPICAL not in corners:
        raise TableError(f"{path}: no corner {TYPICAL} among {corners}")
    rows = {}
    for part, origin in parts:
        for entry in part.get("spec", []):
            row = Row(entry, corners, origin)
            if row.name in rows:
                raise TableError(f"row {row.name} is defined twice")
            rows[row.name] = row
    if not rows:
        raise TableError(f"{path}: no spec rows")
    return corners, benches, rows


# ------------------------------------------------------------------
# Values of the runs
# ------------------------------------------------------------------

def read_values(path):
    """Rows of a values.csv as (row, where, value, unit), in file order."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    except (UnicodeDecodeError, csv.Error) as error:
        raise TableError(f"{path}: {error}")
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: header is not {','.join(HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER):
            raise TableError(f"{path} line {number}: {len(line)} fields, expected {len(HEADER)}")
        name, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path} line {number}: value {text!r} is not a number")
        if not math.isfinite(value):
            raise TableError(f"{path} line {number}: value is {text}")
        if not name or not netlist:
            raise TableError(f"{path} line {number}: empty row or netlist field")
        values.append((name, where, value, unit))
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def parse_where(row, where):
    """Corner and sample number (0 for a plain or statistic value) of a where field."""
    expected = {"plain": WHERE_PLAIN, "samples": WHERE_SAMPLE, "3sigma": WHERE_STAT}[row.kind]
    match = expected.fullmatch(where)
    if not match:
        raise TableError(f"row {row.name}: where {where!r} does not fit a {row.kind} row")
    if row.kind == "3sigma":
        if match["statistic"] != row.statistic or int(match["count"]) != row.samples:
            raise TableError(f"row {row.name}: where {where!r} is not {row.statistic} of "
                             f"{row.samples} samples")
    settings = [setting.split("=") for setting in match["settings"].split()]
    try:
        values = {name: float(value) for name, value in settings}
    except ValueError:
        raise TableError(f"row {row.name}: a setting of {where!r} is not a number")
    if values != {name: float(value) for name, value in row.at.items()}:
        raise TableError(f"row {row.name}: where {where!r} does not hold the row's settings "
                         f"{row.at}")
    sample = int(match["sample"]) if row.kind == "samples" else 0
    return match["corner"], sample, sources.run_name(match["corner"], settings)


def collect(runs, rows, notes):
    """{row: {corner: [(sample, value, run number, run folder name)]}} over every run."""
    table = defaultdict(lambda: defaultdict(list))
    for number, (_, folder, _) in enumerate(runs, 1):
        for name, where, value, unit in read_values(Path(folder) / "spec" / "values.csv"):
            if name not in rows:
                raise TableError(f"{folder}: row {name} is not in the configuration")
            row = rows[name]
            if unit != row.unit:
                raise TableError(f"{folder}: row {name} in {unit!r}, configured {row.unit!r}")
            corner, sample, folder_name = parse_where(row, where)
            if corner not in row.corners:
                notes.append(f"row {name} has a value at {corner}, outside its corners, "
                             f"in {folder}; it is left out")
                continue
            entries = table[name][corner]
            if any(entry[2] != number for entry in entries):
                raise TableError(f"row {name} at {corner} comes from two runs")
            entries.append((sample, value, number, folder_name))
    return table


def check_count(row, corner, entries):
    samples = [entry[0] for entry in entries]
    if row.kind == "plain" and len(entries) != 1:
        raise TableError(f"row {row.name} has {len(entries)} values at {corner}")
    if row.kind == "3sigma" and len(entries) != 2:
        raise TableError(f"row {row.name} has {len(entries)} bounds at {corner}, expected 2")
    if row.kind == "samples" and sorted(samples) != list(range(1, row.samples + 1)):
        raise TableError(f"row {row.name} at {corner} does not hold samples 1 to "
                         f"{row.samples} once each")


def summarize(kind, by_corner):
    """Minimum, typical and maximum of a row from {corner: [values]}.

    The typical value is the tt value, the mean of the tt samples, or the mean that
    a 3-sigma pair is centred on; it is None when the row is not held at tt.
    """
    if not by_corner or any(not values for values in by_corner.values()):
        raise TableError("a row with no values cannot be summarized")
    every = [value for values in by_corner.values() for value in values]
    typical = by_corner.get(TYPICAL)
    if typical is not None:
        if kind == "plain":
            typical = typical[0]
        elif kind == "samples":
            typical = sum(typical) / len(typical)
        else:
            typical = (min(typical) + max(typical)) / 2
    return min(every), typical, max(every)


# ------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------

def check_sources(runs, rows, table):
    """Source of each row, with the run folders checked against the source table."""
    found = {}
    for name, by_corner in table.items():
        row = rows[name]
        for corner, entries in by_corner.items():
            for number, name_of_run in {(entry[2], entry[3]) for entry in entries}:
                _, folder, schematic = runs[number - 1]
                bench = Path(folder) / "spec" / row.bench
                folders = [bench / name_of_run] if row.kind == "plain" else \
                    sorted(bench.glob(f"{name_of_run}_sample_*"))
                if not folders or not all(path.is_dir() for path in folders):
                    raise TableError(f"{folder}: no run folder of {row.bench} at {corner}")
                for path in folders:
                    source = sources.check(row.bench, path, schematic)
                    if found.setdefault(name, source) != source:
                        raise TableError(f"row {name} mixes {found[name]} and {source}")
    return found


# ------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------

def number(value, factor=1.0):
    if value is None:
        return ""
    return f"{value * factor:.4g}"


def limit_text(row, factor):
    if row.minimum is not None and row.maximum is not None:
        text = f"{number(row.minimum, factor)} to {number(row.maximum, factor)}"
    elif row.minimum is not None:
        text = f">= {number(row.minimum, factor)}"
    elif row.maximum is not None:
        text = f"<= {number(row.maximum, factor)}"
    else:
        raise TableError(f"row {row.name} has no limit")
    return text + (" (stretch)" if row.stretch else "")


def figure_text(row):
    if row.kind == "samples":
        return f"{row.about} ({row.samples} samples)"
    if row.kind == "3sigma":
        return f"{row.about} (mean and 3 sigma of {row.samples} samples)"
    return row.about


def table_lines(entries, corners):
    header = ["Row", "Figure", "Min", "Typ", "Max", "Limit", "Unit", "Corners", "Source", "Run"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + header[0])
    lines += ["     - " + cell for cell in header[1:]]
    for row, (low, typical, high), source, numbers in entries:
        unit, factor = UNITS.get(row.unit, (row.unit, 1.0))
        held = "all" if list(row.corners) == list(corners) else ", ".join(row.corners)
        cells = [f"``{row.name}``", figure_text(row), number(low, factor),
                 number(typical, factor), number(high, factor), limit_text(row, factor),
                 unit, held, source, ", ".join(str(n) for n in sorted(numbers))]
        lines.append("   * - " + cells[0])
        lines += ["     - " + cell if cell else "     -" for cell in cells[1:]]
    return lines + [""]


def write_rst(path, title, runs, commit, corners, sections, missing, unbuilt):
    name = Path(path).name
    lines = [
        ".. " + "-" * 66,
        f".. {name}",
        ".. Generated by scripts/datasheet_tables.py, do not edit",
        ".. " + "-" * 66,
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        f"These tables were written by scripts/datasheet_tables.py at commit {commit} from "
        "the sign-off runs listed at the end. Each row gives its least and greatest value "
        f"over the corners it is held at ({', '.join(corners)} unless the corners column "
        "says otherwise) and its value at tt. For a row of mismatch samples the least and "
        "greatest are taken over every sample and the typical value is the mean of the tt "
        "samples. For a 3-sigma row they are the mean less and plus three sigma, and the "
        "typical value is the mean at tt.",
        "",
        "The source is the netlist of the amplifier core. An extracted layout is the core "
        "that sign-off extracts from the drawn layout, capacitance only, with the bias "
        "block and feedback networks from their schematics. A schematic is the xschem "
        "cells throughout. The source is taken from the project's table of benches, "
        "because sign-off's own netlist column says schematic for every row of this "
        "configuration.",
        "",
    ]
    for section, (heading, entries) in enumerate(sections, 1):
        if not entries:
            continue
        heading = f"{section}. {heading}"
        lines += [heading, "=" * len(heading), "",
                  "The rows below are summarized over the corners as described above.", ""]
        lines += table_lines(entries, corners)
    if unbuilt:
        lines += ["These rows have no bench in the configuration yet and are not tabulated: "
                  + ", ".join(f"``{name}``" for name in unbuilt) + ".", ""]
    if missing:
        lines += ["These rows were not in the runs and are not tabulated: "
                  + ", ".join(f"``{name}``" for name in missing) + ".", ""]
    heading = f"{len(sections) + 1}. Runs"
    lines += [heading, "=" * len(heading), "", "The run column refers to these commands:", ""]
    for index, (command, folder, _) in enumerate(runs, 1):
        lines += [f"{index}. ``{command}`` (output in ``{folder}``)"]
    lines.append("")
    Path(path).write_text("\n".join(lines))


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def build(config, runs, partial, notes):
    corners, benches, rows = load_config(config)
    table = collect(runs, rows, notes)
    found = check_sources(runs, rows, table)

    unbuilt = [name for name, row in rows.items() if row.bench not in benches]
    if any(name in table for name in unbuilt):
        raise TableError("values of a row whose bench is not configured")
    missing = [name for name in rows if name not in table and name not in unbuilt]
    if missing and not partial:
        raise TableError(f"no values of rows {', '.join(missing)} (use --partial for a "
                         "subset of the benches)")

    sections = {"specification": [], "project": []}
    for name, row in rows.items():
        if name not in table:
            continue
        by_corner = table[name]
        for corner in row.corners:
            if corner not in by_corner:
                raise TableError(f"row {name} has no value at corner {corner}")
            check_count(row, corner, by_corner[corner])
        values = {corner: [entry[1] for entry in by_corner[corner]] for corner in row.corners}
        numbers = {entry[2] for entries in by_corner.values() for entry in entries}
        sections[row.origin].append((row, summarize(row.kind, values), found[name], numbers))
    return corners, [("Specification rows", sections["specification"]),
                     ("Project rows", sections["project"])], missing, unbuilt


def parse_run(text):
    command, separator, folder = text.rpartition("=")
    if not separator or not command.strip() or not folder.strip():
        raise TableError(f"run {text!r} is not COMMAND=FOLDER")
    return command.strip(), folder.strip(), "--schematic" in command.split()


def main():
    parser = argparse.ArgumentParser(description="Datasheet tables from sign-off runs")
    parser.add_argument("--config", default="signoff/tia.toml")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="gainwake-tia figures over corners")
    parser.add_argument("--partial", action="store_true",
                        help="accept runs that hold only some rows, each at all its corners")
    parser.add_argument("runs", nargs="+", metavar="COMMAND=FOLDER")
    arguments = parser.parse_args()

    notes = []
    try:
        runs = [parse_run(text) for text in arguments.runs]
        corners, sections, missing, unbuilt = build(arguments.config, runs, arguments.partial,
                                                    notes)
        commit = sources.commit(ignore=[arguments.out])
        write_rst(arguments.out, arguments.title, runs, commit, corners, sections, missing,
                  unbuilt)
    except (TableError, sources.SourceError) as error:
        sys.exit(f"datasheet_tables: {error}")
    for note in notes:
        print(f"datasheet_tables: note: {note}", file=sys.stderr)


if __name__ == "__main__":
    main()

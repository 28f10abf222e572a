"""Generates doc/results.rst, and with --markdown the README's results table, from a signoff run's spec/values.csv."""

import argparse
import csv
import dataclasses
import fnmatch
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/lonmdac.toml"
PENDING = "signoff/pending"
RUN = "build/signoff/lonmdac"
RESULTS = "doc/results.rst"
HEADER = ["row", "where", "value", "unit", "netlist"]

# benches whose figures come from no transistor netlist, or not from one alone
OWN_SOURCES = {"model": "model", "logic": "RTL", "flow": "OpenROAD flow"}
MIXED_SOURCES = {"agree": "model and {}"}


class ResultsError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Where:
    corner: str
    conditions: tuple = ()
    sample: int = None
    statistic: str = ""

    def condition_text(self):
        units = {"temp": "C", "vdd": "V"}
        return ", ".join(f"{value} {units[name]}" if name in units else f"{name}={value}"
                         for name, value in self.conditions)


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    stretch: bool = False
    samples: int = 0
    corners: tuple = ()
    at: dict = dataclasses.field(default_factory=dict)
    project: bool = False

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    def margin(self, value):
        sides = [value - self.minimum] if self.minimum is not None else []
        if self.maximum is not None:
            sides.append(self.maximum - value)
        return min(sides, default=0.0)


@dataclasses.dataclass
class Value:
    row: str
    where: Where
    text: str
    value: float
    unit: str
    netlist: str


def parse_where(text, corners):
    """Corner, conditions and sample of a where entry, as values.csv or a run folder's name writes it.

    values.csv writes 'ss_hot temp=125 sample 2', a run folder 'ss_hot_temp_125_sample_2'; a row
    with a statistic adds ', 3sigma of 5 samples'."""
    original = text
    text, _, statistic = text.strip().partition(", ")
    if statistic and not re.fullmatch(r"\S+ of \d+ samples", statistic):
        raise ResultsError(f"where {original!r}: unreadable statistic {statistic!r}")
    if " " in text or "=" in text or text in corners:
        words = text.split()
        corner, rest = (words[0], words[1:]) if words else ("", [])
        pairs = []
        while rest:
            if rest[0] == "sample" and len(rest) > 1:
                pairs.append(("sample", rest[1]))
                rest = rest[2:]
            elif "=" in rest[0]:
                pairs.append(tuple(rest[0].split("=", 1)))
                rest = rest[1:]
            else:
                raise ResultsError(f"where {original!r}: unreadable part {rest[0]!r}")
    else:
        known = [name for name in corners if text == name or text.startswith(name + "_")]
        if not known:
            raise ResultsError(f"where {original!r} names no corner of the configuration ({', '.join(corners)})")
        corner = max(known, key=len)
        words = text[len(corner) + 1:].split("_") if text != corner else []
        if len(words) % 2:
            raise ResultsError(f"where {original!r}: conditions do not come in name and value pairs")
        pairs = list(zip(words[0::2], words[1::2]))
    if corner not in corners:
        raise ResultsError(f"where {original!r} names no corner of the configuration ({', '.join(corners)})")
    sample = None
    conditions = []
    for name, value in pairs:
        if not name or not value:
            raise ResultsError(f"where {original!r}: empty condition")
        if name == "sample":
            if not value.isdigit() or sample is not None:
                raise ResultsError(f"where {original!r}: unreadable sample {value!r}")
            sample = int(value)
        else:
            conditions.append((name, value))
    return Where(corner, tuple(conditions), sample, statistic)


def folder_name(where_text):
    """The run folder that signoff makes for a where entry."""
    return re.sub(r"[^\w.+-]", "_", where_text)


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"cannot parse {path}: {error}")


def load_config(path, root=ROOT):
    """Name, corners and spec rows of a configuration and the files it includes; its own rows are the project's."""
    main = read_toml(os.path.join(root, path))
    tables = []
    pending = [main.get("include", [])]
    while pending:
        names = pending.pop()
        for name in [names] if isinstance(names, str) else names:
            included = read_toml(os.path.join(root, name))
            tables.append((included, False))
            pending.append(included.get("include", []))
    tables.append((main, True))
    corners, rows = [], []
    for table, project in tables:
        corners += [corner["name"] for corner in table.get("corner", [])]
        for entry in table.get("spec", []):
            if "name" not in entry:
                raise ResultsError(f"{path}: a [[spec]] row has no name")
            rows.append(Row(entry["name"], entry.get("figure", ""), entry.get("min"), entry.get("max"),
                            entry.get("unit", ""), entry.get("stretch", False), entry.get("samples", 0),
                            tuple(entry.get("corners", ())), entry.get("at", {}), project))
    if not corners:
        raise ResultsError(f"{path} and its includes name no corner")
    if len({row.name for row in rows}) != len(rows):
        raise ResultsError(f"{path}: a row name is used twice")
    name = main.get("name") or os.path.splitext(os.path.basename(path))[0]
    return dict(name=name, corners=corners, rows=rows)


def read_values(path, rows, corners):
    """Every line of values.csv; a missing file, an unknown row or a line that does not parse fails."""
    known = {row.name: row for row in rows}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}")
    except csv.Error as error:
        raise ResultsError(f"{path}: {error}")
    if not lines or lines[0] != HEADER:
        raise ResultsError(f"{path}: the first line must be {','.join(HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise ResultsError(f"{path} line {number}: {len(fields)} fields, expected {len(HEADER)}")
        name, where, text, unit, netlist = fields
        if name not in known:
            raise ResultsError(f"{path} line {number}: row {name!r} is not in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise ResultsError(f"{path} line {number}: unreadable value {text!r}")
        if not math.isfinite(value):
            raise ResultsError(f"{path} line {number}: value {text!r} is not finite")
        if unit != known[name].unit:
            raise ResultsError(f"{path} line {number}: unit {unit!r}, the configuration has {known[name].unit!r}")
        if netlist not in ("layout", "schematic", "configured"):
            raise ResultsError(f"{path} line {number}: unknown netlist {netlist!r}")
        try:
            parsed = parse_where(where, corners)
        except ResultsError as error:
            raise ResultsError(f"{path} line {number}: {error}")
        values.append(Value(name, parsed, where, value, unit, netlist))
    return values


def read_pending(path, config_name):
    """Reason of each pending spec row of this configuration."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}")
    found = []
    for line in lines:
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0]):
            found.append((parts[2], reason.strip()))
    return found


def pending_reason(row, pending):
    for item, reason in pending:
        if fnmatch.fnmatchcase(row.name, item.split("/")[0]):
            return reason
    return None


def worst(row, entries):
    """The entry of least margin against the row's limits; ties keep the first."""
    if not entries:
        raise ResultsError(f"row {row.name}: nothing to pick a worst from")
    chosen = entries[0]
    for entry in entries[1:]:
        if row.margin(entry.value) < row.margin(chosen.value):
            chosen = entry
    return chosen


def worst_by_corner(row, entries, corners):
    """The worst entry at each corner, over every where entry of that corner that is not a mismatch sample."""
    found = {}
    for corner in corners:
        own = [entry for entry in entries if entry.where.corner == corner and entry.where.sample is None
               and not entry.where.statistic]
        if own:
            found[corner] = worst(row, own)
    return found


def number(value):
    return "%.5g" % value


def limit_text(row):
    unit = " " + row.unit if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        text = f"{number(row.minimum)} to {number(row.maximum)}{unit}"
    elif row.maximum is not None:
        text = f"at most {number(row.maximum)}{unit}"
    elif row.minimum is not None:
        text = f"at least {number(row.minimum)}{unit}"
    else:
        text = "no limit"
    return text


def row_label(row):
    fixed = [(name, value) for name, value in sorted(row.at.items()) if not isinstance(value, list)]
    words = [Where("", tuple(fixed)).condition_text()] if fixed else []
    if row.project:
        words.append("project")
    return row.name + (" (" + ", ".join(words) + ")" if words else "")


def run_source(run, bench, entry):
    """Netlists of one run: the cells that its cells.spice holds as extracted, or the values.csv netlist column."""
    path = os.path.join(run, "spec", bench, folder_name(entry.text), "cells.spice")
    try:
        with open(path, errors="replace") as handle:
            extracted = re.findall(r"(?m)^\* (\S+), extracted by", handle.read())
    except FileNotFoundError:
        return entry.netlist + " (no run folder)"
    return "extracted " + ", ".join(extracted) if extracted else "schematic"


def source_of(row, entries, run):
    """Where a row's figures come from: the model, the RTL, or the netlists of its runs."""
    if row.bench in OWN_SOURCES:
        return OWN_SOURCES[row.bench]
    found = list(dict.fromkeys(run_source(run, row.bench, entry) for entry in entries))
    text = " and ".join(found)
    if row.bench in MIXED_SOURCES:
        text = MIXED_SOURCES[row.bench].format(text)
    return text


def expected_corners(row, corners):
    if row.corners:
        return [corner for corner in corners if corner in row.corners]
    if row.samples:
        return corners[:1]
    return list(corners)


def status_of(row, entries, corners, reason):
    if not entries:
        text = "not run"
    else:
        text = "met" if all(row.margin(entry.value) >= 0 for entry in entries) else "missed"
        ran = {entry.where.corner for entry in entries}
        absent = [corner for corner in expected_corners(row, corners) if corner not in ran]
        if absent:
            text += " at " + ", ".join(corner for corner in corners if corner in ran) + "; not run at " + ", ".join(absent)
    if row.stretch:
        text = "stretch, " + text
    if reason:
        text += ("; still on the pending list: " if text.endswith("met") else "; pending: ") + reason
    return text


def table(config, values, pending, run):
    """One line per spec row: label, limit, a cell per corner, mismatch, source and status."""
    corners = config["corners"]
    lines = []
    for row in config["rows"]:
        entries = [value for value in values if value.row == row.name]
        by_corner = worst_by_corner(row, entries, corners)
        cells = []
        for corner in corners:
            if corner not in by_corner:
                cells.append("")
                continue
            chosen = by_corner[corner]
            settings = {entry.where.conditions for entry in entries if entry.where.corner == corner}
            cells.append(number(chosen.value) + (f" at {chosen.where.condition_text()}" if len(settings) > 1 else ""))
        samples = [entry for entry in entries if entry.where.sample is not None or entry.where.statistic]
        if samples:
            chosen = worst(row, samples)
            count = len({(entry.where.corner, entry.where.sample) for entry in samples})
            label = chosen.where.statistic or f"sample {chosen.where.sample} of {count}"
            if len({entry.where.corner for entry in samples}) > 1:
                label = chosen.where.corner + ", " + label
            mismatch = f"{number(chosen.value)} ({label})"
        else:
            mismatch = ""
        source = source_of(row, entries, run) if entries else ""
        status = status_of(row, entries, corners, pending_reason(row, pending))
        lines.append([row_label(row), limit_text(row), *cells, mismatch, source, status])
    return ["Row", "Limit", *corners, "Mismatch", "Source", "Status"], lines


def commit(root=ROOT):
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise ResultsError(f"cannot run git: {error.strerror}")
    if result.returncode != 0:
        raise ResultsError("git rev-parse failed: " + result.stderr.strip())
    return result.stdout.strip()


def run_line(run, revision):
    return (f"Figures of the signoff run in {run} on commit {revision}, worst at each corner, "
            "with the mismatch samples apart; generated by doc/results.py.")


def render_markdown(header, lines, intro):
    out = [intro, "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |" for line in lines]
    return "\n".join(out) + "\n"


def render_rst(header, lines, intro, source):
    out = [f".. generated by doc/results.py from {source}; edit the generator, not this file", "",
           "Results", "=======", "", intro, "",
           ".. list-table:: Specification rows",
           "   :header-rows: 1", ""]
    for line in [header] + lines:
        for index, cell in enumerate(line):
            bullet = "   * -" if index == 0 else "     -"
            out.append(f"{bullet} {cell}" if cell else bullet)
    return "\n".join(out) + "\n"


def build(run, config_path=CONFIG, pending_path=PENDING, root=ROOT):
    config = load_config(config_path, root)
    values_path = os.path.join(run, "spec", "values.csv")
    values = read_values(values_path, config["rows"], config["corners"])
    pending = read_pending(os.path.join(root, pending_path), config["name"])
    header, lines = table(config, values, pending, run)
    return header, lines, values_path


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=RUN, help="signoff output folder (default %(default)s)")
    parser.add_argument("--markdown", action="store_true", help="print the README table in place of writing the rst")
    parser.add_argument("--rst", default=RESULTS, help="where to write the rst table (default %(default)s)")
    args = parser.parse_args(argv[1:])
    try:
        header, lines, values_path = build(args.run)
        intro = run_line(args.run, commit())
        if args.markdown:
            sys.stdout.write(render_markdown(header, lines, intro))
        else:
            text = render_rst(header, lines, intro, values_path)
            with open(args.rst, "w") as handle:
                handle.write(text)
            print(f"wrote {args.rst}: {len(lines)} rows from {values_path}")
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

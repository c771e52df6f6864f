"""The report and spec values that `signoff run` leaves in build/signoff/NAME."""

import csv
import json
import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
BUILT = ("build/gds", "build/spice")


class ReportError(Exception):
    pass


def configuration(name, root=ROOT):
    """Corners and spec rows of signoff/NAME.toml with everything it includes."""
    corners, rows = [], {}
    pending = [Path(root) / "signoff" / f"{name}.toml"]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ReportError(f"configuration {path} can't be read: {error}") from None
        include = data.get("include", [])
        for item in [include] if isinstance(include, str) else include:
            pending.append(Path(root) / item)
        corners += [corner["name"] for corner in data.get("corner", [])]
        for row in data.get("spec", []):
            rows[row["name"]] = row
    if not corners:
        raise ReportError(f"configuration {name} names no corner")
    return corners, rows


def newest_built(root):
    """Modification time and path of the newest file under build/gds and build/spice."""
    newest = None
    for folder in BUILT:
        for base, _, names in os.walk(Path(root) / folder):
            for file_name in names:
                path = Path(base) / file_name
                stamp = path.stat().st_mtime_ns
                if newest is None or stamp > newest[0]:
                    newest = (stamp, path)
    if newest is None:
        raise ReportError(f"no file under {' or '.join(BUILT)}; build the cells before reading a report")
    return newest


def read_json(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise ReportError(f"{path} is missing; run signoff before reading it") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{path} can't be read: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("checks"), dict):
        raise ReportError(f"{path} is not a signoff report (no checks section)")
    return data


def read_values(path):
    """Rows of spec/values.csv as (row, corner, where, value, unit)."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise ReportError(f"{path} is missing; run signoff before reading it") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ReportError(f"{path} can't be read: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise ReportError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise ReportError(f"{path} line {number} has {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or not row or not where.strip():
            raise ReportError(f"{path} line {number} can't be read: {','.join(line)}")
        # where is "corner", "corner name=value ..." or "corner, statistic of N samples"
        corner = where.split()[0].rstrip(",")
        values.append((row, corner, where, value, unit))
    return values


@dataclass
class Report:
    name: str
    data: dict
    values: list
    corners: list
    rows: dict

    def value_at(self, row, corners=None):
        """Values of one spec row at each corner; every corner must have at least one.

        The corners are the row's own when it lists them, and otherwise every
        corner of the configuration.
        """
        if row not in self.rows:
            raise ReportError(f"signoff/{self.name}.toml has no spec row {row}")
        if corners is None:
            corners = self.rows[row].get("corners", self.corners)
        found = {corner: [] for corner in corners}
        for name, corner, _, value, _ in self.values:
            if name == row and corner in found:
                found[corner].append(value)
        missing = [corner for corner, values in found.items() if not values]
        if missing:
            raise ReportError(f"the {self.name} report has no value of {row} at {', '.join(missing)}")
        return found

    def unit(self, row):
        units = {unit for name, _, _, _, unit in self.values if name == row}
        if len(units) != 1:
            raise ReportError(f"row {row} has the units {sorted(units)} in the {self.name} report")
        return units.pop()


def worst(values, minimum=None, maximum=None):
    """The value furthest past or closest to its limit; raises when any is past."""
    if minimum is None and maximum is None:
        raise ReportError("a limit needs a minimum, a maximum or both")
    values = list(values)
    if not values:
        raise ReportError("there is no value to judge")
    past = [value for value in values
            if (minimum is not None and value < minimum) or (maximum is not None and value > maximum)]
    if past:
        raise ReportError(f"{len(past)} of {len(values)} values are past the limit "
                          f"({minimum} to {maximum}): {', '.join(f'{value:g}' for value in past)}")

    def margin(value):
        room = []
        if minimum is not None:
            room.append(value - minimum)
        if maximum is not None:
            room.append(maximum - value)
        return min(room)

    return min(values, key=margin)


def load(name, root=ROOT):
    """The report and values of build/signoff/NAME, checked for age and form."""
    folder = Path(root) / "build" / "signoff" / name
    report = folder / "report.json"
    table = folder / "spec" / "values.csv"
    data = read_json(report)
    if data.get("name") != name:
        raise ReportError(f"{report} is the report of {data.get('name')!r}, not {name!r}")
    values = read_values(table)
    built, newest = newest_built(root)
    for path in (report, table):
        if path.stat().st_mtime_ns < built:
            raise ReportError(f"{path} is older than {newest}; run signoff again")
    corners, rows = configuration(name, root)
    return Report(name, data, values, corners, rows)


def locked_row(name, row, root=ROOT):
    """One spec row of the locked signoff/NAME.limits.toml."""
    path = Path(root) / "signoff" / f"{name}.limits.toml"
    try:
        with open(path, "rb") as handle:
            rows = [item for item in tomllib.load(handle).get("spec", []) if item.get("name") == row]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"locked limits {path} can't be read: {error}") from None
    if len(rows) != 1:
        raise ReportError(f"{path} holds {len(rows)} rows named {row}, not one")
    return rows[0]


def judge(name, row, corners, root=ROOT):
    """Worst value of a locked row at the corners of a fresh report; raises when any is past its limit."""
    limit = locked_row(name, row, root)
    loaded = load(name, root)
    if loaded.unit(row) != limit.get("unit"):
        raise ReportError(f"row {row} is reported in {loaded.unit(row)}, locked in {limit.get('unit')}")
    values = loaded.value_at(row, corners)
    return worst([value for found in values.values() for value in found],
                 minimum=limit.get("min"), maximum=limit.get("max"))

import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import compliance_post  # noqa: E402
import startup_post  # noqa: E402
import trimdac_post  # noqa: E402
from virga_trim.lot import COLUMNS as LOT_COLUMNS  # noqa: E402
from waveform import read_waveforms  # noqa: E402

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
DRIFT_COLUMNS = ("temperature_c", "output_a_na", "output_b_na")
COMPARE_COLUMNS = ("code", "transistor_a_na", "transistor_b_na", "model_a_na", "model_b_na")
SWEEP_COLUMNS = ("code", "temperature_c", "vdd_v", "output_a_na", "output_b_na")
CODES = 32
MODEL_BENCHES = ("model",)
REJECTION_COLUMNS = ("frequency", "held_a", "held_b", "loaded_a", "loaded_b")
LINE_LEVELS = (("low", 1.62), ("nominal", 1.8), ("high", 1.98))  # V, the line bench's supply steps
LINE_RESULT = re.compile(r"^(?P<name>i[ab]_(?:low|nominal|high))\s*=\s*(?P<value>\S+)")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


class DataError(Exception):
    pass


def number(path, where, text):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{path}:{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{path}:{where}: '{text}' is not finite")
    return value


def read_table(path, columns):
    """Rows of a CSV file with exactly the given header, as (line number, dict)."""
    path = Path(path)
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        raise DataError(f"{path}: missing") from None
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != tuple(columns):
            raise DataError(f"{path}: header {header}, expected {','.join(columns)}")
        rows = []
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(columns):
                raise DataError(f"{path}:{line}: {len(fields)} fields, expected {len(columns)}")
            rows.append((line, dict(zip(columns, fields))))
    if not rows:
        raise DataError(f"{path}: no data")
    return rows


def guarded(path, function, *arguments):
    """Runs a bench post reader and names the file in whatever it raises."""
    try:
        return function(*arguments)
    except FileNotFoundError:
        raise DataError(f"{path}: missing") from None
    except (ValueError, KeyError, IndexError, OSError) as error:
        raise DataError(f"{path}: {error}") from None


# SPECIFICATION ROWS

@dataclass
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    corners: tuple
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]


def load_config(path, seen=()):
    path = Path(path)
    if path in seen:
        raise DataError(f"{path}: includes itself")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except FileNotFoundError:
        raise DataError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"{path}: {error}") from None

    # included rows come first, as in signoff's own table
    specs, corners = [], []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = Path(include) if Path(include).is_absolute() else ROOT / include
        more_specs, more_corners = load_config(included, (*seen, path))
        specs += more_specs
        corners += more_corners
    return specs + config.get("spec", []), corners + config.get("corner", [])


def read_corners(config):
    """Each corner of the configuration by name, with its process, vdd and temp."""
    _, corners = load_config(config)
    if not corners:
        raise DataError(f"{config}: no corners")
    try:
        return {corner["name"]: corner for corner in corners}
    except KeyError:
        raise DataError(f"{config}: a corner has no name") from None


def read_rows(config):
    specs, _ = load_config(config)
    corners = tuple(read_corners(config))
    rows = []
    for spec in specs:
        try:
            name = spec["name"]
            figure = spec["figure"]
        except KeyError as error:
            raise DataError(f"{config}: a row has no {error}") from None
        if "min" not in spec and "max" not in spec:
            raise DataError(f"{config}: row {name} has no limit")
        rows.append(Row(
            name=name,
            figure=figure,
            minimum=spec.get("min"),
            maximum=spec.get("max"),
            unit=spec.get("unit", ""),
            about=spec.get("about", ""),
            corners=tuple(spec.get("corners", corners)),
            stretch=bool(spec.get("stretch", False)),
        ))
    if not rows:
        raise DataError(f"{config}: no rows")
    return rows


# VALUES FROM THE RUN

@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]


def read_values(path):
    values = []
    seen = set()
    for line, fields in read_table(path, VALUE_COLUMNS):
        if not fields["where"].strip():
            raise DataError(f"{path}:{line}: row {fields['row']} has no corner")
        key = (fields["row"], fields["where"])
        if key in seen:
            raise DataError(f"{path}:{line}: {fields['row']} at {fields['where']} twice")
        seen.add(key)
        values.append(Value(fields["row"], fields["where"], number(path, line, fields["value"]),
                            fields["unit"], fields["netlist"]))
    return values


def extracted_cells(folder):
    """Cells that the run simulated as extractions, from its netlists folder."""
    folder = Path(folder)
    netlists = sorted(folder.glob("*.spice"))
    if not netlists:
        raise DataError(f"{folder}: no netlists")
    return [path.stem for path in netlists if not path.name.endswith(".schematic.spice")]


def transistor_view(extracted):
    return f"{', '.join(extracted)} extracted" if extracted else "schematic"


def plot_view(extracted):
    """Short view for a plot title; the characteristics table names every cell."""
    if not extracted:
        return "schematic"
    if len(extracted) == 1:
        return f"{extracted[0]} extracted"
    return f"{len(extracted)} leaves extracted"


def view_name(labels, extracted, model=False):
    if len(labels) != 1:
        raise DataError(f"values carry the netlist labels {sorted(labels)}, expected one")
    label = next(iter(labels))
    transistors = transistor_view(extracted)
    if model:
        return f"model against {transistors}"
    # signoff labels a run by its netlists: "schematic" while some cell is not
    # drawn, "configured" once every cell is simulated from its layout.
    return transistors if label in ("schematic", "configured") else label


# CHARACTERISTICS TABLE

@dataclass
class Line:
    row: Row
    minimum: float
    typical: float | None
    maximum: float
    view: str
    run: str


def run_name(row, counts):
    corners = ", ".join(row.corners)
    if max(counts.values()) > 1:
        if len(set(counts.values())) == 1:
            return f"{row.bench} bench, {next(iter(counts.values()))} samples at each of {corners}"
        return f"{row.bench} bench, " + ", ".join(f"{counts[corner]} samples at {corner}" for corner in row.corners)
    return f"{row.bench} bench at {corners}"


def characteristics(rows, values, extracted):
    """Least, typical and greatest value of every row over its own corners.

    signoff sim with --corner puts every row at every corner named, so values
    at corners outside a row's own list are dropped here rather than shown
    against a limit that does not apply there.
    """
    lines = []
    for row in rows:
        found = [value for value in values if value.row == row.name and value.corner in row.corners]
        counts = {corner: sum(value.corner == corner for value in found) for corner in row.corners}
        absent = [corner for corner, count in counts.items() if count == 0]
        if absent:
            raise DataError(f"row {row.name} has no value at {', '.join(absent)}")

        numbers = [value.value for value in found]
        typical = [value.value for value in found if value.corner == "tt"]
        lines.append(Line(
            row=row,
            minimum=min(numbers),
            typical=sum(typical) / len(typical) if typical else None,
            maximum=max(numbers),
            view=view_name({value.netlist for value in found}, extracted, row.bench in MODEL_BENCHES),
            run=run_name(row, counts),
        ))
    return lines


def figure_text(value):
    return "" if value is None else f"{value:#.4g}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}"
    return f"at most {row.maximum:g}"


def characteristics_rst(lines, source):
    header = ("Row", "Parameter", "Limit", "Min", "Typ", "Max", "Unit", "View", "Run")
    text = [
        f".. Generated by doc/datasheet_plots.py from {source}. Edit the script, not this file.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 14 30 9 7 7 7 5 10 14",
        "",
    ]
    entries = [header]
    for line in lines:
        name = f"{line.row.name} (stretch)" if line.row.stretch else line.row.name
        entries.append((
            name,
            line.row.about,
            limit_text(line.row),
            figure_text(line.minimum),
            figure_text(line.typical),
            figure_text(line.maximum),
            line.row.unit,
            line.view,
            line.run,
        ))
    for entry in entries:
        text.append(f"   * - {entry[0]}")
        text += [f"     - {cell}".rstrip() for cell in entry[1:]]
    return "\n".join(text) + "\n"


# BENCH RECORDS

def read_drift(path):
    rows = read_table(path, DRIFT_COLUMNS)
    data = np.array([[number(path, line, fields[column]) for column in DRIFT_COLUMNS] for line, fields in rows])
    if len(data) < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise DataError(f"{path}: temperatures must rise through at least two points")
    return data[:, 0], data[:, 1], data[:, 2]


def read_compare(path):
    rows = read_table(path, COMPARE_COLUMNS)
    data = np.array([[number(path, line, fields[column]) for column in COMPARE_COLUMNS] for line, fields in rows])
    if sorted(data[:, 0]) != list(range(CODES)):
        raise DataError(f"{path}: codes must be 0 to {CODES - 1}, each once")
    data = data[np.argsort(data[:, 0])]
    return {column: data[:, k] for k, column in enumerate(COMPARE_COLUMNS)}


def read_sweep(path, axis):
    """Output A and B against one axis for every code, as {code: (axis, a, b)}."""
    rows = read_table(path, SWEEP_COLUMNS)
    data = np.array([[number(path, line, fields[column]) for column in SWEEP_COLUMNS] for line, fields in rows])
    column = SWEEP_COLUMNS.index(axis)
    sweeps = {}
    for code in range(CODES):
        points = data[data[:, 0] == code]
        if len(points) < 2:
            raise DataError(f"{path}: code {code} has {len(points)} points, expected a sweep")
        points = points[np.argsort(points[:, column])]
        if np.any(np.diff(points[:, column]) <= 0):
            raise DataError(f"{path}: code {code} has the same {axis} twice")
        sweeps[code] = (points[:, column], points[:, 3], points[:, 4])
    if set(data[:, 0]) - set(range(CODES)):
        raise DataError(f"{path}: a code lies outside 0 to {CODES - 1}")
    return sweeps


def read_lot(path):
    """Trimmed errors of the parts that were read after the trim, and the parts that were not."""
    errors_a, errors_b, unread = [], [], []
    for line, fields in read_table(path, LOT_COLUMNS):
        if fields["result"] not in ("pass", "fail"):
            raise DataError(f"{path}:{line}: result '{fields['result']}'")
        if fields["result"] == "fail" and fields["error_a_pct"] == "" and fields["error_b_pct"] == "":
            unread.append(fields["part"])
            continue
        errors_a.append(number(path, line, fields["error_a_pct"]))
        errors_b.append(number(path, line, fields["error_b_pct"]))
    return np.array(errors_a), np.array(errors_b), unread


def read_trimdac(folder):
    path = Path(folder) / "trimdac.txt"

    def outputs():
        waveforms = read_waveforms(path, trimdac_post.COLUMNS)
        return trimdac_post.code_currents(waveforms)
    output_a, output_b = guarded(path, outputs)
    return output_a * 1e9, output_b * 1e9


def read_compliance(folder):
    path = Path(folder) / "compliance.txt"

    def levels():
        waveforms = read_waveforms(path, compliance_post.COLUMNS)
        return compliance_post.level_currents(waveforms)
    voltages, output_a, output_b = guarded(path, levels)
    return voltages, output_a * 1e9, output_b * 1e9


def read_startup(folder, ramp):
    """One start-up record with its time counted from the ramp passing the lowest supply."""
    path = Path(folder) / dict(startup_post.RAMPS)[ramp]

    def record():
        waveforms = read_waveforms(path, startup_post.COLUMNS)
        start, _ = startup_post.ramp_moments(waveforms)
        return waveforms, start
    waveforms, start = guarded(path, record)
    return {
        "time_us": (waveforms["time"] - start) * 1e6,
        "supply_v": waveforms["v(vdds)"],
        "output_a_na": waveforms["i(vma)"] * 1e9,
        "output_b_na": waveforms["i(vmb)"] * 1e9,
    }


def read_rejection(folder):
    """The supply rejection bench's curves in nA/V against frequency in Hz."""
    path = Path(folder) / "supply_rejection.txt"
    try:
        handle = open(path)
    except FileNotFoundError:
        raise DataError(f"{path}: missing") from None
    with handle:
        header = handle.readline().split()
        if tuple(header) != REJECTION_COLUMNS:
            raise DataError(f"{path}: columns {header}, expected {' '.join(REJECTION_COLUMNS)}")
        rows = []
        for line_number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(REJECTION_COLUMNS):
                raise DataError(f"{path}:{line_number}: {len(fields)} fields, expected {len(REJECTION_COLUMNS)}")
            rows.append([number(path, line_number, field) for field in fields])
    if len(rows) < 2:
        raise DataError(f"{path}: no data")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise DataError(f"{path}: frequency does not rise from above 0 Hz")
    return {name: table[:, k] for k, name in enumerate(REJECTION_COLUMNS)}


def read_line_points(folder):
    """The line bench's settled outputs at its three supply levels, from its log."""
    path = Path(folder) / "run.log"
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise DataError(f"{path}: missing") from None
    found = {}
    for line in text.splitlines():
        match = LINE_RESULT.match(line)
        if match:
            found[match["name"]] = number(path, match["name"], match["value"]) * 1e9
    points = []
    for level, supply in LINE_LEVELS:
        names = (f"ia_{level}", f"ib_{level}")
        for name in names:
            if name not in found:
                raise DataError(f"{path}: no {name}")
        points.append((supply, found[names[0]], found[names[1]]))
    return np.array(points)


def check_png(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            signature = handle.read(len(PNG_SIGNATURE))
    except FileNotFoundError:
        raise DataError(f"{path}: missing") from None
    if signature != PNG_SIGNATURE:
        raise DataError(f"{path}: not a PNG file")
    return path

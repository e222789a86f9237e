import argparse
import csv
import os
import sys
from abc import ABC, abstractmethod
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from .bench import TRIM_HORIZON, TRIM_SUPPLY, TRIM_TEMPERATURE, BenchCircuit, NgspiceInstrument
from .instrument import Instrument, PINS
from .ngspice import SimulationError
from .procedure import (
    NOMINAL_CODE,
    SENSE_RESISTANCE,
    TOLERANCE_PCT,
    GarbledReadingError,
    MissingReadingError,
    OutOfRangeReadingError,
    TrimError,
    error_pct,
    reading_to_current,
    trim,
    within_tolerance,
)

ROOT = Path(__file__).resolve().parent.parent

COLUMNS = (
    "part",
    "seed",
    "reading_16_v",
    "current_16_na",
    "code",
    "output_a_na",
    "output_b_na",
    "error_a_pct",
    "error_b_pct",
    "result",
    "reason",
)

# SIMULATED LOT
DEFAULT_LOT_SEED = 7
DEFAULT_PARTS = 100
PARTS_PER_LOT = 999
LOT_SEEDS = 999_999

# PART SEEDS
# signoff draws sample k of --seed S as (S mod 100000) * 10000 + k, which stays
# at or below 1e9 for up to 10000 samples a run. Part seeds start above that, so
# no part of any lot can share a mismatch draw with a signoff sample, and the
# largest (2e9 - 1) still fits ngspice's 32-bit seed.
SIGNOFF_SEED_CEILING = 1_000_000_000
DEFAULT_REPORT = ROOT / "build" / "trim_lot.csv"
DEFAULT_WORKDIR = ROOT / "build" / "trim_lot"
DEFAULT_EXTRACTED = ROOT / "build" / "extracted"
EXTRACTED_CELLS = ("vb_core", "vb_pmirror", "vb_cascode_bias", "vb_startup", "vb_output_mirror", "vb_trim_switch",
                   "vb_enable")
SCHEMATIC_CELLS = ()

MODEL_FILES = (
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)

REASON_LENGTH = 300

READING_KINDS = {
    MissingReadingError: "missing reading",
    GarbledReadingError: "garbled reading",
    OutOfRangeReadingError: "out-of-range reading",
}


def part_seed(lot_seed, number):
    if not 1 <= lot_seed <= LOT_SEEDS:
        raise ValueError(f"lot seed {lot_seed} is outside 1..{LOT_SEEDS}")
    if not 1 <= number <= PARTS_PER_LOT:
        raise ValueError(f"part number {number} is outside 1..{PARTS_PER_LOT}")
    return SIGNOFF_SEED_CEILING + lot_seed * 1000 + number


# PARTS


class Part(ABC):
    """One part on the tester. A hardware handler and the simulated part both fit here."""

    number: int
    seed: int | None = None

    @abstractmethod
    def instrument(self):
        """Context manager that powers the part up at the nominal code and yields its Instrument."""


def model_directory():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def write_header(path, seed, models=None, mismatch=1):
    models = model_directory() if models is None else Path(models)
    lines = [
        f"* tt temp={TRIM_TEMPERATURE:g} vdd={TRIM_SUPPLY:g} seed {seed}",
        f".param MC_MM_SWITCH={mismatch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in MODEL_FILES:
        model = models / name
        if not model.is_file():
            raise SimulationError(f"missing model file {model}")
        lines.append(f".include {model}")
    lines += [f".option seed={seed}", f".temp {TRIM_TEMPERATURE:g}", f".param vdd={TRIM_SUPPLY:g}"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_spiceinit(folder):
    # ngspice reads .spiceinit from its working folder first. Without the kit's
    # hsa compatibility mode the sky130 models give other currents, and a part
    # would not match signoff's sample of the same seed.
    lines = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_cells(path, extracted=DEFAULT_EXTRACTED):
    extracted = Path(extracted).resolve()
    lines = [f"* extracted: {' '.join(EXTRACTED_CELLS)}; schematic: {' '.join(SCHEMATIC_CELLS) or 'none'}"]
    for cell in EXTRACTED_CELLS:
        netlist = extracted / f"{cell}.spice"
        if not netlist.is_file():
            raise SimulationError(f"missing extracted leaf {netlist} (signoff extract signoff/virga_bias.toml {cell})")
        lines.append(f".include {netlist}")
    for cell in SCHEMATIC_CELLS:
        schematic = ROOT / "design" / f"{cell}.spice"
        if not schematic.is_file():
            raise SimulationError(f"missing schematic {schematic}")
        lines.append(f".include {schematic}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


class SimulatedPart(Part):
    """The macro at 27 C and 1.8 V under the kit's tt mismatch models, with its own seed."""

    def __init__(self, number, seed, workdir, extracted=DEFAULT_EXTRACTED):
        self.number = number
        self.seed = seed
        self.workdir = Path(workdir)
        self.extracted = extracted

    @contextmanager
    def instrument(self):
        self.workdir.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.workdir)
        header = write_header(self.workdir / "header.spice", self.seed)
        cells = write_cells(self.workdir / "cells.spice", self.extracted)
        with BenchCircuit(header, cells, self.workdir, "trim.sp") as circuit:
            circuit.power_up(NOMINAL_CODE, TRIM_TEMPERATURE, TRIM_SUPPLY, TRIM_HORIZON)
            yield NgspiceInstrument(circuit)


def simulated_lot(parts, lot_seed, workdir, extracted=DEFAULT_EXTRACTED):
    return [
        SimulatedPart(number, part_seed(lot_seed, number), Path(workdir) / f"part_{number:03d}", extracted)
        for number in range(1, parts + 1)
    ]


# READ LOG


class ReadLog(Instrument):
    """Passes every call on and keeps the code and raw value of each reading."""

    def __init__(self, instrument):
        self.instrument = instrument
        self.code = None
        self.chosen_code = None  # the first code set after the code-16 reading
        self.reads = []  # (pin, code, raw reading), the reading None until it arrives

    def set_code(self, code):
        if self.reads and self.chosen_code is None:
            self.chosen_code = code
        self.instrument.set_code(code)
        self.code = code

    def connect_tester(self, pin):
        self.instrument.connect_tester(pin)

    def disconnect_tester(self, pin):
        self.instrument.disconnect_tester(pin)

    def wait(self, seconds):
        self.instrument.wait(seconds)

    def read_output(self, pin):
        self.reads.append((pin, self.code, None))
        reading = self.instrument.read_output(pin)
        self.reads[-1] = (pin, self.code, reading)
        return reading

    def where(self):
        if not self.reads:
            return "before the first reading"
        pin, code, _ = self.reads[-1]
        if len(self.reads) == 1:
            return f"at code {code}"
        return f"of output {pin} at code {code}"

    def current(self, index):
        """Current of one recorded reading in A, or None where it was not read or not usable."""
        if index >= len(self.reads):
            return None
        try:
            return reading_to_current(self.reads[index][2])
        except TrimError:
            return None


# REPORT ROWS


def one_line(text):
    text = " ".join(str(text).split())
    if len(text) > REASON_LENGTH:
        text = text[: REASON_LENGTH - 3] + "..."
    return text


def failed_outputs(result):
    parts = []
    for pin, current in zip(PINS, (result.current_a, result.current_b)):
        if not within_tolerance(current):
            parts.append(f"output {pin} reads {error_pct(current):+.2f} %")
    return " and ".join(parts) + f", outside {TOLERANCE_PCT:g} %"


def empty_row(part):
    row = dict.fromkeys(COLUMNS, "")
    row["part"] = str(part.number)
    row["seed"] = "" if part.seed is None else str(part.seed)
    return row


def fill_reads(row, log):
    current_16 = log.current(0)
    if current_16 is not None:
        row["reading_16_v"] = f"{current_16 * SENSE_RESISTANCE:.8g}"
        row["current_16_na"] = f"{current_16 * 1e9:.4f}"
    if log.chosen_code is not None:
        row["code"] = str(log.chosen_code)
    for index in range(1, len(log.reads)):
        current = log.current(index)
        if current is not None:
            name = log.reads[index][0].lower()
            row[f"output_{name}_na"] = f"{current * 1e9:.4f}"
            row[f"error_{name}_pct"] = f"{error_pct(current):.4f}"


def trim_part(part):
    row = empty_row(part)
    log = None
    try:
        with part.instrument() as instrument:
            log = ReadLog(instrument)
            result = trim(log)
    except TrimError as error:
        kind = READING_KINDS.get(type(error), "trim error")
        where = "before the first reading" if log is None else log.where()
        reason = f"{kind} {where}: {error}"
    except SimulationError as error:
        reason = str(error) if str(error).startswith("ngspice") else f"ngspice: {error}"
    except Exception as error:
        reason = f"{type(error).__name__}: {error}"
    else:
        row.update(
            reading_16_v=f"{result.current_16 * SENSE_RESISTANCE:.8g}",
            current_16_na=f"{result.current_16 * 1e9:.4f}",
            code=str(result.code),
            output_a_na=f"{result.current_a * 1e9:.4f}",
            output_b_na=f"{result.current_b * 1e9:.4f}",
            error_a_pct=f"{result.error_a_pct:.4f}",
            error_b_pct=f"{result.error_b_pct:.4f}",
            result="pass" if result.passed else "fail",
            reason="" if result.passed else failed_outputs(result),
        )
        return row

    # A part that stopped keeps what it read before.
    row.update(result="fail", reason=one_line(reason))
    if log is not None:
        fill_reads(row, log)
    return row


def run_lot(parts, jobs=1, progress=None):
    if jobs < 1:
        raise ValueError(f"jobs must be at least 1, not {jobs}")

    def one(part):
        row = trim_part(part)
        if progress is not None:
            progress(row)
        return row

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, parts))


def write_report(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow(row)


# SUMMARY


def worst(rows, column):
    """Row with the largest magnitude in column, the first of equals."""
    found = [row for row in rows if row[column] != ""]
    if not found:
        return None
    return max(found, key=lambda row: abs(float(row[column])))


def summary_lines(rows):
    passed = sum(row["result"] == "pass" for row in rows)
    lines = [f"parts {len(rows)}, passed {passed}, failed {len(rows) - passed}"]

    codes = sorted(int(row["code"]) for row in rows if row["code"] != "")
    if codes:
        counts = np.unique(codes, return_counts=True)
        lines.append("codes " + ", ".join(f"{code}: {count}" for code, count in zip(*counts)))

    for column in ("error_a_pct", "error_b_pct"):
        values = np.array([float(row[column]) for row in rows if row[column] != ""])
        if values.size == 0:
            continue
        sigma = f"{values.std(ddof=1):.3f}" if values.size > 1 else "n/a"
        extreme = worst(rows, column)
        lines.append(
            f"{column} min {values.min():+.3f} mean {values.mean():+.3f} max {values.max():+.3f} "
            f"sigma {sigma} worst part {extreme['part']} ({float(extreme[column]):+.3f})"
        )

    for row in rows:
        if row["result"] != "pass":
            lines.append(f"part {row['part']} failed: {row['reason']}")
    return lines


# COMMAND


def progress_line(row):
    text = f"part {row['part']} seed {row['seed']}: {row['result']}"
    if row["code"]:
        text += f" code {row['code']}"
    if row["reason"]:
        text += f" ({row['reason']})"
    print(text, file=sys.stderr, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m virga_trim lot")
    parser.add_argument("--parts", type=int, default=DEFAULT_PARTS)
    parser.add_argument("--seed", type=int, default=DEFAULT_LOT_SEED, help="lot seed, part k gets 1e9 + seed*1000 + k")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--report", type=Path, default=DEFAULT_REPORT)
    parser.add_argument("--workdir", type=Path, default=DEFAULT_WORKDIR)
    parser.add_argument("--extracted", type=Path, default=DEFAULT_EXTRACTED, help="folder of the extracted leaves")
    arguments = parser.parse_args(argv)

    if not 1 <= arguments.parts <= PARTS_PER_LOT:
        parser.error(f"--parts must be in 1..{PARTS_PER_LOT}")
    if not 1 <= arguments.seed <= LOT_SEEDS:
        parser.error(f"--seed must be in 1..{LOT_SEEDS}")
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    # A report left by an earlier lot must not pass for this one.
    arguments.report.unlink(missing_ok=True)

    parts = simulated_lot(arguments.parts, arguments.seed, arguments.workdir, arguments.extracted)
    rows = run_lot(parts, arguments.jobs, progress_line)
    write_report(arguments.report, rows)

    print("\n".join(summary_lines(rows)))
    print(f"report {arguments.report}")
    return 0 if all(row["result"] == "pass" for row in rows) else 1

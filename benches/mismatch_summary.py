import argparse
import csv
import math
import re
import sys
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")
SAMPLE_WHERE = re.compile(r"^(?P<condition>\S.*?) sample (?P<sample>\d+)$")


class SummaryError(Exception):
    pass


# VALUES FROM A RUN

def read_values(run, names):
    """Values of the named rows from a run's values.csv, as {row: {condition: {sample: value}}}."""
    path = Path(run) / "spec" / "values.csv"
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        raise SummaryError(f"{path}: missing") from None

    values = {name: {} for name in names}
    views = set()
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise SummaryError(f"{path}: header {header}, expected {','.join(COLUMNS)}")
        for number, line in enumerate(reader, start=2):
            if len(line) != len(COLUMNS):
                raise SummaryError(f"{path}:{number}: {len(line)} fields, expected {len(COLUMNS)}")
            row, where, text, _unit, netlist = line
            if row not in values:
                continue

            match = SAMPLE_WHERE.match(where)
            if match is None:
                raise SummaryError(f"{path}:{number}: '{where}' names no sample")
            try:
                value = float(text)
            except ValueError:
                raise SummaryError(f"{path}:{number}: value '{text}' is not a number") from None
            if not math.isfinite(value):
                raise SummaryError(f"{path}:{number}: value '{text}' is not finite")

            samples = values[row].setdefault(match["condition"], {})
            sample = int(match["sample"])
            if sample in samples:
                raise SummaryError(f"{path}:{number}: {row} has sample {sample} twice")
            samples[sample] = value
            views.add(netlist)
    return values, views


# STATISTICS

def group_summary(row, condition, samples, expected, sample_ids):
    """Count, mean, sigma and both extremes of one row at one condition."""
    count = len(samples)
    if count > expected:
        raise SummaryError(f"{row} at {condition}: {count} samples, expected {expected}")
    line = {"row": row, "where": condition, "samples": count, "expected": expected, "missing": expected - count}
    if count:
        ordered = sorted(samples)
        numbers = [samples[sample] for sample in ordered]
        mean = sum(numbers) / count
        sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (count - 1)) if count > 1 else math.nan
        least = min(ordered, key=lambda sample: samples[sample])
        greatest = max(ordered, key=lambda sample: samples[sample])
        line.update(mean=mean, sigma=sigma, least=samples[least], least_sample=least,
                    greatest=samples[greatest], greatest_sample=greatest)

    if line["missing"]:
        absent = sorted(set(sample_ids) - set(samples))
        named = ", ".join(str(sample) for sample in absent) if len(absent) == line["missing"] else f"{line['missing']} samples"
        line["note"] = f"no value from {named}"
    return line


def summarise(runs):
    """Table lines for each run, given as (folder, samples expected, row names, corners)."""
    lines = []
    views = set()
    for run, expected, names, corners in runs:
        values, run_views = read_values(run, names)
        views |= run_views

        for name in names:
            conditions = values[name]
            for condition in conditions:
                if condition.split()[0] not in corners:
                    raise SummaryError(f"{name} has values at {condition}, outside the corners {','.join(corners)}")

            for corner in corners:
                found = [condition for condition in conditions if condition.split()[0] == corner]
                if not found:
                    lines.append(group_summary(name, corner, {}, expected, []))
                for condition in found:
                    sample_ids = set()
                    for other in values.values():
                        sample_ids |= set(other.get(condition, {}))
                    lines.append(group_summary(name, condition, conditions[condition], expected, sample_ids))
    return lines, views


# REPORT

def number(value):
    return "-" if value is None or math.isnan(value) else f"{value:.4g}"


def format_table(lines):
    header = ("Row", "Where", "Samples", "Mean", "Sigma", "Least", "Sample", "Greatest", "Sample", "Note")
    table = [header]
    for line in lines:
        table.append((
            line["row"],
            line["where"],
            f"{line['samples']} of {line['expected']}",
            number(line.get("mean")),
            number(line.get("sigma")),
            number(line["least"]) if "least" in line else "not measured",
            str(line.get("least_sample", "-")),
            number(line["greatest"]) if "greatest" in line else "not measured",
            str(line.get("greatest_sample", "-")),
            line.get("note", ""),
        ))
    widths = [max(len(entry[k]) for entry in table) for k in range(len(header))]
    return "\n".join("  ".join(entry[k].ljust(widths[k]) for k in range(len(header))).rstrip() for entry in table)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Count, mean, sigma and extremes of rows drawn with mismatch")
    parser.add_argument("--run", nargs=4, action="append", required=True,
                        metavar=("FOLDER", "SAMPLES", "ROWS", "CORNERS"),
                        help="a signoff --out folder, the samples it ran, its rows and its corners, "
                             "each list with commas between the names")
    arguments = parser.parse_args(argv)

    runs = []
    for folder, samples, names, corners in arguments.run:
        if not samples.isdigit() or int(samples) < 2:
            parser.error(f"--run {folder}: samples must be a whole number of at least 2, not '{samples}'")
        rows = [name for name in names.split(",") if name]
        corner_names = [name for name in corners.split(",") if name]
        if not rows or not corner_names:
            parser.error(f"--run {folder}: no rows or no corners")
        runs.append((Path(folder), int(samples), rows, corner_names))
    return runs


def main(argv=None):
    runs = parse_arguments(sys.argv[1:] if argv is None else argv)
    try:
        lines, views = summarise(runs)
    except SummaryError as error:
        print(f"mismatch summary: {error}", file=sys.stderr)
        return 2

    for folder, samples, _names, _corners in runs:
        print(f"Run {folder}: {samples} samples at each corner")
    print(f"Netlist label in values.csv: {', '.join(sorted(views)) or 'none'}")
    print("Sigma is the sample standard deviation (n - 1).")
    print()
    print(format_table(lines))

    missing = sum(line["missing"] for line in lines)
    if missing:
        print()
        print(f"mismatch summary: {missing} samples gave no value")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

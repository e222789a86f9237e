import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import datasheet_data as data  # noqa: E402
from datasheet_data import DataError  # noqa: E402

ROOT = data.ROOT
CORNERS = ("tt", "ss", "ff")
CORNER_COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
NOMINAL = 100.0            # nA
NOMINAL_CODE = 13
TRIM_TOLERANCE = 4.0       # %
STEP_LIMIT = 2.5           # %
COMPLIANCE_BAND = 1.0      # %
COMPLIANCE_WINDOW = (0.3, 1.3)  # V
COMPLIANCE_REFERENCE = 0.9  # V
STARTUP_LIMIT = 200.0      # us
STARTUP_SPAN = {"fast": (-20.0, 300.0), "slow": (-1100.0, 300.0)}  # us around the 1.62 V crossing
WIDTH = 7.5                # in, 750 px at DPI
DPI = 100

STYLE = {
    "font.family": "DejaVu Sans",
    "font.size": 9,
    "axes.titlesize": 10,
    "axes.grid": True,
    "grid.color": "0.85",
    "grid.linewidth": 0.6,
    "lines.linewidth": 1.4,
    "legend.fontsize": 8,
    "legend.frameon": False,
    "savefig.dpi": DPI,
}


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Plots and characteristics table of doc/datasheet.rst")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "datasheet" / "signoff",
                        help="signoff sim --out folder of every bench at tt, ss and ff")
    parser.add_argument("--sweeps", type=Path, default=ROOT / "build" / "model" / "sweeps",
                        help="model sweeps from make model-sweeps")
    parser.add_argument("--lot", type=Path, default=ROOT / "build" / "trim_lot.csv",
                        help="report of make trim-lot")
    parser.add_argument("--layout", type=Path, default=ROOT / "doc" / "vb_core_layout.png")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "virga_bias.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    return parser.parse_args(argv)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# INPUTS
# Everything is read before anything is written, so a bad input leaves the
# previous plots and table in place.

def load(arguments):
    spec = arguments.signoff / "spec"
    inputs = {}

    rows = data.read_rows(arguments.config)
    values = data.read_values(spec / "values.csv")
    extracted = data.extracted_cells(arguments.signoff / "netlists")
    inputs["table"] = data.characteristics(rows, values, extracted)
    inputs["view"] = data.plot_view(extracted)
    corners = data.read_corners(arguments.config)
    absent = [corner for corner in CORNERS if "temp" not in corners.get(corner, {})]
    if absent:
        raise DataError(f"{arguments.config}: no temperature for {', '.join(absent)}")
    inputs["temperatures"] = {corner: corners[corner]["temp"] for corner in CORNERS}

    inputs["drift"] = {corner: data.read_drift(spec / "drift" / corner / "drift.csv") for corner in CORNERS}
    inputs["codes"] = data.read_sweep(arguments.sweeps / "temperature_tt.csv", "temperature_c")
    inputs["supply"] = {corner: data.read_sweep(arguments.sweeps / f"supply_{corner}.csv", "vdd_v")
                        for corner in CORNERS}
    inputs["line"] = {corner: data.read_line_points(spec / "line" / corner) for corner in CORNERS}
    inputs["compliance"] = data.read_compliance(spec / "compliance" / "ss")
    inputs["trimdac"] = data.read_trimdac(spec / "trimdac" / "tt")
    inputs["compare"] = data.read_compare(spec / "model" / "tt" / "compare.csv")
    inputs["lot"] = data.read_lot(arguments.lot)
    inputs["rejection"] = {corner: data.read_rejection(spec / "supply_rejection" / corner) for corner in CORNERS}
    inputs["startup"] = {(corner, ramp): data.read_startup(spec / "startup" / corner, ramp)
                         for corner in ("ss", "ff") for ramp in ("fast", "slow")}
    data.check_png(arguments.layout)
    return inputs


# PLOTS

def new_figure(height, rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=(WIDTH, height), **options)
    return figure, axes


def save(figure, path, layout=True):
    if layout:
        figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)

    # A 256-colour palette keeps the start-up plot under about 120 kB.
    image = Image.open(buffer).convert("RGB")
    image = image.quantize(colors=256, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    image.save(path, optimize=True)


def plot_drift(inputs, path):
    figure, axes = new_figure(3.6)
    for corner in CORNERS:
        temperature, output_a, output_b = inputs["drift"][corner]
        colour = CORNER_COLOURS[corner]
        axes.plot(temperature, output_a, "o-", color=colour, markersize=3, label=f"{corner} output A")
        axes.plot(temperature, output_b, "s--", color=colour, markersize=3, label=f"{corner} output B")
    axes.set_title(f"Trimmed output against temperature, drift bench ({inputs['view']})")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Output current (nA)")
    axes.legend(ncol=3)
    save(figure, path)


def plot_codes(inputs, path):
    figure, axes = new_figure(4.2)
    colours = plt.get_cmap("viridis")
    for code, (temperature, output_a, _) in inputs["codes"].items():
        axes.plot(temperature, output_a, color=colours(code / (data.CODES - 1)), linewidth=1.0)
    axes.axhline(NOMINAL, color="0.3", linestyle=":", linewidth=1.0)
    scale = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(0, data.CODES - 1))
    figure.colorbar(scale, ax=axes, label="Trim code", ticks=range(0, data.CODES, 4))
    axes.set_title("Output A at every trim code against temperature, tt (model)")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Output current (nA)")
    save(figure, path)


def plot_supply(inputs, path):
    figure, axes = new_figure(3.6)
    for corner in CORNERS:
        colour = CORNER_COLOURS[corner]
        supply, output_a, _ = inputs["supply"][corner][NOMINAL_CODE]
        axes.plot(supply, output_a, "-", color=colour, label=f"{corner} model, 27 C")
        points = inputs["line"][corner]
        axes.plot(points[:, 0], points[:, 1], "o", color=colour, markersize=5,
                  label=f"{corner} transistors, {inputs['temperatures'][corner]:g} C")
    axes.set_title(f"Output A at code {NOMINAL_CODE} against supply, model and line bench ({inputs['view']})")
    axes.set_xlabel("Supply (V)")
    axes.set_ylabel("Output current (nA)")
    axes.legend(ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.18))
    save(figure, path)


def plot_compliance(inputs, path):
    voltages, output_a, output_b = inputs["compliance"]
    figure, axes = new_figure(3.6)
    reference = np.argmin(abs(voltages - COMPLIANCE_REFERENCE))
    for output, marker, label, colour in ((output_a, "o-", "output A", "tab:blue"),
                                          (output_b, "s--", "output B", "tab:red")):
        at_reference = output[reference]
        axes.axhspan(at_reference * (1 - COMPLIANCE_BAND / 100), at_reference * (1 + COMPLIANCE_BAND / 100),
                     color=colour, alpha=0.08)
        axes.plot(voltages, output, marker, color=colour, markersize=4, label=label)
    for edge in COMPLIANCE_WINDOW:
        axes.axvline(edge, color="0.3", linestyle=":", linewidth=1.0)
    middle = np.mean([output_a[reference], output_b[reference]])
    both = np.concatenate((output_a, output_b))
    axes.set_ylim(min(middle * (1 - 2 * COMPLIANCE_BAND / 100), both.min() * 0.995),
                  max(middle * (1 + 2 * COMPLIANCE_BAND / 100), both.max() * 1.005))
    axes.set_xlim(COMPLIANCE_WINDOW[0] - 0.1, COMPLIANCE_WINDOW[1] + 0.1)
    axes.set_title(f"Output against forced pin voltage, ss, code {NOMINAL_CODE} ({inputs['view']})\n"
                   f"shaded: ±{COMPLIANCE_BAND:g} % of the 0.9 V value")
    axes.set_xlabel("Forced output voltage (V)")
    axes.set_ylabel("Output current (nA)")
    axes.legend()
    save(figure, path)


def plot_trim(inputs, path):
    output_a, output_b = inputs["trimdac"]
    compare = inputs["compare"]
    codes = np.arange(data.CODES)
    figure, (top, bottom) = new_figure(5.4, 2, 1, sharex=True, height_ratios=(3, 2))

    top.plot(codes, output_a, "o", color="tab:blue", markersize=4, label="output A, transistors")
    top.plot(codes, output_b, "s", color="tab:red", markersize=3, fillstyle="none", label="output B, transistors")
    top.plot(codes, compare["model_a_na"], "-", color="tab:blue", linewidth=1.0, label="output A, model")
    top.plot(codes, compare["model_b_na"], "--", color="tab:red", linewidth=1.0, label="output B, model")
    top.axhline(NOMINAL, color="0.3", linestyle=":", linewidth=1.0)
    top.set_title(f"Trim transfer at tt, trimdac bench ({inputs['view']}) and model")
    top.set_ylabel("Output current (nA)")
    top.legend(ncol=2)

    steps = codes[1:] - 0.5
    bottom.plot(steps, np.diff(output_a) / NOMINAL * 100, "o", color="tab:blue", markersize=4, label="output A")
    bottom.plot(steps, np.diff(output_b) / NOMINAL * 100, "s", color="tab:red", markersize=3, fillstyle="none",
                label="output B")
    bottom.axhline(STEP_LIMIT, color="tab:red", linestyle="--", linewidth=1.0, label=f"{STEP_LIMIT:g} % limit")
    bottom.axhline(0, color="0.3", linewidth=0.8)
    bottom.set_ylim(-0.5, STEP_LIMIT * 1.3)
    bottom.set_xlabel("Trim code")
    bottom.set_ylabel("Step (% of 100 nA)")
    bottom.set_xticks(range(0, data.CODES, 4))
    bottom.legend(ncol=3, loc="lower right")
    save(figure, path)


def plot_lot(inputs, path):
    errors_a, errors_b, unread = inputs["lot"]
    figure, axes = new_figure(3.6)
    reach = max(5.0, np.ceil(abs(np.concatenate((errors_a, errors_b))).max()))
    bins = np.arange(-reach, reach + 0.01, 0.25)
    axes.hist(errors_a, bins=bins, color="tab:blue", alpha=0.6, label="output A")
    axes.hist(errors_b, bins=bins, histtype="step", color="tab:red", linewidth=1.4, label="output B")
    for edge in (-TRIM_TOLERANCE, TRIM_TOLERANCE):
        axes.axvline(edge, color="tab:red", linestyle="--", linewidth=1.0)
    title = f"Trimmed error of {len(errors_a)} parts, tt, 27 C, 1.8 V"
    if unread:
        title += f" ({len(unread)} more stopped before the verify read)"
    axes.set_title(title)
    axes.set_xlabel("Error against 100 nA (%)")
    axes.set_ylabel("Parts")
    axes.legend()
    save(figure, path)


def plot_startup(inputs, path):
    figure, axes = new_figure(5.8, 2, 2)
    for row, corner in enumerate(("ss", "ff")):
        for column, ramp in enumerate(("fast", "slow")):
            record = inputs["startup"][(corner, ramp)]
            panel = axes[row, column]
            time = record["time_us"]

            # peak from the 1.62 V crossing to the end of the record, as the
            # startup_peak rows take it
            after = time >= 0
            peaks = [record[name][after] for name in ("output_a_na", "output_b_na")]
            which = int(np.argmax([peak.max() for peak in peaks]))
            index = int(np.argmax(peaks[which]))
            peak_time, peak = time[after][index], peaks[which][index]

            first, last = STARTUP_SPAN[ramp]
            last = max(last, peak_time * 1.1)
            inside = (time >= first) & (time <= last)
            top = peak * 1.25
            panel.plot(time[inside], record["output_a_na"][inside], color="tab:blue", label="output A")
            panel.plot(time[inside], record["output_b_na"][inside], "--", color="tab:red", label="output B")
            panel.plot(peak_time, peak, "v", color="black", markersize=6, label="peak")
            panel.axvline(0, color="0.3", linestyle=":", linewidth=1.0)
            panel.axvline(STARTUP_LIMIT, color="tab:red", linestyle=":", linewidth=1.2, label="200 us limit")

            notes = [f"peak {peak:.1f} nA at {peak_time:.0f} us"]
            before = max(record[name][inside & ~after].max(initial=0) for name in ("output_a_na", "output_b_na"))
            if before > top:
                notes.append(f"clipped before 1.62 V: {before:.0f} nA")
            panel.text(0.97, 0.05, "\n".join(notes), transform=panel.transAxes, ha="right", va="bottom",
                       fontsize=8, bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})

            panel.set_xlim(first, last)
            panel.set_ylim(0, top)
            supply = panel.twinx()
            supply.plot(time[inside], record["supply_v"][inside], color="0.6", linewidth=0.8)
            supply.set_ylim(0, 2.2)
            supply.grid(False)
            supply.set_ylabel("Supply (V)", color="0.5")
            duration = "10 us" if ramp == "fast" else "1 ms"
            panel.set_title(f"{corner}, {duration} ramp")
            panel.set_xlabel("Time from the supply passing 1.62 V (us)")
            panel.set_ylabel("Output current (nA)")

    handles, labels = axes[0, 0].get_legend_handles_labels()
    figure.legend(handles, labels, ncol=4, loc="lower center")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, path, layout=False)


def plot_rejection(inputs, path):
    figure, axes = new_figure(3.6)
    for corner in CORNERS:
        curves = inputs["rejection"][corner]
        colour = CORNER_COLOURS[corner]
        axes.loglog(curves["frequency"], curves["held_a"], color=colour, label=f"{corner}, A held at 0.9 V")
        axes.loglog(curves["frequency"], curves["loaded_a"], "--", color=colour, label=f"{corner}, both on next stages")
    axes.set_title(f"Output A current against a supply signal, supply rejection bench ({inputs['view']})")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output current (nA/V)")
    axes.legend(ncol=3)
    save(figure, path)


PLOTS = (
    ("datasheet_drift.png", plot_drift),
    ("datasheet_codes.png", plot_codes),
    ("datasheet_supply.png", plot_supply),
    ("datasheet_compliance.png", plot_compliance),
    ("datasheet_trim.png", plot_trim),
    ("datasheet_lot.png", plot_lot),
    ("datasheet_startup.png", plot_startup),
    ("datasheet_rejection.png", plot_rejection),
)


def main(argv=None):
    arguments = parse_arguments(sys.argv[1:] if argv is None else argv)
    try:
        inputs = load(arguments)
    except DataError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2

    plt.style.use("default")
    plt.rcParams.update(STYLE)
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, plot in PLOTS:
        plot(inputs, arguments.out / name)
        print(f"wrote {shown(arguments.out / name)}")

    source = shown(arguments.signoff / "spec" / "values.csv")
    table = arguments.out / "datasheet_characteristics.rst"
    table.write_text(data.characteristics_rst(inputs["table"], source))
    print(f"wrote {shown(table)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

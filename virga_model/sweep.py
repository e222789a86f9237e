import csv
import os
import re
from pathlib import Path

import numpy as np

from virga_trim.measure import MeasurementError, worst_spread_pct
from virga_trim.ngspice import NgspiceSession, SimulationError

from .fit import BITS, CARD_NAME, CODES, REFERENCE_SUPPLY, REFERENCE_TEMPERATURE, FitError, read_card

ROOT = Path(__file__).resolve().parent.parent
NEXT_STAGE = ROOT / "benches" / "next_stage.inc"
OSDI = ROOT / "build" / "virga_bias.osdi"

# SWEEP POINTS
TEMPERATURE_START, TEMPERATURE_STOP, TEMPERATURE_STEP = 0.0, 70.0, 1.0  # includes 27 C, the reference of the drift
SUPPLY_START, SUPPLY_STOP, SUPPLY_STEP = 1.62, 1.98, 0.06

# THE SPECIFICATION'S LIMITS
DRIFT_LIMIT = 15.0  # %, over 0 to 70 C
DRIFT_STRETCH = 8.0  # %
LINE_LIMIT = 2.0  # %/V, over 1.62 to 1.98 V

LOWEST_CURRENT = 10e-9  # A
SWEEP_COLUMNS = ("code", "temperature_c", "vdd_v", "output_a_na", "output_b_na")

# CLOSED AND OPEN STRAPS
CLOSED = 1e3
OPEN = 1e12

DECK = """\
virga_bias model sweeps at corner {corner}
.include {header}
.include {next_stage}
.include {card}

* SUPPLY
Vsupply SUPPLY 0 {supply}
Rsupply SUPPLY VDD 10
Vground VSS 0 0

* TRIM STRAPS
* Each pin is strapped to the supply or to VSS through 1 kOhm, so a high bit
* follows the supply sweep.
{straps}

* ENABLE
Renable SUPPLY EN 1k

Nmodel VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN {model}

* OUTPUT LOADS
Vmeter_a LOAD_A IOUTA 0 $ ammeter, positive when the pin sinks
Vmeter_b LOAD_B IOUTB 0
Xload_a LOAD_A VDD VSS next_stage
Xload_b LOAD_B VDD VSS next_stage

.control
pre_osdi {osdi}
set num_threads=1
.endc
.end
"""


class SweepError(ValueError):
    pass


# FIGURES


def line_pct_per_v(supplies, currents_a, currents_b, reference=REFERENCE_SUPPLY):
    """Worst (max - min) / I(reference) per volt of supply span, over both outputs, in %/V."""
    supplies = np.asarray(supplies, dtype=float)
    at_reference = np.flatnonzero(np.isclose(supplies, reference, rtol=0.0, atol=1e-6))
    if at_reference.size != 1:
        raise SweepError(f"exactly one supply point at {reference} V is needed")
    span = supplies.max() - supplies.min()
    if not span > 0.0:
        raise SweepError("the supply sweep has no span")
    worst = 0.0
    for currents in (currents_a, currents_b):
        currents = np.asarray(currents, dtype=float)
        if currents.shape != supplies.shape or not np.all(np.isfinite(currents)) or np.any(currents <= 0.0):
            raise SweepError("the supply sweep holds a missing or non-positive current")
        worst = max(worst, (currents.max() - currents.min()) / currents[at_reference[0]] * 100.0 / span)
    return float(worst)


def summarize(temperature_rows, supply_rows):
    """Drift and line figures for every code, from rows (code, temperature, vdd, a, b)."""
    summary = []
    for code in range(CODES):
        over_temperature = np.array([row[1:] for row in temperature_rows if row[0] == code], dtype=float)
        over_supply = np.array([row[1:] for row in supply_rows if row[0] == code], dtype=float)
        if over_temperature.size == 0 or over_supply.size == 0:
            raise SweepError(f"code {code} is missing from a sweep")
        try:
            drift = worst_spread_pct(over_temperature[:, 0], over_temperature[:, 2], over_temperature[:, 3])
        except MeasurementError as error:
            raise SweepError(f"code {code}: {error}") from error
        line = line_pct_per_v(over_supply[:, 1], over_supply[:, 2], over_supply[:, 3])
        summary.append((code, drift, line))
    return summary


def misses(summary):
    found = []
    for code, drift, line in summary:
        if drift > DRIFT_LIMIT:
            found.append(f"code {code}: drift {drift:.3f} % over {DRIFT_LIMIT:g} %")
        if line > LINE_LIMIT:
            found.append(f"code {code}: line {line:.4f} %/V over {LINE_LIMIT:g} %/V")
    return found


def write_rows(path, rows):
    with Path(path).open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(SWEEP_COLUMNS)
        for code, temperature, supply, current_a, current_b in rows:
            currents = [f"{current * 1e9:.6f}" for current in (current_a, current_b)]
            writer.writerow([code, f"{temperature:g}", f"{supply:g}", *currents])


# NGSPICE


def corner_supply(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SweepError(f"{header} sets no .param vdd")
    return float(match.group(1))


def strap_lines():
    lines = []
    for bit in reversed(range(BITS)):
        lines.append(f"Rhigh{bit} SUPPLY TRIM{bit} {OPEN:g}")
        lines.append(f"Rlow{bit} TRIM{bit} VSS {CLOSED:g}")
    return "\n".join(lines)


def strap_commands(code):
    commands = []
    for bit in range(BITS):
        high = (code >> bit) & 1
        commands.append(f"alter Rhigh{bit} = {CLOSED if high else OPEN:g}")
        commands.append(f"alter Rlow{bit} = {OPEN if high else CLOSED:g}")
    return commands


def sweep_data(session, sweep, scale):
    data = session.vectors("i(vmeter_a)", "i(vmeter_b)", scale=scale)
    points, currents_a, currents_b = data[scale], data["i(vmeter_a)"], data["i(vmeter_b)"]
    if points.size != len(sweep) or not np.allclose(points, sweep, rtol=0.0, atol=1e-6):
        raise SimulationError(f"the sweep returned points {points}, expected {sweep}")
    if min(currents_a.min(), currents_b.min()) < LOWEST_CURRENT:
        raise SimulationError("a model output is below 10 nA")
    return currents_a, currents_b


def corner_sweeps(corner, header, card, workdir):
    for path in (header, card, NEXT_STAGE, OSDI):
        if not Path(path).is_file():
            raise SimulationError(f"missing file {path}")
    read_card(card)
    supply = corner_supply(header)

    temperatures = np.arange(TEMPERATURE_START, TEMPERATURE_STOP + TEMPERATURE_STEP / 2, TEMPERATURE_STEP)
    supplies = np.round(np.arange(SUPPLY_START, SUPPLY_STOP + SUPPLY_STEP / 2, SUPPLY_STEP), 6)

    deck = Path(workdir) / f"sweep_{corner}.sp"
    deck.write_text(
        DECK.format(
            corner=corner,
            header=Path(header).resolve(),
            next_stage=NEXT_STAGE,
            card=Path(card).resolve(),
            supply=f"{supply:g}",
            straps=strap_lines(),
            model=CARD_NAME,
            osdi=OSDI,
        )
    )

    temperature_rows, supply_rows = [], []
    session = NgspiceSession(deck.name, workdir)
    try:
        session.command()
        for code in range(CODES):
            session.command(
                "destroy all",
                *strap_commands(code),
                f"alter Vsupply = {supply:g}",
                f"dc temp {TEMPERATURE_START:g} {TEMPERATURE_STOP:g} {TEMPERATURE_STEP:g}",
            )
            currents_a, currents_b = sweep_data(session, temperatures, "temp-sweep")
            temperature_rows += [
                (code, float(temperature), supply, float(a), float(b))
                for temperature, a, b in zip(temperatures, currents_a, currents_b, strict=True)
            ]

            session.command(
                "destroy all",
                f"option temp={REFERENCE_TEMPERATURE:g}",
                f"dc vsupply {SUPPLY_START:g} {SUPPLY_STOP:g} {SUPPLY_STEP:g}",
            )
            currents_a, currents_b = sweep_data(session, supplies, "v-sweep")
            supply_rows += [
                (code, REFERENCE_TEMPERATURE, float(level), float(a), float(b))
                for level, a, b in zip(supplies, currents_a, currents_b, strict=True)
            ]
    finally:
        session.close()
        deck.with_suffix(".log").write_text("\n".join(session.log) + "\n")
    return temperature_rows, supply_rows


# COMMAND


def report(corner, summary):
    lines = [f"corner {corner}", "code  drift_pct  line_pct_per_v"]
    lines += [f"{code:4d}  {drift:9.3f}  {line:14.4f}" for code, drift, line in summary]
    drifts = [drift for _, drift, _ in summary]
    lines.append(
        f"worst drift {max(drifts):.3f} % at code {int(np.argmax(drifts))} "
        f"(limit {DRIFT_LIMIT:g} %, stretch {DRIFT_STRETCH:g} %)"
    )
    lines_per_v = [line for _, _, line in summary]
    lines.append(
        f"worst line {max(lines_per_v):.4f} %/V at code {int(np.argmax(lines_per_v))} (limit {LINE_LIMIT:g} %/V)"
    )
    stretch = [code for code, drift, _ in summary if drift > DRIFT_STRETCH]
    lines.append(f"codes over the drift stretch: {stretch if stretch else 'none'}")
    found = misses(summary)
    lines += [f"miss: {item}" for item in found] if found else ["misses: none"]
    return lines, found


def sweep_main(fit, corners, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # Run ngspice in the mode that signoff gave the fit (.spiceinit of the fit
    # run), because the kit's models are written for it.
    init = Path(fit).resolve() / "spice"
    if not (init / ".spiceinit").is_file():
        print(f"miss: {init / '.spiceinit'} is missing, so the fit did not run")
        return 1
    os.environ["SPICE_USERINIT_DIR"] = str(init)

    status = 0
    lines = []
    for corner in corners:
        folder = Path(fit) / "spec" / "model" / corner
        try:
            temperature_rows, supply_rows = corner_sweeps(
                corner, folder / "header.spice", folder / "virga_bias_model.spice", out
            )
            write_rows(out / f"temperature_{corner}.csv", temperature_rows)
            write_rows(out / f"supply_{corner}.csv", supply_rows)
            corner_lines, found = report(corner, summarize(temperature_rows, supply_rows))
            card = read_card(folder / "virga_bias_model.spice")
            corner_lines.insert(1, "card " + " ".join(f"{name}={value:.6g}" for name, value in card.items()))
            if found:
                status = 1
        except (SimulationError, SweepError, FitError, OSError) as error:
            corner_lines = [f"corner {corner}", f"miss: the sweep failed: {error}"]
            status = 1
        lines += corner_lines + [""]
        print("\n".join(corner_lines) + "\n", flush=True)
    (out / "summary.txt").write_text("\n".join(lines))
    return status

import os
import sys
import traceback
from pathlib import Path

import numpy as np

from virga_trim.bench import NEXT_STAGE, ROOT, ROUTES, TOP_NETLIST, print_figures
from virga_trim.measure import window_average
from virga_trim.ngspice import NgspiceSession, SimulationError

from .fit import (
    BITS,
    CODES,
    FIXED_UNITS,
    REFERENCE_SUPPLY,
    REFERENCE_TEMPERATURE,
    fit_knee,
    knee_shape,
    model_card,
    supply_coefficient,
    temperature_coefficients,
    unit_current,
    worst_error,
    write_compare,
)

OSDI = ROOT / "build" / "virga_bias.osdi"

# FIT CONDITIONS
REFERENCE_VOLTAGE = 0.9  # V on both outputs, the tester's force level
FIT_SUPPLIES = (1.62, 1.98)
FIT_TEMPERATURES = (0.0, 27.0, 70.0)
KNEE_VOLTAGES = (1.1, 1.3, 1.5, 0.7, 0.5, 0.4, 0.35, 0.3, 0.25, 0.2, 0.15, 0.1, 0.05)
KNEE_FLAT_FROM = 0.5  # V, gout comes from the sweep points at and above this

# TIMING
RAMP_TIME = 10e-6
SETTLE_TIME = 400e-6
SUPPLY_EDGE = 50e-6
SUPPLY_HOLD = 300e-6
FORCE_EDGE = 1e-6
KNEE_HOLD = 60e-6
CODE_SLOT = 120e-6  # 20 us more than the carry from 15 to 16 needs, as in trimdac.sp
EDGE_TIME = 1e-9
WINDOW = 20e-6  # readings are means over the last 20 us of a level
MAX_STEP = 2e-6

# CHECKS
LOWEST_CURRENT = 10e-9  # A, an output below this has not started
REPEAT_TOLERANCE = 1e-3  # the 27 C reference read again after the supply steps

FAILED_FIGURE = 999.0

HEADER = """\
{title}
.include {header}
.include {netlist}
.include {top}
.include {routes}
"""

FIT_DECK = HEADER + """
* SUPPLY
Vsupply SUPPLY 0 PWL(0 0 {ramp} {supply})
Rsupply SUPPLY VDD 10
Vground VSS 0 0

* TRIM CODE 0
Vtrim TRIM_LOW 0 0
Rtrim4 TRIM_LOW TRIM4 1k
Rtrim3 TRIM_LOW TRIM3 1k
Rtrim2 TRIM_LOW TRIM2 1k
Rtrim1 TRIM_LOW TRIM1 1k
Rtrim0 TRIM_LOW TRIM0 1k

Renable SUPPLY EN 1k
Xdut VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN PG PG virga_bias_routed

* FORCED OUTPUTS
Vforce FORCE 0 {force}
Rforce_a FORCE FORCE_A 1k
Vmeter_a FORCE_A IOUTA 0 $ ammeter, positive when the pin sinks
Rforce_b FORCE FORCE_B 1k
Vmeter_b FORCE_B IOUTB 0

* Gear integration, because the trapezoidal rule rings point to point on the
* pin capacitors and puts several percent of error on the ammeter current.
.option method=gear

.control
set num_threads=1
.endc
.end
"""

COMPARE_DECK = HEADER + """.include {next_stage}
.include {card}

* SUPPLY
Vsupply SUPPLY 0 PWL(0 0 {ramp} {supply})
Rsupply SUPPLY VDD 10
Rsupply_model SUPPLY VDD_MODEL 10
Vground VSS 0 0

* TRIM COUNTER
* Code n is applied from settle + n*slot, to both the transistors and the model.
{counter}

* TRANSISTORS
Renable SUPPLY EN 1k
Xdut VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN PG PG virga_bias_routed
Vmeter_a LOAD_A IOUTA 0 $ ammeter, positive when the pin sinks
Vmeter_b LOAD_B IOUTB 0
Xload_a LOAD_A VDD VSS next_stage
Xload_b LOAD_B VDD VSS next_stage

* MODEL
Renable_model SUPPLY EN_MODEL 1k
Nmodel VDD_MODEL VSS IOUTA_MODEL IOUTB_MODEL TRIM4_MODEL TRIM3_MODEL TRIM2_MODEL TRIM1_MODEL TRIM0_MODEL EN_MODEL {model}
Vmeter_model_a LOAD_MODEL_A IOUTA_MODEL 0
Vmeter_model_b LOAD_MODEL_B IOUTB_MODEL 0
Xload_model_a LOAD_MODEL_A VDD_MODEL VSS next_stage
Xload_model_b LOAD_MODEL_B VDD_MODEL VSS next_stage

.option method=gear

.control
pre_osdi {osdi}
set num_threads=1
.endc
.end
"""


def number(value):
    return f"{value:.12g}"


# Every run starts with the supply at 0 V and uses uic: the nodes start at 0 V
# with the sources at their first values, and no gmin stepping (about 14 s a
# run) looks for an operating point.


def pwl_alter(source, points):
    return f"alter @{source}[pwl] = [ " + " ".join(f"{number(time)} {number(level)}" for time, level in points) + " ]"


def check_files(*paths):
    for path in paths:
        if not Path(path).is_file():
            raise SimulationError(f"missing file {path}")


# FIT RUNS


def fit_schedule():
    """Supply and force waveforms of the 27 C run, and its reading windows."""
    supply = [(0.0, 0.0), (RAMP_TIME, REFERENCE_SUPPLY)]
    force = [(0.0, REFERENCE_VOLTAGE)]
    readings = [("reference", SETTLE_TIME, REFERENCE_SUPPLY, REFERENCE_VOLTAGE)]
    time = SETTLE_TIME

    for level in FIT_SUPPLIES + (REFERENCE_SUPPLY,):
        supply += [(time, supply[-1][1]), (time + SUPPLY_EDGE, level)]
        time += SUPPLY_EDGE + SUPPLY_HOLD
        readings.append(("supply", time, level, REFERENCE_VOLTAGE))

    for level in KNEE_VOLTAGES:
        force += [(time, force[-1][1]), (time + FORCE_EDGE, level)]
        time += KNEE_HOLD
        readings.append(("knee", time, REFERENCE_SUPPLY, level))

    return supply, force, readings, time


def read_levels(session, readings):
    data = session.vectors("v(iouta)", "v(ioutb)", "i(vmeter_a)", "i(vmeter_b)")
    results = []
    for kind, end, supply, _ in readings:
        values = [
            window_average(data["time"], data[name], end - WINDOW, end)
            for name in ("v(iouta)", "v(ioutb)", "i(vmeter_a)", "i(vmeter_b)")
        ]
        results.append((kind, supply, *values))
    return results


def check_currents(label, *currents):
    for current in currents:
        if not np.isfinite(current) or current < LOWEST_CURRENT:
            raise SimulationError(f"{label}: output current {current} A is not a started sink")


def fit_runs(header, netlist, workdir):
    check_files(header, netlist, TOP_NETLIST, ROUTES)
    supply, force, readings, stop = fit_schedule()
    deck = Path(workdir) / "model_fit.sp"
    deck.write_text(
        FIT_DECK.format(
            title="virga_bias model fit at code 0, both outputs forced",
            header=Path(header).resolve(),
            netlist=Path(netlist).resolve(),
            top=TOP_NETLIST,
            routes=ROUTES,
            ramp=number(RAMP_TIME),
            supply=number(REFERENCE_SUPPLY),
            force=number(REFERENCE_VOLTAGE),
        )
    )

    runs = {}
    session = NgspiceSession(deck.name, workdir)
    try:
        session.command()
        save = "save v(iouta) v(ioutb) i(vmeter_a) i(vmeter_b)"
        session.command(
            "delete all",
            f"option temp={number(REFERENCE_TEMPERATURE)}",
            pwl_alter("Vsupply", supply),
            pwl_alter("Vforce", force),
            save,
            f"tran {number(MAX_STEP)} {number(stop)} 0 {number(MAX_STEP)} uic",
        )
        runs[REFERENCE_TEMPERATURE] = read_levels(session, readings)

        single = [("reference", SETTLE_TIME, REFERENCE_SUPPLY, REFERENCE_VOLTAGE)]
        for temperature in FIT_TEMPERATURES:
            if temperature == REFERENCE_TEMPERATURE:
                continue
            session.command(
                "destroy all",
                "delete all",
                f"option temp={number(temperature)}",
                pwl_alter("Vsupply", [(0.0, 0.0), (RAMP_TIME, REFERENCE_SUPPLY)]),
                pwl_alter("Vforce", [(0.0, REFERENCE_VOLTAGE), (SETTLE_TIME, REFERENCE_VOLTAGE)]),
                save,
                f"tran {number(MAX_STEP)} {number(SETTLE_TIME)} 0 {number(MAX_STEP)} uic",
            )
            runs[temperature] = read_levels(session, single)
    finally:
        session.close()
        deck.with_suffix(".log").write_text("\n".join(session.log) + "\n")

    for temperature, results in runs.items():
        for kind, supply, _, _, current_a, current_b in results:
            if kind != "knee":
                check_currents(f"{kind} at {temperature:g} C and {supply:g} V", current_a, current_b)
    return runs


def write_fit_table(path, runs):
    lines = ["step,temperature_c,vdd_v,pin_a_v,pin_b_v,output_a_na,output_b_na"]
    for temperature in sorted(runs):
        for kind, supply, voltage_a, voltage_b, current_a, current_b in runs[temperature]:
            lines.append(
                f"{kind},{temperature:g},{supply:g},{voltage_a:.6f},{voltage_b:.6f},"
                f"{current_a * 1e9:.6f},{current_b * 1e9:.6f}"
            )
    Path(path).write_text("\n".join(lines) + "\n")


def fit_parameters(runs):
    """Model parameters from the fit runs, with both outputs averaged."""
    main = runs[REFERENCE_TEMPERATURE]
    _, _, voltage_a, voltage_b, current_a, current_b = main[0]
    vref = (voltage_a + voltage_b) / 2
    reference = (current_a + current_b) / 2

    repeat = (main[len(FIT_SUPPLIES) + 1][4] + main[len(FIT_SUPPLIES) + 1][5]) / 2
    if abs(repeat / reference - 1.0) > REPEAT_TOLERANCE:
        raise SimulationError(
            f"the 27 C reference moved from {reference:.6g} to {repeat:.6g} A over the supply steps"
        )

    sweep = [entry for entry in main if entry[0] in ("reference", "knee")]
    voltages = [value for entry in sweep for value in entry[2:4]]
    currents = [value for entry in sweep for value in entry[4:6]]
    vknee, gout = fit_knee(voltages, currents, vref, KNEE_FLAT_FROM)

    def at_vref(entry):
        _, _, voltage_a, voltage_b, current_a, current_b = entry
        shape_a, shape_b = knee_shape([voltage_a, voltage_b], vref, vknee, gout)
        return (current_a / shape_a + current_b / shape_b) / 2

    supplies = [entry for entry in main if entry[0] == "supply"]
    low, high = supplies[0], supplies[1]
    av = supply_coefficient((low[1], at_vref(low)), (high[1], at_vref(high)), reference)

    temperatures = sorted(runs)
    at, bt = temperature_coefficients(
        temperatures, [at_vref(runs[temperature][0]) for temperature in temperatures]
    )

    return {
        "iu": unit_current(reference, FIXED_UNITS),
        "av": av,
        "at": at,
        "bt": bt,
        "vfit": REFERENCE_SUPPLY,
        "tfit": REFERENCE_TEMPERATURE,
        "vref": vref,
        "vknee": vknee,
        "gout": gout,
    }


# COMPARISON RUN


def counter_sources(supply):
    lines = []
    for bit in range(BITS):
        weight = 1 << bit
        delay = SETTLE_TIME + weight * CODE_SLOT
        width = weight * CODE_SLOT - EDGE_TIME
        period = 2 * weight * CODE_SLOT
        lines.append(
            f"Vt{bit} T{bit} 0 PULSE(0 {number(supply)} {number(delay)} {number(EDGE_TIME)} "
            f"{number(EDGE_TIME)} {number(width)} {number(period)})"
        )
    for bit in reversed(range(BITS)):
        lines.append(f"Rtrim{bit} T{bit} TRIM{bit} 1k")
        lines.append(f"Rtrim{bit}_model T{bit} TRIM{bit}_MODEL 1k")
    return "\n".join(lines)


def compare_run(header, netlist, workdir, card, model_name):
    check_files(header, netlist, TOP_NETLIST, ROUTES, NEXT_STAGE, card, OSDI)
    deck = Path(workdir) / "model_compare.sp"
    deck.write_text(
        COMPARE_DECK.format(
            title="virga_bias model against the transistors over 32 trim codes",
            header=Path(header).resolve(),
            netlist=Path(netlist).resolve(),
            top=TOP_NETLIST,
            routes=ROUTES,
            next_stage=NEXT_STAGE,
            card=Path(card).resolve(),
            ramp=number(RAMP_TIME),
            supply=number(REFERENCE_SUPPLY),
            counter=counter_sources(REFERENCE_SUPPLY),
            model=model_name,
            osdi=OSDI,
        )
    )

    trims = [f"v(t{bit})" for bit in range(BITS)]
    meters = ["i(vmeter_a)", "i(vmeter_b)", "i(vmeter_model_a)", "i(vmeter_model_b)"]
    stop = SETTLE_TIME + CODES * CODE_SLOT
    session = NgspiceSession(deck.name, workdir)
    try:
        session.command()
        session.command(
            "delete all",
            f"option temp={number(REFERENCE_TEMPERATURE)}",
            "save " + " ".join(trims + meters),
            f"tran {number(MAX_STEP)} {number(stop)} 0 {number(MAX_STEP)} uic",
        )
        data = session.vectors(*trims, *meters)
    finally:
        session.close()
        deck.with_suffix(".log").write_text("\n".join(session.log) + "\n")

    transistor, model = {}, {}
    for code in range(CODES):
        end = SETTLE_TIME + (code + 1) * CODE_SLOT
        levels = [window_average(data["time"], data[name], end - WINDOW, end) for name in trims]
        applied = sum(1 << bit for bit, level in enumerate(levels) if level > REFERENCE_SUPPLY / 2)
        if any(0.1 * REFERENCE_SUPPLY < level < 0.9 * REFERENCE_SUPPLY for level in levels) or applied != code:
            raise SimulationError(f"slot {code} reads trim levels {levels}, not code {code}")
        currents = [window_average(data["time"], data[name], end - WINDOW, end) for name in meters]
        check_currents(f"code {code}", *currents)
        transistor[code] = tuple(currents[:2])
        model[code] = tuple(currents[2:])
    return transistor, model


# BENCH


def bench_figures(header, netlist, workdir):
    workdir = Path(workdir)
    runs = fit_runs(header, netlist, workdir)
    write_fit_table(workdir / "model_fit.csv", runs)
    parameters = fit_parameters(runs)

    card = workdir / "virga_bias_model.spice"
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    card.write_text(model_card(parameters, f"virga_bias model fitted at corner {corner}"))

    transistor, model = compare_run(header, netlist, workdir, card, "virga_bias_fit")
    write_compare(workdir / "compare.csv", transistor, model)
    error, code, output = worst_error(transistor, model)

    return {
        "max_error_pct": error,
        "worst_code": code,
        "worst_output_b": int(output == "B"),
        "iu_na": parameters["iu"] * 1e9,
        "av_pct_per_v": parameters["av"] * 100,
        "at_ppm_per_c": parameters["at"] * 1e6,
        "bt_ppm_per_c2": parameters["bt"] * 1e6,
        "vknee_mv": parameters["vknee"] * 1e3,
        "gout_pct_per_v": parameters["gout"] * 100,
    }


def bench_main():
    try:
        figures = bench_figures(
            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
        )
    except Exception:
        print_figures({"max_error_pct": FAILED_FIGURE})
        print("model bench failed", file=sys.stderr)
        traceback.print_exc()
        return 1
    print_figures(figures)
    return 0

import argparse
import os
import re
import sys
import traceback
from pathlib import Path

import numpy as np

from .instrument import Instrument, PINS, check_pin
from .measure import window_average, worst_spread_pct
from .ngspice import NgspiceSession, SimulationError
from .procedure import (
    CODE_MAX,
    CODE_MIN,
    FORCE_VOLTAGE,
    NOMINAL_CODE,
    SENSE_RESISTANCE,
    error_pct,
    trim,
)

ROOT = Path(__file__).resolve().parent.parent
TOP_NETLIST = ROOT / "design" / "virga_bias.spice"
NEXT_STAGE = ROOT / "benches" / "next_stage.inc"
ROUTES = ROOT / "benches" / "routes.inc"

# PRODUCTION CONDITIONS
TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 1.8
DRIFT_TEMPERATURES = (0.0, 10.0, 20.0, 27.0, 30.0, 40.0, 50.0, 60.0, 70.0)

# BENCH TIMING
RAMP_TIME = 10e-6
STARTUP_TIME = 250e-6  # start-up takes up to about 150 us at ss
EDGE_TIME = 1e-9
APERTURE = 10e-6  # readings and currents are means over the last 10 us
LOAD_SETTLE_TIME = 100e-6
DRIFT_SETTLE_TIME = 400e-6
MAX_STEP = 2e-6
PAUSE_GRID = 10e-6  # waits round up to this grid
TRIM_HORIZON = 500e-6
RUN_LIMIT = 50e-3  # tran stop time, never reached because every run is paused first
TIME_TOLERANCE = 1e-12

# TESTER RELAYS
CLOSED = 1.0
OPEN = 1e12

FAILED_FIGURE = 999.0

DECK = """\
virga_bias production trim testbench
.include {header}
.include {netlist}
.include {top}
.include {routes}
.include {next_stage}

* SUPPLY
Vsupply SUPPLY 0 PWL(0 0 {ramp} {supply})
Rsupply SUPPLY VDD 10
Vground VSS 0 0

* MACRO
Renable SUPPLY EN 1k
Xdut VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN PG PG virga_bias_routed

* TRIM PINS
{trim_pins}
{outputs}
* A relay or code change at a pause makes trapezoidal integration ring until the
* next breakpoint, so the bench integrates with Gear.
.option method=gear

.control
set num_threads=1
set numdgt=15
.endc
.end
"""

OUTPUT = """
* OUTPUT {pin}
Vmeter_{name} I{pin}_M IOUT{pin} 0
Rlink_{name} I{pin}_M LOAD_{pin} {closed} $ next-stage relay, closed
Xl{name} LOAD_{pin} VDD VSS next_stage
Rprobe_{name} I{pin}_M SENSE_{pin} {open} $ tester relay, open
Rsense_{name} FORCE_{pin} SENSE_{pin} {sense}
Vforce_{name} FORCE_{pin} 0 {force}
"""


def number(value):
    return f"{value:.12g}"


def code_bits(code):
    if isinstance(code, bool) or not isinstance(code, int) or not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"trim code {code!r} is not an integer in {CODE_MIN}..{CODE_MAX}")
    return [(code >> bit) & 1 for bit in range(5)]


def write_deck(path, header, netlist):
    for source in (header, netlist, TOP_NETLIST, ROUTES, NEXT_STAGE):
        if not Path(source).is_file():
            raise SimulationError(f"missing netlist file {source}")

    trim_pins = []
    for bit, level in reversed(list(enumerate(code_bits(NOMINAL_CODE)))):
        trim_pins.append(f"Vtrim{bit} DRIVE{bit} 0 PWL(0 0 {number(RAMP_TIME)} {number(level * TRIM_SUPPLY)})")
        trim_pins.append(f"Rtrim{bit} DRIVE{bit} TRIM{bit} 1k")
    outputs = "".join(
        OUTPUT.format(
            pin=pin,
            name=pin.lower(),
            closed=number(CLOSED),
            open=number(OPEN),
            sense=number(SENSE_RESISTANCE),
            force=number(FORCE_VOLTAGE),
        )
        for pin in PINS
    )
    Path(path).write_text(
        DECK.format(
            header=Path(header).resolve(),
            netlist=Path(netlist).resolve(),
            top=TOP_NETLIST,
            routes=ROUTES,
            next_stage=NEXT_STAGE,
            ramp=number(RAMP_TIME),
            supply=number(TRIM_SUPPLY),
            trim_pins="\n".join(trim_pins),
            outputs=outputs,
        )
    )


class BenchCircuit:
    """The macro in its testbench, simulated by one ngspice process.

    Every power-up starts a new transient in the same process, so the circuit is
    parsed once and keeps one mismatch draw. Within a power-up the transient is
    paused and resumed, never restarted, so code changes and tester moves act on
    the state that the earlier steps left.
    """

    def __init__(self, header, netlist, workdir, deck_name="trim.sp"):
        self.workdir = Path(workdir)
        deck = self.workdir / deck_name
        write_deck(deck, header, netlist)
        self.log_path = deck.with_suffix(".log")
        self.session = NgspiceSession(deck.name, self.workdir)
        try:
            self.session.command()
        except SimulationError:
            self.close()
            raise
        self.pauses = []
        self.stop_numbers = []
        self.position = None
        self.plot = None
        self.supply = None
        self.trim_points = {}
        self.levels = {}
        self.tester = {pin: False for pin in PINS}

    @property
    def time(self):
        if self.position is None or self.position < 0:
            return None
        return self.pauses[self.position]

    # TRANSIENT CONTROL

    def power_up(self, code, temperature, supply, horizon, first_pause=STARTUP_TIME):
        self.supply = supply
        self.levels = dict(enumerate(code_bits(code)))
        self.trim_points = {
            bit: [0.0, 0.0, RAMP_TIME, level * supply] for bit, level in self.levels.items()
        }
        self.tester = {pin: False for pin in PINS}

        # Every pause of this power-up is declared before the tran starts, where
        # ngspice makes each stop on time a breakpoint: each grid point, then the
        # end of an edge that may start there.
        steps = int(np.ceil((horizon - first_pause) / PAUSE_GRID - 1e-9))
        self.pauses = []
        for step in range(steps + 1):
            grid_point = float(number(first_pause + step * PAUSE_GRID))
            self.pauses.append(grid_point)
            if step < steps:
                self.pauses.append(float(number(grid_point + EDGE_TIME)))

        commands = [
            "delete all",
            f"option temp={number(temperature)}",
            f"alter @Vsupply[pwl] = [ 0 0 {number(RAMP_TIME)} {number(supply)} ]",
        ]
        commands += [self._trim_alter(bit) for bit in self.levels]
        for pin in PINS:
            commands += self._relay_alters(pin)
        commands.append("save " + " ".join(self._saved_vectors()))
        # Stops are "ge" and each is deleted once passed, because an "eq" stop on
        # time can miss its pause (seen after a code change) and let the run go on
        # to its end.
        commands += [f"stop when time ge {number(pause)}" for pause in self.pauses]
        self.session.command(*commands)
        self.stop_numbers = self._stop_numbers()

        # uic: the supply and trim pins start at 0 V with the macro off, so the
        # run starts from zero node voltages, the tester's pins at their levels,
        # instead of an operating point found by gmin stepping (about 14 s).
        self.session.command(f"tran {number(MAX_STEP)} {number(RUN_LIMIT)} 0 {number(MAX_STEP)} uic")
        self.plot = self.session.variable("curplot")
        self.position = -1
        self._catch_up()
        if self.position != 0:
            raise SimulationError(f"power-up paused at {self.time} s, not at {first_pause} s")

    def advance(self, seconds):
        self._check_running()
        if not seconds > 0.0:
            raise ValueError(f"cannot wait {seconds} s")
        target = self.time + seconds - TIME_TOLERANCE
        while self.time < target:
            if self.position + 1 >= len(self.pauses):
                raise SimulationError(f"waiting past the last declared pause at {self.time} s")
            self.session.command("resume")
            self._catch_up()

    def set_code(self, code):
        self._check_running()
        commands = []
        for bit, level in enumerate(code_bits(code)):
            if level != self.levels[bit]:
                old = self.levels[bit] * self.supply
                new = level * self.supply
                self.trim_points[bit] += [self.time, old, self.time + EDGE_TIME, new]
                self.levels[bit] = level
                commands.append(self._trim_alter(bit))
        if commands:
            self.session.command(*commands)

    def connect_tester(self, pin):
        self._move_tester(pin, True)

    def disconnect_tester(self, pin):
        self._move_tester(pin, False)

    # READINGS

    def sense_voltage(self, pin):
        name = check_pin(pin).lower()
        if not self.tester[pin]:
            raise SimulationError(f"tester is not connected to output {pin}")
        force, sense = self._means(f"v(force_{name})", f"v(sense_{name})")
        return force - sense

    def pin_current(self, pin):
        name = check_pin(pin).lower()
        if self.tester[pin]:
            raise SimulationError(f"tester is still connected to output {pin}")
        (current,) = self._means(f"i(vmeter_{name})")
        return current

    def close(self):
        self.session.close()
        self.log_path.write_text("\n".join(self.session.log) + "\n")

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    # INTERNALS

    def _saved_vectors(self):
        vectors = []
        for pin in PINS:
            name = pin.lower()
            vectors += [f"v(force_{name})", f"v(sense_{name})", f"i(vmeter_{name})"]
        return vectors

    def _trim_alter(self, bit):
        points = " ".join(number(value) for value in self.trim_points[bit])
        return f"alter @Vtrim{bit}[pwl] = [ {points} ]"

    def _relay_alters(self, pin):
        name = pin.lower()
        link, probe = (OPEN, CLOSED) if self.tester[pin] else (CLOSED, OPEN)
        return [f"alter Rlink_{name} = {number(link)}", f"alter Rprobe_{name} = {number(probe)}"]

    def _move_tester(self, pin, connected):
        check_pin(pin)
        self._check_running()
        if self.tester[pin] != connected:
            self.tester[pin] = connected
            self.session.command(*self._relay_alters(pin))

    def _check_running(self):
        if self.position is None or self.position < 0:
            raise SimulationError("the circuit has not been powered up")

    def _stop_numbers(self):
        numbers = []
        for line in self.session.command("status"):
            match = re.match(r"^(\d+)\s+stop when time >= (\S+)\s*$", line.strip())
            if match:
                numbers.append(int(match.group(1)))
        if len(numbers) != len(self.pauses):
            raise SimulationError(f"ngspice holds {len(numbers)} pauses, {len(self.pauses)} were declared")
        return numbers

    def _now(self):
        plot = self.session.variable("curplot")
        if plot != self.plot:
            raise SimulationError(f"transient moved from plot {self.plot} to {plot}")
        return self.session.value("time[length(time)-1]")

    def _catch_up(self):
        now = self._now()
        passed = [
            index for index in range(self.position + 1, len(self.pauses))
            if self.pauses[index] <= now + TIME_TOLERANCE
        ]
        if not passed:
            raise SimulationError(f"transient paused at {now} s before any declared pause")
        if now - self.pauses[passed[-1]] > MAX_STEP:
            raise SimulationError(f"transient ran on to {now} s past the pause at {self.pauses[passed[-1]]} s")
        self.session.command("delete " + " ".join(str(self.stop_numbers[index]) for index in passed))
        self.position = passed[-1]

    def _check_time(self):
        now = self._now()
        if not 0.0 <= now - self.time <= MAX_STEP:
            raise SimulationError(f"transient is at {now} s, not at the pause at {self.time} s")

    def _means(self, *vectors):
        self._check_time()
        data = self.session.vectors(*vectors)
        end = data["time"][-1]
        if not 0.0 <= end - self.time <= MAX_STEP:
            raise SimulationError(f"vectors end at {end} s, not at the pause at {self.time} s")
        return [window_average(data["time"], data[vector], end - APERTURE, end) for vector in vectors]


class NgspiceInstrument(Instrument):
    """The tester as seen by the procedure, with an optional gain error."""

    def __init__(self, circuit, gain=1.0):
        self.circuit = circuit
        self.gain = gain

    def set_code(self, code):
        self.circuit.set_code(code)

    def connect_tester(self, pin):
        self.circuit.connect_tester(pin)

    def disconnect_tester(self, pin):
        self.circuit.disconnect_tester(pin)

    def wait(self, seconds):
        self.circuit.advance(seconds)

    def read_output(self, pin):
        return self.gain * self.circuit.sense_voltage(pin)


# BENCHES


def trim_figures(header, netlist, workdir, gain=1.0):
    with BenchCircuit(header, netlist, workdir, "trim.sp") as circuit:
        circuit.power_up(NOMINAL_CODE, TRIM_TEMPERATURE, TRIM_SUPPLY, TRIM_HORIZON)
        result = trim(NgspiceInstrument(circuit, gain))

        # Judge the pins with the next stages back in place, because the
        # procedure's own readings would hide a scale error of the tester.
        circuit.advance(LOAD_SETTLE_TIME)
        current_a = circuit.pin_current("A")
        current_b = circuit.pin_current("B")
        process_id = circuit.session.process_id

    return {
        "error_a_pct": error_pct(current_a),
        "error_b_pct": error_pct(current_b),
        "code": result.code,
        "read_16_na": result.current_16 * 1e9,
        "procedure_pass": int(result.passed),
    }, {"result": result, "current_a": current_a, "current_b": current_b, "process_id": process_id}


def drift_figures(header, netlist, workdir, supply, temperatures=DRIFT_TEMPERATURES):
    currents = {pin: [] for pin in PINS}
    with BenchCircuit(header, netlist, workdir, "drift.sp") as circuit:
        circuit.power_up(NOMINAL_CODE, TRIM_TEMPERATURE, TRIM_SUPPLY, TRIM_HORIZON)
        result = trim(NgspiceInstrument(circuit))

        for temperature in temperatures:
            circuit.power_up(result.code, temperature, supply, DRIFT_SETTLE_TIME, DRIFT_SETTLE_TIME)
            for pin in PINS:
                currents[pin].append(circuit.pin_current(pin))

    figures = {
        "total_pct": worst_spread_pct(temperatures, currents["A"], currents["B"]),
        "code": result.code,
    }
    return figures, {"result": result, "temperatures": list(temperatures), "currents": currents}


def write_drift_table(path, record):
    lines = ["temperature_c,output_a_na,output_b_na"]
    for temperature, current_a, current_b in zip(
        record["temperatures"], record["currents"]["A"], record["currents"]["B"], strict=True
    ):
        lines.append(f"{temperature:g},{current_a * 1e9:.6f},{current_b * 1e9:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


FAILED = {
    "trim": {"error_a_pct": FAILED_FIGURE, "error_b_pct": FAILED_FIGURE},
    "drift": {"total_pct": FAILED_FIGURE},
}


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m virga_trim")
    parser.add_argument("bench", choices=sorted(FAILED))
    arguments = parser.parse_args(argv)

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        if arguments.bench == "trim":
            figures, _ = trim_figures(header, netlist, workdir)
        else:
            figures, record = drift_figures(header, netlist, workdir, float(os.environ["SIGNOFF_VDD"]))
            write_drift_table(Path(workdir) / "drift.csv", record)
    except Exception:
        print_figures(FAILED[arguments.bench])
        print(f"{arguments.bench} bench failed", file=sys.stderr)
        traceback.print_exc()
        return 1

    print_figures(figures)
    return 0

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from virga_trim.bench import drift_figures, trim_figures
from virga_trim.lot import write_header, write_spiceinit

pytestmark = pytest.mark.slow

ROOT = Path(__file__).resolve().parent.parent


def write_cells(path):
    configuration = tomllib.loads((ROOT / "signoff" / "virga_bias.toml").read_text())
    library = configuration["library"]
    lines = ["* leaf cells for the trim tests"]
    lines += [f".include {ROOT / library['schematic'].format(cell=cell)}" for cell in library["cells"]]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def typical(tmp_path):
    # the kit's ngspice mode, as signoff runs the benches
    write_spiceinit(tmp_path)
    return write_header(tmp_path / "header.spice", seed=1, mismatch=0), write_cells(tmp_path / "cells.spice")


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


# NOMINAL TRIM


def test_typical_trim_through_the_command(typical, tmp_path):
    header, cells = typical
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells))
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    run = subprocess.run(
        [sys.executable, "-m", "virga_trim", "trim"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
    )
    assert run.returncode == 0, run.stderr
    figures = figures_of(run.stdout)

    assert abs(figures["error_a_pct"]) < 4.0
    assert abs(figures["error_b_pct"]) < 4.0
    assert figures["code"] in range(32)
    assert figures["procedure_pass"] == 1


# TESTER SCALE ERROR


@pytest.mark.parametrize("gain", [0.9, 1.1])
def test_scaled_tester_shows_in_the_pin_currents(typical, tmp_path, gain):
    header, cells = typical
    figures, details = trim_figures(header, cells, tmp_path, gain=gain)

    # A tester reading 0.9 of the truth picks a code 11 % high, and 1.1 one 9 % low.
    # A step is 2.4 %, so the pins land within 3 % of that.
    expected = (1.0 / gain - 1.0) * 100.0
    assert figures["error_a_pct"] == pytest.approx(expected, abs=3.0)
    assert figures["error_b_pct"] == pytest.approx(expected, abs=3.0)

    # The procedure sees its own scaled readings and still passes the part.
    assert details["result"].passed
    assert figures["procedure_pass"] == 1


# ONE PROCESS, ONE DRAW


def plain_deck(header, cells, code):
    levels = [(code >> bit) & 1 for bit in range(5)]
    lines = [
        "trim code applied from power-up",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT / 'design' / 'virga_bias.spice'}",
        f".include {ROOT / 'benches' / 'routes.inc'}",
        f".include {ROOT / 'benches' / 'next_stage.inc'}",
        "Vsupply SUPPLY 0 PWL(0 0 10u 1.8)",
        "Rsupply SUPPLY VDD 10",
        "Vground VSS 0 0",
        "Renable SUPPLY EN 1k",
        "Xdut VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN PG PG virga_bias_routed",
    ]
    for bit, level in enumerate(levels):
        lines += [f"Vtrim{bit} DRIVE{bit} 0 PWL(0 0 10u {1.8 * level})", f"Rtrim{bit} DRIVE{bit} TRIM{bit} 1k"]
    lines += [
        "Vmeter_a IA_M IOUTA 0",
        "Xla IA_M VDD VSS next_stage",
        "Vmeter_b IB_M IOUTB 0",
        "Xlb IB_M VDD VSS next_stage",
        ".option method=gear",
        ".control",
        "set num_threads=1",
        "save i(vmeter_a) i(vmeter_b)",
        "tran 2u 450u 0 2u",
        "meas tran current_a avg i(vmeter_a) from=440u to=450u",
        "meas tran current_b avg i(vmeter_b) from=440u to=450u",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_reads_share_one_mismatch_draw(tmp_path):
    write_spiceinit(tmp_path)
    header = write_header(tmp_path / "header.spice", seed=3, mismatch=1)
    cells = write_cells(tmp_path / "cells.spice")
    figures, details = trim_figures(header, cells, tmp_path)

    # The same seed run afresh with the chosen code from power-up must give the
    # same pin currents, which holds only if every read saw this one draw.
    deck = tmp_path / "plain.sp"
    deck.write_text(plain_deck(header, cells, int(figures["code"])))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    plain = {
        name: float(value)
        for name, value in re.findall(r"^(current_[ab])\s*=\s*(\S+)", run.stdout, re.MULTILINE)
    }
    assert plain["current_a"] == pytest.approx(details["current_a"], rel=5e-4)
    assert plain["current_b"] == pytest.approx(details["current_b"], rel=5e-4)

    # mismatch acts: the two outputs of one part differ
    assert abs(details["current_a"] - details["current_b"]) > 1e-4 * details["current_a"]


# DRIFT


def test_short_drift_run(typical, tmp_path):
    header, cells = typical
    figures, details = drift_figures(header, cells, tmp_path, supply=1.8, temperatures=(0.0, 27.0, 70.0))

    currents = details["currents"]["A"] + details["currents"]["B"]
    assert all(50e-9 < current < 150e-9 for current in currents)
    spread_a = (max(details["currents"]["A"]) - min(details["currents"]["A"])) / details["currents"]["A"][1] * 100
    assert figures["total_pct"] >= spread_a
    assert 0.0 < figures["total_pct"] < 50.0

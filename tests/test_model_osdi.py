import re
import subprocess
from pathlib import Path

import pytest

from virga_model.fit import knee_shape

pytestmark = pytest.mark.slow

ROOT = Path(__file__).resolve().parent.parent

# odd values, so that a factor or a swapped term cannot pass by chance
CARD = {
    "iu": 2.3e-9,
    "av": 0.04,
    "at": 1.1e-3,
    "bt": 6e-6,
    "vfit": 1.8,
    "tfit": 27.0,
    "vref": 0.9,
    "vknee": 0.05,
    "gout": 0.02,
}
CODES = (0, 1, 2, 4, 8, 16, 13, 31)


def deck(osdi, code, supply, temperature, pin_a, pin_b, enable=None):
    card = " ".join(f"{name}={value:g}" for name, value in CARD.items())
    lines = [
        "virga_bias model at one code",
        f".model card virga_bias {card}",
        f"Vsupply VDD 0 {supply:g}",
    ]
    lines += [f"Vtrim{bit} TRIM{bit} 0 {supply * ((code >> bit) & 1):g}" for bit in range(5)]
    lines += [f"Venable EN 0 {supply if enable is None else enable:g}"]
    lines += [
        f"Vmeter_a PIN_A 0 {pin_a:g}",
        f"Vmeter_b PIN_B 0 {pin_b:g}",
        "Nmodel VDD 0 PIN_A PIN_B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN card",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        f"option temp={temperature:g}",
        "op",
        "let sink_a = -i(vmeter_a)",
        "let sink_b = -i(vmeter_b)",
        "print sink_a sink_b",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    # compiled here from the source, so the test sees the model as written
    path = tmp_path_factory.mktemp("model") / "virga_bias.osdi"
    run = subprocess.run(
        ["openvaf", str(ROOT / "model" / "virga_bias.va"), "-o", str(path)], capture_output=True, text=True
    )
    assert run.returncode == 0, run.stdout + run.stderr
    assert path.is_file(), "openvaf wrote no .osdi"
    return path


def simulate(osdi, tmp_path, code, supply=1.8, temperature=27.0, pin_a=0.9, pin_b=0.9, enable=None):
    path = tmp_path / "model.sp"
    path.write_text(deck(osdi, code, supply, temperature, pin_a, pin_b, enable))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    values = dict(re.findall(r"^(sink_[ab])\s*=\s*(\S+)", run.stdout, re.MULTILINE))
    assert set(values) == {"sink_a", "sink_b"}, run.stdout
    return float(values["sink_a"]), float(values["sink_b"])


def expected(code, supply=1.8, temperature=27.0, pin=0.9):
    delta = temperature - 27.0
    return (
        CARD["iu"] * (29 + code)
        * (1 + CARD["av"] * (supply - 1.8))
        * (1 + CARD["at"] * delta + CARD["bt"] * delta ** 2)
        * float(knee_shape(pin, CARD["vref"], CARD["vknee"], CARD["gout"]))
    )


@pytest.mark.parametrize("code", CODES)
def test_every_bit_weight_and_order(osdi, tmp_path, code):
    current_a, current_b = simulate(osdi, tmp_path, code)
    assert current_a == pytest.approx(CARD["iu"] * (29 + code), rel=1e-6)
    assert current_b == pytest.approx(CARD["iu"] * (29 + code), rel=1e-6)


@pytest.mark.parametrize("supply", [1.62, 1.98])
@pytest.mark.parametrize("code", [0, 21])
def test_supply_term_and_threshold_at_half_supply(osdi, tmp_path, code, supply):
    current_a, _ = simulate(osdi, tmp_path, code, supply=supply)
    assert current_a == pytest.approx(expected(code, supply=supply), rel=1e-6)


@pytest.mark.parametrize("temperature", [0.0, 70.0])
def test_temperature_term(osdi, tmp_path, temperature):
    current_a, _ = simulate(osdi, tmp_path, 13, temperature=temperature)
    assert current_a == pytest.approx(expected(13, temperature=temperature), rel=1e-6)


def test_outputs_follow_their_own_pins(osdi, tmp_path):
    current_a, current_b = simulate(osdi, tmp_path, 13, pin_a=0.1, pin_b=1.3)
    assert current_a == pytest.approx(expected(13, pin=0.1), rel=1e-6)
    assert current_b == pytest.approx(expected(13, pin=1.3), rel=1e-6)
    assert current_a < 0.95 * current_b


# ENABLE

def test_enable_low_turns_both_sinks_off(osdi, tmp_path):
    current_a, current_b = simulate(osdi, tmp_path, 31, enable=0.0)
    assert abs(current_a) < 1e-6 * CARD["iu"]
    assert abs(current_b) < 1e-6 * CARD["iu"]


@pytest.mark.parametrize("supply", [1.62, 1.98])
def test_enable_threshold_at_half_supply(osdi, tmp_path, supply):
    # exactly at VDD/2 the smooth threshold passes half the current
    current_a, current_b = simulate(osdi, tmp_path, 13, supply=supply, enable=supply / 2)
    assert current_a == pytest.approx(0.5 * expected(13, supply=supply), rel=1e-6)
    assert current_b == pytest.approx(0.5 * expected(13, supply=supply), rel=1e-6)

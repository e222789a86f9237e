import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_output_mirror", ROOT / "design" / "gen_output_mirror.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_output_mirror_matches_its_generator():
    generator = load_generator()
    committed = (ROOT / "design" / "vb_output_mirror.spice").read_text()
    assert committed == generator.netlist()


def test_output_mirror_unit_count():
    # 36 input units and 29 + 1 + 2 + 4 + 8 + 16 units on each output, two devices a unit
    devices = [line for line in load_generator().netlist().splitlines() if line.startswith("X")]
    assert len(devices) == 2 * (36 + 2 * 60)
    assert not any(" m=" in line or "mult=" in line for line in devices)

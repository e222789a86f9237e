import importlib.util
import re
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


def drawing():
    return (ROOT / "layout" / "vb_output_mirror.tcl").read_text()


def test_drawing_has_the_generator_unit_counts():
    generator = load_generator()
    table = re.search(r"^set units \{([^}]*)\}", drawing(), re.M).group(1).split()
    units = dict(zip(table[::2], map(int, table[1::2])))
    expected = {"FIX": generator.FIXED_UNITS}
    expected.update({f"B{bit}": 2 ** bit for bit in range(generator.BITS)})
    assert units == expected


def test_drawing_has_the_generator_device_sizes():
    generator = load_generator()
    sizes = dict(re.findall(r"^device vb_output_mirror_(\w+) +\{(w \S+ l \S+)", drawing(), re.M))
    assert sizes == {
        "unit": f"w {generator.MIRROR_W:g} l {generator.MIRROR_L:g}",
        "cascode": f"w {generator.CASCODE_W:g} l {generator.CASCODE_L:g}",
    }

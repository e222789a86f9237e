import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import route_caps  # noqa: E402

CASE = ROOT / "tests" / "cases" / "route_caps"


def copy_case(tmp_path):
    target = tmp_path / "case"
    shutil.copytree(CASE, target)
    return target


def values(case):
    return dict(route_caps.annotate(case / "design.spice", case / "extracted", case / "routes.inc"))


# KNOWN ANSWER

def test_known_routes():
    # g: 51.2 fF in the top, 17.5 fF in leaf_a (its G to D coupling is gone
    # once the top joins them) and 8 fF in leaf_b; 3 fF more to VDD than the
    # leaves hold. OUT: 4 fF in the top, 3 fF in leaf_b.
    found = values(CASE)
    assert found["CG"] == pytest.approx(22.7e-15, abs=1e-18)
    assert found["CGV"] == pytest.approx(3.0e-15, abs=1e-18)
    assert found["CD"] == 0.0
    assert found["CO"] == pytest.approx(1.0e-15, abs=1e-18)


def test_without_vdd_capacitor_all_goes_to_vss(tmp_path):
    case = copy_case(tmp_path)
    routes = case / "routes.inc"
    routes.write_text(routes.read_text().replace("CGV G   VDD 1f\n", ""))
    assert values(case)["CG"] == pytest.approx(25.7e-15, abs=1e-18)


def test_script_prints_every_capacitor():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "route_caps.py"),
                             "--design", str(CASE / "design.spice"), "--routes", str(CASE / "routes.inc"),
                             "--extracted", str(CASE / "extracted")],
                            capture_output=True, text=True, check=True)
    assert result.stdout.splitlines() == ["CG = 22.7 fF", "CGV = 3.0 fF", "CD = 0.0 fF", "CO = 1.0 fF"]


# BAD INPUT

def test_missing_leaf_extraction_fails(tmp_path):
    case = copy_case(tmp_path)
    (case / "extracted" / "leaf_b.spice").unlink()
    with pytest.raises(FileNotFoundError):
        values(case)


def test_garbled_capacitance_fails(tmp_path):
    case = copy_case(tmp_path)
    top = case / "extracted" / "virga_bias.spice"
    top.write_text(top.read_text().replace("C1 g VDD 9f", "C1 g VDD 9x"))
    with pytest.raises(ValueError):
        values(case)


def test_capacitor_on_unknown_net_fails(tmp_path):
    case = copy_case(tmp_path)
    routes = case / "routes.inc"
    routes.write_text(routes.read_text().replace("CO  OUT VSS", "CO  OUTX VSS"))
    with pytest.raises(ValueError):
        values(case)


def test_leaf_with_other_ports_fails(tmp_path):
    case = copy_case(tmp_path)
    leaf = case / "extracted" / "leaf_b.spice"
    leaf.write_text(leaf.read_text().replace(".subckt leaf_b VDD G", ".subckt leaf_b VDD VSS G"))
    with pytest.raises(ValueError):
        values(case)

import numpy as np
import pytest

from virga_trim import bench
from virga_trim.ngspice import NgspiceSession, SimulationError

RC_DECK = """\
rc charge for the session tests
Vin IN 0 PWL(0 0 1n 1)
R1 IN OUT 1k
C1 OUT 0 1n
.control
set num_threads=1
set numdgt=15
.endc
.end
"""


@pytest.fixture
def rc_session(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    session = NgspiceSession("rc.sp", tmp_path)
    session.command()
    yield session
    session.close()


# SESSION


def test_pause_keeps_one_transient(rc_session):
    rc_session.command("stop when time >= 1u", "tran 10n 5u 0 10n")
    first = rc_session.value("v(out)[length(time)-1]")
    rc_session.command("delete all", "resume")
    second = rc_session.value("v(out)[length(time)-1]")

    # tau is 1 us, so the node is at 1 - exp(-1) after 1 us and near 1 - exp(-5) at the end
    assert first == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert second == pytest.approx(1 - np.exp(-5), abs=0.01)
    assert rc_session.variable("curplot") == "tran1"
    assert rc_session.process.poll() is None


def test_vector_dump(rc_session):
    rc_session.command("tran 10n 5u 0 10n")
    data = rc_session.vectors("v(out)", "v(in)")
    assert list(data) == ["time", "v(out)", "v(in)"]
    assert np.all(np.diff(data["time"]) > 0)
    assert data["v(out)"][-1] == pytest.approx(1 - np.exp(-5), abs=0.01)


def test_vector_dump_of_a_dc_sweep(rc_session):
    rc_session.command("dc vin 0 2 0.5")
    data = rc_session.vectors("v(in)", scale="v-sweep")
    assert list(data) == ["v-sweep", "v(in)"]
    assert data["v-sweep"] == pytest.approx([0.0, 0.5, 1.0, 1.5, 2.0])
    assert data["v(in)"] == pytest.approx(data["v-sweep"])


def test_vector_dump_with_the_wrong_scale_raises(rc_session):
    rc_session.command("dc vin 0 2 0.5")
    with pytest.raises(SimulationError):
        rc_session.vectors("v(in)")


@pytest.mark.parametrize(
    "command",
    ["no_such_command", "print v(nowhere)", "tran 10n"],
)
def test_ngspice_complaints_raise(rc_session, command):
    with pytest.raises(SimulationError):
        rc_session.command(command)


def test_unknown_vector_dump_raises(rc_session):
    rc_session.command("tran 10n 5u 0 10n")
    with pytest.raises(SimulationError):
        rc_session.vectors("v(nowhere)")


def test_missing_include_raises(tmp_path):
    (tmp_path / "broken.sp").write_text(RC_DECK.replace("R1 IN OUT 1k", ".include no_such_file.spice\nR1 IN OUT 1k"))
    session = NgspiceSession("broken.sp", tmp_path)
    try:
        with pytest.raises(SimulationError):
            session.command()
    finally:
        session.close()


def test_dead_process_raises(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    session = NgspiceSession("rc.sp", tmp_path)
    session.close()
    with pytest.raises(SimulationError):
        session.command("print v(out)")


# BENCH FAILURES


def test_trim_bench_without_environment_prints_failing_figures(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["trim"]) != 0
    output = capsys.readouterr().out
    assert "error_a_pct = 999" in output
    assert "error_b_pct = 999" in output


def test_drift_bench_with_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["drift"]) != 0
    assert "total_pct = 999" in capsys.readouterr().out


def test_trim_bench_with_unloadable_models_fails(tmp_path, monkeypatch, capsys):
    # the header names a model file that does not exist, so ngspice cannot build the circuit
    header = tmp_path / "header.spice"
    header.write_text(".include /no/such/models.spice\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["trim"]) != 0
    output = capsys.readouterr().out
    assert "error_a_pct = 999" in output
    assert "code =" not in output


@pytest.mark.parametrize("code", [-1, 32, 13.0, True, "13"])
def test_bench_refuses_codes_outside_the_pins(code):
    with pytest.raises(ValueError):
        bench.code_bits(code)


def test_code_bits_order():
    assert bench.code_bits(13) == [1, 0, 1, 1, 0]
    assert bench.code_bits(16) == [0, 0, 0, 0, 1]

"""ngspice run helper tests."""

from pathlib import Path

import pytest

from navset import spice


def test_template_fills_every_field():
    text = spice.template("preset_op.sp", sources="* sources", control="0.01", vb="0.6")
    assert "VCTL VOP VON 0.01" in text
    assert "VBSRC VBSRC 0 0.6" in text
    assert "@" not in text


def test_template_refuses_a_missing_field_and_an_unknown_one():
    with pytest.raises(spice.SimulationError):
        spice.template("preset_op.sp", sources="* sources")
    with pytest.raises(spice.SimulationError):
        spice.template("preset_op.sp", sources="* sources", control="0", vb="0.6", colour="red")
    with pytest.raises(spice.SimulationError):
        spice.template("no_such_deck.sp")


def test_node_values_reads_hierarchical_names():
    log = "xfilter.vlg = 8.4578e-01\nvop = 7.0e-01\nn.xvco.xm1.nsg13#gp = 1.0\nfoo bar = 3\nlength = 12 and more\n"
    found = spice.node_values(log)
    assert found["xfilter.vlg"] == pytest.approx(0.84578)
    assert found["vop"] == pytest.approx(0.7)
    assert "foo bar" not in found and "length" not in found


def test_failures_catch_a_timestep_stop_and_a_failed_measure():
    assert spice.failures("doAnalyses: TRAN:  Timestep too small; time = 1e-6")
    assert spice.failures("meas tran tx when v(a)=1 rise=3 failed!")
    assert not spice.failures("tran simulation interrupted\ndoAnalyses: pause requested\n")


def conditions(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n.param vddd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return spice.Conditions("tt", "tt", 1.2, 1.2, 27.0, header, netlist, tmp_path)


def test_session_stops_and_resumes_an_rc_charge(tmp_path):
    session = spice.Session(conditions(tmp_path), "rc", "V1 in 0 1\nR1 in out 1k\nC1 out 0 1n\n")
    try:
        session.save("v(out)")
        session.advance(1e-6, "tran 1n 10u 0 10n uic")
        first = session.command("meas tran early find v(out) at=0.9u")
        session.advance(3e-6)
        second = session.command("meas tran late find v(out) at=2.9u")
        kept = session.command("display")
    finally:
        session.close()
    assert spice.values(first)["early"] == pytest.approx(1 - 2.718281828 ** -0.9, rel=1e-3)
    assert spice.values(second)["late"] == pytest.approx(1 - 2.718281828 ** -2.9, rel=1e-3)
    # only the saved vector and the time scale are kept, not v(in) or branch currents
    assert "out " in kept and " in " not in kept and "#branch" not in kept
    assert Path(tmp_path / "rc.log").read_text()
    assert spice.CPU["rc"] >= 0


def test_session_fails_on_an_ngspice_error(tmp_path):
    session = spice.Session(conditions(tmp_path), "broken", "V1 in 0 1\nR1 in out 1k\nC1 out 0 1n\n")
    with pytest.raises(spice.SimulationError):
        session.command("no_such_command_here")


# command bench entry

class Refused(RuntimeError):
    pass


def signoff_environment(monkeypatch, tmp_path):
    for name, value in (("CORNER", "tt"), ("PROCESS", "tt"), ("VDD", "1.2"), ("TEMP", "27"), ("HEADER", "h"),
                        ("NETLIST", "n"), ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


def test_bench_main_runs_the_bench_and_prints_its_cpu(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(spice, "CPU", {"a": 1.25, "b": 2.0})
    seen = []
    assert spice.bench_main("demo", lambda conditions: seen.append(conditions.folder)) == 0
    assert seen == [tmp_path]
    assert capsys.readouterr().out == "cpu_s = 3.25\n"


def test_bench_main_fails_on_a_bench_error_and_still_prints_cpu(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(spice, "CPU", {"a": 4.0})

    def bench(conditions):
        raise Refused("no figure")
    assert spice.bench_main("demo", bench, (Refused,)) == 1
    printed = capsys.readouterr()
    assert printed.out == "cpu_s = 4\n" and "demo: no figure" in printed.err


def test_bench_main_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert spice.bench_main("demo", lambda conditions: None) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_bench_main_lets_an_unexpected_error_through(tmp_path, monkeypatch):
    signoff_environment(monkeypatch, tmp_path)

    def bench(conditions):
        raise Refused("not a bench error here")
    with pytest.raises(Refused):
        spice.bench_main("demo", bench)

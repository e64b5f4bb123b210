import os

import pytest

import measure.logic
from measure.logic import count, main
from measure.waveform import MeasurementError

TESTBENCH_LOG = """\
mismatch at 1234.000 ns in freeze on DEC (clock): code 17 done 0, expected code 16 done 1
mismatch at 1244.000 ns in freeze on DEC (clock): code 18 done 0, expected code 16 done 1
checked 60209 clock edges
failures = 2
counter_tb.sv:356: $finish called at 602091000 (1ps)
"""


def fake_tools(folder, vvp_body):
    """iverilog and vvp stand-ins found ahead of the real ones; vvp gets the compiled file as $2."""
    for name, body in (("iverilog", "exit 0"), ("vvp", vvp_body)):
        tool = folder / name
        tool.write_text(f"#!/bin/sh\n{body}\n")
        tool.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def arguments(folder):
    """A run folder and stand-in sources, which the fake tools never read."""
    (folder / "stand_in.sv").write_text("module stand_in; endmodule\n")
    return ["--dir", str(folder / "run"), "--rtl", str(folder / "stand_in.sv"), "--model", str(folder / "stand_in.sv")]


def figures_of(printed):
    return dict(line.split(" = ") for line in printed.splitlines() if not line.startswith("note:"))


# PARSING

def test_count_of_a_known_log():
    assert count(TESTBENCH_LOG, "failures") == 2
    assert count("reset_unknowns = 0\n", "reset_unknowns") == 0
    assert count("reset_unknowns = 33\n", "reset_unknowns") == 33


@pytest.mark.parametrize("text", [
    "failures = two\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures =\n",
    "failures = 1\nfailures = 0\n",
    "checked 60209 clock edges\n",
    "",
])
def test_garbled_or_missing_count_fails(text):
    with pytest.raises(MeasurementError):
        count(text, "failures")


# RUNS

def test_both_figures_printed(tmp_path, monkeypatch, capsys):
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", fake_tools(tools, 'case "$2" in\n*reset*) echo "reset_unknowns = 5" ;;\n'
                                                  '*) echo "failures = 3" ;;\nesac'))
    assert main(arguments(tmp_path)) == 0
    assert figures_of(capsys.readouterr().out) == {"failures": "3", "reset_unknowns": "5"}


@pytest.mark.parametrize("vvp_body", [
    'echo "failures = 0"; echo "reset_unknowns = 0"; exit 1',
    'echo "failures = 0 reset_unknowns = 0"',
    "echo nothing",
])
def test_failed_or_garbled_run_prints_no_figure(tmp_path, monkeypatch, capsys, vvp_body):
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", fake_tools(tools, vvp_body))
    assert main(arguments(tmp_path)) == 1
    assert capsys.readouterr().out == ""


def test_run_past_the_time_limit_fails(tmp_path, monkeypatch, capsys):
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", fake_tools(tools, "exec sleep 5"))
    monkeypatch.setattr(measure.logic, "TIMEOUT_S", 0.5)
    assert main(arguments(tmp_path)) == 1
    assert "ran past" in capsys.readouterr().err


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog is not on PATH" in captured.err


def test_missing_counter_source_fails(tmp_path, monkeypatch, capsys):
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", fake_tools(tools, 'echo "failures = 0"'))
    assert main(["--dir", str(tmp_path / "run"), "--rtl", str(tmp_path / "absent.sv")]) == 1
    assert "missing" in capsys.readouterr().err

# ------------------------------------------------------------------------------
# test_command.py   Command-line failures as one line each
# ------------------------------------------------------------------------------

import copy
from pathlib import Path

import jigsaw.sim
from jigsaw.__main__ import main
from jigsaw.kit import Kit

CASES = Path(__file__).resolve().parent / "cases"


def one_line(capsys):
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1, lines
    assert "Traceback" not in lines[0]
    return lines[0]


def test_unknown_cell(capsys):
    assert main(["library", "sg13g2_nosuch_1"]) == 1
    assert one_line(capsys) == ("python -m jigsaw library: not in the ihp-sg13g2 cell list: "
                                "sg13g2_nosuch_1")


def test_missing_kit(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert main(["discover", "sg13g2_dfrbp_1"]) == 1
    assert one_line(capsys) == f"python -m jigsaw discover: kit ihp-sg13g2 not found at {tmp_path}/ihp-sg13g2"


def test_garbled_netlist(capsys, monkeypatch):
    monkeypatch.setattr(Kit, "spice", property(lambda self: CASES / "flow_no_length.spice"))
    assert main(["sample", "sg13g2_dfrbp_1"]) == 1
    line = one_line(capsys)
    assert line.startswith("python -m jigsaw sample: sg13g2_dfrbp_1: XN10")


def failing_ngspice(folder, monkeypatch):
    """An ngspice on PATH that fails at once, with no shared library beside it."""
    ngspice = folder / "bin" / "ngspice"
    ngspice.parent.mkdir()
    ngspice.write_text("#!/bin/sh\necho 'simulated failure' >&2\nexit 3\n")
    ngspice.chmod(0o755)
    monkeypatch.setenv("PATH", f"{ngspice.parent}:/usr/bin:/bin")


def test_failed_run(capsys, monkeypatch, tmp_path):
    settings = copy.deepcopy(jigsaw.sim.method())
    settings["simulation"]["engine"] = "batch"
    monkeypatch.setattr(jigsaw.sim, "method", lambda: settings)
    failing_ngspice(tmp_path, monkeypatch)
    assert main(["discover", "sg13g2_dfrbp_1"]) == 1
    line = one_line(capsys)
    assert line.startswith("python -m jigsaw discover: sg13g2_dfrbp_1: discovery transient failed")
    assert "exited 3" in line


def test_failed_session(capsys, monkeypatch, tmp_path):
    failing_ngspice(tmp_path, monkeypatch)
    assert main(["discover", "sg13g2_dfrbp_1"]) == 1
    line = one_line(capsys)
    assert line.startswith("python -m jigsaw discover: sg13g2_dfrbp_1: discovery transient failed")
    assert "the ngspice server has ended" in line and "no libngspice.so beside" in line


def test_rewrite_without_committed_library(capsys, monkeypatch, tmp_path):
    """The committed folder is moved to an empty one, so no committed file is touched."""
    from jigsaw import flow, workspace

    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(workspace, "ROOT", tmp_path)
    assert main(["rewrite", "sg13g2_dfrbp_2"]) == 1
    line = one_line(capsys)
    assert line.startswith("python -m jigsaw rewrite: sg13g2_dfrbp_2 has no committed Liberty at ")
    assert str(tmp_path) in line

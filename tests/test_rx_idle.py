import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rx_idle  # noqa: E402

CASES = Path(__file__).parent / "cases"


def bench(tmp_path, monkeypatch, log, op_file):
    """Run the bench's main() with ngspice replaced by a log and a printed operating point."""
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "0.7"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))

    def run(deck, folder, name):
        assert "optran 0 1 1 1e-13 1e-12 0" in deck
        shutil.copy(CASES / op_file, Path(folder) / "op.txt")
        return log
    monkeypatch.setattr(rx_idle, "run", run)
    return rx_idle.main()


def test_a_converged_operating_point(tmp_path, monkeypatch, capsys):
    assert bench(tmp_path, monkeypatch, rx_idle.DONE, "rx_idle_op.txt") == 0
    out = capsys.readouterr().out
    assert "converged = 1" in out
    assert "idle_vdd_ua = 179.6" in out
    assert "idle_vddc_ua = 8.8" in out
    assert "logic_mid_nodes = 0" in out


def test_the_transient_fallback_is_no_operating_point(tmp_path, monkeypatch, capsys):
    log = "Warning: source stepping failed\nNote: Transient op started\n" + rx_idle.DONE
    assert bench(tmp_path, monkeypatch, log, "rx_idle_op.txt") == 1
    assert "converged = 0" in capsys.readouterr().out


def test_an_impossible_operating_point_fails(tmp_path, monkeypatch, capsys):
    assert bench(tmp_path, monkeypatch, rx_idle.DONE, "rx_idle_op_impossible.txt") == 1
    assert "converged = 0" in capsys.readouterr().out


def test_a_garbled_print_fails(tmp_path, monkeypatch, capsys):
    assert bench(tmp_path, monkeypatch, rx_idle.DONE, "search_garbled.log") == 1
    assert "converged = 0" in capsys.readouterr().out

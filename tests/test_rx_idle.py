import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rx_idle  # noqa: E402

CASES = Path(__file__).parent / "cases"
FALLBACK = "Warning: source stepping failed\nNote: Transient op started\n" + rx_idle.DONE


def bench(tmp_path, monkeypatch, logs, op_file="rx_idle_op.txt"):
    """main() with ngspice replaced: LOGS holds each method's log in turn, every run prints OP_FILE."""
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "0.7"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        shutil.copy(CASES / op_file, Path(folder) / "op.txt")
        return logs[len(decks) - 1]
    monkeypatch.setattr(rx_idle, "run", run)
    return rx_idle.main(), decks


def test_the_default_limits_come_first(tmp_path, monkeypatch, capsys):
    status, decks = bench(tmp_path, monkeypatch, [rx_idle.DONE])
    assert status == 0
    out = capsys.readouterr().out
    assert "converged = 1" in out
    assert "op_method = 1" in out
    assert "idle_ua = 188.4" in out
    assert "idle_vdd_ua = 179.6" in out
    assert "idle_vddc_ua = 8.8" in out
    assert "idle_uw = 131.8" in out
    assert "logic_mid_nodes = 0" in out
    assert len(decks) == 1
    assert "optran 0 1 1 1e-13 1e-12 0" in decks[0]
    assert "klu" not in decks[0]


def test_the_longer_limits_follow_a_transient_fallback(tmp_path, monkeypatch, capsys):
    status, decks = bench(tmp_path, monkeypatch, [FALLBACK, rx_idle.DONE])
    assert status == 0
    assert "op_method = 2" in capsys.readouterr().out
    assert "klu itl1=1000 itl2=200" in decks[1]


def test_no_method_converges(tmp_path, monkeypatch, capsys):
    status, decks = bench(tmp_path, monkeypatch, [FALLBACK, FALLBACK])
    assert status == 1
    assert len(decks) == 2
    assert "converged = 0" in capsys.readouterr().out


@pytest.mark.parametrize("op_file", ["rx_idle_op_impossible.txt", "search_garbled.log", "rx_idle_op_no_vddc.txt"])
def test_an_impossible_garbled_or_partial_operating_point_fails(tmp_path, monkeypatch, capsys, op_file):
    status, _ = bench(tmp_path, monkeypatch, [rx_idle.DONE, rx_idle.DONE], op_file)
    assert status == 1
    out = capsys.readouterr().out
    assert "converged = 0" in out
    assert "idle_ua" not in out

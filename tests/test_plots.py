"""Committed plots stay small, and the eye montage keeps under the limit."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import eye_montage  # noqa: E402

LIMIT = 200 * 1024


def committed_pngs():
    listed = subprocess.run(["git", "ls-files", "*.png"], cwd=ROOT, capture_output=True, text=True, check=True)
    return [ROOT / name for name in listed.stdout.split()]


def test_every_committed_png_is_under_200_kb():
    pngs = committed_pngs()
    assert pngs, "git lists no PNG"
    large = [f"{path.relative_to(ROOT)} ({path.stat().st_size} bytes)" for path in pngs if path.stat().st_size >= LIMIT]
    assert not large, ", ".join(large)


def noisy_eye(path, seed):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    generator = np.random.default_rng(seed)
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.imshow(generator.random((400, 600, 3)))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def test_montage_of_eight_noisy_eyes_stays_under_the_limit(tmp_path):
    spec = tmp_path / "spec"
    for bench, corner, _ in eye_montage.COLUMNS:
        for scale, _ in eye_montage.ROWS:
            name = corner if scale == 1 else f"{corner}_wire_scale_{float(scale):.1f}"
            (spec / bench / name).mkdir(parents=True)
            noisy_eye(spec / bench / name / "eye.png", len(name) + len(bench))
    out = tmp_path / "eyes.png"
    assert eye_montage.main([str(spec), "--out", str(out), "--note", "test"]) == 0
    assert 0 < out.stat().st_size < LIMIT


def test_montage_fails_on_a_missing_folder(tmp_path):
    assert eye_montage.main([str(tmp_path / "none"), "--out", str(tmp_path / "eyes.png"), "--note", "x"]) == 1


@pytest.mark.parametrize("missing", [0, 3])
def test_montage_marks_an_absent_eye(tmp_path, missing, capsys):
    spec = tmp_path / "spec"
    for index, (bench, corner, _) in enumerate(eye_montage.COLUMNS):
        if index == missing:
            continue
        (spec / bench / corner).mkdir(parents=True)
        noisy_eye(spec / bench / corner / "eye.png", index)
    assert eye_montage.main([str(spec), "--out", str(tmp_path / "eyes.png"), "--note", "x"]) == 0
    assert "no eye plot for" in capsys.readouterr().err


def test_documents_name_no_path_of_the_machine():
    listed = subprocess.run(["git", "ls-files", "*.md", "*.rst"], cwd=ROOT, capture_output=True, text=True, check=True)
    found = []
    for name in listed.stdout.split():
        text = (ROOT / name).read_text()
        found += [f"{name}: {prefix}" for prefix in ("/work/", "/tmp/", "/root/", "/home/") if prefix in text]
    assert not found, ", ".join(found)

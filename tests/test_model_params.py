import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_params as mp  # noqa: E402


def full_set():
    return {name: float(index) for index, name in enumerate(mp.names())}


def test_write_and_read_back(tmp_path):
    params = full_set()
    path = tmp_path / "model.params"
    mp.write(params, path)
    assert mp.read(path) == params


def test_missing_garbled_and_unknown(tmp_path):
    params = full_set()
    path = tmp_path / "model.params"
    with pytest.raises(mp.ParameterError):
        mp.read(path)
    del params["term_ohm"]
    with pytest.raises(mp.ParameterError):
        mp.write(params, path)
    mp.write(full_set(), path)
    text = path.read_text()
    path.write_text(text.replace("term_ohm 5", "term_ohm five"))
    with pytest.raises(mp.ParameterError):
        mp.read(path)
    path.write_text(text + "extra_name 1\n")
    with pytest.raises(mp.ParameterError):
        mp.read(path)
    path.write_text(text.replace("term_ohm 5", "term_ohm 5 ohm"))
    with pytest.raises(mp.ParameterError):
        mp.read(path)


def test_trim_words():
    assert mp.trim_word(5) == 5
    assert mp.trim_word(-5) == 32 + 5
    assert mp.sign_magnitude(mp.trim_word(-31)) == -31
    assert mp.sign_magnitude(32) == 0
    with pytest.raises(mp.ParameterError):
        mp.trim_word(32)


def test_typical_include_lists_every_value(tmp_path):
    path = tmp_path / "typical.svh"
    mp.write_typical(full_set(), path, "a test")
    text = path.read_text()
    arrays = mp.series()
    for name in mp.names():
        prefix = name.rsplit("_", 1)[0]
        if prefix in arrays:
            assert f"typical_{prefix}[" in text
        else:
            assert f'values["{name}"]' in text

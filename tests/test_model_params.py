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


def test_typical_include_reads_back(tmp_path):
    path = tmp_path / "typical.svh"
    params = {name: 0.5 * index - 7.25 for index, name in enumerate(mp.names())}
    mp.write_typical(params, path, "a test")
    back = mp.read_typical(path)
    assert set(back) == set(params)
    assert all(back[name] == pytest.approx(value, rel=1e-6, abs=1e-9) for name, value in params.items())
    assert mp.read_typical()["pulse_count"] == mp.PULSE_COUNT


def test_typical_include_missing_short_or_garbled(tmp_path):
    path = tmp_path / "typical.svh"
    with pytest.raises(mp.ParameterError, match="missing"):
        mp.read_typical(path)
    mp.write_typical(full_set(), path, "a test")
    text = path.read_text()
    path.write_text(text.replace('values["term_ohm"] = 5;', 'values["term_ohm"] = five;'))
    with pytest.raises(mp.ParameterError, match="five"):
        mp.read_typical(path)
    path.write_text(text.replace('  values["term_ohm"] = 5;\n', ""))
    with pytest.raises(mp.ParameterError, match="term_ohm"):
        mp.read_typical(path)
    first = text.index("real typical_pulse_short")
    cut = text.index(",", first)
    path.write_text(text[:cut] + text[text.index(",", cut + 1):])
    with pytest.raises(mp.ParameterError, match="typical_pulse_short holds 767"):
        mp.read_typical(path)


def test_filled_keeps_what_was_characterised():
    typical = full_set()
    own = {"pulse_long_3": -1.5, "term_ohm": 101.0}
    out = mp.filled(own, typical)
    assert out["pulse_long_3"] == -1.5 and out["term_ohm"] == 101.0
    assert out["pulse_short_3"] == typical["pulse_short_3"]
    with pytest.raises(mp.ParameterError, match="unknown"):
        mp.filled({"no_such_value": 1.0}, typical)

"""Tests of leifilt/gen/generated.py, the generators' write-or-check ending."""


import pytest

from leifilt.gen import generated


def test_writes_then_check_passes(tmp_path):
    files = {tmp_path / "a.inc": "one\n", tmp_path / "b.inc": "two\n"}
    generated.write_or_check("gen_x.py", "x", lambda: files, [])
    assert (tmp_path / "a.inc").read_text() == "one\n" and (tmp_path / "b.inc").read_text() == "two\n"
    generated.write_or_check("gen_x.py", "x", lambda: files, ["--check"])


def test_check_fails_on_a_changed_or_missing_file_and_writes_nothing(tmp_path):
    files = {tmp_path / "a.inc": "one\n", tmp_path / "b.inc": "two\n"}
    (tmp_path / "a.inc").write_text("one, edited by hand\n")
    with pytest.raises(SystemExit) as e:
        generated.write_or_check("gen_x.py", "x", lambda: files, ["--check"])
    assert "a.inc" in str(e.value) and "b.inc" in str(e.value) and "gen_x.py" in str(e.value)
    assert (tmp_path / "a.inc").read_text() == "one, edited by hand\n"
    assert not (tmp_path / "b.inc").exists()


def test_unknown_option_fails(tmp_path):
    with pytest.raises(SystemExit) as e:
        generated.write_or_check("gen_x.py", "x", lambda: {tmp_path / "a.inc": "one\n"}, ["--chek"])
    assert e.value.code != 0
    assert not (tmp_path / "a.inc").exists()

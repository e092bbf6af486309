"""leifilt.measure.dcerr_post: it names its bench, and a missing or garbled record fails."""

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run(tmp_path, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3")
    return subprocess.run([sys.executable, "-m", "leifilt.measure.dcerr_post", *args], cwd=ROOT, env=env, capture_output=True, text=True)


def test_needs_its_bench(tmp_path):
    assert run(tmp_path).returncode != 0
    assert run(tmp_path, "nobench").returncode != 0


def test_missing_record_fails(tmp_path):
    for bench in ("dcerr", "dcoff"):
        assert run(tmp_path, bench).returncode != 0


def test_record_of_the_other_bench_fails(tmp_path):
    """dcoff reads channel 4 only; a dcerr record (channels 1-3) under its name must not pass."""
    cols = ["time"] + [f"v(vout{i})" for i in (1,)] + ["t0v"]
    (tmp_path / "dcoff_rec.txt").write_text(" ".join(cols) + "\n" + "0 0 4e-6\n1e-6 0 4e-6\n")
    r = run(tmp_path, "dcoff")
    assert r.returncode != 0
    assert "err_offgrid_mv" not in r.stdout

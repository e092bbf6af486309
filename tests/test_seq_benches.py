"""Tests of the sequencer's command benches: the reset test (benches/seq_reset.sh,
rtl/tb_seq_reset.sv) and the bench around the filter model (benches/seq_bench.sh,
rtl/tb_lf_seq_model.sv), on the design and on damaged copies."""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def run(cmd, cwd=ROOT, work=None):
    env = dict(os.environ, TMPDIR="/tmp")
    if work is not None:
        env["SIGNOFF_DIR"] = str(work)
    return subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, timeout=300)


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    assert len(found) == 1, text[-2000:]
    return int(found[0])


# ---- RESET TEST

@pytest.fixture(scope="module")
def reset_work(tmp_path_factory):
    work = tmp_path_factory.mktemp("seq_reset")
    res = run(["bash", "benches/seq_reset.sh"], work=work)
    assert res.returncode == 0, res.stderr
    return work, res.stdout


def run_reset_tb(work, netlist, flops):
    (work / "bad").mkdir(exist_ok=True)
    (work / "bad" / "gl.v").write_text(netlist)
    (work / "bad" / "flops.svh").write_text(flops)
    comp = run(["iverilog", "-g2012", "-I", str(work / "bad"), "-I", "rtl", "-s", "tb_seq_reset", "-o",
                str(work / "bad" / "tb.vvp"), "rtl/tb_seq_reset.sv", str(work / "bad" / "gl.v"),
                str(CELLS / "sg13g2_stdcell.v"), str(CELLS / "sg13g2_udp.v")])
    assert comp.returncode == 0, comp.stderr[-2000:]
    return run(["vvp", "-n", str(work / "bad" / "tb.vvp")])


def test_reset_design_known(reset_work):
    work, out = reset_work
    assert figure(out, "unknown_outputs") == 0
    assert "114 flops in 6 copies, every one unknown" in out


def test_reset_counts_an_unreset_flop(reset_work):
    # READY's flop without reset: READY unknown in reset in all six copies, EN with SLEEP high in 3
    work, _ = reset_work
    gl = (work / "src/build/lf_seq/lf_seq_gl.v").read_text()
    bad = gl.replace(".Q(READY), .RESET_B(RST_N))", ".Q(READY), .RESET_B(1'b1))")
    assert bad != gl
    res = run_reset_tb(work, bad, (work / "flops.svh").read_text())
    assert figure(res.stdout, "unknown_outputs") == 9


def test_reset_without_flop_list_fails(reset_work):
    work, _ = reset_work
    res = run_reset_tb(work, (work / "src/build/lf_seq/lf_seq_gl.v").read_text(), "")
    assert res.returncode != 0 or "unknown_outputs" not in res.stdout
    assert "no flop listed" in res.stdout + res.stderr


def test_reset_script_fails_without_cell_models(tmp_path):
    env_run = subprocess.run(["bash", "benches/seq_reset.sh"], cwd=ROOT, capture_output=True, text=True,
                             env=dict(os.environ, PDK_ROOT=str(tmp_path), SIGNOFF_DIR=str(tmp_path)))
    assert env_run.returncode != 0 and "unknown_outputs" not in env_run.stdout


# ---- BENCH AROUND THE FILTER MODEL

def project_copy(tmp_path):
    dst = tmp_path / "proj"
    for d in ("rtl", "model", "benches"):
        shutil.copytree(ROOT / d, dst / d)
    return dst


def test_seq_bench_design_passes(tmp_path):
    res = run(["bash", "benches/seq_bench.sh"], work=tmp_path)
    assert res.returncode == 0, res.stderr
    assert figure(res.stdout, "failures") == 0
    frames = int(re.search(r"^model: \d+ ladder periods, (\d+) frames compared", res.stdout, re.M)[1])
    assert frames > 1000


def test_seq_bench_catches_restart_slip(tmp_path):
    proj = project_copy(tmp_path)
    res = run(["patch", "-p1", "-i", str(ROOT / "tests/faults/seq_restart_at_frame_start.patch")], cwd=proj)
    assert res.returncode == 0, res.stdout + res.stderr
    res = run(["bash", "benches/seq_bench.sh"], cwd=proj, work=tmp_path / "w")
    assert res.returncode == 0, res.stderr
    assert figure(res.stdout, "failures") > 100
    assert re.search(r"ladder frame \d+: mean -?\d+\.\d+ mV off the reference's", res.stdout)


def test_seq_bench_catches_a_model_output_moving_in_sleep(tmp_path):
    # the model's phases not gated by RUN: its output moves while the sequencer holds it
    proj = project_copy(tmp_path)
    model = proj / "model/lf_filter.sv"
    text = model.read_text()
    leaky = text.replace("next = (run === 1'b1) ?", "next = 1'b1 ?")
    assert leaky != text
    model.write_text(leaky)
    res = run(["bash", "benches/seq_bench.sh"], cwd=proj, work=tmp_path / "w")
    assert figure(res.stdout, "failures") > 0
    assert "while RUN is low" in res.stdout or "over the sleep" in res.stdout


def test_seq_bench_fails_without_model(tmp_path):
    proj = project_copy(tmp_path)
    (proj / "model/lf_filter.sv").unlink()
    res = run(["bash", "benches/seq_bench.sh"], cwd=proj, work=tmp_path / "w")
    assert res.returncode != 0 and "failures =" not in res.stdout

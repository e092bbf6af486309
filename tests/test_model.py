"""The real-number model (model/lf_filter.sv) in Icarus against the exact equations, and the model
bench's measurements (leifilt/measure/model_bench.py): known answers and bad input."""

import math
import shutil

import numpy as np
import pytest

from leifilt.design import ladder
from leifilt.measure import model_bench as mb

VDD = 3.3
LAD = ladder.design()


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is missing")
    return mb.compile_model(tmp_path_factory.mktemp("model"))


def _params(tmp_path, lad, name="p.txt"):
    return mb.write_params(tmp_path / name, lad, VDD)


# ---- THE MODEL AGAINST THE EXACT EQUATIONS

def test_model_tau1_matches_ladder(vvp, tmp_path):
    tau = mb.model_tau1(vvp, _params(tmp_path, LAD), VDD, LAD, 28)
    assert tau == pytest.approx(ladder.tau1_periods(LAD), rel=1e-3)


def test_model_step_matches_ladder_boundaries(vvp, tmp_path):
    from leifilt.measure import waves
    _, v1, _ = mb.run_model(vvp, _params(tmp_path, LAD), "+mode=step", "+periods=40")
    assert np.allclose(v1, waves.step_response_v1(LAD, VDD, 40), rtol=1e-9, atol=1e-12)


def test_model_corner_matches_ladder(vvp, tmp_path):
    f = mb.model_corner(vvp, _params(tmp_path, LAD), VDD)
    assert f == pytest.approx(ladder.corner_hz(LAD), rel=1e-3)


def test_model_single_section_pole(vvp, tmp_path):
    """One section alone (no anti-alias RC, sections 2 and 3 cut off): V1 after a step to VDD is
    VDD (1 - p^n) with p = C1 / (C1 + Cs1) = 10/11 a period."""
    lone = ladder.Ladder(cs=(0.5e-12, 1e-30, 1e-30), c=(5e-12, 1.0, 1.0))
    n, v1, _ = mb.run_model(vvp, _params(tmp_path, lone), "+mode=step", "+periods=30")
    p = 10 / 11
    assert np.allclose(v1, VDD * (1 - p ** n), rtol=1e-9, atol=1e-12)


# ---- PARAMETER FILE

def _bad_run(vvp, path):
    with pytest.raises(RuntimeError):
        mb.run_model(vvp, path, "+mode=step", "+periods=4")


def test_missing_parameter_file_fails(vvp, tmp_path):
    _bad_run(vvp, tmp_path / "none.txt")


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("caa 9", "caa x9"),                 # garbled value
    lambda t: t.replace("c2 ", "c2 abc "),                  # extra field
    lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("cs3")),   # missing
    lambda t: t.replace("c3 ", "c4 "),                      # unknown name
    lambda t: t + "c1 1e-12\n",                             # given twice
    lambda t: t.replace("c1 3.8", "c1 -3.8"),               # not positive
    lambda t: "\n".join("raa" if ln.startswith("raa") else ln for ln in t.splitlines()),   # no value
])
def test_garbled_parameter_file_fails(vvp, tmp_path, edit):
    path = _params(tmp_path, LAD)
    text = path.read_text()
    bad = edit(text)
    assert bad != text
    path.write_text(bad)
    _bad_run(vvp, path)


def test_comment_lines_are_skipped(vvp, tmp_path):
    path = _params(tmp_path, LAD)
    path.write_text("# measured values\n\n" + path.read_text())
    _, v1, _ = mb.run_model(vvp, path, "+mode=step", "+periods=4")
    assert v1[-1] > 0


# ---- MEASUREMENTS

def test_sine_fit_known_amplitude_with_harmonics():
    n = np.arange(3000)
    f = 1 / 997.3
    y = 0.7 + 0.25 * np.sin(2 * np.pi * f * n + 0.4) + 0.05 * np.cos(4 * np.pi * f * n)
    off, amp = mb.sine_fit(n, y, f)
    assert off == pytest.approx(0.7, abs=1e-9) and amp == pytest.approx(0.25, rel=1e-9)


@pytest.mark.parametrize("n,y,f", [
    (np.arange(100), np.ones(100), 1 / 500),                 # less than a cycle
    (np.arange(100), np.r_[np.ones(99), np.nan], 1 / 50),    # non-finite
    (np.arange(100), np.ones(99), 1 / 50),                   # unequal lengths
    (np.arange(100), np.ones(100), 0.4),                     # too fast
])
def test_sine_fit_bad_input_fails(n, y, f):
    with pytest.raises(ValueError):
        mb.sine_fit(n, y, f)


def test_corner_search_known_answer():
    for fc in (37.0, 123.0):
        f = mb.corner_search(lambda x: 1 / math.sqrt(1 + (x / fc) ** 6), 20.0, 500.0)
        assert f == pytest.approx(fc, rel=1e-4)


def test_corner_search_not_bracketed_fails():
    with pytest.raises(ValueError):
        mb.corner_search(lambda x: 1 / math.sqrt(1 + (x / 800.0) ** 6), 20.0, 500.0)
    with pytest.raises(ValueError):
        mb.corner_search(lambda x: float("nan"), 20.0, 500.0)


@pytest.mark.parametrize("text", ["v 0 1 2\nv 1 1 2\n",                  # no done
                                  "v 0 1 2\nv 1 x 2\ndone\n",            # garbled
                                  "v 0 1 2\nv 2 1 2\ndone\n",            # missing boundary
                                  "v 0 1 2\nv 1 1\ndone\n",              # short line
                                  "done\n"])                             # empty
def test_parse_model_output_bad_fails(text):
    with pytest.raises(ValueError):
        mb.parse_model_output(text)


def test_parse_model_output_known():
    n, v1, v3 = mb.parse_model_output("v 3 0.5 0.25\nv 4 0.75 0.5\ndone\n")
    assert list(n) == [3, 4] and list(v1) == [0.5, 0.75] and list(v3) == [0.25, 0.5]


# ---- RUN GATING
# As lf_clkgen: a whole phi1 from the edge where RUN rises, a whole phi2 before the edge where it
# falls; every state frozen while RUN is low.

HOLD_TB = r"""
`timescale 1ns / 1fs
module tb_hold;
    reg clk = 0, run = 0, pwm = 0;
    real vout, va, v1, v2, v3, a0, b0;
    integer k;
    lf_filter dut (.clk(clk), .run(run), .pwm(pwm), .vout(vout), .va(va), .v1(v1), .v2(v2), .v3(v3));
    initial forever begin #1953.125 clk = 1; #1953.125 clk = 0; end
    // RUN and PWM from flops on the CK rising edge, as the sequencer drives them
    always @(posedge clk) begin
        k <= k + 1;
        run <= (k >= 0 && k < 10) || (k >= 15 && k < 20);
        pwm <= (k >= 0 && k < 10) || (k >= 15 && k < 20);
    end
    initial begin
        k = -1;
        // RUN rises at CK edge 2 and falls at edge 12; read just before the model settles
        repeat (13) @(posedge clk);
        $display("v1 %.12e va %.12e", v1, va);
        a0 = v1; b0 = va;
        repeat (3) @(posedge clk);
        $display("held %.12e %.12e", v1 - a0, va - b0);
        // RUN again from edge 17 to edge 22
        repeat (8) @(posedge clk);
        $display("v1 %.12e", v1);
        $finish;
    end
endmodule
"""


def test_run_gating_whole_periods_and_hold(tmp_path):
    import subprocess
    from leifilt.measure import waves
    tb = tmp_path / "tb_hold.sv"
    tb.write_text(HOLD_TB)
    out = tmp_path / "hold.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), str(mb.MODEL_SOURCES[0]), str(tb)], check=True)
    lines = subprocess.run(["vvp", "-n", str(out), f"+lf_params={_params(tmp_path, LAD)}"],
                           capture_output=True, text=True, check=True).stdout.splitlines()
    first = float(lines[0].split()[1])
    held = [float(x) for x in lines[1].split()[1:]]
    last = float(lines[2].split()[1])
    # ten whole periods of the step, then frozen: V1 and NA do not move while RUN is low
    assert first == pytest.approx(waves.step_response_v1(LAD, VDD, 10)[-1], rel=1e-9)
    assert held == [0.0, 0.0]
    # five more whole periods after the restart: the ladder's 15-period step response, since NA
    # held its value through the hold (a period lost or added would miss by several per cent)
    assert last == pytest.approx(waves.step_response_v1(LAD, VDD, 15)[-1], rel=1e-9)

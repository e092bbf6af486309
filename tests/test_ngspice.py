"""leifilt.measure.ngspice: a command bench's deck, .spiceinit and run."""

import subprocess

import pytest

from leifilt import ROOT
from leifilt.measure import ngspice


def test_place_deck_puts_signoffs_files_and_the_projects_includes_in_place(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("title\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n.include benches/constants.inc\n"
                    ".include model_clk.inc\n.end\n")
    text = ngspice.place_deck(deck, "/a/h.spice", "/a/c.spice")
    assert ".include /a/h.spice\n.include /a/c.spice\n" in text and "$SIGNOFF" not in text
    assert f".include {ROOT / 'benches' / 'constants.inc'}\n" in text
    assert "\n.include model_clk.inc\n" in text          # the run folder's own file stays relative


def test_place_deck_without_both_includes_fails(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("title\n.include $SIGNOFF_HEADER\n.end\n")
    with pytest.raises(ValueError):
        ngspice.place_deck(deck, "/a/h.spice", "/a/c.spice")


def test_spiceinit_needs_the_kit(tmp_path):
    with pytest.raises(ValueError):
        ngspice.spiceinit(tmp_path / "nokit")


def test_spiceinit_one_thread_and_the_kits_models(tmp_path):
    osdi = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in ngspice.OSDI:
        (osdi / name).write_text("")
    text = ngspice.spiceinit(tmp_path)
    assert "set num_threads=1\n" in text and all(f"osdi {osdi / n}\n" in text for n in ngspice.OSDI)


def test_run_ngspice_fails_on_an_error_in_its_log(tmp_path):
    with pytest.raises(RuntimeError):
        ngspice.run_ngspice(tmp_path, "bad.sp", "title\n.include nofile.inc\n.end\n")


def cosim_deck(tmp_path, path):
    """A deck whose d_cosim model names path (as the bench writes it) in its sim_args."""
    deck = tmp_path / "d.sp"
    deck.write_text('title\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n'
                    f'.model s d_cosim simulation="ivlng" sim_args=["{path}"]\n.end\n')
    return deck


def test_place_deck_links_a_cosim_file_into_the_run_folder(tmp_path):
    # ngspice lowercases sim_args: a checkout path with capitals must not reach it
    deck = cosim_deck(tmp_path, "$ROOT/build/lf_seq/lf_seq_cosim")
    run = tmp_path / "Run_Folder"
    run.mkdir()
    text = ngspice.place_deck(deck, "/a/h.spice", "/a/c.spice", run)
    assert 'sim_args=["./lf_seq_cosim"]' in text and "$ROOT" not in text and str(ROOT) not in text
    assert (run / "lf_seq_cosim").is_symlink()
    assert (run / "lf_seq_cosim").readlink() == ROOT / "build" / "lf_seq" / "lf_seq_cosim"
    ngspice.place_deck(deck, "/a/h.spice", "/a/c.spice", run)      # placed again: the link is renewed


def test_place_deck_with_a_cosim_file_and_no_run_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        ngspice.place_deck(cosim_deck(tmp_path, "$ROOT/build/x"), "/a/h.spice", "/a/c.spice")


def test_place_deck_with_a_capital_in_the_cosim_name_fails(tmp_path):
    with pytest.raises(ValueError):
        ngspice.place_deck(cosim_deck(tmp_path, "$ROOT/build/Seq"), "/a/h.spice", "/a/c.spice", tmp_path)


def logging_run(monkeypatch, log):
    """ngspice replaced by a stand-in that writes log and exits 0."""
    def fake_run(args, cwd, stdout, stderr):
        stdout.write(log)
        return subprocess.CompletedProcess(args, 0)
    monkeypatch.setattr(ngspice.subprocess, "run", fake_run)


@pytest.mark.parametrize("line", ["./lf_seq_cosim: Unable to open input file.",
                                  "Instance: aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0."])
def test_run_ngspice_fails_when_the_cosim_file_did_not_load(tmp_path, monkeypatch, line):
    # ngspice runs on, exit 0, with a co-simulator it could not load (no inputs, no outputs): the run
    # must fail.  The log is written by a stand-in: ngspice itself may hang on a missing cosim file.
    logging_run(monkeypatch, f"{line}\nNo. of Data Rows : 80\n")
    with pytest.raises(RuntimeError):
        ngspice.run_ngspice(tmp_path, "cosim.sp", "title\n.end\n")


def test_run_ngspice_passes_a_clean_log(tmp_path, monkeypatch):
    logging_run(monkeypatch, "Instance: aseq   Message: WARNING: output scheduled with impossible delay\nNo. of Data Rows : 80\n")
    assert "Data Rows" in ngspice.run_ngspice(tmp_path, "ok.sp", "title\n.end\n")

"""leifilt.measure.ngspice: a command bench's deck, .spiceinit and run."""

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

"""Deck that the model bench composes."""

from pathlib import Path

import pytest

from mullion_bench.model_bench import BenchError, compose_deck

ROOT = Path(__file__).resolve().parents[1]


def test_deck_keeps_the_baseline_and_leaves_out_the_moved_die():
    print("composing the model deck from tb/sweep.sp")
    deck = compose_deck(ROOT, "header.sp", "netlist.spice")
    assert "ref1 base" in deck
    assert "ref100 base" in deck
    assert "option temp" not in deck
    assert "alter vdd" not in deck
    assert "$r moved" not in deck
    assert deck.count(".endc") == deck.count(".control")


def test_sweep_without_the_marker_fails(tmp_path):
    (tmp_path / "tb").mkdir()
    sweep = (ROOT / "tb" / "sweep.sp").read_text().replace("* walk the moved die", "* walk again")
    (tmp_path / "tb" / "sweep.sp").write_text(sweep)
    (tmp_path / "tb" / "calnoise.sp").write_text((ROOT / "tb" / "calnoise.sp").read_text())
    with pytest.raises(BenchError, match="walk the moved die"):
        compose_deck(tmp_path, "header.sp", "netlist.spice")

import pytest

from dricap import setup


def test_deck_text_puts_a_bench_include_in_place(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "fixture.spice").write_text("r1 a 0 1k\n.control\nop\n.endc\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("title\n.include spice/comparator.spice\n.include benches/fixture.spice\n.end\n")
    text = setup.deck_text(deck, root=tmp_path)
    assert text.splitlines() == ["title", ".include spice/comparator.spice", "r1 a 0 1k", ".control", "op",
                                 ".endc", ".end"]


def test_deck_text_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include benches/absent.spice\n.end\n")
    with pytest.raises(ValueError, match="absent.spice"):
        setup.deck_text(deck, root=tmp_path)


def test_both_comparator_decks_hold_the_fixture_once():
    for name in ("comparator.sp", "resolve.sp"):
        text = setup.deck_text(setup.ROOT / "benches" / name)
        assert text.count("xdut vdd_comparator") == 1
        assert text.count('echo "resolve_ns = $&resolve_ns"') == 1
    assert "foreach entry" in setup.deck_text(setup.ROOT / "benches" / "comparator.sp")
    assert "foreach entry" not in setup.deck_text(setup.ROOT / "benches" / "resolve.sp")

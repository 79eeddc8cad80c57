import pytest

from scripts import decks


def test_params_replace_their_one_line(tmp_path):
    deck = tmp_path / "in.sp"
    deck.write_text("title\n.param a=1\n.param ab=2\n.end\n")
    decks.assemble(deck, "/h.spice", "/n.spice", tmp_path / "out.sp", {"a": 90})
    lines = (tmp_path / "out.sp").read_text().splitlines()
    assert lines == ["title", ".include /h.spice", ".include /n.spice", ".param a=90", ".param ab=2",
                     ".end"]


def test_param_missing_or_twice_fails(tmp_path):
    deck = tmp_path / "in.sp"
    deck.write_text("title\n.param a=1\n.param a=2\n.end\n")
    with pytest.raises(decks.DeckError, match="2 lines set .param a"):
        decks.assemble(deck, "/h", "/n", tmp_path / "out.sp", {"a": 0})
    with pytest.raises(decks.DeckError, match="0 lines set .param b"):
        decks.assemble(deck, "/h", "/n", tmp_path / "out.sp", {"b": 0})


def write_deck(folder, name, body):
    folder.mkdir()
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name}\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n{body}\n.endc\n.end\n")
    return deck


def test_decks_run_together_and_fail_on_an_error_line(tmp_path):
    first = write_deck(tmp_path / "a", "first", 'echo "value = 1.5"')
    second = write_deck(tmp_path / "b", "second", 'echo "value = 2.5"')
    assert decks.run_together([first, second]) == [{"value": 1.5}, {"value": 2.5}]
    failing = write_deck(tmp_path / "c", "failing", 'echo "ERROR: the operating point is off"')
    with pytest.raises(decks.DeckError, match="operating point"):
        decks.run_together([first, failing])

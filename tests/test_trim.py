import pytest

from aco import trim
from aco.measure import WaveformError


def test_pick_takes_the_largest_start_gain_in_both_orders():
    assert trim.pick({0: 0.7, 1: 3.9, 2: 0.9, 3: 0.3}) == 1
    assert trim.pick({3: 0.3, 2: 0.9, 1: 3.9, 0: 0.7}) == 1
    assert trim.pick({0: -0.3, 1: -0.2, 2: 0.1, 3: 3.0}) == 3


def test_pick_breaks_ties_to_the_lower_code_and_refuses_nothing():
    assert trim.pick({2: 2.0, 1: 2.0}) == 1
    with pytest.raises(WaveformError):
        trim.pick({})


def test_deck_puts_header_cells_and_code_before_the_body(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title line\nr1 a 0 {trim_code}\n.end\n")
    lines = trim.deck_text(deck, "/h.spice", "/n.spice", 2).splitlines()
    assert lines == ["title line", ".include /h.spice", ".include /n.spice", ".param trim_code=2",
                     "r1 a 0 {trim_code}", ".end"]


def test_deck_without_end_is_refused(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title line\nr1 a 0 1k\n")
    with pytest.raises(trim.SimulationError):
        trim.deck_text(deck, "/h.spice", "/n.spice", 0)


def test_failing_simulation_raises(tmp_path, monkeypatch):
    (tmp_path / "empty.spice").write_text("* nothing\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "empty.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "empty.spice"))
    decks = tmp_path / "benches"
    decks.mkdir()
    (decks / "broken.sp").write_text("broken deck\nr1 a 0 {undefined_value}\n.op\n.end\n")
    with pytest.raises(trim.SimulationError):
        trim.simulate("broken", tmp_path / "run", 0, decks=decks)

import pytest

from aco import trim
from aco.measure import WaveformError


def code(g_start=3.0, r_crossing=-35.0, turn_deg=5.0, offset_ppm=0.0):
    return {"g_start": g_start, "r_crossing": r_crossing, "turn_deg": turn_deg, "offset_ppm": offset_ppm}


def test_choice_takes_the_nearest_balance_in_both_orders():
    # the largest small-signal gain (code 1) sits beside -50 ohm and balances far off
    codes = {0: code(offset_ppm=-250), 1: code(g_start=9.0, offset_ppm=900), 2: code(offset_ppm=40)}
    assert trim.choose(codes) == 2
    assert trim.choose(dict(reversed(list(codes.items())))) == 2


def test_choice_passes_over_codes_that_fail_a_bound():
    codes = {0: code(offset_ppm=5, r_crossing=-45), 1: code(offset_ppm=10, turn_deg=-35),
             2: code(offset_ppm=20, g_start=2.2), 3: code(offset_ppm=-200)}
    assert trim.choose(codes) == 3


def test_choice_falls_back_to_any_starting_code_and_refuses_none():
    assert trim.choose({0: code(offset_ppm=300, turn_deg=40), 1: code(offset_ppm=-100, turn_deg=50),
                        2: code(g_start=0.8, offset_ppm=0)}) == 1
    with pytest.raises(WaveformError):
        trim.choose({0: code(g_start=0.5), 1: code(offset_ppm=None)})


def test_table_code_reads_each_corner_and_refuses_a_missing_one(tmp_path):
    table = tmp_path / "codes.toml"
    table.write_text("tt = 3\nslow_hot = 0\nfast_cold = 9\n")
    assert trim.table_code("tt", table) == 3
    assert trim.table_code("slow_hot", table) == 0
    for corner in ("fast_cold", "slow_cold"):
        with pytest.raises(WaveformError):
            trim.table_code(corner, table)
    table.write_text("tt = [3\n")
    with pytest.raises(WaveformError):
        trim.table_code("tt", table)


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

import pytest

from aco import settle, trim


def test_nodesets_from_wrnodev_leave_out_device_nodes(tmp_path):
    ic = tmp_path / "settle.ic"
    ic.write_text("* Intermediate Transient Solution\n.ic v(vcc) = 1.79\n.ic v(xcore.e) = 0.55\n"
                  ".ic v(n.xcore.x73#int) = 0.6\n")
    assert settle.nodesets(ic) == [".nodeset v(vcc)=1.79", ".nodeset v(xcore.e)=0.55"]


def test_garbled_or_missing_node_voltages_fail(tmp_path):
    ic = tmp_path / "settle.ic"
    ic.write_text(".ic v(vcc) = 1.79\nvcc is about 1.8\n")
    with pytest.raises(trim.SimulationError):
        settle.nodesets(ic)
    with pytest.raises(trim.SimulationError):
        settle.nodesets(tmp_path / "absent.ic")
    ic.write_text("* only a header\n")
    with pytest.raises(trim.SimulationError):
        settle.nodesets(ic)


def test_decks_keep_the_circuit_and_swap_or_extend_the_control(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\nr1 a 0 1k\n.control\nac dec 10 1 10\n.endc\n.end\n")
    first = settle.pass1_deck(deck)
    assert first.startswith("title\nr1 a 0 1k\n.control\n") and "wrnodev settle.ic" in first
    assert "ac dec" not in first and first.rstrip().endswith(".end")
    second = settle.pass2_deck(deck, tmp_path / "ns.inc").splitlines()
    assert second[:3] == ["title", "r1 a 0 1k", f".include {tmp_path / 'ns.inc'}"]
    assert second[3:] == [".control", "ac dec 10 1 10", ".endc", ".end"]


def test_figures_keep_the_last_value_of_a_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("pm_deg = 80.1\nugf = 8.6e+07 at= 1\nnote: not a figure\npm_deg = 81.2\n")
    assert settle.figures(log) == {"pm_deg": "81.2", "ugf": "8.6e+07"}

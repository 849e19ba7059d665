import numpy as np
import pytest

from aco import post
from aco.measure import WaveformError


def write_port(folder, freq, resistance, reactance, fres=6e9, resonator=16.67):
    # the resonator at the line: a quarter wave onto 50 ohm plus the DR's 100 ohm gives 2500/150 ohm
    res = np.broadcast_to(np.asarray(resonator, dtype=complex), freq.shape)
    np.savetxt(folder / "port.txt", np.column_stack([freq, resistance, freq, reactance, freq, res.real, freq, res.imag]))
    (folder / "meta.txt").write_text(f"fres_hz = {fres}\n")


def test_core_port_known_device(tmp_path):
    # -30 ohm flat, reactance crossing zero at 6 GHz: G = 0.5 x |(-80)/(20)| = 2, in phase
    freq = np.linspace(1e9, 20e9, 1901)
    write_port(tmp_path, freq, -30 + 0 * freq, (freq - 6e9) * 1e-8, resonator=2500 / 150)
    figures = post.core_port(tmp_path)
    assert figures["r_dev_ohm"] == pytest.approx(-30)
    assert figures["x_dev_ohm"] == pytest.approx(0, abs=1e-9)
    assert figures["g_dev"] == pytest.approx(4.0)
    assert figures["g_start"] == pytest.approx(2.0, rel=1e-3)
    assert figures["loop_phase_deg"] == pytest.approx(0, abs=0.1)
    assert figures["r_dev_worst_ohm"] == pytest.approx(-30)


def test_core_port_start_gain_counts_the_loop_phase(tmp_path):
    # the resonator's reflection turned by 60 degrees halves the start gain, and its sign is kept
    freq = np.linspace(1e9, 20e9, 1901)
    for turn, gain in ((60, 1.0), (-60, 1.0), (180, -2.0)):
        gamma = -0.5 * np.exp(1j * np.radians(turn))
        write_port(tmp_path, freq, -30 + 0 * freq, (freq - 6e9) * 1e-8, resonator=50 * (1 + gamma) / (1 - gamma))
        figures = post.core_port(tmp_path)
        assert figures["g_start"] == pytest.approx(gain, rel=1e-3)
        assert abs(figures["loop_phase_deg"]) == pytest.approx(abs(turn), abs=0.1)


def test_core_port_picks_most_negative_crossing_in_both_orders(tmp_path):
    freq = np.linspace(1e9, 20e9, 1901)
    reactance = np.sin(2 * np.pi * (freq - 6e9) / 8e9)  # zeros at 6, 10, 14 and 18 GHz
    for resistance in (-20 - 20 * (freq > 12e9), -40 + 20 * (freq > 12e9)):
        write_port(tmp_path, freq, resistance, reactance)
        assert post.core_port(tmp_path)["r_dev_worst_ohm"] == pytest.approx(-40)


def test_core_port_refuses_a_reactance_without_zero(tmp_path):
    freq = np.linspace(1e9, 20e9, 100)
    write_port(tmp_path, freq, -30 + 0 * freq, 10 + 0 * freq)
    with pytest.raises(WaveformError):
        post.core_port(tmp_path)


def test_meta_refuses_unparsed_line(tmp_path):
    (tmp_path / "meta.txt").write_text("fres_hz 6e9\n")
    with pytest.raises(WaveformError):
        post.read_meta(tmp_path)


def test_startup_settle_time_of_an_off_resonance_tone(tmp_path):
    # a 0.2 V tone 2000 ppm below the resonance, enabled at 20 ns, whose amplitude grows 1 dB/ns from
    # -40 dB until 150 ns: it is within 1 dB of final from 149 ns, 129 ns after EN
    fres, enable = 6e9, 20e-9
    time = np.arange(0, 300e-9, 1e-12)
    gain_db = np.clip(-40 + (time - 110e-9) * 1e9, -40, 0)
    vout = 0.2 * 10 ** (gain_db / 20) * np.sin(2 * np.pi * fres * (1 - 2e-3) * time)
    np.savetxt(tmp_path / "startup.txt", np.column_stack([time, vout, time, 0 * time + 1, time, 0 * time + 2]))
    (tmp_path / "meta.txt").write_text(f"fres_hz = {fres}\nenable_s = {enable}\n")
    figures = post.startup(tmp_path)
    assert figures["startup_ns"] == pytest.approx(129, abs=0.5)
    assert figures["final_freq_error_ppm"] == pytest.approx(2000, rel=1e-3)
    assert figures["osc_ok"] == 0

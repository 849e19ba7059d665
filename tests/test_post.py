import numpy as np
import pytest

from aco import measure, post
from aco.measure import WaveformError


def port(freq, resistance, reactance, resonator=2500 / 150):
    # the resonator at the line: a quarter wave onto 50 ohm plus the DR's 100 ohm gives 2500/150 ohm
    return post.start_and_stability(freq, resistance + 1j * reactance, 6e9, complex(resonator))


def test_port_of_a_known_device():
    # -30 ohm flat, reactance crossing zero at 6 GHz: G = 0.5 x |(-80)/(20)| = 2, in phase
    freq = np.linspace(1e9, 20e9, 1901)
    figures = port(freq, -30 + 0 * freq, (freq - 6e9) * 1e-8)
    assert figures["r_dev_ohm"] == pytest.approx(-30)
    assert figures["x_dev_ohm"] == pytest.approx(0, abs=1e-9)
    assert figures["g_dev"] == pytest.approx(4.0)
    assert figures["g_start"] == pytest.approx(2.0, rel=1e-3)
    assert figures["loop_phase_deg"] == pytest.approx(0, abs=0.1)
    assert figures["r_dev_worst_ohm"] == pytest.approx(-30)


def test_port_start_gain_counts_the_loop_phase():
    # the resonator's reflection turned by 60 degrees halves the start gain, and its sign is kept
    freq = np.linspace(1e9, 20e9, 1901)
    for turn, gain in ((60, 1.0), (-60, 1.0), (180, -2.0)):
        gamma = -0.5 * np.exp(1j * np.radians(turn))
        figures = port(freq, -30 + 0 * freq, (freq - 6e9) * 1e-8, resonator=50 * (1 + gamma) / (1 - gamma))
        assert figures["g_start"] == pytest.approx(gain, rel=1e-3)
        assert abs(figures["loop_phase_deg"]) == pytest.approx(abs(turn), abs=0.1)


def test_port_picks_most_negative_crossing_in_both_orders():
    freq = np.linspace(1e9, 20e9, 1901)
    reactance = np.sin(2 * np.pi * (freq - 6e9) / 8e9)  # zeros at 6, 10, 14 and 18 GHz
    for resistance in (-20 - 20 * (freq > 12e9), -40 + 20 * (freq > 12e9)):
        assert port(freq, resistance, reactance)["r_dev_worst_ohm"] == pytest.approx(-40)


def test_port_refuses_a_reactance_without_zero():
    freq = np.linspace(1e9, 20e9, 100)
    with pytest.raises(WaveformError):
        port(freq, -30 + 0 * freq, 10 + 0 * freq)


def test_port_refuses_garbled_data():
    freq = np.linspace(1e9, 20e9, 100)
    reactance = (freq - 6e9) * 1e-8
    reactance[40] = np.nan
    with pytest.raises(WaveformError):
        port(freq, -30 + 0 * freq, reactance)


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
    flat = 0 * time + 2
    np.savetxt(tmp_path / "startup.txt", np.column_stack([time, vout, time, 0 * time + 1, time, flat, time, flat]))
    (tmp_path / "meta.txt").write_text(f"fres_hz = {fres}\nenable_s = {enable}\n")
    figures = post.startup(tmp_path)
    assert figures["startup_ns"] == pytest.approx(129, abs=0.5)
    assert figures["final_freq_error_ppm"] == pytest.approx(2000, rel=1e-3)
    assert figures["osc_ok"] == 0


def test_startup_rail_and_current_times_without_their_ripple(tmp_path):
    # VCC rises 0 to 2 V over 20 ns from EN at 30 ns with 0.3 V of 6 GHz ripple on it, and overshoots
    # to 2.05 V; the current reaches 8 mA at 70 ns with a first-order rise (tau 10 ns from 30 ns):
    # within 5% once exp(-t/tau) < 0.05, 29.96 ns after EN
    fres, enable = 6e9, 30e-9
    time = np.arange(0, 300e-9, 1e-12)
    ramp = np.clip((time - enable) / 20e-9, 0, 1)
    bump = 0.05 * np.exp(-((time - 60e-9) / 5e-9) ** 2)
    vcc = 2 * ramp + bump + 0.3 * np.sin(2 * np.pi * fres * time)
    icore = 8e-3 * (1 - np.exp(-np.clip(time - enable, 0, None) / 10e-9))
    vout = 0.2 * np.sin(2 * np.pi * fres * time)
    np.savetxt(tmp_path / "startup.txt", np.column_stack([time, vout, time, 0 * time + 1, time, vcc, time, icore]))
    (tmp_path / "meta.txt").write_text(f"fres_hz = {fres}\nenable_s = {enable}\n")
    figures = post.startup(tmp_path)
    assert figures["vcc_up_ns"] == pytest.approx(19, abs=0.3)
    assert figures["vcc_overshoot_v"] == pytest.approx(0.05, abs=0.003)
    assert figures["icore_up_ns"] == pytest.approx(29.96, abs=0.3)


def test_band_entry_refuses_an_unsettled_end():
    time = np.linspace(0, 1, 100)
    with pytest.raises(WaveformError):
        measure.band_entry(time, time, 0.5, 0.05)

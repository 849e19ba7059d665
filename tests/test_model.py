import time

import numpy as np
import pytest

from aco import measure, model, trim

F0 = 6e9
L_LOOP = 1e-6                       # series resonator: X = 2 L (w - w0) near w0
R_LOAD = 20.0
R_DEVICE = 40.0                     # small-signal |R_dev|
A_SAT = 0.03                        # R_dev = -R_DEVICE (1 - A/A_SAT)
X_DEVICE = 5.0


def series_resonator(freq):
    omega, omega0 = 2 * np.pi * freq, 2 * np.pi * F0
    return R_LOAD + 1j * L_LOOP * (omega ** 2 - omega0 ** 2) / omega


def oscillator(x_device=X_DEVICE):
    amplitude = np.linspace(0.001, 0.029, 15)
    z_dev = -R_DEVICE * (1 - amplitude / A_SAT) + 1j * x_device
    freq = np.linspace(F0 * 0.998, F0 * 1.002, 401)
    return model.Oscillator(amplitude, z_dev, F0, 0j, freq, series_resonator(freq))


# BALANCE AND PUSHING

def test_balance_of_a_known_device_and_resonator():
    amplitude, freq = oscillator().balance()
    assert amplitude == pytest.approx(A_SAT * (1 - R_LOAD / R_DEVICE), rel=1e-3)
    # X_dev + 2 L (w - w0) = 0
    assert freq - F0 == pytest.approx(-X_DEVICE / (2 * L_LOOP) / (2 * np.pi), rel=2e-3)


def test_pushing_of_a_pure_reactance_change():
    osc = oscillator()
    amplitude, freq = osc.balance()
    dx_dv = 2.0                     # ohm/V
    _, pushing = osc.sensitivity(amplitude, freq, 1j * dx_dv)
    # Kurokawa: df/dV = -(dX/dV) / (2 pi dX/dw), dX/dw = 2 L
    expected = -dx_dv / (2 * np.pi * 2 * L_LOOP)
    assert pushing == pytest.approx(expected, rel=2e-3)
    assert np.sign(pushing) == np.sign(expected)


def test_pushing_agrees_with_a_new_balance():
    osc = oscillator()
    amplitude, freq = osc.balance()
    step = 0.1
    _, moved = oscillator(X_DEVICE + 2.0 * step).balance()
    _, pushing = osc.sensitivity(amplitude, freq, 2.0j)
    assert pushing * step == pytest.approx(moved - freq, rel=5e-3)


def test_a_resistance_change_moves_the_amplitude_only():
    osc = oscillator()
    amplitude, freq = osc.balance()
    change, pushing = osc.sensitivity(amplitude, freq, -1.0 + 0j)
    # dR/dA = R_DEVICE / A_SAT; one ohm more negative needs that much more amplitude
    assert change == pytest.approx(A_SAT / R_DEVICE, rel=1e-3)
    assert abs(pushing) < 1.0


def test_loaded_q_of_the_series_resonator():
    # Q = w0 L / R for the loop, here with X = 2 L (w - w0) as the slope
    assert oscillator().loaded_q(F0) == pytest.approx(2 * np.pi * F0 * L_LOOP / R_LOAD, rel=1e-3)


def test_no_balance_fails():
    osc = oscillator()
    weak = model.Oscillator(osc.amplitude_a, osc.z_dev.real * 0.3 + 1j * X_DEVICE, F0, 0j, osc.freq_hz, osc.z_res)
    with pytest.raises(measure.WaveformError):
        weak.balance()


# NOISE AND SPUR

def test_leeson_floor_at_a_known_q():
    kt = 1.380649e-23 * 290
    floor = 10 * np.log10(2 * kt / 1e-3 * (1 + (F0 / (2 * 500 * 1e6)) ** 2))
    assert model.leeson_dbc(1.0, 290, 1e-3, F0, 500, 1e6) == pytest.approx(floor, abs=1e-9)
    assert floor == pytest.approx(-155.3, abs=0.05)
    # 20 dB a decade well inside the resonator's half bandwidth
    inner = model.leeson_dbc(1.0, 290, 1e-3, F0, 500, 1e3)
    outer = model.leeson_dbc(1.0, 290, 1e-3, F0, 500, 1e4)
    assert inner - outer == pytest.approx(20.0, abs=0.01)


def test_converted_noise():
    # 1 MHz/V on 1e-16 V^2/Hz at 1 MHz: 1e-4 Hz^2/Hz, L = S_f / (2 fm^2)
    assert model.converted_noise_dbc([1e6], [1e-16], 1e6) == pytest.approx(10 * np.log10(5e-17), abs=1e-9)


def test_spur_of_pure_fm_and_pure_am():
    # 100 kHz peak deviation at 1 MHz: beta 0.1, each sideband beta/2
    assert model.spur_dbc(1e5, 0.0, 1e6) == pytest.approx(20 * np.log10(0.05), abs=1e-9)
    assert model.spur_dbc(-1e5, 0.0, 1e6) == pytest.approx(20 * np.log10(0.05), abs=1e-9)
    assert model.spur_dbc(0.0, 0.02, 1e6) == pytest.approx(-40.0, abs=1e-9)
    # a deviation in phase with the AM adds in one sideband; one in quadrature adds as power
    assert model.spur_dbc(1e4, 0.01, 1e6) == pytest.approx(-40.0, abs=1e-9)
    assert model.spur_dbc(1e4j, 0.01, 1e6) == pytest.approx(20 * np.log10(0.01 * np.sqrt(2) / 2), abs=1e-9)


def test_power_sum():
    assert model.power_sum_db(-130.0, -130.0) == pytest.approx(-130 + 10 * np.log10(2))


# SIMULATOR OUTPUT

def test_values_file(tmp_path):
    path = tmp_path / "rails.txt"
    path.write_text("vcc_v = 1.79\nvb_v = 1.35e0\n")
    assert model.read_values(path) == {"vcc_v": 1.79, "vb_v": 1.35}


@pytest.mark.parametrize("text", ["vcc_v = \n", "vcc_v 1.79\n", "Error: no such vector\n", "vcc_v = nan\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "rails.txt"
    path.write_text(text)
    with pytest.raises(measure.WaveformError):
        model.read_values(path)


def test_missing_output_fails(tmp_path):
    with pytest.raises(measure.WaveformError):
        model.read_values(tmp_path / "rails.txt")
    with pytest.raises(measure.WaveformError):
        model.read_complex(tmp_path / "port.txt", 2)
    with pytest.raises(measure.WaveformError):
        model.read_spectrum(tmp_path / "noise_vcc.txt")


def test_complex_columns(tmp_path):
    freq = np.linspace(1e3, 1e6, 20)
    rows = np.column_stack([freq, 0.5 + 0 * freq, -0.25 + 0 * freq])
    np.savetxt(tmp_path / "ac.txt", rows)
    _, (value,) = model.read_complex(tmp_path / "ac.txt", 1)
    assert value[0] == 0.5 - 0.25j
    with pytest.raises(measure.WaveformError):
        model.read_complex(tmp_path / "ac.txt", 2)
    (tmp_path / "bad.txt").write_text("1e3 0.5 -0.25\n2e3 0.5 x\n3e3 0.5 -0.25\n")
    with pytest.raises(measure.WaveformError):
        model.read_complex(tmp_path / "bad.txt", 1)


def test_drive_point_of_a_known_load(tmp_path):
    # a 30 ohm - 10j ohm load behind 100 ohm, driven at 1 V
    time = np.arange(0, 12e-9, 1e-12)
    z = 30 - 10j
    current = 1.0 / (model.DRIVE_OHM + z)
    line = np.real(z * current * np.exp(2j * np.pi * F0 * time - 1j * np.pi / 2))
    source = np.sin(2 * np.pi * F0 * time)
    # the DC block's drop is taken as zero here
    np.savetxt(tmp_path / "drive.txt", np.column_stack([time, line, time, source, time, line]))
    amplitude, impedance = model.drive_point(tmp_path, F0)
    assert amplitude == pytest.approx(abs(current), rel=1e-3)
    assert impedance == pytest.approx(z, rel=1e-3)


def test_drive_point_of_a_garbled_run_fails(tmp_path):
    (tmp_path / "drive.txt").write_text("0 0 0\n1e-12 x 0\n")
    with pytest.raises(measure.WaveformError):
        model.drive_point(tmp_path, F0)


# RUNS

def test_run_all_keeps_the_jobs_order(tmp_path, monkeypatch):
    def simulate(bench, folder, code, decks):
        # the first job finishes last
        time.sleep(0.2 if folder.name == "first" else 0.0)
        (folder / "done.txt").write_text(folder.name)

    monkeypatch.setattr(model.trim, "simulate", simulate)
    jobs = [("first", {"drive_v": 0.1}), ("second", {"drive_v": 0.2}), ("third", {})]
    folders = model.Runner(tmp_path, 1).run_all("model_drive", jobs)
    assert [folder.name for folder in folders] == ["first", "second", "third"]
    assert ".param drive_v=0.2" in (tmp_path / "second" / "model_drive.sp").read_text()


def test_run_all_fails_with_a_failed_run(tmp_path, monkeypatch):
    def simulate(bench, folder, code, decks):
        if folder.name == "second":
            raise trim.SimulationError("model_drive failed")

    monkeypatch.setattr(model.trim, "simulate", simulate)
    with pytest.raises(trim.SimulationError):
        model.Runner(tmp_path, 1).run_all("model_drive", [("first", {}), ("second", {})])

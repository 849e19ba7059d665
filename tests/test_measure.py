import numpy as np
import pytest

from aco import measure
from aco.measure import WaveformError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def sine(freq, amplitude, duration, step=1e-12, offset=0.0, phase=0.3, h2=0.0):
    time = np.arange(0, duration, step)
    value = offset + amplitude * np.sin(2 * np.pi * freq * time + phase)
    value += h2 * amplitude * np.sin(4 * np.pi * freq * time + 1.1)
    return time, value


# FREQUENCY

def test_frequency_of_known_tone():
    time, value = sine(6.003e9, 0.2, 20e-9, offset=1.1)
    assert measure.frequency(time, value, 2e-9, 19.9e-9) == pytest.approx(6.003e9, rel=1e-6)


def test_frequency_is_not_doubled_by_second_harmonic():
    time, value = sine(6e9, 0.2, 20e-9, h2=0.3)
    assert measure.frequency(time, value, 2e-9, 19.9e-9) == pytest.approx(6e9, rel=1e-5)


def test_frequency_error_sign_free_ppm():
    time, value = sine(5.994e9, 0.2, 20e-9)
    freq = measure.frequency(time, value, 1e-9, 19.9e-9)
    assert (freq - 6e9) / 6e9 * 1e6 == pytest.approx(-1000, abs=1)


# HARMONICS AND LEVELS

def test_harmonic_amplitudes():
    time, value = sine(6e9, 0.2, 10e-9, h2=0.1)
    amplitude = measure.harmonics(time, value, 6e9, 1e-9, 9.9e-9, count=3)
    assert amplitude[0] == pytest.approx(0.2, rel=1e-3)
    assert amplitude[1] == pytest.approx(0.02, rel=1e-3)
    assert amplitude[2] == pytest.approx(0.0, abs=1e-5)


def test_dbm_of_known_sine_into_50_ohm():
    # 0.2 V peak into 50 ohm is 0.4 mW, -3.98 dBm; a factor of 2 in amplitude is 6 dB
    assert measure.dbm(0.2) == pytest.approx(-3.979, abs=1e-3)
    assert measure.dbm(0.4) - measure.dbm(0.2) == pytest.approx(6.021, abs=1e-3)


def test_dbc_sign():
    assert measure.dbc(0.02, 0.2) == pytest.approx(-20.0)
    with pytest.raises(WaveformError):
        measure.dbc(0.0, 0.2)


# START-UP

def test_settle_time_of_exponential_growth():
    time = np.arange(0, 400e-9, 1e-12)
    grow = np.minimum(1e-4 * np.exp(time / 10e-9), 0.5)
    value = grow * np.sin(2 * np.pi * 6e9 * time)
    ends, env = measure.envelope(time, value, 6e9)
    # 0.5 V is reached at 10 ns x ln(5000) = 85.2 ns, within 1 dB of it at 85.2 ns - 10 ns x ln(1.122)
    expected = 10e-9 * np.log(5000) - 10e-9 * np.log(10 ** (1 / 20))
    assert measure.settle_time(ends, env, 0.5) == pytest.approx(expected, abs=0.4e-9)
    assert measure.settle_time(ends, env, 0.5, start=20e-9) == pytest.approx(expected - 20e-9, abs=0.4e-9)


def test_settle_time_refuses_unsettled_run():
    time = np.arange(0, 100e-9, 1e-12)
    value = 1e-4 * np.exp(time / 10e-9) * np.sin(2 * np.pi * 6e9 * time)
    ends, env = measure.envelope(time, value, 6e9)
    with pytest.raises(WaveformError):
        measure.settle_time(ends, env, 0.5)


# PUSHING AND WORST CASES

def test_pushing_slope_known_answer_and_sign():
    supply = [2.7, 3.0, 3.3, 3.6]
    freq = [6000.0, 6000.3, 6000.2, 5999.9]  # MHz
    assert measure.pushing_slope(supply, freq) == pytest.approx(1.0)
    assert measure.pushing_slope(supply[::-1], freq[::-1]) == pytest.approx(1.0)


def test_pushing_slope_refuses_repeated_point():
    with pytest.raises(WaveformError):
        measure.pushing_slope([3.3, 3.3], [1.0, 2.0])


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_worst_picks_in_both_orders(values):
    assert measure.worst(values, "max") == 3.0
    assert measure.worst(values, "min") == 1.0
    assert measure.worst(values[::-1], "max") == 3.0
    assert measure.worst(values[::-1], "min") == 1.0


def test_worst_refuses_nan_and_unknown_sense():
    with pytest.raises(WaveformError):
        measure.worst([1.0, float("nan")], "max")
    with pytest.raises(ValueError):
        measure.worst([1.0], "mean")


# GARBLED WAVEFORMS

def write_case(name, rows):
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    np.savetxt(path, rows)
    return path


def test_garbled_too_short():
    path = write_case("short.txt", np.column_stack([np.arange(5) * 1e-12, np.zeros(5)]))
    with pytest.raises(WaveformError):
        measure.load_wrdata(path)


def test_garbled_nan():
    time, value = sine(6e9, 0.2, 2e-9)
    value[100] = np.nan
    path = write_case("nan.txt", np.column_stack([time, value]))
    with pytest.raises(WaveformError):
        measure.load_wrdata(path)


def test_garbled_time_goes_back():
    time, value = sine(6e9, 0.2, 2e-9)
    time[200], time[201] = time[201], time[200]
    path = write_case("backwards.txt", np.column_stack([time, value]))
    with pytest.raises(WaveformError):
        measure.load_wrdata(path)


def test_garbled_odd_columns():
    time, value = sine(6e9, 0.2, 2e-9)
    path = write_case("odd_columns.txt", np.column_stack([time, value, value]))
    with pytest.raises(WaveformError):
        measure.load_wrdata(path)


def test_no_crossing_is_no_oscillation():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(WaveformError):
        measure.frequency(time, 1.2 + 0 * time, 0, 10e-9)


def test_window_outside_run():
    time, value = sine(6e9, 0.2, 5e-9)
    with pytest.raises(WaveformError):
        measure.frequency(time, value, 1e-9, 6e-9)


def test_missing_file():
    with pytest.raises(WaveformError):
        measure.load_wrdata(CASES / "does_not_exist.txt")

"""Describing-function model of the oscillator, fed by block simulations of one corner: python3 -m aco.model."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize
from scipy.interpolate import PchipInterpolator

from aco import measure, post, settle, trim

K_BOLTZMANN = 1.380649e-23
RIPPLE_V = 10e-3                    # on the 3.3 V rail
SPUR_OFFSET_HZ = 1e6
NOISE_OFFSETS_HZ = {"pn_10k_dbc": 1e4, "pn_1m_dbc": 1e6}
DRIVE_OHM = 100.0                   # model_drive's source resistance
SEARCH_DRIVES_V = (0.05, 0.3, 0.6, 1.1)     # the trim search's describing function at a code
MODEL_DRIVES_V = (0.15, 0.45, 0.8)         # added at the code picked
SEARCH_MOST = 3                            # codes whose describing function the search takes
DRIVE_WINDOW_S = 5e-9               # the last 5 ns of each drive run (saved from 12 ns)
DRIVE_WORKERS = 2                   # drive runs at once, one ngspice thread each
RAILS = ("vcc_v", "vb_v", "vbuf_v", "vcas_v", "vdd_v")
STEPS_V = {"vcc_v": 0.05, "vb_v": 0.01, "vbuf_v": 0.02, "vcas_v": 0.05, "vdd_v": 0.1}
PULL_LOADS_OHM = (25.0, 100.0)      # VSWR 2 at the output, both phases on the real axis
PUSH_WINDOWS_S = ((150e-9, 170e-9), (230e-9, 250e-9))
PUSH_STEP_AT_S = 170e-9


# BALANCE EQUATIONS (Kurokawa)

@dataclass
class Oscillator:
    """Device describing function Z_dev(A) at f0, its small-signal slope in frequency, and the load Z_res(f)."""
    amplitude_a: np.ndarray         # peak current at the line
    z_dev: np.ndarray               # ohm, at each amplitude
    f0_hz: float                    # frequency of the describing function
    dz_dev_df: complex              # ohm/Hz, small signal
    freq_hz: np.ndarray
    z_res: np.ndarray               # the resonator at the line

    def __post_init__(self):
        order = np.argsort(self.amplitude_a)
        self.amplitude_a = np.asarray(self.amplitude_a, dtype=float)[order]
        self.z_dev = np.asarray(self.z_dev, dtype=complex)[order]
        self._r_dev = PchipInterpolator(self.amplitude_a, self.z_dev.real)
        self._x_dev = PchipInterpolator(self.amplitude_a, self.z_dev.imag)
        self._r_res = PchipInterpolator(self.freq_hz, np.real(self.z_res))
        self._x_res = PchipInterpolator(self.freq_hz, np.imag(self.z_res))

    def device(self, amplitude, freq):
        return (complex(self._r_dev(amplitude), self._x_dev(amplitude))
                + self.dz_dev_df * (freq - self.f0_hz))

    def resonator(self, freq):
        return complex(self._r_res(freq), self._x_res(freq))

    def dz_dev_da(self, amplitude):
        return complex(self._r_dev.derivative()(amplitude), self._x_dev.derivative()(amplitude))

    def dz_res_df(self, freq):
        return complex(self._r_res.derivative()(freq), self._x_res.derivative()(freq))

    def balance(self):
        """Amplitude and frequency where Z_dev(A, f) + Z_res(f) = 0."""
        def residual(point):
            amplitude, offset = point
            total = self.device(amplitude, self.f0_hz + offset) + self.resonator(self.f0_hz + offset)
            return [total.real, total.imag]

        low, high = self.amplitude_a[0], self.amplitude_a[-1]
        best = None
        for start in np.linspace(low, high, 7)[1:-1]:
            for offset in np.linspace(-0.4, 0.4, 9) * (self.freq_hz[-1] - self.f0_hz):
                point, info, found, _ = optimize.fsolve(residual, [start, offset], full_output=True)
                if found != 1 or not low <= point[0] <= high:
                    continue
                if not self.freq_hz[0] <= self.f0_hz + point[1] <= self.freq_hz[-1]:
                    continue
                if self.stable(point[0], self.f0_hz + point[1]):
                    best = point
                    break
            if best is not None:
                break
        if best is None:
            raise measure.WaveformError("no stable balance of device and resonator inside the simulated amplitudes")
        return float(best[0]), float(self.f0_hz + best[1])

    def jacobian(self, amplitude, freq):
        """d(R, X)/d(A, f) of device plus resonator at the balance."""
        by_a = self.dz_dev_da(amplitude)
        by_f = self.dz_dev_df + self.dz_res_df(freq)
        return np.array([[by_a.real, by_f.real], [by_a.imag, by_f.imag]])

    def stable(self, amplitude, freq):
        """Kurokawa's condition: dR/dA dX/df - dX/dA dR/df > 0."""
        return np.linalg.det(self.jacobian(amplitude, freq)) > 0

    def sensitivity(self, amplitude, freq, dz_dev_dv):
        """dA/dV (A/V) and df/dV (Hz/V) from both balance equations, for a complex dZ_dev/dV."""
        change = np.linalg.solve(self.jacobian(amplitude, freq), [-dz_dev_dv.real, -dz_dev_dv.imag])
        return float(change[0]), float(change[1])

    def loaded_q(self, freq):
        """Q of the resonator at the line: f/(2 R) dX/df."""
        return freq / (2 * self.resonator(freq).real) * self.dz_res_df(freq).imag


# NOISE, SPUR AND START-UP

def converted_noise_dbc(pushing_hz_per_v, noise_v2_per_hz, offset_hz):
    """Single-sideband phase noise of frequency modulation by voltage noise: L = sum K^2 S_V / (2 fm^2)."""
    frequency_noise = sum(k ** 2 * s for k, s in zip(pushing_hz_per_v, noise_v2_per_hz))
    return 10 * np.log10(frequency_noise / (2 * offset_hz ** 2))


def leeson_dbc(noise_factor, temperature_k, power_w, f0_hz, loaded_q, offset_hz):
    return 10 * np.log10(2 * noise_factor * K_BOLTZMANN * temperature_k / power_w
                         * (1 + (f0_hz / (2 * loaded_q * offset_hz)) ** 2))


def power_sum_db(*levels):
    return 10 * np.log10(sum(10 ** (level / 10) for level in levels))


def spur_dbc(deviation_hz, relative_am, offset_hz):
    """Larger sideband of a tone modulated by one ripple: peak frequency deviation and relative AM as phasors."""
    phase_index = deviation_hz / (1j * offset_hz)
    sideband = max(abs(relative_am + 1j * phase_index), abs(relative_am - 1j * phase_index))
    return 20 * np.log10(sideband / 2)


def startup_ns(oscillator, temperature_k):
    """Growth from the loop's thermal current (kT in the loop's inductance) to the balance.

    Near the small-signal balance Z(s) = 0 gives the envelope's rate Re(-j Z / dZ/dw)."""
    def small_signal(freq):
        return oscillator.device(oscillator.amplitude_a[0], freq) + oscillator.resonator(freq)

    band = oscillator.freq_hz
    x = np.array([small_signal(f).imag for f in band])
    crossing = np.nonzero(np.sign(x[:-1]) != np.sign(x[1:]))[0]
    if crossing.size == 0:
        return float("nan")
    start = optimize.brentq(lambda f: small_signal(f).imag, band[crossing[0]], band[crossing[0] + 1])
    slope = (oscillator.dz_dev_df + oscillator.dz_res_df(start)) / (2 * np.pi)      # ohm s/rad
    rate = (-1j * small_signal(start) / slope).real
    if rate <= 0:
        return float("inf")
    final, _ = oscillator.balance()
    thermal = np.sqrt(2 * K_BOLTZMANN * temperature_k / (abs(slope.imag) / 2))
    return float(np.log(final / thermal) / rate * 1e9)


# SIMULATION OUTPUT

def read_values(path):
    """'name = number' lines of a file that a deck wrote."""
    if not path.exists():
        raise measure.WaveformError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = settle.FIGURE.match(line)
        if not match:
            raise measure.WaveformError(f"{path}: unparsed line {line!r}")
        values[match.group(1)] = float(match.group(2))
    return values


def read_complex(path, count):
    """An AC wrdata file of count complex vectors: frequency and one complex column each."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise measure.WaveformError(f"{path}: unreadable ({err})") from err
    if data.shape[1] != 3 * count or data.shape[0] < 3:
        raise measure.WaveformError(f"{path}: expected {count} complex vectors, got {data.shape[1]} columns")
    freq = data[:, 0]
    values = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]
    measure.check(freq, *[v.real for v in values], *[v.imag for v in values])
    return freq, values


def read_spectrum(path):
    """A noise spectrum (V/sqrt(Hz)) as frequency and V^2/Hz."""
    freq, density = measure.load_wrdata(path, count=1)
    if np.any(density < 0):
        raise measure.WaveformError(f"{path}: negative noise density")
    return freq, density ** 2


def at(freq, values, target):
    if not freq[0] <= target <= freq[-1]:
        raise measure.WaveformError(f"{target:g} Hz lies outside {freq[0]:g}..{freq[-1]:g} Hz")
    return np.interp(np.log(target), np.log(freq), values.real) + 1j * np.interp(np.log(target), np.log(freq), values.imag)


def drive_point(folder, f0):
    """Current amplitude at the line and the device impedance from one drive run."""
    time, line, source, feed = measure.load_wrdata(folder / "drive.txt", count=3)
    stop = time[-1]
    v_line = measure.phasors(time, line, f0, stop - DRIVE_WINDOW_S, stop, count=1)[0]
    current = (measure.phasors(time, source, f0, stop - DRIVE_WINDOW_S, stop, count=1)[0]
               - measure.phasors(time, feed, f0, stop - DRIVE_WINDOW_S, stop, count=1)[0]) / DRIVE_OHM
    if abs(current) == 0:
        raise measure.WaveformError(f"{folder}: no drive current")
    return abs(current), v_line / current


def describing_function(runner, code, quiet, drives, f0):
    jobs = [(f"model_drive_{code}_{drive:g}", dict(quiet, drive_v=drive)) for drive in drives]
    return [drive_point(folder, f0) for folder in runner.run_all("model_drive", jobs, code)]


def balance_figures(oscillator, z_small, z_res0):
    """Balance of one code: amplitude, frequency, the turn of the G_dev angle and the loop phase at f0."""
    amplitude, fosc = oscillator.balance()
    z_balance = oscillator.device(amplitude, oscillator.f0_hz)
    gamma_small, gamma_balance = post.reflection(z_small), post.reflection(z_balance)
    return {"amplitude": amplitude, "fosc": fosc, "z_balance": z_balance,
            "turn_deg": float(np.degrees(np.angle(gamma_balance / gamma_small))),
            "loop_phase_deg": float(np.degrees(np.angle(gamma_balance * post.reflection(z_res0)))),
            "offset_ppm": (fosc - oscillator.f0_hz) / oscillator.f0_hz * 1e6}


def write_device_lines(path, drives, res_freq, z_res):
    """The device lines of the codes searched and the resonator's balance line, 1/G_res(f), as G_dev."""
    rows = []
    for code, points in drives.items():
        for amplitude, z in sorted(points):
            gamma = post.reflection(z)
            rows.append((code, amplitude, gamma.real, gamma.imag))
    balance = 1 / post.reflection(z_res)
    lines = ["# code amplitude_a gamma_re gamma_im; code -1: 1/G_res(f), the amplitude column in Hz"]
    lines += [f"{code} {a:.6g} {re:.6g} {im:.6g}" for code, a, re, im in rows]
    lines += [f"-1 {f:.9g} {g.real:.6g} {g.imag:.6g}" for f, g in zip(res_freq, balance)]
    Path(path).write_text("\n".join(lines) + "\n")


# RUNS

class Runner:
    def __init__(self, base, code=None):
        self.base, self.code = base, code

    def run(self, bench, name, params, code=None):
        folder = self.base / name
        folder.mkdir(parents=True, exist_ok=True)
        lines = (trim.ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
        head = [lines[0]]
        if params:
            head.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in params.items()))
        (folder / f"{bench}.sp").write_text("\n".join(head + lines[1:]) + "\n")
        trim.simulate(bench, folder, self.code if code is None else code, decks=folder)
        return folder

    def run_all(self, bench, jobs, code=None):
        """Run folders of (name, params) jobs, DRIVE_WORKERS at a time, in the jobs' order."""
        with ThreadPoolExecutor(DRIVE_WORKERS) as pool:
            return list(pool.map(lambda job: self.run(bench, *job, code=code), jobs))


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    base = Path(os.environ["SIGNOFF_DIR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    runner = Runner(base)
    table = trim.table_code(os.environ["SIGNOFF_CORNER"])

    # rails of the whole macro at the committed code: operating point, transfer from the 3.3 V rail, noise
    rails_dir = settle.run(trim.ROOT / "benches" / "model_rails.sp", base, "model_rails", table)
    rails = read_values(rails_dir / "rails.txt")
    ac_freq, transfer = read_complex(rails_dir / "rails_ac.txt", len(RAILS))
    transfer = dict(zip(RAILS, transfer))
    vcc_freq, vcc_noise = read_spectrum(rails_dir / "noise_vcc.txt")
    vb_freq, vb_noise = read_spectrum(rails_dir / "noise_vb.txt")
    point = {name: rails[name] for name in RAILS}
    quiet = dict(point, vcc_step=0, vb_step=0, vcc_at=1, vb_at=1, drive_v=0, load_ohm=50)

    # TRIM SEARCH: every code's one-port at the line, then the describing function of the codes
    # that start and stay stable off resonance, picked by the balance criterion (aco/trim.py)
    res_freq, (z_res,) = read_complex(runner.run("model_res", "model_res", {}, code=0) / "port.txt", 1)
    with ThreadPoolExecutor(DRIVE_WORKERS) as pool:
        folders = list(pool.map(lambda c: runner.run("model_port", f"model_port_{c}", quiet, code=c), trim.CODES))
    f0 = read_values(folders[0] / "meta.txt")["fres_hz"]
    z_res0 = at(res_freq, z_res, f0)
    ports, small = {}, {}
    for code, folder in zip(trim.CODES, folders):
        freq, (z_port,) = read_complex(folder / "port.txt", 1)
        ports[code] = post.start_and_stability(freq, z_port, f0, z_res0)
        small[code] = (freq, z_port)
    screened = sorted(trim.CODES, key=lambda c: (not (ports[c]["g_start"] >= trim.G_START_MIN
                                                     and ports[c]["r_dev_worst_ohm"] >= trim.R_CROSSING_MIN),
                                                 -ports[c]["g_start"]))[:SEARCH_MOST]
    candidates, drives = {}, {}
    for code in trim.CODES:
        candidates[code] = {"g_start": ports[code]["g_start"], "r_crossing": ports[code]["r_dev_worst_ohm"],
                            "turn_deg": float("nan"), "offset_ppm": None}
        if code not in screened or ports[code]["g_start"] <= 1:
            continue
        drives[code] = describing_function(runner, code, quiet, SEARCH_DRIVES_V, f0)
        freq, z_port = small[code]
        near = np.abs(freq - f0) <= 0.01 * f0
        slope = np.polyfit(freq[near] - f0, z_port[near], 1)[0]
        amplitudes, impedances = zip(*drives[code])
        searched = Oscillator(np.array(amplitudes), np.array(impedances), f0, complex(slope), res_freq, z_res)
        try:
            candidates[code].update(balance_figures(searched, at(freq, z_port, f0), z_res0))
        except measure.WaveformError as err:
            print(f"note: trim code {code}: {err}")
    for code in trim.CODES:
        c, p = candidates[code], ports[code]
        balance = "no balance" if c["offset_ppm"] is None else \
            f"balance {c['offset_ppm']:+.0f} ppm, turn {c['turn_deg']:+.1f} deg"
        print(f"note: trim code {code}: Z_dev {p['r_dev_ohm']:.1f}{p['x_dev_ohm']:+.1f}j ohm, "
              f"g_start {p['g_start']:.2f}, R at X=0 {p['r_dev_worst_ohm']:.1f} ohm, {balance}")
    code = trim.choose(candidates)
    runner.code = code
    write_device_lines(base / "device_line.txt", drives, res_freq, z_res)

    # transistors: the core on its resonator as VCC or VB steps, beside the drive runs
    push_pool = ThreadPoolExecutor(2)
    push_runs = {}
    for name in ("vcc", "vb"):
        params = dict(quiet, **{f"{name}_step": STEPS_V[f"{name}_v"], f"{name}_at": PUSH_STEP_AT_S})
        push_runs[f"{name}_v"] = push_pool.submit(runner.run, "model_push", f"model_push_{name}", params)

    # the core at the code picked: small-signal one-port and noise, the describing function completed
    core_dir = runner.run("model_core", "model_core", quiet)
    freq, (z_small,) = read_complex(core_dir / "port.txt", 1)
    if not np.allclose(res_freq, freq):
        raise measure.WaveformError("model_res and model_core swept different frequencies")
    slope = np.polyfit(freq - f0, z_small, 1)[0]
    points = drives[code] + describing_function(runner, code, quiet, MODEL_DRIVES_V, f0)
    levels = np.array(SEARCH_DRIVES_V + MODEL_DRIVES_V)
    amplitudes, impedances = zip(*points)
    oscillator = Oscillator(np.array(amplitudes), np.array(impedances), f0, complex(slope), freq, z_res)
    picked = balance_figures(oscillator, at(freq, z_small, f0), z_res0)
    amplitude, fosc = picked["amplitude"], picked["fosc"]
    drive0 = float(np.interp(amplitude, oscillator.amplitude_a, levels[np.argsort(amplitudes)]))

    # dZ_dev/dV of each rail at the balance amplitude, central differences
    jobs = []
    for name in RAILS:
        for sign, tag in ((1, "up"), (-1, "down")):
            params = dict(quiet, drive_v=drive0)
            params[name] += sign * STEPS_V[name]
            jobs.append((f"model_{name}_{tag}", params))
    points = [drive_point(folder, f0) for folder in runner.run_all("model_drive", jobs)]
    pushing, am = {}, {}
    for index, name in enumerate(RAILS):
        sides = [z + oscillator.dz_dev_da(amplitude) * (amplitude - a) for a, z in points[2 * index:2 * index + 2]]
        dz_dv = (sides[0] - sides[1]) / (2 * STEPS_V[name])
        am[name], pushing[name] = oscillator.sensitivity(amplitude, fosc, dz_dv)

    # load pulling through the buffer, small signal
    pulls = []
    for load in PULL_LOADS_OHM:
        folder = runner.run("model_core", f"model_load_{load:.0f}", dict(quiet, load_ohm=load))
        _, (z_load,) = read_complex(folder / "port.txt", 1)
        dz = complex(np.interp(f0, freq, z_load.real - z_small.real), np.interp(f0, freq, z_load.imag - z_small.imag))
        pulls.append(oscillator.sensitivity(amplitude, fosc, dz)[1] / fosc * 1e6)

    measured, centre = {}, {}
    for name, run in push_runs.items():
        time, vout = measure.load_wrdata(run.result() / "push.txt", count=1)
        low, high = (measure.frequency(time, vout, *window) for window in PUSH_WINDOWS_S)
        measured[name] = (high - low) / (2 * STEPS_V[name])
        centre[name] = (low + high) / 2
    push_pool.shutdown()

    # spur and static pushing from the 3.3 V rail
    deviation = sum(pushing[n] * at(ac_freq, transfer[n], SPUR_OFFSET_HZ) for n in RAILS) * RIPPLE_V
    relative_am = sum(am[n] * at(ac_freq, transfer[n], SPUR_OFFSET_HZ) for n in RAILS) * RIPPLE_V / amplitude
    static = sum(pushing[n] * at(ac_freq, transfer[n], ac_freq[0]).real for n in RAILS)

    # phase noise: rail, bias line and the core's own sources through the pushing, Leeson floor
    core_freq, core_noise = read_spectrum(core_dir / "noise_core.txt")
    port_freq, port_noise = read_spectrum(core_dir / "noise_port.txt")
    r_small = float(np.interp(f0, freq, z_small.real))
    # F = 1 + T_dev/T0: the loop's own loss as well as the device's noise measure
    noise_factor = 1 + float(np.interp(f0, port_freq, port_noise)) / (4 * K_BOLTZMANN * kelvin * abs(r_small))
    power = 0.5 * amplitude ** 2 * abs(oscillator.device(amplitude, fosc).real)
    q_loaded = oscillator.loaded_q(fosc)
    sources = {"vcc": (pushing["vcc_v"], vcc_freq, vcc_noise), "vb": (pushing["vb_v"], vb_freq, vb_noise),
               "core": (pushing["vb_v"], core_freq, core_noise)}
    offsets = np.logspace(3, 7, 41)
    curves = {"leeson": [leeson_dbc(noise_factor, kelvin, power, fosc, q_loaded, fm) for fm in offsets]}
    for name, (k, f, s) in sources.items():
        curves[name] = [converted_noise_dbc([k], [at(f, s, fm).real], fm) for fm in offsets]
    curves["total"] = [power_sum_db(*levels) for levels in zip(*curves.values())]
    header = "offset_hz " + " ".join(f"{name}_dbc" for name in curves)
    np.savetxt(base / "phase_noise.txt", np.column_stack([offsets, *curves.values()]), header=header, fmt="%.6g")
    z_balance = picked["z_balance"]
    figures = {"trim_code": code, "trim_agrees": int(code == trim.table_code(os.environ["SIGNOFF_CORNER"])),
               "g_start": ports[code]["g_start"], "r_dev_worst_ohm": ports[code]["r_dev_worst_ohm"],
               "r_dev_worst_every_code_ohm": min(p["r_dev_worst_ohm"] for p in ports.values()),
               "r_small_ohm": float(at(freq, z_small, f0).real), "x_small_ohm": float(at(freq, z_small, f0).imag),
               "r_balance_ohm": z_balance.real, "x_balance_ohm": z_balance.imag,
               "turn_deg": picked["turn_deg"], "loop_phase_balance_deg": picked["loop_phase_deg"]}
    for figure, offset in NOISE_OFFSETS_HZ.items():
        levels = {name: float(np.interp(np.log(offset), np.log(offsets), curve)) for name, curve in curves.items()}
        figures[figure] = levels["total"]
        figures[figure.replace("pn_", "leeson_")] = levels["leeson"]

    figures.update({
        "spur_dbc": spur_dbc(deviation, relative_am, SPUR_OFFSET_HZ),
        "pushing_agree_pct": abs(pushing["vcc_v"] - measured["vcc_v"]) / abs(measured["vcc_v"]) * 100,
        "vb_agree_pct": abs(pushing["vb_v"] - measured["vb_v"]) / abs(measured["vb_v"]) * 100,
        "k_vcc_model_mhz_per_v": pushing["vcc_v"] / 1e6, "k_vcc_tran_mhz_per_v": measured["vcc_v"] / 1e6,
        "k_vb_model_mhz_per_v": pushing["vb_v"] / 1e6, "k_vb_tran_mhz_per_v": measured["vb_v"] / 1e6,
        "k_vdd_buffer_mhz_per_v": pushing["vdd_v"] / 1e6,
        "pushing_static_mhz_per_v": static / 1e6,
        "rejection_1m_db": 20 * np.log10(abs(at(ac_freq, transfer["vcc_v"], SPUR_OFFSET_HZ))),
        "pulling_ppm": max(pulls, key=abs),
        "offset_model_ppm": (fosc - f0) / f0 * 1e6,
        "offset_tran_ppm": (centre["vcc_v"] - f0) / f0 * 1e6,
        "amplitude_ma": amplitude * 1e3,
        "noise_factor": noise_factor,
        "loaded_q": q_loaded,
        "startup_growth_ns": startup_ns(oscillator, kelvin),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

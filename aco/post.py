"""Figures of the whole-macro benches, printed as 'name = number' from the waveforms a deck wrote."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from aco import measure

SETTLED_WINDOW = 20e-9  # settled window at the end of each run
LOAD_OHM = 50.0
# the resonator at the base at resonance: 2500 / (50 + 100) = 16.7 ohm, a reflection of 0.5
GAMMA_RES = 0.5


def read_meta(folder):
    meta = {}
    path = folder / "meta.txt"
    if not path.exists():
        raise measure.WaveformError(f"{path}: missing")
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        if not sep:
            raise measure.WaveformError(f"{path}: unparsed line {line!r}")
        meta[name.strip()] = float(value)
    return meta


def tone(time, vout, start, stop, fres):
    """Frequency, error against fres in ppm, fundamental level in dBm and H2 in dBc."""
    freq = measure.frequency(time, vout, start, stop)
    amplitude = measure.harmonics(time, vout, freq, start, stop, count=2)
    return {
        "freq_hz": freq,
        "freq_error_ppm": abs(freq - fres) / fres * 1e6,
        "pout_dbm": float(measure.dbm(amplitude[0], LOAD_OHM)),
        "h2_dbc": float(measure.dbc(amplitude[1], amplitude[0])),
    }


def startup(folder):
    meta = read_meta(folder)
    time, vout, vce, vcc = measure.load_wrdata(folder / "startup.txt", count=3)
    stop = time[-1]
    start = stop - SETTLED_WINDOW
    enable = meta["enable_s"]
    after = time >= enable
    figures = {"vcc_peak_v": float(vcc[after].max()), "vce_peak_v": float(vce[after].max())}
    try:
        result = tone(time, vout, start, stop, meta["fres_hz"])
    except measure.WaveformError as err:
        print(f"note: no settled tone at the output ({err})")
        figures["osc_ok"] = 0
        return figures
    ends, env = measure.envelope(time, vout, result["freq_hz"])
    final = float(np.median(env[ends >= start]))
    settled = np.all(np.abs(20 * np.log10(env[ends >= start] / final)) <= 0.1)
    ok = result["freq_error_ppm"] <= 1000 and result["pout_dbm"] >= -8 and settled
    figures["osc_ok"] = int(ok)
    figures["final_freq_error_ppm"] = result["freq_error_ppm"]
    figures["final_pout_dbm"] = result["pout_dbm"]
    try:
        figures["startup_ns"] = measure.settle_time(ends, env, final, 1.0, start=enable) * 1e9
    except measure.WaveformError as err:
        print(f"note: startup_ns not measured ({err})")
    return figures


def osc(folder):
    meta = read_meta(folder)
    columns = measure.load_wrdata(folder / "osc.txt", count=9)
    time, vout, isup = columns[:3]
    vce_core, *vce_other = columns[3:9]
    ib_core = columns[9]
    stop = time[-1]
    start = stop - 2 * SETTLED_WINDOW
    figures = tone(time, vout, start, stop, meta["fres_hz"])
    figures.pop("freq_hz")
    ends, env = measure.envelope(time, vout, meta["fres_hz"])
    late = env[ends >= start]
    figures["amp_drift_db"] = float(20 * np.log10(late[-1] / late[0]))
    keep = time >= start
    figures["power_mw"] = meta["vdd_v"] * float(isup[keep].mean()) * 1e3
    means = [float(v[keep].mean()) for v in [vce_core, *vce_other]]
    figures["vce_max_v"] = measure.worst(means, "max")
    figures["vce_peak_v"] = float(vce_core[keep].max())
    figures["ib_core_ua"] = float(ib_core[keep].mean()) * 1e6
    return figures


def pushing(folder):
    meta = read_meta(folder)
    rails, freqs = [], []
    for path in sorted(folder.glob("pushing_*")):
        rail = float(path.name.split("_", 1)[1])
        time, vout = measure.load_wrdata(path, count=1)
        freq = measure.frequency(time, vout, time[-1] - 2 * SETTLED_WINDOW, time[-1])
        print(f"note: {rail:.2f} V: {freq / 1e6:.4f} MHz")
        rails.append(rail)
        freqs.append(freq / 1e6)
    if len(rails) != 4:
        raise measure.WaveformError(f"expected 4 rail points, found {len(rails)}")
    return {"pushing_mhz_per_v": measure.pushing_slope(rails, freqs),
            "freq_error_ppm_worst": measure.worst([abs(f * 1e6 - meta["fres_hz"]) / meta["fres_hz"] * 1e6
                                                   for f in freqs], "max")}


def detuned(folder):
    meta = read_meta(folder)
    time, vout = measure.load_wrdata(folder / "detuned.txt", count=1)
    stop = time[-1]
    keep = time >= stop - SETTLED_WINDOW
    peak = float(np.max(np.abs(vout[keep] - vout[keep].mean())))
    ends, env = measure.envelope(time, vout, meta["fdr_hz"])
    late = env[ends >= stop - 100e-9]
    window = max(1, late.size // 10)
    growth = 20 * np.log10(late[-window:].mean() / late[:window].mean())
    return {"out_dbm": float(measure.dbm(max(peak, 1e-9), LOAD_OHM)), "growth_db_per_100ns": float(growth)}


def core_port(folder):
    """Device impedance at the line: R and G at the resonance, and R wherever X crosses zero."""
    meta = read_meta(folder)
    path = folder / "port.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise measure.WaveformError(f"{path}: unreadable ({err})") from err
    if data.shape[1] != 4 or data.shape[0] < 16:
        raise measure.WaveformError(f"{path}: expected frequency/R and frequency/X pairs")
    freq, resistance, reactance = data[:, 0], data[:, 1], data[:, 3]
    measure.check(freq, resistance, reactance)
    z = np.interp(meta["fres_hz"], freq, resistance) + 1j * np.interp(meta["fres_hz"], freq, reactance)
    gamma = (z - 50) / (z + 50)
    crossing = np.nonzero(np.sign(reactance[:-1]) != np.sign(reactance[1:]))[0]
    if crossing.size == 0:
        raise measure.WaveformError("the device reactance never crosses zero")
    share = reactance[crossing] / (reactance[crossing] - reactance[crossing + 1])
    at_zero = resistance[crossing] + share * (resistance[crossing + 1] - resistance[crossing])
    return {"r_dev_ohm": float(z.real), "x_dev_ohm": float(z.imag),
            "g_start": float(abs(gamma) * GAMMA_RES),
            "r_dev_worst_ohm": measure.worst(at_zero, "min")}


BENCHES = {"core_port": core_port, "startup": startup, "osc": osc, "pushing": pushing, "detuned": detuned}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    figures = BENCHES[args.bench](folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

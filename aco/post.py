"""Figures of the whole-macro benches, printed as 'name = number' from the waveforms a deck wrote."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from aco import measure

SETTLED_WINDOW = 20e-9  # settled window at the end of each run
LOAD_OHM = 50.0
LOADED_Q = 500.0  # the resonator on its line: Q0 1000, coupling 1
RISE_BAND = 0.05  # rail and core current "up" within 5% of final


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
    time, vout, vce, vcc, icore = measure.load_wrdata(folder / "startup.txt", count=4)
    stop = time[-1]
    start = stop - SETTLED_WINDOW
    enable = meta["enable_s"]
    after = time >= enable
    figures = {"vcc_peak_v": float(vcc[after].max()), "vce_peak_v": float(vce[after].max())}

    # rail and core current, each period's mean so that the 6 GHz ripple is left out
    for name, wave in (("vcc", vcc), ("icore", icore)):
        ends, mean = measure.period_mean(time, wave, meta["fres_hz"])
        final = float(np.mean(mean[ends >= start]))
        figures[f"{name}_up_ns"] = measure.band_entry(ends, mean, final, RISE_BAND, start=enable) * 1e9
        if name == "vcc":
            figures["vcc_overshoot_v"] = float(mean[ends >= enable].max()) - final
    try:
        result = tone(time, vout, start, stop, meta["fres_hz"])
    except measure.WaveformError as err:
        print(f"note: no settled tone at the output ({err})")
        figures["osc_ok"] = 0
        return figures
    # the envelope in periods of the resonance (fres_hz), not of the measured tone
    ends, env = measure.envelope(time, vout, meta["fres_hz"])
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
    (time, vout, isup, vce_core, vce_buf, vce_ref, vce_copy, vce_refbuf,
     ib_core, ic_core, vcc, iref_pin) = measure.load_wrdata(folder / "osc.txt", count=11)
    stop = time[-1]
    start = stop - 2 * SETTLED_WINDOW
    figures = tone(time, vout, start, stop, meta["fres_hz"])
    offset = (figures.pop("freq_hz") - meta["fres_hz"]) / meta["fres_hz"]
    figures["freq_offset_ppm"] = offset * 1e6
    figures["loop_phase_deg"] = float(np.degrees(np.arctan(2 * LOADED_Q * offset)))
    ends, env = measure.envelope(time, vout, meta["fres_hz"])
    late = env[ends >= start]
    figures["amp_drift_db"] = float(20 * np.log10(late[-1] / late[0]))
    keep = time >= start
    figures["power_mw"] = meta["vdd_v"] * float(isup[keep].mean()) * 1e3
    means = [float(v[keep].mean()) for v in (vce_core, vce_buf, vce_ref, vce_copy, vce_refbuf)]
    figures["vce_max_v"] = measure.worst(means, "max")
    figures["vce_core_v"] = means[0]
    figures["vce_peak_v"] = float(vce_core[keep].max())
    figures["vce_min_v"] = float(vce_core[keep].min())
    figures["ib_core_ua"] = float(ib_core[keep].mean()) * 1e6
    figures["icore_ma"] = float(ic_core[keep].mean()) * 1e3
    figures["vcc_v"] = float(vcc[keep].mean())
    figures["iref_pin_v"] = float(iref_pin[keep].mean())
    return figures


def pushing(folder):
    """Frequency at each rail of the stepped run, measured in the window that ends each step."""
    meta = read_meta(folder)
    time, vout, vsup = measure.load_wrdata(folder / "pushing.txt", count=2)
    window = meta["window_s"]
    ends = {float(name.split("_", 1)[1]): value for name, value in meta.items() if name.startswith("end_")}
    if len(ends) != 4:
        raise measure.WaveformError(f"expected 4 rail points, found {len(ends)}")
    rails, freqs = [], []
    for rail, stop in sorted(ends.items()):
        start = stop - window
        _, held = measure.window(time, vsup, start, stop)
        if np.max(np.abs(held - rail)) > 1e-3:
            raise measure.WaveformError(f"the rail is not at {rail} V in its window")
        freq = measure.frequency(time, vout, start, stop)
        print(f"note: {rail:.2f} V: {freq / 1e6:.4f} MHz")
        rails.append(rail)
        freqs.append(freq / 1e6)
    return {"pushing_mhz_per_v": measure.pushing_slope(rails, freqs),
            "freq_error_ppm_worst": measure.worst([abs(f * 1e6 - meta["fres_hz"]) / meta["fres_hz"] * 1e6
                                                   for f in freqs], "max")}


def quiet_level(time, vout):
    """Peak output in the last settled window, in dBm (a floor of 1 nV keeps silence finite)."""
    keep = time >= time[-1] - SETTLED_WINDOW
    peak = float(np.max(np.abs(vout[keep] - vout[keep].mean())))
    return float(measure.dbm(max(peak, 1e-9), LOAD_OHM))


def detuned(folder):
    """How the oscillation follows a resonator moved off fres."""
    meta = read_meta(folder)
    time, vout = measure.load_wrdata(folder / "detuned.txt", count=1)
    figures = {"out_dbm": quiet_level(time, vout)}
    try:
        result = tone(time, vout, time[-1] - 2 * SETTLED_WINDOW, time[-1], meta["fdr_hz"])
    except measure.WaveformError as err:
        print(f"note: no tone at the output ({err})")
        return figures
    figures["follow_error_ppm"] = result["freq_error_ppm"]
    figures["freq_shift_pct"] = (result["freq_hz"] - meta["fres_hz"]) / meta["fres_hz"] * 100
    return figures


def no_resonator(folder):
    """Output level with the line ending in 50 ohm, and the core current that shows the core is on."""
    time, vout, ic_core = measure.load_wrdata(folder / "no_resonator.txt", count=2)
    keep = time >= time[-1] - SETTLED_WINDOW
    return {"out_dbm": quiet_level(time, vout), "icore_ma": float(ic_core[keep].mean()) * 1e3}


def reflection(z, reference=50.0):
    return (z - reference) / (z + reference)


def start_and_stability(freq, z_dev, fres, z_res):
    """Device one-port at the line against the resonator's z_res at fres: start gain with the loop
    phase counted, and the device resistance wherever its reactance crosses zero."""
    freq = np.asarray(freq, dtype=float)
    measure.check(freq, z_dev.real, z_dev.imag)
    if not freq[0] < fres < freq[-1]:
        raise measure.WaveformError("the resonance lies outside the swept band")
    at_fres = np.interp(fres, freq, z_dev.real) + 1j * np.interp(fres, freq, z_dev.imag)
    loop = reflection(at_fres) * reflection(z_res)
    x_dev = z_dev.imag
    crossing = np.nonzero(np.sign(x_dev[:-1]) != np.sign(x_dev[1:]))[0]
    if crossing.size == 0:
        raise measure.WaveformError("the device reactance never crosses zero")
    share = x_dev[crossing] / (x_dev[crossing] - x_dev[crossing + 1])
    at_zero = z_dev.real[crossing] + share * (z_dev.real[crossing + 1] - z_dev.real[crossing])
    return {"r_dev_ohm": float(at_fres.real), "x_dev_ohm": float(at_fres.imag),
            "g_dev": float(abs(reflection(at_fres))), "loop_phase_deg": float(np.degrees(np.angle(loop))),
            "g_start": float(loop.real), "r_dev_worst_ohm": measure.worst(at_zero, "min")}


BENCHES = {"startup": startup, "osc": osc, "pushing": pushing, "detuned": detuned,
           "no_resonator": no_resonator}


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

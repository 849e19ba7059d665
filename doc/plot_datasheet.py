"""Plot the datasheet's curves from one sign-off run: doc/startup_tt.png, spectrum_tt.png, phase_noise.png, ldo_loop.png,
device_line.png.

Usage: python3 doc/plot_datasheet.py [SPEC_DIR] (default build/signoff/aco/spec, the folder of 'signoff run')
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from aco import measure  # noqa: E402

DOC = Path(__file__).resolve().parent
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
F0 = 6e9


def run_file(spec, bench, corner, name):
    """A file that a bench wrote at a corner: the deck's own folder, or the command bench's."""
    for path in (spec / bench / corner / bench / name, spec / bench / corner / name):
        if path.exists():
            return path
    raise FileNotFoundError(f"no {name} of {bench} at {corner} under {spec}")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name)
    plt.close(figure)


def startup(spec):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    for corner in CORNERS:
        time, vout, _, vcc, _ = measure.load_wrdata(run_file(spec, "startup", corner, "startup.txt"), count=4)
        ends, envelope = measure.envelope(time, vout, F0)
        top.semilogy(ends * 1e9, np.maximum(envelope, 1e-5), label=corner)
        bottom.plot(time[::50] * 1e9, vcc[::50], label=corner)
    top.set_ylabel("output amplitude (V)")
    top.legend(fontsize=8)
    top.grid(True, which="both", alpha=0.3)
    bottom.set_ylabel("VCC (V)")
    bottom.set_xlabel("time (ns); EN at 30 ns")
    bottom.grid(True, alpha=0.3)
    save(figure, "startup_tt.png")


def spectrum(spec):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    time, vout = measure.load_wrdata(run_file(spec, "osc", "tt", "osc.txt"))[:2]
    t, v = measure.window(time, vout, 155e-9, 195e-9)
    grid = np.linspace(t[0], t[-1], 2 ** 16)
    samples = np.interp(grid, t, v) * np.hanning(grid.size)
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / np.hanning(grid.size).sum()
    freq = np.fft.rfftfreq(grid.size, grid[1] - grid[0])
    keep = freq < 20e9
    level = 10 * np.log10(np.maximum(amplitude[keep], 1e-9) ** 2 / 100 / 1e-3)
    axis.plot(freq[keep] / 1e9, level, lw=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("output (dBm into 50 ohm)")
    axis.set_ylim(-90, 10)
    axis.grid(True, alpha=0.3)
    save(figure, "spectrum_tt.png")


def phase_noise(spec):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    path = run_file(spec, "model", "tt", "phase_noise.txt")
    names = path.read_text().splitlines()[0].lstrip("# ").split()
    data = np.loadtxt(path, ndmin=2)
    for k, name in enumerate(names[1:], start=1):
        axis.semilogx(data[:, 0], data[:, k], lw=2.0 if name == "total_dbc" else 1.0,
                      label=name.removesuffix("_dbc"))
    drawn = []
    for corner in CORNERS[1:]:
        try:
            path = run_file(spec, "model", corner, "phase_noise.txt")
        except FileNotFoundError:
            continue
        other = np.loadtxt(path, ndmin=2)
        axis.semilogx(other[:, 0], other[:, names.index("total_dbc")], "k:", lw=0.8)
        drawn.append(corner)
    axis.set_xlabel("offset (Hz); dotted: total at " + (", ".join(drawn) or "no other corner"))
    axis.set_ylabel("L (dBc/Hz), estimate")
    axis.set_ylim(-180, -40)
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    save(figure, "phase_noise.png")


def ldo_loop(spec):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    for corner in CORNERS:
        freq, db, degrees = measure.load_wrdata(run_file(spec, "ldo_loop", corner, "loopgain.txt"), count=2)
        gain.semilogx(freq, db, label=corner)
        phase.semilogx(freq, degrees, label=corner)
    gain.set_ylabel("loop gain (dB)")
    gain.axhline(0, color="k", lw=0.5)
    gain.legend(fontsize=8)
    gain.grid(True, which="both", alpha=0.3)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", alpha=0.3)
    save(figure, "ldo_loop.png")


def device_line(spec):
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 6.0), dpi=100)
    for axis, corner in zip(axes.flat, CORNERS):
        data = np.loadtxt(run_file(spec, "model", corner, "device_line.txt"), ndmin=2)
        values = {}
        for line in run_file(spec, "model", corner, "command.log").read_text().splitlines():
            name, sep, value = line.partition(" = ")
            if sep:
                values[name.strip()] = value.strip()
        picked = int(float(values["trim_code"]))
        resonator = data[data[:, 0] == -1]
        axis.plot(resonator[:, 2], resonator[:, 3], "k", lw=1.0, label="1/G_res(f)")
        at_fres = np.argmin(np.abs(resonator[:, 1] - F0))
        axis.plot(resonator[at_fres, 2], resonator[at_fres, 3], "ko", ms=4)
        for code in sorted(set(data[data[:, 0] >= 0, 0].astype(int))):
            line = data[data[:, 0] == code]
            axis.plot(line[:, 2], line[:, 3], "-o" if code == picked else ":", ms=2.5,
                      lw=1.6 if code == picked else 0.8, label=f"code {code}")
        axis.set_title(corner, fontsize=9)
        axis.set_aspect("equal", adjustable="datalim")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=6)
    for axis in axes[1]:
        axis.set_xlabel("Re G_dev")
    for axis in axes[:, 0]:
        axis.set_ylabel("Im G_dev")
    save(figure, "device_line.png")


def main(args):
    spec = Path(args[0]) if args else Path("build/signoff/aco/spec")
    for plot in (startup, spectrum, phase_noise, ldo_loop, device_line):
        plot(spec)


if __name__ == "__main__":
    main(sys.argv[1:])

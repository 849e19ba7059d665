"""Plot the output envelope and the core rail of startup runs: doc/startup_tt.png (matplotlib).

Usage: python3 doc/plot_startup.py RUN_DIR[=LABEL] ... (each RUN_DIR holds a startup.txt)
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from aco import measure  # noqa: E402


def main(args):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    for arg in args:
        folder, _, label = arg.partition("=")
        time, vout, _, vcc = measure.load_wrdata(Path(folder) / "startup.txt", count=3)
        ends, env = measure.envelope(time, vout, 6e9)
        top.semilogy(ends * 1e9, np.maximum(env, 1e-5), label=label or folder)
        bottom.plot(time[::50] * 1e9, vcc[::50], label=label or folder)
    top.set_ylabel("output amplitude (V)")
    top.legend(fontsize=8)
    top.grid(True, which="both", alpha=0.3)
    bottom.set_ylabel("VCC (V)")
    bottom.set_xlabel("time (ns); EN at 30 ns")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(__file__).resolve().parent / "startup_tt.png")


if __name__ == "__main__":
    main(sys.argv[1:])

"""Trim search, then one whole-macro bench at the code it picks: python3 -m aco.trim BENCH."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from aco import measure, post

ROOT = Path(__file__).resolve().parent.parent
CODES = range(8)
WHOLE_MACRO = ("core_port", "startup", "osc", "pushing", "detuned", "no_resonator")


class SimulationError(RuntimeError):
    """ngspice did not finish a run."""


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
                     + [f"osdi {kit / name}" for name in models]) + "\n"


def deck_text(deck, header, netlist, code):
    """The bench's deck behind the corner's header, the cells and the trim code."""
    lines = Path(deck).read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SimulationError(f"{deck} does not end with .end")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".param trim_code={code}",
                      *lines[1:]]) + "\n"


def simulate(bench, folder, code, decks=ROOT / "benches"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck_text(Path(decks) / f"{bench}.sp", os.environ["SIGNOFF_HEADER"],
                                             os.environ["SIGNOFF_NETLIST"], code))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, ROOT=str(ROOT)))
    text = (folder / "run.log").read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
    if done.returncode != 0 or failed:
        raise SimulationError(f"{bench} at code {code} failed in {folder}: {failed[:3] or done.returncode}")


def pick(gains):
    """Code with the largest start gain; ties go to the lower code."""
    if not gains:
        raise measure.WaveformError("no trim code gave a start gain")
    best = max(gains.values())
    return min(code for code, gain in gains.items() if gain == best)


def search(base):
    figures, gains = {}, {}
    for code in CODES:
        folder = base / f"core_port_{code}"
        simulate("core_port", folder, code)
        figures[code] = post.core_port(folder)
        gains[code] = figures[code]["g_start"]
        print(f"note: trim code {code}: g_start {gains[code]:.3f}, "
              f"loop phase {figures[code]['loop_phase_deg']:+.1f} deg, Z_dev {figures[code]['r_dev_ohm']:.1f}{figures[code]['x_dev_ohm']:+.1f}j ohm")
    return pick(gains), figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=WHOLE_MACRO)
    args = parser.parse_args(argv)
    base = Path(os.environ["SIGNOFF_DIR"])
    code, port = search(base)
    figures = {"trim_code": code}
    if args.bench == "core_port":
        figures.update(port[code])
    else:
        folder = base / args.bench
        simulate(args.bench, folder, code)
        figures.update(post.BENCHES[args.bench](folder))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""One whole-macro bench at its corner's trim code: python3 -m aco.trim BENCH."""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from aco import measure, post

ROOT = Path(__file__).resolve().parent.parent
CODES = range(8)
TABLE = ROOT / "benches" / "trim_codes.toml"
WHOLE_MACRO = ("startup", "osc", "pushing", "detuned", "no_resonator")

# balance criterion of the trim search
G_START_MIN = 2.5                   # start gain with the loop phase counted
R_CROSSING_MIN = -42.0              # ohm, where the device reactance crosses zero
TURN_MAX_DEG = 20.0                 # G_dev angle from small signal to the balance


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


# TRIM CODE

def table_code(corner, path=TABLE):
    """The code that the trim search picks at a corner, as committed in the code table."""
    try:
        codes = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise measure.WaveformError(f"{path}: unreadable ({err})") from err
    code = codes.get(corner)
    if not isinstance(code, int) or code not in CODES:
        raise measure.WaveformError(f"{path}: no code 0..{CODES[-1]} for corner {corner!r}")
    return code


def choose(candidates):
    """The balance criterion: among codes that start (G_eff), stay stable off resonance and turn
    little, the one whose balance lies nearest the resonance; failing that, the nearest balance of
    any code that starts at all. candidates: code -> dict(g_start, r_crossing, turn_deg, offset_ppm)."""
    def qualifies(c):
        return (c["g_start"] >= G_START_MIN and c["r_crossing"] >= R_CROSSING_MIN
                and abs(c["turn_deg"]) <= TURN_MAX_DEG)

    def nearest(codes):
        return min(codes, key=lambda code: (abs(candidates[code]["offset_ppm"]), code))

    balanced = [code for code, c in candidates.items() if c.get("offset_ppm") is not None]
    good = [code for code in balanced if qualifies(candidates[code])]
    if good:
        return nearest(good)
    starting = [code for code in balanced if candidates[code]["g_start"] > 1]
    if starting:
        return nearest(starting)
    raise measure.WaveformError("no trim code starts and balances")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=WHOLE_MACRO)
    args = parser.parse_args(argv)
    code = table_code(os.environ["SIGNOFF_CORNER"])
    folder = Path(os.environ["SIGNOFF_DIR"]) / args.bench
    simulate(args.bench, folder, code)
    figures = {"trim_code": code, **post.BENCHES[args.bench](folder)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

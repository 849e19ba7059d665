"""Print the README's and datasheet's results table (markdown) from one sign-off run's folders.

Usage: python3 doc/results_table.py [SPEC_DIR] (default build/signoff/aco/spec)
Each value is the "name = number" line that the bench printed at that corner; a missing one is "-".
"""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")

# label, limit, bench, figure, digits
ROWS = (
    ("oscillates from power-up (function_tt, function)", ">= 1", "startup", "osc_ok", 0),
    ("start-up to 1 dB of final, from EN (startup)", "<= 200 ns", "startup", "startup_ns", 0),
    ("VCC within 5% of final, from EN (rail_up)", "<= 30 ns", "startup", "vcc_up_ns", 1),
    ("core current within 5% of final, from EN (core_current_up)", "<= 30 ns", "startup", "icore_up_ns", 1),
    ("VCC overshoot (rail_overshoot)", "<= 0.1 V", "startup", "vcc_overshoot_v", 3),
    ("frequency error (frequency, frequency_centred)", "<= 1000, 300 ppm", "osc", "freq_error_ppm", 0),
    ("signed offset from the resonance", "", "osc", "freq_offset_ppm", 0),
    ("output power (output_power)", ">= -8 dBm", "osc", "pout_dbm", 2),
    ("supply power in the settled oscillation (supply_power, tt)", "<= 63 mW", "osc", "power_mw", 1),
    ("highest mean VCE (vce)", "<= 1.6 V", "osc", "vce_max_v", 2),
    ("core current", "", "osc", "icore_ma", 2),
    ("VCC in oscillation", "", "osc", "vcc_v", 3),
    ("second harmonic (stretch)", "<= -25 dBc", "osc", "h2_dbc", 1),
    ("supply pushing (supply_pushing)", "<= 1 MHz/V", "pushing", "pushing_mhz_per_v", 2),
    ("output without the resonator (no_resonator_quiet)", "<= -40 dBm", "no_resonator", "out_dbm", 1),
    ("core current without the resonator (no_resonator_core_on)", ">= 4 mA", "no_resonator", "icore_ma", 2),
    ("trim code picked by the model", "", "model", "trim_code", 0),
    ("G_eff at start (core_start_gain)", ">= 2.5", "model", "g_start", 2),
    ("R_dev where X_dev crosses zero (core_stability_bound)", ">= -42 ohm", "model", "r_dev_worst_ohm", 1),
    ("G_dev angle turn, small signal to balance (core_turn)", "+-20 deg", "model", "turn_deg", 1),
    ("model's balance offset", "", "model", "offset_model_ppm", 0),
    ("supply spur (supply_spur)", "<= -40 dBc", "model", "spur_dbc", 1),
    ("phase noise at 1 MHz (phase_noise)", "<= -120 dBc/Hz", "model", "pn_1m_dbc", 1),
    ("phase noise at 10 kHz (stretch)", "<= -100 dBc/Hz", "model", "pn_10k_dbc", 1),
    ("model against transistors, VCC pushing (model_agreement)", "<= 20%", "model", "pushing_agree_pct", 1),
    ("LDO phase margin (ldo_phase_margin)", ">= 45 deg", "ldo_loop", "pm_deg", 1),
    ("bias loop phase margin (bias_phase_margin)", ">= 45 deg", "bias_loop", "pm_deg", 1),
)

LINE = re.compile(r"^([A-Za-z0-9_]+) = (\S+)\s*$")


def printed(folder):
    """Every "name = number" line of a run folder's logs, the last one of a name winning."""
    values = {}
    for log in ("run.log", "command.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = LINE.match(line.strip())
                if match:
                    values[match.group(1)] = match.group(2)
    return values


def cell(values, figure, digits):
    try:
        number = float(values[figure])
    except (KeyError, ValueError):
        return "-"
    return f"{number:.{digits}f}"


def main(args):
    spec = Path(args[0] if args else "build/signoff/aco/spec")
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no sign-off run")
    found = {(bench, corner): printed(spec / bench / corner)
             for bench in {row[2] for row in ROWS} for corner in CORNERS if (spec / bench / corner).is_dir()}
    if not found:
        raise SystemExit(f"{spec}: no bench folders")
    print("| figure (row) | limit | " + " | ".join(CORNERS) + " | bench |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for label, limit, bench, figure, digits in ROWS:
        cells = [cell(found.get((bench, corner), {}), figure, digits) for corner in CORNERS]
        print(f"| {label} | {limit} | " + " | ".join(cells) + f" | {bench} |")


if __name__ == "__main__":
    main(sys.argv[1:])

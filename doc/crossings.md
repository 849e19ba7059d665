# Crossings of the ranges

Each block's shortest bench ran once, outside CI, at three corners where the ranges cross:
`make crossings` (benches/crossings.toml, `signoff sim ... --samples 0`, runs in build/crossings/) on
2026-12-23, with the extracted core and the schematics of the other blocks, th1 135 degrees.

The figures below are from that run, on the first core (emitter resistor, two-bit bank) and its
small-signal core_port bench, since replaced by the model bench. The crossings have not been rerun on the
current core, bias and LDO; `make crossings` now runs the model bench in core_port's place.

| corner | process | VDD | temp | passives, HBT | bondwire |
|---|---|---|---|---|---|
| ff_hot_low | ff | 2.7 V | 85 C | bcs | 0.8 |
| ss_bcs_cold | ss | 2.7 V | -40 C | bcs | 1.2 |
| ff_wcs_cold | ff | 3.6 V | -40 C | wcs | 0.8 |

| bench: figure (row, limit) | ff_hot_low | ss_bcs_cold | ff_wcs_cold |
|---|---|---|---|
| core_port: G_eff (core_start_gain, 2) | 2.19, code 3 | 2.38, code 3 | 2.12, code 0 |
| core_port: Z_dev at 6 GHz | -49.1-22.4j ohm | -40.0-8.9j ohm | -46.2-22.5j ohm |
| core_port: R_dev at X_dev = 0 (core_stability_bound, -42 ohm) | -39.5 | -35.9 | -38.7 |
| ldo_loop: phase margin (ldo_phase_margin, 45 deg) | 77.0 at 48.8 MHz | 79.5 at 71.4 MHz | 85.5 at 77.0 MHz |
| ldo_loop: VCC; rejection at 1 MHz | 1.937 V; -18.2 dB | 1.568 V; -15.7 dB | 1.624 V; -16.8 dB |
| bias_loop: phase margin (bias_phase_margin, 45 deg) | 128.2 at 54.9 MHz | 128.3 at 62.8 MHz | 118.3 at 71.4 MHz |
| bias_mm (no mismatch): core current, VCE, VCC, IREF pin | 10.38 mA, 0.98 V, 1.94 V, 0.99 V | 6.83 mA, 0.94 V, 1.57 V, 1.11 V | 5.44 mA, 1.02 V, 1.62 V, 1.00 V |
| osc: signed offset (frequency, 1000 ppm) | -1752 ppm | -2321 ppm | -1611 ppm |
| osc: output (output_power, -8 dBm); H2 | -1.8 dBm; -15.4 dBc | -3.8 dBm; -16.2 dBc | -3.1 dBm; -11.1 dBc |
| osc: highest mean VCE (vce, 1.6 V); core VCE peak / minimum | 0.96 V; 1.46 / 0.38 V | 0.94 V; 1.23 / 0.54 V | 1.00 V; 1.40 / 0.41 V |

Every block keeps working at the crossings. The first ldo_loop run at ff_wcs_cold gave no figure: its
settling pass stopped with timestep too small, and the pass now runs 500 ns with 50 ps steps (doc/failures.md,
Benches); the table holds the run after that change. ldo_loop at ff_hot_low and ss_bcs_cold ran with
the earlier pass (300 ns, 100 ps steps): either pass only seeds Newton, which solves the operating point. The frequency is missed here as at the four corners
(signoff/pending, aco:spec:frequency). The core current at ff_hot_low, 10.4 mA against 7.6 to 8.1 mA at the
corners, follows the constant-gm bias at 85 C with bcs resistors.

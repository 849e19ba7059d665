# Design review findings and where each is shown

The plan's review found R1 to R11. Each row names the bench, row or test that shows it, or the part of the
work still to come. Bench names are those of signoff/aco.toml; "pending" rows are listed in signoff/pending.

| finding | shown by | state |
|---|---|---|
| R1 reflection gain too low | core_port bench, row core_start_gain (G at the line, pad and base wire included) | met at tt (G = 2.63); 0.96 to 1.37 at the other corners (pending) |
| R2 spurious oscillation off resonance | detuned bench, row detuned_quiet; core_port row core_stability_bound (R at every zero of X, 1 to 20 GHz) | core_stability_bound met at every corner (-35.7 ohm worst); detuned quiet at fast_cold and the slow corners, but at tt the oscillator follows the detuned resonator to 6.29 GHz (pending) |
| R3 start-up budget and seeding | startup bench with seeded trrandom sources at the resonator and terminations, EN edge off the sinc nulls; row startup | run at tt; the kick is too weak (pending); the planted fault that removes the kick is pending |
| R4 negative-resistance window | core_port at all four corners (rows core_start_gain, core_stability_bound) | open: R_dev stays within -22 to -48 ohm at 6 GHz, but the reactance moves by up to 38 ohm with the base wire and MIM corners, so G falls below 2 away from tt (pending) |
| R5 LDO poles below unity gain | ldo_loop bench, row ldo_phase_margin (Middlebrook injection at the LDO's sense input, core as load), psrr_1m_db | 91 degrees at tt and the slow corners; at fast_cold the operating point does not converge (pending); at 2.7 V the rail is in dropout (rejection +5 dB) |
| R6 spur and phase noise through K_core | model bench | pending: the model is not built |
| R7 LDO overshoot at enable | startup bench prints vcc_peak_v and vce_peak_v | at tt VCC peaks at 2.016 V at enable (2.0 V nominal); the printed 2.16 V is 6 GHz ripple once oscillating; no row of its own yet |
| R8 reference HBT past 1.6 V | osc bench, row vce (mean VCE of every npn13G2, the bias HBTs included) | met at tt and the slow corners (reference HBTs near 0.78 V); no value at fast_cold (pending) |
| R9 reversed core base current | osc bench prints vce_peak_v and ib_core_ua; aco_bias sinks through an 80 uA bleed | printed at every corner |
| R10 buffer headroom at 2.7 V | osc at slow_hot and slow_cold (row output_power), pushing's 2.7 V point | not shown: the core does not hold its oscillation at the slow corners, so the buffer is not driven to full swing there (pending) |
| R11 model pushing 2 pi too large | pytest on a resonator with a known answer | pending: the model is not built |

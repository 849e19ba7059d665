# Design review findings and where each is shown

The plan's review found R1 to R11. Each row names the bench, row or test that shows it, or the part of the
work still to come. Bench names are those of signoff/aco.toml; "pending" rows are listed in signoff/pending.

| finding | shown by | state |
|---|---|---|
| R1 reflection gain too low | core_port bench, row core_start_gain (G at the line, pad and base wire included) | met at tt (G = 2.06); other corners run in CI |
| R2 spurious oscillation off resonance | detuned bench, row detuned_quiet; core_port row core_stability_bound (R at every zero of X, 1 to 20 GHz) | met at tt; fast_cold and slow_hot run in CI |
| R3 start-up budget and seeding | startup bench with seeded trrandom sources at the resonator and terminations, EN edge off the sinc nulls; row startup | run at tt; the kick is too weak (pending); the planted fault that removes the kick is pending |
| R4 negative-resistance window | core_port at all four corners in CI (rows core_start_gain, core_stability_bound) | pending: the window does not close with the present bias temperature coefficient |
| R5 LDO poles below unity gain | ldo_loop bench, row ldo_phase_margin (Middlebrook injection at the LDO's sense input, core as load), psrr_1m_db | met at tt |
| R6 spur and phase noise through K_core | model bench | pending: the model is not built |
| R7 LDO overshoot at enable | startup bench prints vcc_peak_v and vce_peak_v | printed at every corner; no row of its own yet |
| R8 reference HBT past 1.6 V | osc bench, row vce (mean VCE of every npn13G2, the bias HBTs included) | met at tt |
| R9 reversed core base current | osc bench prints vce_peak_v and ib_core_ua; aco_bias sinks through an 80 uA bleed | printed at every corner |
| R10 buffer headroom at 2.7 V | osc at slow_hot and slow_cold (row output_power), pushing's 2.7 V point | run in CI |
| R11 model pushing 2 pi too large | pytest on a resonator with a known answer | pending: the model is not built |

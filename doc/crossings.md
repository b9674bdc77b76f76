# Crossings

The corners of the specification pair slow transistors with the low supply and cold, and fast transistors with the high supply and hot. The crossings below take some of those settings from the other extreme. Each block bench ran once at each crossing, outside CI, with scripts/crossings.py (`make crossings`), on the extracted extractor core with the other blocks as schematics with estimated wire loads, at the one-clock default. The bias, dac, buffer, startup, loop, preamp, noise and ripple benches ran on 2026-12-25 between 08:33 and 09:00 UTC (`python3 scripts/crossings.py --jobs 2 --bench bias --bench dac --bench buffer --bench startup --bench loop --bench preamp --bench noise --bench ripple`). The buffer bench's rows come from a second run between 09:03 and 09:11 UTC (`python3 scripts/crossings.py --bench buffer`), because its first runs began before the bit-start reset switch was lengthened from 0.15 to 0.5 um. The vtx rows come from the run of 2026-12-25 between 05:18 and 05:21 UTC, because neither the extractor nor its bench has changed since. The loop and preamp rows come instead from a run on commit 4c58a46 with every drawn block extracted (weat_vtx_core, weat_buf, weat_dac and weat_bias), on 2026-12-26 between 16:30 and 16:43 UTC (`python3 scripts/crossings.py --jobs 2 --bench preamp --bench loop`), because the buffer has changed since; the other rows are from the earlier design and view. The full table with every printed figure is written to build/crossings/table.md.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_1v98 | ss | 1.98 V | -40 C | high |
| fast_1v62 | ff | 1.62 V | 125 C | low |
| slow_rc_low | ss | 1.62 V | -40 C | low |
| fast_rc_high | ff | 1.98 V | 125 C | high |
| slow_hot | ss | 1.62 V | 125 C | high |
| fast_cold_1v62 | ff | 1.62 V | -40 C | low |

## Results

| Bench | Figure | slow_1v98 | fast_1v62 | slow_rc_low | fast_rc_high | slow_hot | fast_cold_1v62 |
|---|---|---|---|---|---|---|---|
| bias | bias_us | 0.43 | 0.40 | 0.45 | 0.44 | 0.50 | 0.39 |
| bias | ndac_us | 1.28 | 0.95 | 0.94 | 1.27 | 1.27 | 1.02 |
| bias | ndac_step_us | 1.55 | 1.17 | 1.11 | 1.55 | 1.54 | 1.26 |
| bias | idd_off_na | 0.04 | 0.41 | 0.03 | 0.46 | 0.29 | 0.03 |
| dac | iu_na | 7.66 | 13.96 | 10.56 | 9.92 | 10.24 | 9.87 |
| dac | dnl_lsb | 0.0004 | 0.0025 | 0.0008 | 0.0034 | 0.0035 | 0.0004 |
| dac | idd_off_na | 0.16 | 10.78 | 0.10 | 16.52 | 0.36 | 0.10 |
| vtx | vtx_pm_deg | 65.8 | 58.0 | 63.7 | 60.6 | 61.5 | 60.1 |
| vtx | vtx_us | 5.03 | 3.29 | 4.10 | 4.43 | 5.83 | 3.79 |
| vtx | vtx_fine_us | 5.86 | 4.66 | 4.62 | 5.90 | 7.13 | 4.35 |
| vtx | idd_off_ua | 0.0005 | 0.2671 | 0.0004 | 0.2816 | 0.0125 | 0.0004 |
| vtx | vt_v | 0.603 | 0.417 | 0.609 | 0.403 | 0.459 | 0.564 |
| buffer | settle_ns | 181 | 82 | 80 | 168 | 253 | 82 |
| buffer | ready_error_mv | 0.0055 | 0.0020 | 0.0008 | 0.0057 | 0.0193 | 0.0014 |
| startup | bias_us | 0.87 | 0.89 | 0.82 | 1.00 | 1.01 | 0.80 |
| startup | vtx_us | 4.98 | 3.23 | 3.88 | 4.33 | 5.75 | 3.74 |
| startup | vt_fine_us | 5.60 | 3.95 | 4.30 | 5.43 | 6.76 | 3.89 |
| startup | filter_error_mv | -0.0037 | -0.0051 | -0.0003 | -0.0090 | 0.0413 | -0.0003 |
| startup | state_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| loop | pair_sat_mv | 669 | 117 | 603 | 182 | 285 | 456 |
| loop | buffer_a0_db | 91.3 | 80.5 | 95.4 | 84.1 | 89.3 | 92.5 |
| loop | buffer_pm_deg | 74.2 | 71.1 | 72.5 | 73.6 | 72.8 | 70.6 |
| loop | buffer_gm_db | 25.4 | 24.2 | 24.2 | 25.8 | 25.7 | 22.9 |
| loop | vtx_pm_deg | 66.3 | 58.4 | 65.9 | 60.9 | 62.1 | 60.9 |
| preamp | decision_slack_1clk_ns | 183 | 209 | 225 | 177 | 203 | 209 |
| preamp | decision_slack_2clk_ns | 683 | 709 | 725 | 677 | 703 | 709 |
| noise | reading_k | 0.171 | 0.233 | 0.192 | 0.204 | 0.220 | 0.177 |
| noise | filter_tau_us | 0.85 | 0.60 | 0.52 | 1.00 | 0.95 | 0.54 |
| noise | residual_uv | 2.4 | 0.6 | 0.2 | 5.7 | 4.7 | 0.3 |
| noise | preamp_noise_uv | 76.5 | 92.8 | 73.9 | 100.4 | 99.8 | 73.5 |
| noise | quarter_step_uv | 50.0 | 74.7 | 53.6 | 68.8 | 70.0 | 53.0 |
| noise | repeat_k | 0.197 | 0.269 | 0.220 | 0.239 | 0.258 | 0.203 |
| ripple | ripple_10k_db | -38.4 | -37.2 | -37.7 | -32.9 | -34.2 | -41.1 |
| ripple | ripple_100k_db | -19.6 | -17.9 | -22.5 | -14.5 | -15.7 | -21.9 |
| ripple | ripple_1m_db | -16.5 | -12.8 | -14.6 | -16.8 | -16.3 | -13.8 |
| ripple | ripple_10m_db | -30.8 | -33.1 | -32.9 | -28.6 | -29.6 | -34.7 |

Every block works at every crossing in the run that gave its rows, and every row that these benches print holds there, including the preamplifier's slack at one clock a bit and the reading's noise row. The ripple rows are reported without a limit (the crossing script lists them among the rows not met, because they are only measured).

## Thin figures

- The buffer's open-loop gain reads 80.5 dB at fast_1v62 against 80 dB, because the first stage's gain was lowered for the one-clock preamplifier and the LA clamp's conductance takes a little more. The loop bench at the fast corner reads 80.7 dB (CI run of commit 4c58a46).
- The preamplifier's slack at one clock a bit is least at fast_rc_high (177 ns) among the crossings, and 136 ns at the slow corner itself (CI run of commit 4c58a46). No mismatch has been run at the crossings.
- The input pair keeps 117 mV of saturation margin at fast_1v62.
- The 64 units of the DAC's first trial are within a tenth of a unit of final 1.55 us after EN at slow_1v98, against the first trial at 3.5 us.
- The extractor reaches 0.2 mV of final 6.76 us after EN at slow_hot, and the startup bench's copy of the input filter is 0.041 mV from final at READY (9.0 us) there, against 0.2 mV.
- The extractor's phase margin is least at fast_1v62 (58.0 deg in its own bench, 58.4 deg in the loop bench), against 45 deg.
- The reading's noise is highest at fast_1v62 (0.233 K), against 0.25 K. The wake-to-wake repeatability with the trim's toggle reaches 0.269 K there, because the preamplifier's noise over its 1 MHz decision bandwidth (93 uV) is above the quarter step (75 uV).
- The filter's time constant reaches 1.00 us at fast_rc_high, so the 3.5 us from the release to READY is 3.5 time constants there, and 5.7 uV of the noise held at the release is left at READY.
- The DAC's power-down leakage reaches 16.5 nA at fast_rc_high, inside its 50 nA share of the power-down budget, and the extractor's reaches 0.28 uA there.

# Crossings

The corners of the specification pair slow transistors with the low supply and cold, and fast transistors with the high supply and hot. The crossings below take some of those settings from the other extreme. Each block bench ran once at each crossing, outside CI, with scripts/crossings.py (`make crossings`), on the extracted extractor core with the other blocks as schematics with estimated wire loads. The vtx, buffer, startup, loop, preamp, noise and ripple benches ran on 2026-12-25 between 05:18 and 06:06 UTC on the design with the scaled extractor and the input filter (`python3 scripts/crossings.py --jobs 2 --bench vtx --bench buffer --bench startup --bench loop --bench preamp --bench noise --bench ripple`). The bias and dac rows come from the run of 2026-12-24 between 21:18 and 22:01 UTC, because neither the bias block, the DAC nor their benches have changed since. The full table with every printed figure is written to build/crossings/table.md.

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
| bias | bias_us | 0.88 | 0.93 | 0.97 | 0.57 | 1.43 | 0.69 |
| bias | ndac_us | 3.28 | 2.38 | 2.57 | 2.85 | 4.02 | 2.08 |
| bias | idd_off_na | 0.03 | 0.38 | 0.02 | 0.42 | 0.25 | 0.02 |
| dac | iu_na | 7.66 | 13.95 | 10.55 | 9.92 | 10.24 | 9.86 |
| dac | dnl_lsb | 0.0005 | 0.0025 | 0.0014 | 0.0035 | 0.0032 | 0.0007 |
| dac | idd_off_na | 0.16 | 10.8 | 0.10 | 16.5 | 0.36 | 0.10 |
| vtx | vtx_pm_deg | 65.9 | 58.0 | 63.7 | 60.6 | 61.5 | 60.1 |
| vtx | vtx_us | 5.03 | 3.29 | 4.10 | 4.43 | 5.83 | 3.79 |
| vtx | vtx_fine_us | 5.86 | 4.66 | 4.62 | 5.90 | 7.13 | 4.35 |
| vtx | idd_off_ua | 0.0005 | 0.267 | 0.0004 | 0.282 | 0.013 | 0.0004 |
| vtx | vt_v | 0.603 | 0.417 | 0.609 | 0.403 | 0.459 | 0.564 |
| buffer | settle_ns | 201 | 119 | 77 | 155 | 249 | 80 |
| buffer | ready_error_mv | 0.002 | 0.0002 | 0.0002 | 0.0026 | 0.0065 | 0.0002 |
| startup | bias_us | 1.27 | 1.24 | 1.20 | 1.26 | 1.44 | 1.04 |
| startup | vtx_us | 4.98 | 3.24 | 3.88 | 4.33 | 5.75 | 3.74 |
| startup | state_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| loop | pair_sat_mv | 668 | 128 | 603 | 191 | 286 | 455 |
| loop | buffer_a0_db | 91.0 | 82.7 | 95.9 | 84.4 | 90.3 | 92.4 |
| loop | buffer_pm_deg | 74.8 | 69.8 | 74.0 | 72.0 | 73.0 | 70.8 |
| loop | buffer_gm_db | 27.3 | 24.8 | 27.3 | 25.4 | 28.1 | 24.8 |
| loop | vtx_pm_deg | 66.4 | 58.4 | 65.8 | 61.0 | 62.1 | 60.9 |
| preamp | decision_slack_ns | 112 | 698 | 302 | 335 | 405 | 272 |
| preamp | decision_slack_1clk_ns | -388 | 198 | -198 | -165 | -95 | -228 |
| noise | reading_k | 0.171 | 0.235 | 0.193 | 0.205 | 0.221 | 0.178 |
| noise | filter_tau_us | 0.85 | 0.60 | 0.52 | 1.00 | 0.95 | 0.54 |
| noise | residual_uv | 2.4 | 0.6 | 0.2 | 5.7 | 4.7 | 0.3 |
| noise | preamp_noise_uv | 58.9 | 69.0 | 56.9 | 73.8 | 72.6 | 56.9 |
| noise | quarter_step_uv | 49.9 | 74.7 | 53.6 | 68.8 | 70.1 | 52.9 |
| noise | repeat_k | 0.194 | 0.263 | 0.216 | 0.234 | 0.252 | 0.200 |
| ripple | ripple_10k_db | -38.4 | -37.1 | -37.7 | -32.9 | -34.2 | -41.1 |
| ripple | ripple_100k_db | -19.6 | -17.9 | -22.5 | -14.5 | -15.7 | -21.9 |
| ripple | ripple_1m_db | -16.7 | -12.8 | -14.7 | -17.1 | -16.5 | -13.9 |
| ripple | ripple_10m_db | -31.2 | -32.6 | -31.4 | -29.5 | -29.5 | -33.7 |

Every block works at every crossing, and every row that these benches print holds there, including the reading's noise row, except the stretch row at one clock a bit. The ripple rows are reported without a limit (the crossing script lists them among the rows not met, because they are only measured).

## Thin figures

- The preamplifier's slack at two clocks a bit is least at slow_1v98 (112 ns). No mismatch has been run at the crossings.
- The input pair keeps 128 mV of saturation margin and 82.7 dB of open-loop gain at fast_1v62, close to the 80 dB that the offset budget assumes.
- NDAC settles in 4.02 us at slow_hot. The first trial bit comes at least 4.9 us after EN, so the margin is under 1 us there.
- The extractor's phase margin is least at fast_1v62 (58.0 deg in its own bench, 58.4 deg in the loop bench), against 45 deg.
- The reading's noise is highest at fast_1v62 (0.235 K), against 0.25 K. The wake-to-wake repeatability with the trim's toggle reaches 0.263 K there.
- The filter's time constant reaches 1.00 us at fast_rc_high, so the 3.5 us from the release to READY is 3.5 time constants there, and 5.7 uV of the noise held at the release is left at READY.
- The DAC's power-down leakage reaches 16.5 nA at fast_rc_high, inside its 50 nA share of the power-down budget, and the extractor's reaches 0.28 uA there.

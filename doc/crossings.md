# Crossings

The corners of the specification pair slow transistors with the low supply and cold, and fast transistors with the high supply and hot. The crossings below take some of those settings from the other extreme. Each block bench ran once at each crossing, outside CI, with `make crossings` (scripts/crossings.py), on the extracted extractor core with the other blocks as schematics with estimated wire loads. The runs finished on 2026-12-24 between 21:18 and 22:01 UTC, after the core was drawn. The full table with every printed figure is written to build/crossings/table.md.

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
| vtx | vtx_pm_deg | 67.0 | 58.3 | 64.1 | 61.6 | 62.1 | 60.7 |
| vtx | vtx_us | 4.45 | 2.71 | 3.49 | 3.77 | 5.07 | 3.21 |
| vtx | vt_v | 0.603 | 0.415 | 0.609 | 0.401 | 0.457 | 0.564 |
| buffer | settle_ns | 392 | 506 | 254 | 786 | 610 | 289 |
| startup | bias_us | 1.27 | 1.25 | 1.20 | 1.26 | 1.44 | 1.04 |
| startup | vtx_us | 4.17 | 2.33 | 3.16 | 2.89 | 4.37 | 2.91 |
| startup | state_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| loop | pair_sat_mv | 668 | 126 | 604 | 188 | 284 | 455 |
| loop | buffer_a0_db | 91.0 | 82.4 | 95.9 | 84.2 | 90.2 | 92.4 |
| loop | buffer_pm_deg | 72.5 | 67.1 | 71.8 | 68.4 | 69.7 | 68.4 |
| loop | buffer_gm_db | 27.9 | 26.3 | 28.0 | 26.6 | 29.3 | 25.6 |
| loop | vtx_pm_deg | 74.2 | 63.8 | 69.0 | 68.9 | 68.9 | 66.4 |
| preamp | decision_slack_ns | 109 | 698 | 328 | 356 | 458 | 284 |
| preamp | decision_slack_1clk_ns | -391 | 198 | -172 | -144 | -42 | -216 |

Every block works at every crossing, and every row that these benches print holds there, except the stretch row at one clock a bit.

## Thin figures

- The preamplifier's slack at two clocks a bit is least at slow_1v98 (109 ns). No mismatch has been run at the crossings.
- The input pair keeps 126 mV of saturation margin and 82.4 dB of open-loop gain at fast_1v62, close to the 80 dB that the offset budget assumes.
- NDAC settles in 4.02 us at slow_hot. The first trial bit comes at least 4.9 us after EN, so the margin is under 1 us there.
- The extractor's phase margin in its own bench is least at fast_1v62 (58.3 deg), against 45 deg.
- The DAC's power-down leakage reaches 16.5 nA at fast_rc_high, inside its 50 nA share of the power-down budget.

# Model records

These records come from the Verilog-A model (model/weat.va) in ngspice, with the parameters that the model bench fitted from block runs of the extracted core and the schematic blocks at each corner (`signoff sim signoff/weat.toml model --corner C`). `make model-records` runs the bench at tt, slow and fast and then scripts/model_records.py. The points of the temperature plot are the trimmed transistors of the same bench run, with the trim found afresh at each temperature.

## tt

Fitted by the model bench at tt (1.8 V, 27 C), which printed: model tt: vout_error_mv=0.0128, vt_error_mv=0.01027, code_misses=0, model_slope_mv_per_k=-0.87209, model_supply_mv_per_v=1.742, model_offset_mv=0.50481, model_step_mv=0.2437, model_tau_us=0.033112, settle_us=0.26066, model_settle_us=0.25945

Its verdict on the agreement row: row model_agreement, met on the schematic: 0.0128 mV (at most 0.3) at tt

| Record | Figure |
|---|---|
| Deviation from the best-fit line, -40 to 125 C at 1 K steps | 0.387 K |
| Slope of that line | -0.8783 mV/K |
| Largest output shift from 1.62 to 1.98 V at -40, 27 and 125 C | 0.825 K |
| Trim residual over 2000 input offsets across the trim range, largest magnitude | 0.1218 mV |
| Half the DAC step at 27 C | 0.1219 mV |
| Offsets left within half a step | 2000 of 2000 |

## slow

Fitted by the model bench at slow (1.62 V, -40 C), which printed: model slow: vout_error_mv=0.2467, vt_error_mv=0.010866, code_misses=1, model_slope_mv_per_k=-0.85823, model_supply_mv_per_v=2.0809, model_offset_mv=0.52433, model_step_mv=0.24137, model_tau_us=0.043992, settle_us=0.35241, model_settle_us=0.35159

Its verdict on the agreement row: row model_agreement, met on the schematic: 0.2467 mV (at most 0.3) at slow

| Record | Figure |
|---|---|
| Deviation from the best-fit line, -40 to 125 C at 1 K steps | 0.468 K |
| Slope of that line | -0.8646 mV/K |
| Largest output shift from 1.62 to 1.98 V at -40, 27 and 125 C | 0.934 K |
| Trim residual over 2000 input offsets across the trim range, largest magnitude | 0.1029 mV |
| Half the DAC step at -40 C | 0.1029 mV |
| Offsets left within half a step | 2000 of 2000 |

## fast

Fitted by the model bench at fast (1.98 V, 125 C), which printed: model fast: vout_error_mv=0.0057, vt_error_mv=0.0064321, code_misses=0, model_slope_mv_per_k=-0.87899, model_supply_mv_per_v=1.4824, model_offset_mv=0.42021, model_step_mv=0.24883, model_tau_us=0.027433, settle_us=0.20971, model_settle_us=0.2082

Its verdict on the agreement row: row model_agreement, met on the schematic: 0.0057 mV (at most 0.3) at fast

| Record | Figure |
|---|---|
| Deviation from the best-fit line, -40 to 125 C at 1 K steps | 0.379 K |
| Slope of that line | -0.8845 mV/K |
| Largest output shift from 1.62 to 1.98 V at -40, 27 and 125 C | 0.742 K |
| Trim residual over 2000 input offsets across the trim range, largest magnitude | 0.1460 mV |
| Half the DAC step at 125 C | 0.1460 mV |
| Offsets left within half a step | 2000 of 2000 |

The model holds neither mismatch nor the supply dependence of the buffer offset. The input offsets are drawn uniformly (seed 1) so that, with the fitted offset at the corner's temperature, they cover the range that the DAC can trim there.

![VOUT against temperature](vout_vs_temperature.png)

![Deviation from the best-fit line](deviation_from_line.png)

![Trim residual against input offset](trim_residual.png)

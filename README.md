# WEAT

WEAT is an on-die temperature sensor for a SKY130 microcontroller, delivered as analog IP. A threshold-voltage extractor biases a reference nfet_01v8 so that its threshold voltage, which falls by about 1 mV/K, appears at a low-impedance node. A two-stage Miller buffer copies that voltage onto the 2 pF sample capacitor of the MCU's ADC. The buffer's offset is trimmed at every wake-up by a successive-approximation search that uses the buffer itself as the preamplifier, so no comparator offset enters the result.

```
  EN ──┬────────────────────────────────┐
 CLK ──┼──────────────┐                 │
       │        ┌─────▼─────┐  READY    │
       │        │ weat_ctrl ├─────────► │
       │        │  (VDDD)   │           │
       │        └┬───┬───┬──┘           │
       │   en_analog cal trim[6:0]  ▲ sign
       ▼         │   │   │          │
 ┌───────────┐   │   │   │    ┌─────┴────┐
 │ weat_bias ├─PBIAS─────┼───►│ kit inv  │ (VDDD)
 │           ├─NDAC──┐   │    └─────▲────┘
 └───────────┘   │   │   │          │ SENSE
 ┌───────────┐ VT│   ▼   ▼          │
 │ weat_vtx  ├───┴─►┌────────────────┴┐ VOUT  ┌──────┐
 └───────────┘      │ weat_buf        ├──────►│ 2 pF │
                    │ + weat_dac      │       └──────┘
                    └─────────────────┘
```

## Operation

EN high starts the bias and the extractor at once. The logic sees EN through a two-flop synchroniser, waits 8 clocks, and then runs the search for 14 clocks (two clocks a bit) with CAL high: the Miller and sample capacitors are switched out, both buffer inputs sit on VT, and a kit inverter on VDDD reads the sign of the open-loop output. CAL then falls, the loop closes onto the sample capacitor, and READY rises after 6 more clocks, 15 us after EN with a 2 MHz clock. EN low turns every current off, pulls VOUT to VSS and clears the logic at once.

| Port | Direction | Function |
|---|---|---|
| VDDA | supply | analog supply, 1.62 to 1.98 V |
| VDDD | supply | logic supply, equal to VDDA |
| VSS | supply | ground |
| EN | input | enable, VDDD level, asynchronous |
| CLK | input | 2 MHz clock |
| VOUT | output | threshold voltage on the ADC's sample capacitor |
| READY | output | high once VOUT has settled |

## Blocks

| Block | File | Function |
|---|---|---|
| weat_top | circuit/weat_top.spice | the blocks, the sign inverter and the logic netlist |
| weat_bias | circuit/bias.spice | beta multiplier on res_high_po with start-up and power-down, and the DAC reference |
| weat_vtx | circuit/vtx.spice | extractor output stage, compensation, start-up and power-down |
| weat_vtx_core | circuit/vtx_core.spice | extracting block, offset generator and current feedback mirror |
| weat_buf | circuit/buffer.spice | pfet_01v8_lvt pair, switched Miller capacitor, search and output switches |
| weat_dac | circuit/trim_dac.spice | 7-bit current-steering trim DAC with the rounding unit (typed out by scripts/dac_netlist.py) |
| weat_ctrl | rtl/weat_ctrl.sv | synchroniser, wake sequence, search and READY |

The SPICE subcircuits are written by hand except weat_dac, which scripts/dac_netlist.py types out, and the logic netlist, which `make build` synthesises with Yosys and types out with scripts/logic_netlist.py. Device sizes come from the gm/ID tables that scripts/gmid.py writes into build/gmid/.

## Results

All figures come from the schematic (no layout is extracted yet). The worst value over the corners and samples is from `signoff run signoff/weat.toml`; the typical value is from `signoff sim signoff/weat.toml BENCH --corner tt` without mismatch.

| Row | Limit | Typical | Worst over corners | Bench |
|---|---|---|---|---|
| Offset after trim | 0.5 mV | 0.036 mV | 0.163 mV (fast, 90 samples) | trim |
| Offset before trim, sigma | reported | | 1.65 mV (tt, 30 samples) | trim |
| Deviation from line, -40 to 125 C | 2 K | 0.64 K | 0.75 K (tt, 30 samples) | temp |
| Supply shift, 1.62 to 1.98 V | 3 K | 1.04 K | 1.13 K (slow) | supply |
| Power-down current, VDDA | 1 uA | | 0.044 uA (fast) | pd |
| Logic leakage, VDDD | reported | | 0.11 uA (fast) | pd |
| Buffer phase margin, 2 pF | 45 deg | 70.8 deg | 65.1 deg (fast) | loop |
| Buffer gain margin | 10 dB | 30.8 dB | 20.9 dB (fast) | loop |
| Extractor phase margin | 45 deg | 65.6 deg | 64.4 deg (fast) | loop |
| Bias start-up | 5 us | 1.22 us | 1.22 us (tt) | startup |
| Extractor start-up | 10 us | 3.21 us | 4.47 us (slow) | startup |
| Preamplifier slack, quarter step | 0 ns | 366 ns | 334 ns (fast) | preamp |
| Enable to 0.2 mV of final | 20 us | not read | 11.2 us at slow only | wake |
| Wake-up current | 60 uA | not read | 24.7 uA at slow only | wake |
| Output against extractor | 0.5 mV | not read | 0.048 mV at slow only | wake |

The whole-circuit wake-up completes at the slow corner, with READY 14.9 us after EN. At the typical and fast corners the transistor-level trim logic stops after its first trial and READY never rises, so the wake rows stand unmet in signoff/pending.

## Sign-off and tests

The project needs `signoff`, the sign-off command installed on the build machine, together with ngspice, Yosys and Icarus Verilog. `signoff run signoff/weat.toml` simulates every bench at the typical, slow and fast corners and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which also lists what is not built yet.

| Command | Does |
|---|---|
| `make sim` | builds the logic and runs the whole wake-up at typical, printing its figures |
| `make test` | builds from source, prints signoff/pending, runs the unit tests and the logic testbench, and runs `signoff run` on each configuration in signoff/ |

`make test` is what `.ci/run` calls after installing the Python packages in requirements.txt.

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
| weat_top | circuit/weat_top.spice | weat_analog, a kit buffer on each logic output that enters it, and the logic |
| weat_analog | circuit/weat_analog.spice | the analog blocks and the sign inverter, joined once for weat_top and every whole-circuit bench |
| weat_bias | circuit/bias.spice | beta multiplier on res_high_po with start-up and power-down, and the DAC reference |
| weat_vtx | circuit/vtx.spice | extractor output stage, compensation, start-up and power-down |
| weat_vtx_core | circuit/vtx_core.spice | extracting block, offset generator and current feedback mirror |
| weat_buf | circuit/buffer.spice | pfet_01v8_lvt pair, switched Miller capacitor, search and output switches, feedback taken from FB |
| weat_dac | circuit/trim_dac.spice | 7-bit current-steering trim DAC, 4 thermometer and 3 binary bits, with the rounding unit (typed out by scripts/dac_netlist.py) |
| weat_ctrl | rtl/weat_ctrl.sv | synchroniser, wake sequence, search and READY |

The SPICE subcircuits are written by hand except weat_dac, which scripts/dac_netlist.py types out, and the logic netlist, which `make build` synthesises with Yosys and types out with scripts/logic_netlist.py. Device sizes come from the gm/ID tables that scripts/gmid.py writes into build/gmid/.

## Results

Every figure comes from the schematic with estimated wire loads (no layout is extracted yet). Each names its run: `sim` is `signoff sim signoff/weat.toml BENCH --corner C` on the final circuits, with the number of mismatch samples where the row has them. The whole sign-off run, `signoff run signoff/weat.toml`, judges the same rows at tt, slow and fast in CI.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Enable to 0.2 mV of final | 20 us | 12.30 us | wake, sim tt |
| Wake-up current, tt | 60 uA | 38.1 uA | wake, sim tt |
| Output against extractor | 0.5 mV | 0.035 mV (tt), 0.046 mV (slow), 0.105 mV (fast) | wake, sim at each corner |
| Output with 0.75 of the trim range on LA | 0.5 mV | 0.110 mV (tt, +0.75), 0.041 mV (slow, +0.75), 0.016 mV (fast, -0.75) | wake, sim |
| READY after an EN pulse in the search | 14 to 20 us | 14.6 us | wake pulse=1, sim tt |
| Offset after trim | 0.5 mV | 0.133 mV (tt), 0.105 mV (slow), 0.146 mV (fast) | trim, sim 30 samples |
| Offset before trim, sigma | reported | 1.48 mV (tt), 1.79 mV (slow), 1.77 mV (fast) | trim, sim 30 samples |
| DAC code step, share of nominal | 0.5 to 1.5 | 0.76 to 1.29 (tt), 0.79 to 1.27 (slow), 0.89 to 1.20 (fast) | trim, sim 30 samples |
| Deviation from line, -40 to 125 C | 2 K | 0.92 K | temp, sim tt, 10 samples |
| Supply shift, 1.62 to 1.98 V | 3 K | 1.13 K | supply, sim slow |
| Power-down current, VDDA | 1 uA | 0.060 uA | pd, sim fast |
| Logic leakage, VDDD | reported | 0.106 uA | pd, sim fast |
| Buffer phase margin, 2 pF | 45 deg | 69.2 (tt), 72.7 (slow), 65.5 (fast) | loop, sim |
| Buffer gain margin | 10 dB | 26.6 dB (fast) | loop, sim fast |
| Buffer open-loop gain | 80 dB | 83.2 dB (fast) | loop, sim fast |
| Input pair saturation margin | 0 mV | 181 mV (fast) | loop, sim fast |
| Extractor phase margin | 45 deg | 68.0 deg (fast) | loop, sim fast |
| Bias start-up | 5 us | 1.32 us (slow) | startup, sim slow |
| Extractor start-up | 10 us | 4.51 us (slow) | startup, sim slow |
| Preamplifier slack, two clocks a bit | 0 ns | 101 ns (slow) | preamp, sim slow |
| Preamplifier slack, one clock a bit | stretch | -399 ns (slow), -123 ns (tt) | preamp, sim |

The stretch rows are unmet: the wake-up takes 12.3 us against 10 us at the default setting, and the preamplifier needs about 900 ns at slow to resolve a quarter step, so one clock a bit is not yet usable. The crossings of process, supply, temperature and passives are in doc/crossings.md.

## Views and run times

The wake benches run the logic as its synthesised gate-level netlist in Icarus inside ngspice (d_cosim, build/logic/weat_ctrl_cosim.spice), because the kit's flop netlists lose state bits in a transient. The power-down bench runs the same netlist typed out as kit-cell transistors (build/logic/weat_ctrl.spice) for the logic's leakage. Every other bench has no logic, and drives the trim bits and CAL through kit buffers.

One wake run takes 1.9 minutes of one core alone at tt, and about 5 minutes while seven other runs share the machine. A trim sample takes about 30 s of one core. The last clean-clone CI run before these changes took 1644 s on 8 cores.

## Sign-off and tests

The project needs `signoff`, the sign-off command installed on the build machine, together with ngspice, Yosys and Icarus Verilog. `signoff run signoff/weat.toml` simulates every bench at the typical, slow and fast corners and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which also lists what is not built yet.

| Command | Does |
|---|---|
| `make sim` | builds the logic and runs the whole wake-up at typical, printing its figures |
| `make crossings` | runs each block bench once at the specification's crossings, outside CI |
| `make test` | builds from source, prints signoff/pending, runs the unit tests and the logic testbench, and runs `signoff run` on each configuration in signoff/ |

`make test` is what `.ci/run` calls after installing the Python packages in requirements.txt.

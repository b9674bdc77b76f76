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
| weat_vtx_core | circuit/vtx_core.spice, layout/vtx_core.py | extracting block, offset generator and current feedback mirror, drawn in common centroid |
| weat_buf | circuit/buffer.spice | pfet_01v8_lvt pair, switched Miller capacitor, search and output switches, feedback taken from FB |
| weat_dac | circuit/trim_dac.spice | 7-bit current-steering trim DAC, 4 thermometer and 3 binary bits, with the rounding unit (typed out by scripts/dac_netlist.py) |
| weat_ctrl | rtl/weat_ctrl.sv | synchroniser, wake sequence, search and READY |
| model | model/weat.va | Verilog-A model of VOUT(T, VDD), the trim residual and settling, compiled by OpenVAF |

The SPICE subcircuits are written by hand except weat_dac, which scripts/dac_netlist.py types out, and the logic netlist, which `make build` synthesises with Yosys and types out with scripts/logic_netlist.py. Device sizes come from the gm/ID tables that scripts/gmid.py writes into build/gmid/.

## Results

weat_vtx_core is drawn, and every bench simulates its extracted netlist (capacitance only). The other blocks are schematics with estimated wire loads. Each figure names its run: `sim` is `signoff sim signoff/weat.toml BENCH --corner C` (or signoff/weat_vtx_core.toml for the core bench), with the number of mismatch samples where the row has them. The view column says whether the run had the extracted core or came before the core was drawn, when the core was a schematic with wire-load estimates. The whole sign-off run, `signoff run` on each configuration, judges the same rows at tt, slow and fast in CI.

| Row | Limit | Figure | View | Run |
|---|---|---|---|---|
| Extractor core deviation from line, -40 to 125 C | 2 K | 0.677 K (tt), 0.627 K (slow), 0.679 K (fast) | extracted core | core, sim at each corner |
| Extractor core slope | reported | -0.895 (tt), -0.880 (slow), -0.902 (fast) mV/K | extracted core | core, sim at each corner |
| Enable to 0.2 mV of final | 20 us | 12.34 us | extracted core | wake, sim tt |
| Wake-up current, tt | 60 uA | 38.1 uA | extracted core | wake, sim tt |
| Output against extractor | 0.5 mV | 0.035 mV (tt) | extracted core | wake, sim tt |
| | | 0.046 mV (slow), 0.105 mV (fast) | schematic | wake, sim slow and fast |
| Output with 0.75 of the trim range on LA | 0.5 mV | 0.110 mV (tt, +0.75), 0.041 mV (slow, +0.75), 0.016 mV (fast, -0.75) | schematic | wake, sim |
| READY after an EN pulse in the search | 14 to 20 us | 14.6 us | extracted core | wake pulse=1, sim tt |
| Offset after trim | 0.5 mV | 0.133 mV (tt), 0.105 mV (slow), 0.146 mV (fast) | schematic | trim, sim 30 samples |
| Offset before trim, sigma | reported | 1.48 mV (tt), 1.79 mV (slow), 1.77 mV (fast) | schematic | trim, sim 30 samples |
| DAC code step, share of nominal | 0.5 to 1.5 | 0.76 to 1.29 (tt), 0.79 to 1.27 (slow), 0.89 to 1.20 (fast) | schematic | trim, sim 30 samples |
| Deviation from line, -40 to 125 C | 2 K | 1.01 K (tt), 0.92 K (slow), 0.99 K (fast) | extracted core | temp, sim 10 samples |
| Supply shift, 1.62 to 1.98 V | 3 K | 1.13 K | extracted core | supply, sim slow |
| Power-down current, VDDA | 1 uA | 0.060 uA | schematic | pd, sim fast |
| Logic leakage, VDDD | reported | 0.106 uA | schematic | pd, sim fast |
| Buffer phase margin, 2 pF | 45 deg | 70.3 (tt) | extracted core | loop, sim tt |
| | | 72.7 (slow), 65.5 (fast) | schematic | loop, sim |
| Buffer gain margin | 10 dB | 26.6 dB (fast) | schematic | loop, sim fast |
| Buffer open-loop gain | 80 dB | 83.2 dB (fast) | schematic | loop, sim fast |
| Input pair saturation margin | 0 mV | 181 mV (fast) | schematic | loop, sim fast |
| Extractor phase margin | 45 deg | 67.1 deg (tt) | extracted core | loop, sim tt |
| | | 68.0 deg (fast) | schematic | loop, sim fast |
| Bias start-up | 5 us | 1.30 us (tt) | extracted core | startup, sim tt |
| | | 1.32 us (slow) | schematic | startup, sim slow |
| Extractor start-up | 10 us | 3.46 us (tt) | extracted core | startup, sim tt |
| | | 4.51 us (slow) | schematic | startup, sim slow |
| Preamplifier slack, two clocks a bit | 0 ns | 101 ns (slow) | schematic | preamp, sim slow |
| Preamplifier slack, one clock a bit | stretch | -399 ns (slow), -123 ns (tt) | schematic | preamp, sim |
| Model against transistors, Vout over temperature | 0.3 mV | 0.012 mV (tt), 0.013 mV (slow), 0.007 mV (fast) | model and extracted core | model, sim at each corner |
| Logic testbench, failed checks | 0 | 0 of 884 (default), 0 of 637 (fast) | RTL | logic, sim |
| Unknown outputs after reset | 0 | 0 | gate-level netlist | logic, sim |
| Routing violations | 0 | 0 | routed logic | flow, sim |
| Worst slack, 5 % derate | 0 ns | 0.59 ns (slow), 0.11 ns (fast) | routed logic | flow, sim |

The stretch rows are unmet: the wake-up takes 12.3 us against 10 us at the default setting, and the preamplifier needs about 900 ns at slow to resolve a quarter step, so one clock a bit is not usable. The whole wake-up at the fast setting (`make wake-fast`, extracted core) settles in 6.8 us (tt), 7.0 us (slow) and 6.9 us (fast), but at slow it ends 0.56 mV from the extractor, and 10.8 mV with the +0.75 test offset, so the default stays at two clocks a bit. The linearity stretch row (1 K) is missed by one tt sample of ten, at 1.014 K. The same ten samples with the core as schematic read 0.81 K at worst (temp, sim tt with --schematic), and without mismatch the core alone reads 0.677 K extracted against 0.641 K as schematic (core, sim tt). The crossings of process, supply, temperature and passives are in doc/crossings.md, run on the extracted core (`make crossings`).

## Layout

weat_vtx_core is drawn by layout/vtx_core.py with gdstk (`make layout` writes build/layout/weat_vtx_core.gds). Each matched group lies in a row whose pattern is symmetric about its middle, with a dummy at each end. The stacked 4K diode, the K diode and the offset generator sit in isolated p-wells in deep n-well with their bodies on V2, VT and GON, and the feedback resistor is fourteen res_high_po strips of 37.5 um between two dummy strips. A p-tap ring surrounds the core, and the ports are labelled on met3 columns at its right edge. It measures 83.6 by 66.3 um.

signoff/weat_vtx_core.toml signs the core off on its own: DRC in KLayout's deck and Magic's rules, LVS with Magic and netgen, extraction, and the core bench on the extracted netlist. doc/vtx_core_layout.png is made from the GDS by scripts/layout_png.py (`make layout-png`).

## Model, logic and flow

model/weat.va holds VOUT as a quartic in temperature with a supply term, the buffer offset and DAC step (quadratics in temperature) with the code that the rounded search ends on, and first-order settling once CAL falls. `make model` compiles it with OpenVAF into build/model/weat.osdi. The model bench (benches/model.py) fits its parameters from block runs of the extractor and the buffer at its corner, runs the trimmed transistors at twelve temperatures, and prints the largest difference. `make model-records` runs the model over the long records, and doc/model_records.md keeps their results.

The logic bench (benches/logic.py) runs the self-checking testbench tests/logic/weat_ctrl_tb.sv in Icarus at the default and the fast setting, around a model of the offset, the DAC step and the sign. It covers offsets on both sides of every rounding point, EN pulses after every clock of a wake-up, the clock stopped with EN, and flop upsets forced into the count and the bit index. It then synthesises the RTL and runs the reset test tests/logic/weat_ctrl_reset_tb.sv on the gate-level netlist, which fails on any unknown output. benches/flow.py runs the stock OpenROAD flow on sky130hd with flow/config.mk and flow/weat_ctrl.sdc and times the routed design at the slow and fast corners one at a time.

The datasheet is doc/datasheet.md.

## Views and run times

The wake benches run the logic as its synthesised gate-level netlist in Icarus inside ngspice (d_cosim, build/logic/weat_ctrl_cosim.spice), because the kit's flop netlists lose state bits in a transient. The power-down bench runs the same netlist typed out as kit-cell transistors (build/logic/weat_ctrl.spice) for the logic's leakage. Every other bench has no logic, and drives the trim bits and CAL through kit buffers.

One wake run takes 1.9 minutes of one core alone at tt, and about 5 minutes while seven other runs share the machine. A trim sample takes about 30 s of one core. The clean-clone CI run before the core was drawn took 2417 s on 8 cores.

## Sign-off and tests

The project needs `signoff`, the sign-off command installed on the build machine, together with ngspice, Yosys, Icarus Verilog, Magic, netgen, KLayout, OpenVAF, OpenROAD and the OpenROAD flow scripts in $FLOW_HOME. `signoff run signoff/weat.toml` simulates every bench at the typical, slow and fast corners and holds each figure to the specification's limits. signoff/weat_vtx_core.toml checks the drawn core: DRC, LVS, extraction and its own row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which also lists what is not built yet.

| Command | Does |
|---|---|
| `make sim` | builds the logic and runs the whole wake-up at typical, printing its figures |
| `make layout` | draws the extractor core into build/layout/weat_vtx_core.gds |
| `make layout-png` | renders doc/vtx_core_layout.png from that GDS |
| `make crossings` | runs each block bench once at the specification's crossings, outside CI |
| `make model` | compiles the Verilog-A model |
| `make model-records` | fits the model at three corners and writes doc/model_records.md and its plots, outside CI |
| `make flow` | runs the stock OpenROAD flow on the logic |
| `make wake-fast` | runs the whole wake-up at the fast setting at three corners, outside CI |
| `make plots` | runs the wake-up at tt and writes doc/wake_transient.png |
| `make test` | builds from source, prints signoff/pending, runs the unit tests and the logic testbench, and runs `signoff run` on each configuration in signoff/ |

`make test` is what `.ci/run` calls after installing the Python packages in requirements.txt.

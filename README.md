# WEAT

WEAT is an on-die temperature sensor for a SKY130 microcontroller, delivered as analog IP. A threshold-voltage extractor biases a reference nfet_01v8 so that its threshold voltage, which falls by about 1 mV/K, appears at a low-impedance node. A two-stage Miller buffer copies that voltage onto the 2 pF sample capacitor of the MCU's ADC. The buffer's offset is trimmed at every wake-up by a successive-approximation search that uses the buffer itself as the preamplifier, so no comparator offset enters the result.

```
  EN ──┬────────────────────────────────┐
 CLK ──┼──────────────┐                 │
       │        ┌─────▼─────┐  READY    │
       │        │ weat_ctrl ├─────────► │
       │        │  (VDDD)   │           │
       │        └┬───┬───┬──┘           │
       │ en_analog cal filt trim[6:0] ▲ sign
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

EN high starts the bias and the extractor at once. The logic sees EN through a two-flop synchroniser, waits 6 clocks, and then runs the search for 7 clocks (one clock a bit) with CAL high: the Miller and sample capacitors are switched out, both buffer inputs sit on VT, and a kit inverter on VDDD reads the sign of the open-loop output. For the clock's high phase after each new trial code, EQ holds the buffer's output at the inverter's own trip, so that each trial starts clean. An input low-pass between VT and the buffer's pair is bypassed until FILT rises, 7 clocks before READY. CAL then falls, the loop closes onto the sample capacitor, and READY rises after 4 more clocks, 9.0 to 9.5 us after EN with a 2 MHz clock. EN low turns every current off, pulls VOUT to VSS and clears the logic at once. Two clocks a bit (8 of wait, 6 of settle, READY after 15 us) remains the co-simulated view's alternative setting.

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
| weat_vtx_core | circuit/vtx_core.spice, layout/vtx_core.py | extracting block, offset generator and current feedback mirror, 16 units a group, drawn in common centroid |
| weat_buf | circuit/buffer.spice | input low-pass with its bypass, pfet_01v8_lvt pair, switched Miller capacitor, search and output switches, feedback taken from FB |
| weat_dac | circuit/trim_dac.spice | 7-bit current-steering trim DAC, 4 thermometer and 3 binary bits, with the rounding unit (typed out by scripts/dac_netlist.py) |
| weat_ctrl | rtl/weat_ctrl.sv | synchroniser, wake sequence, search, bit-start pulse, filter release and READY |
| model | model/weat.va | Verilog-A model of VOUT(T, VDD), the trim residual and settling, compiled by OpenVAF |

The SPICE subcircuits are written by hand except weat_dac, which scripts/dac_netlist.py types out, and the logic netlist, which `make build` synthesises with Yosys and types out with scripts/logic_netlist.py. Device sizes come from the gm/ID tables that scripts/gmid.py writes into build/gmid/.

## Results

weat_vtx_core is drawn, and every bench simulates its extracted netlist (capacitance only). The other blocks are schematics with estimated wire loads. Every figure below comes from the clean-clone CI run of commit 60be61c (`signoff run` on both configurations, tt, slow and fast, with each row's mismatch samples), which ended in SIGNOFF PASS for both, unless its run says `sim` (`signoff sim signoff/weat.toml BENCH --corner C` on the same design).

| Row | Limit | Figure | Run |
|---|---|---|---|
| Extractor core deviation from line, -40 to 125 C | 2 K | 0.294 K (tt), 0.324 K (slow), 0.278 K (fast) | core, CI |
| Extractor core slope | reported | -0.879 (tt), -0.865 (slow), -0.885 (fast) mV/K | core, CI |
| Enable to 0.2 mV of final | 20 us | 11.99 us (tt), 12.03 us (slow), 12.02 us (fast) | wake, CI |
| Wake-up current, tt | 60 uA | 45.6 uA | wake, CI |
| Output against extractor | 0.5 mV | 0.035 mV (tt), 0.062 mV (slow), 0.110 mV (fast) | wake, CI |
| Output at READY against final | 0.2 mV | 0.0008 mV (tt), 0.001 mV (slow), 0.0004 mV (fast) | wake, CI |
| Output with 0.75 of the trim range on LA | 0.5 mV | 0.111 mV at worst (tt, +0.75) | wake, CI |
| READY after an EN pulse in the search | 14 to 20 us | 14.6 us | wake pulse=1, CI |
| Offset after trim | 0.5 mV | 0.115 mV (tt), 0.100 mV (slow), 0.134 mV (fast) | trim, CI 30 samples |
| Offset before trim, sigma | reported | 1.72 mV (tt), 1.74 mV (slow), 1.70 mV (fast) | trim, CI 30 samples |
| DAC code step, share of nominal | 0.5 to 1.5 | 0.76 to 1.17 (tt), 0.71 to 1.22 (slow), 0.80 to 1.12 (fast) | trim, CI 30 samples |
| Deviation from line, -40 to 125 C | 2 K, stretch 1 K | 0.49 K (tt), 0.39 K (slow), 0.42 K (fast) | temp, CI 10 samples |
| Supply shift, 1.62 to 1.98 V | 3 K | 1.06 K (tt), 1.15 K (slow), 0.94 K (fast) | supply, CI |
| Power-down current, VDDA | 1 uA | 0.301 uA (fast) | pd, CI |
| Logic leakage, VDDD | reported | 0.123 uA (fast) | pd, CI |
| Buffer phase margin, 2 pF | 45 deg | 73.2 (tt), 75.7 (slow), 69.7 (fast) | loop, CI |
| Buffer gain margin | 10 dB | 24.9 dB (fast) | loop, CI |
| Buffer open-loop gain | 80 dB | 83.3 dB (fast) | loop, CI |
| Input pair saturation margin | 0 mV | 182 mV (fast) | loop, CI |
| Extractor phase margin, filter capacitor on VT | 45 deg | 60.6 (tt), 67.4 (slow), 58.3 (fast) | loop, CI |
| Bias start-up | 5 us | 1.29 us (tt), 1.32 us (slow) | startup, CI |
| Extractor start-up | 10 us | 4.69 us (tt), 5.67 us (slow) | startup, CI |
| Preamplifier slack, two clocks a bit | 0 ns | 67.2 ns (slow) | preamp, CI |
| Preamplifier slack, one clock a bit | stretch | -433 ns (slow), -149 ns (tt), 146 ns (fast) | preamp, CI |
| Noise of one conversion | 0.25 K | 0.196 K (tt), 0.170 K (slow), 0.235 K (fast) | noise, CI |
| Supply ripple passed at 1 MHz | reported | -14.6 dB (tt), -16.7 dB (slow), -12.9 dB (fast) | ripple, sim at each corner |
| Energy from VDDA, EN to READY | reported | 1.22 nJ (tt), 0.77 nJ (slow), 1.62 nJ (fast) | wake, CI |
| Model against transistors, Vout over temperature | 0.3 mV | 0.011 mV (tt), 0.012 mV (slow), 0.007 mV (fast) | model, CI |
| Logic testbench, failed checks | 0 | 0 of 1091 (default), 0 of 781 (fast) | logic, CI |
| Unknown outputs after reset | 0 | 0 | logic, CI |
| Routing violations | 0 | 0 | flow, CI |
| Worst slack, 5 % derate | 0 ns | 0.59 ns (slow), 0.11 ns (fast) | flow, CI |

The noise row is a project row. The noise and its bands come from .noise at the trimmed closed loop, so they are estimates, integrated from 0.1 Hz (the datasheet, "The reading"). The crossings of process, supply, temperature and passives are in doc/crossings.md (`make crossings`).

## Layout

weat_vtx_core is drawn by layout/vtx_core.py with gdstk (`make layout` writes build/layout/weat_vtx_core.gds). Each matched group lies in a row whose pattern is symmetric about its middle, with a dummy at each end. The stacked 4K diode, the K diode and the offset generator sit in isolated p-wells in deep n-well with their bodies on V2, VT and GON, and the feedback resistor is fourteen res_high_po strips of 41.67 um in two parallel chains of seven, between dummy strips. Every group is repeated four times with the same pattern, so each keeps its common centroid. A p-tap ring surrounds the core, and the ports are labelled on met3 columns at its right edge. It measures 83.6 by 230.3 um.

signoff/weat_vtx_core.toml signs the core off on its own: DRC in KLayout's deck and Magic's rules, LVS with Magic and netgen, extraction, and the core bench on the extracted netlist. doc/vtx_core_layout.png is made from the GDS by scripts/layout_png.py (`make layout-png`).

## Model, logic and flow

model/weat.va holds VOUT as a quartic in temperature with a supply term, the buffer offset and DAC step (quadratics in temperature) with the code that the rounded search ends on, and first-order settling once CAL falls. `make model` compiles it with OpenVAF into build/model/weat.osdi. The model bench (benches/model.py) fits its parameters from block runs of the extractor and the buffer at its corner, runs the trimmed transistors at twelve temperatures, and prints the largest difference. `make model-records` runs the model over the long records, and doc/model_records.md keeps their results.

The logic bench (benches/logic.py) runs the self-checking testbench tests/logic/weat_ctrl_tb.sv in Icarus at the default and the two-clock setting, around a model of the offset, the DAC step and the sign. It covers offsets on both sides of every rounding point, EN pulses after every clock of a wake-up, the clock stopped with EN, and flop upsets forced into the count and the bit index. It then synthesises the RTL and runs the reset test tests/logic/weat_ctrl_reset_tb.sv on the gate-level netlist, which fails on any unknown output. benches/flow.py runs the stock OpenROAD flow on sky130hd with flow/config.mk and flow/weat_ctrl.sdc and times the routed design at the slow and fast corners one at a time.

The datasheet is doc/datasheet.md.

## Views and run times

The wake benches run the logic as its synthesised gate-level netlist in Icarus inside ngspice (d_cosim, build/logic/weat_ctrl_cosim.spice), because the kit's flop netlists lose state bits in a transient. The power-down bench runs the same netlist typed out as kit-cell transistors (build/logic/weat_ctrl.spice) for the logic's leakage. Every other bench has no logic, and drives the trim bits and CAL through kit buffers.

One wake run takes about 2.5 minutes of one core at tt, and a noise run about 40 s. A trim sample takes about 30 s of one core. The clean-clone CI run of commit 60be61c took 1817 s of wall time and 198 CPU-minutes on 8 cores (user time, `time bash .ci/run`), and that of commit 94ab239, which adds the ripple and energy rows, took 1983 s and 202 CPU-minutes. A crossing run of two lower-priority processes shared the machine with each of them. Commit b104ada, with the machine to itself, took 1515 s and 168 CPU-minutes. That is over the aim of about 150 CPU-minutes. Every bench now simulates the scaled extractor core, with about four times the devices of the first, and the crossing run took part of the machine. The share of each was not measured.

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
| `make wake-two-clock` | runs the whole wake-up at the two-clock setting at three corners, outside CI |
| `make plots` | runs the wake-up at tt and writes doc/wake_transient.png |
| `make test` | builds from source, prints signoff/pending, runs the unit tests and the logic testbench, and runs `signoff run` on each configuration in signoff/ |

`make test` is what `.ci/run` calls after installing the Python packages in requirements.txt.

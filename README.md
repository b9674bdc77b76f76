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

weat_vtx_core is drawn, and every bench simulates its extracted netlist (capacitance only). The other blocks are schematics with estimated wire loads. Every figure below comes from the clean-clone CI run of commit 3466306 (`signoff run` on both configurations, tt, slow and fast, with each row's mismatch samples), which ended in SIGNOFF PASS for both, unless its run says `sim` (`signoff sim signoff/weat.toml BENCH --corner C` on the same design).

| Row | Limit | Figure | Run |
|---|---|---|---|
| Extractor core deviation from line, -40 to 125 C | 2 K | 0.294 K (tt), 0.324 K (slow), 0.278 K (fast) | core, CI |
| Extractor core slope | reported | -0.879 (tt), -0.865 (slow), -0.885 (fast) mV/K | core, CI |
| Enable to 0.2 mV of final | 20 us, stretch 10 us | 7.46 us (tt), 7.78 us (slow), 7.49 us (fast) | wake, CI |
| READY after EN | reported | 9.01 us (EN 10 ns before an edge), 9.40 us (EN 0.4 us before an edge) | wake, CI |
| Wake-up current, tt | 60 uA | 46.4 uA | wake, CI |
| Output against extractor | 0.5 mV | 0.108 mV (tt), 0.072 mV (slow), 0.017 mV (fast) | wake, CI |
| Output at READY against final | 0.2 mV | 0.002 mV (tt), 0.016 mV (slow), 0.002 mV (fast) | wake, CI |
| Output with 0.75 of the trim range on LA | 0.5 mV | 0.125 mV at worst (fast, +0.75) | wake, CI |
| Output with EN 10 ns before a clock edge | 0.5 mV; 0.2 mV at READY | 0.151 mV; 0.104 mV at READY (slow, the worst) | wake en_before_edge=1, CI |
| READY after an EN pulse in the search | 9 to 20 us (default), 14 to 20 us (two clocks a bit) | 9.10 us, 14.85 us | wake pulse=1, CI |
| Offset after trim | 0.5 mV | 0.122 mV (tt), 0.098 mV (slow), 0.147 mV (fast) | trim, CI 30 samples |
| Offset before trim, sigma | reported | 1.92 mV (tt), 1.96 mV (slow), 1.89 mV (fast) | trim, CI 30 samples |
| DAC code step, share of nominal | 0.5 to 1.5 | 0.76 to 1.16 (tt), 0.71 to 1.21 (slow), 0.79 to 1.10 (fast) | trim, CI 30 samples |
| Deviation from line, -40 to 125 C | 2 K, stretch 1 K | 0.49 K (tt), 0.46 K (slow), 0.41 K (fast) | temp, CI 10 samples |
| Supply shift, 1.62 to 1.98 V | 3 K | 1.07 K (tt), 1.17 K (slow), 0.95 K (fast) | supply, CI |
| Power-down current, VDDA | 1 uA | 0.301 uA (fast) | pd, CI |
| Logic leakage, VDDD | reported | 0.122 uA (fast) | pd, CI |
| Buffer phase margin, 2 pF | 45 deg | 73.8 (tt), 76.1 (slow), 70.5 (fast) | loop, CI |
| Buffer gain margin | 10 dB | 25.3 dB (fast) | loop, CI |
| Buffer open-loop gain | 80 dB | 81.1 dB (fast) | loop, CI |
| Input pair saturation margin | 0 mV | 186 mV (fast) | loop, CI |
| Extractor phase margin, filter capacitor on VT | 45 deg | 60.6 (tt), 67.4 (slow), 58.3 (fast) | loop, CI |
| Bias start-up | 5 us | 0.88 us (tt), 0.95 us (slow), 0.85 us (fast) | startup, CI |
| Extractor start-up | 10 us | 4.69 us (tt), 5.67 us (slow), 2.86 us (fast) | startup, CI |
| Preamplifier slack, one clock a bit (the default) | 0 ns | 221 ns (tt), 80 ns (slow), 215 ns (fast) | preamp, CI |
| Noise of one conversion | 0.25 K | 0.195 K (tt), 0.169 K (slow), 0.234 K (fast) | noise, CI |
| Supply ripple passed at 1 MHz | reported | -14.5 dB (tt), -16.6 dB (slow), -12.8 dB (fast) | ripple, CI |
| Energy from VDDA, EN to READY | reported | 0.77 nJ (tt), 0.50 nJ (slow), 1.07 nJ (fast) | wake, CI |
| Model against transistors, Vout over temperature | 0.3 mV | 0.013 mV (tt), 0.247 mV (slow), 0.006 mV (fast) | model, CI |
| Logic testbench, failed checks | 0 | 0 of 13575 (default), 0 of 25103 (two clocks a bit) | logic, CI |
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

A wake run at one clock a bit takes about 2 minutes of one core, a noise run about 1 minute, a temperature sample about 1.5 minutes and a trim sample about 35 s. The clean-clone CI run of commit 3466306 took 1583 s of wall time and 171 CPU-minutes on 8 cores (user time, `time bash .ci/run`), with the machine to itself. The run of commit a5743fe, which changed documents only, took 1876 s and 202 CPU-minutes, also with nothing else of the project running, so the same work varies by about a fifth from run to run on this machine. Both are over the aim of about 150 CPU-minutes, and the second is over the 30 minutes of wall time. By the run folders' times, the trim bench's 90 samples took about 56 CPU-minutes, the temperature bench's 30 samples 45 and the 14 wake runs 28. Skipping the plain Newton start that every operating point of the search decks failed took about a quarter off a temperature sample (temp sim at tt, 113 s before and 81 s after, with the same figures). The trim bench's own deck does not take the option, because two thirds of its operating points converge without gmin stepping (18 of 27 in a sample at tt).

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

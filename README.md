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

EN high starts the bias and the extractor at once. The logic sees EN through a two-flop synchroniser, waits 7 clocks, and then runs the search for 7 clocks (one clock a bit) with CAL high: the Miller and sample capacitors are switched out, both buffer inputs sit on VT, and a kit inverter on VDDD reads the sign of the open-loop output. For the clock's high phase after each new trial code, EQ holds the buffer's output at the inverter's own trip, so that each trial starts clean. An input low-pass between VT and the buffer's pair is bypassed until FILT rises, 7 clocks before READY. CAL then falls, the loop closes onto the sample capacitor, and READY rises after 4 more clocks, 9.5 to 10.0 us after EN with a 2 MHz clock. EN low turns every current off, pulls VOUT to VSS and clears the logic at once. Two clocks a bit (8 of wait, 6 of settle, READY after 15 us) remains the co-simulated view's alternative setting.

| Port | Direction | Function |
|---|---|---|
| VDDA | supply | analog supply, 1.62 to 1.98 V |
| VDDD | supply | logic supply, equal to VDDA |
| VSS | supply | ground |
| EN | input | enable, VDDD level, asynchronous |
| CLK | input | 2 MHz clock, 50 % duty cycle (its high phase is the bit-start pulse) |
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
| weat_buf | circuit/buffer.spice | input low-pass with its bypass, matched switches from the filter node to the pair's gates, pfet_01v8_lvt pair, LA clamp referenced to LB through a replica diode, switched Miller capacitor, search and output switches, feedback taken from FB |
| weat_dac | circuit/trim_dac.spice | 7-bit current-steering trim DAC, 4 thermometer and 3 binary bits, with the rounding unit (typed out by scripts/dac_netlist.py) |
| weat_ctrl | rtl/weat_ctrl.sv | synchroniser, wake sequence, search, bit-start pulse, filter release and READY |
| model | model/weat.va | Verilog-A model of VOUT(T, VDD), the trim residual and settling, compiled by OpenVAF |

The SPICE subcircuits are written by hand except weat_dac, which scripts/dac_netlist.py types out, and the logic netlist, which `make build` synthesises with Yosys and types out with scripts/logic_netlist.py. Device sizes come from the gm/ID tables that scripts/gmid.py writes into build/gmid/.

## Results

weat_vtx_core, weat_buf, weat_dac and weat_bias are drawn. Every bench of signoff/weat.toml simulates their extracted netlists (capacitance only), while weat_vtx_drive, the kit cells and weat_analog's estimated wiring between the blocks are simulated from their schematics. Every figure below comes from the clean-clone CI run of commit 4c58a46 (`signoff run` on every configuration, tt, slow and fast, with each row's mismatch samples), which ended in SIGNOFF PASS for all five, on that view. The extracted core alone (weat_vtx_core.toml) and each block's own row (weat_buf.toml, weat_dac.toml, weat_bias.toml) run on the same extractions.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Extractor core deviation from line, -40 to 125 C | 2 K | 0.294 K (tt), 0.324 K (slow), 0.278 K (fast) | core, CI |
| Enable to 0.2 mV of final | 20 us, stretch 10 us | 8.40 us (tt), 8.77 us (slow), 8.15 us (fast) | wake, CI |
| READY after EN | reported | 9.51 us (EN 10 ns before an edge), 9.90 us (EN 0.4 us before an edge), tt | wake, CI |
| Wake-up current, tt | 60 uA | 48.2 uA | wake, CI |
| Output against extractor | 0.5 mV | 0.016 mV (tt), 0.046 mV (slow), 0.185 mV (fast) | wake, CI |
| Output at READY against final | 0.2 mV | 0.027 mV (tt), 0.056 mV (slow), 0.016 mV (fast) | wake, CI |
| Output with 0.75 of the trim range on LA | 0.5 mV | 0.141 mV at worst (fast) | wake, CI |
| Output with EN 10 ns before a clock edge | 0.5 mV; 0.2 mV at READY | 0.185 mV; 0.091 mV at READY (worst of each) | wake en_before_edge=1, CI |
| READY after an EN pulse in the search | 9.5 to 20 us (default), 14 to 20 us (two clocks a bit) | 9.60 us, 14.85 us | wake pulse=1, CI |
| First decision, a quarter step and three steps either side of its trip at DC, EN 10 ns before an edge | right | right in all 12 cases at three corners | first_trial, CI |
| Output after those wake-ups | 0.5 mV | 0.118 mV at worst (slow) | first_trial, CI |
| VT below its final value at the first decision | reported | 1.0 mV (tt), 153 mV (slow), 0.2 mV above it (fast) | first_trial, CI |
| Offset after trim, search decided at DC | 0.5 mV | 0.129 mV (tt), 0.107 mV (slow), 0.193 mV (fast) | trim, CI 30 samples |
| Offset after trim at 1.98 V and -40 C, search decided at DC | 0.5 mV | 0.094 mV (tt), 0.107 mV (fast) | trim at vdd=1.98, temp=-40, CI 30 samples |
| Offset before trim, sigma | reported | 1.89 mV (tt), 1.92 mV (slow), 1.87 mV (fast) | trim, CI 30 samples |
| DAC code step, share of nominal | 0.5 to 1.5 | 0.75 to 1.14 (tt), 0.71 to 1.18 (slow), 0.78 to 1.11 (fast) | trim, CI 30 samples |
| DAC step error, drawn DAC and bias | 0.5 step | 0.21 (tt), 0.26 (slow), 0.15 (fast), worst of 10 samples | dac, weat_dac.toml, CI |
| Deviation from line, -40 to 125 C | 2 K, stretch 1 K | 0.45 K (tt), 0.52 K (slow), 0.38 K (fast), worst of 10 samples | temp, CI |
| Supply shift, 1.62 to 1.98 V | 3 K | 1.00 K (tt), 1.09 K (slow), 0.84 K (fast) | supply, CI |
| Power-down current, VDDA | 1 uA | 0.302 uA (fast) | pd, CI |
| Logic leakage, VDDD | reported | 0.131 uA (fast) | pd, CI |
| Buffer phase margin, 2 pF | 45 deg | 73.0 (tt), 74.6 (slow), 71.1 (fast) | loop, CI (weat.toml and weat_buf.toml) |
| Buffer gain margin | 10 dB | 24.3 dB (fast) | loop, CI |
| Buffer open-loop gain | 80 dB | 80.7 dB (fast) | loop, CI |
| Input pair saturation margin | 0 mV | 172 mV (fast) | loop, CI |
| Extractor phase margin, filter capacitor on VT | 45 deg | 60.6 (tt), 67.4 (slow), 58.3 (fast) | loop, CI |
| Bias start-up | 5 us | 1.27 us (tt), 1.71 us (slow), 1.14 us (fast) | startup, CI (weat.toml and weat_bias.toml) |
| Extractor start-up | 10 us | 4.72 us (tt), 5.69 us (slow), 2.89 us (fast) | startup, CI |
| Preamplifier slack, one clock a bit (the default) | 0 ns | 209 ns (tt), 136 ns (slow), 205 ns (fast) | preamp, CI |
| Noise of one conversion | 0.25 K | 0.192 K (tt), 0.168 K (slow), 0.229 K (fast) | noise, CI |
| Supply ripple passed at 1 MHz | reported | -15.1 dB (tt), -17.5 dB (slow), -13.3 dB (fast) | ripple, CI |
| Energy from VDDA, EN to READY | reported | 0.89 nJ (tt), 0.61 nJ (slow), 1.31 nJ (fast) | wake, CI |
| Model against transistors, Vout over temperature | 0.3 mV | 0.236 mV (tt), 0.227 mV (slow), 0.236 mV (fast) | model, CI |
| Logic testbench, failed checks | 0 | 0 at both settings | logic, CI |
| Unknown outputs after reset | 0 | 0 | logic, CI |
| Routing violations | 0 | 0 | flow, CI |
| Worst slack, 5 % derate | 0 ns | 0.59 ns (slow), 0.11 ns (fast) | flow, CI |

The noise row is a project row. The noise and its bands come from .noise at the trimmed closed loop, so they are estimates, integrated from 0.1 Hz (the datasheet, "The reading"). The trim, temperature and supply benches decide the search by operating points with VT settled, so their offsets after trim are those of the search decided at DC. The search in time is judged by the wake and first-trial rows. The crossings of process, supply, temperature and passives are in doc/crossings.md (`make crossings`). The loop and preamplifier benches were rerun there on commit 4c58a46 with every drawn block extracted, where the buffer's open-loop gain reads 80.5 dB at fast_1v62 and the one-clock slack at least 177 ns. The other benches were run before the buffer, DAC and bias were drawn, and have not been rerun on their extractions.

## Layout

Four of the five analog leaves are drawn, each by a short gdstk script of its own in layout/, which does that block's placement and wiring. layout/kit.py holds the kit's device geometry (a MOS finger with its contacts, taps, vias, a poly resistor strip, a MIM plate and an isolated p-well), and every script imports it. `make layout` writes each block's GDS into build/layout/, and `make layout-png` renders the plots in doc/. weat_vtx_drive, the inter-block wiring and the macro are not drawn yet, and weat_analog keeps its estimated wire loads between the blocks.

| Block | Script | Size | Matching |
|---|---|---|---|
| weat_vtx_core | layout/vtx_core.py | 83.6 by 230.3 um | every group in rows symmetric about their middle, repeated four times, dummies at each end; the stacked 4K diode, the K diode and the offset generator in isolated p-wells; the feedback resistor as fourteen strips between dummy strips |
| weat_buf | layout/buffer.py | 121.2 by 158.6 um | the pair and the mirror loads in fingers, ABBA in two rows that cross, dummies at each end; the two gate switches side by side, and the LA clamp's two pfets; LA, LB, AMP and SENSE in one channel beside the pair; PBIAS under supply tracks, apart from TAIL and PCASC |
| weat_dac | layout/trim_dac.py | 117.6 by 130.2 um | 127 units in one array in a ring of dummy units, each segment's units spread symmetrically about the centre, the binary bits at the centre; a cascode beside each switch pair; the decode cells placed from the kit's standard-cell GDS |
| weat_bias | layout/bias.py | 146.9 by 192.7 um | the 1:4 pair in common centroid, the resistor as matched strips with dummy strips, the 200 reference units in rows of the DAC's unit geometry |

Each drawn leaf has a configuration of its own, signoff/NAME.toml, which includes its locked limits file unchanged: DRC in KLayout's deck and Magic's rules, LVS with Magic and netgen (with the kit cells inside), extraction of capacitance only, and its one row on the extracted block. It lists every other drawn block that its bench instantiates with its layout, so that no drawn block runs without its wiring.

| Configuration | Bench | Row |
|---|---|---|
| weat_vtx_core | core | deviation of the extracted core from its best-fit line, 2 K |
| weat_buf | loop | buffer phase margin, 45 deg |
| weat_dac | dac, operating points at the 18 code pairs of every distinct step, 10 samples | dac_drawn_step, 0.5 step |
| weat_bias | startup | bias start-up, 5 us |

## Model, logic and flow

model/weat.va holds VOUT as a quartic in temperature with a supply term, the buffer offset and DAC step (quadratics in temperature) with the code that the rounded search ends on, and first-order settling once CAL falls. `make model` compiles it with OpenVAF into build/model/weat.osdi. The model bench (benches/model.py) fits its parameters from block runs of the extractor and the buffer at its corner, runs the trimmed transistors at twelve temperatures, and prints the largest difference. `make model-records` runs the model over the long records, and doc/model_records.md keeps their results.

The logic bench (benches/logic.py) runs the self-checking testbench tests/logic/weat_ctrl_tb.sv in Icarus at the default and the two-clock setting, around a model of the offset, the DAC step and the sign. It covers offsets on both sides of every rounding point, EN pulses after every clock of a wake-up, the clock stopped with EN, and flop upsets forced into the count and the bit index. It then synthesises the RTL and runs the reset test tests/logic/weat_ctrl_reset_tb.sv on the gate-level netlist, which fails on any unknown output. benches/flow.py runs the stock OpenROAD flow on sky130hd with flow/config.mk and flow/weat_ctrl.sdc and times the routed design at the slow and fast corners one at a time.

The datasheet is doc/datasheet.md.

## Views and run times

The wake benches run the logic as its synthesised gate-level netlist in Icarus inside ngspice (d_cosim, build/logic/weat_ctrl_cosim.spice), because the kit's flop netlists lose state bits in a transient. The power-down bench runs the same netlist typed out as kit-cell transistors (build/logic/weat_ctrl.spice) for the logic's leakage. Every other bench has no logic, and drives the trim bits and CAL through kit buffers.

Every bench but the noise and DAC benches solves with KLU, which printed the same figures at tt with a seventh to a quarter less CPU time (a trim, temperature and wake run each, side by side with the default solver; ngspice has no noise analysis with KLU, and KLU broke the DAC bench's operating-point sweep). The clean-clone CI run of commit 4c58a46, with every drawn block extracted, took 60.5 minutes of wall time and 385 CPU-minutes on 8 cores (user time, `time bash .ci/run`), over both aims of 30 minutes and about 150 CPU-minutes. The spec check of weat.toml took 2775 s of it and its planted faults 337 s, and a lower-priority run of the preamplifier's and loop's crossings shared the machine for its first 43 minutes. The offset row at 1.98 V and -40 C adds 60 trim samples to the trim row's 90, and the first-trial rows twelve whole wake-ups. The CI run of commit bebc3d4, without the 60 samples, took 80 minutes and 476 CPU-minutes, and those of commits 4a970e6 and 2a8c0fd took 169 and 217 CPU-minutes, so the same work varies widely from run to run on these machines.

## Sign-off and tests

The project needs `signoff`, the sign-off command installed on the build machine, together with ngspice, Yosys, Icarus Verilog, Magic, netgen, KLayout, OpenVAF, OpenROAD and the OpenROAD flow scripts in $FLOW_HOME. `signoff run signoff/weat.toml` simulates every bench at the typical, slow and fast corners and holds each figure to the specification's limits. signoff/weat_vtx_core.toml, weat_buf.toml, weat_dac.toml and weat_bias.toml check the drawn blocks (DRC, LVS, extraction and each one's own row). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which also lists what is not built yet.

| Command | Does |
|---|---|
| `make sim` | builds the logic and runs the whole wake-up at typical, printing its figures |
| `make layout` | draws every drawn block into build/layout/ |
| `make layout-png` | renders each drawn block's plot in doc/ from its GDS |
| `make crossings` | runs each block bench once at the specification's crossings, outside CI |
| `make model` | compiles the Verilog-A model |
| `make model-records` | fits the model at three corners and writes doc/model_records.md and its plots, outside CI |
| `make flow` | runs the stock OpenROAD flow on the logic |
| `make wake-two-clock` | runs the whole wake-up at the two-clock setting at three corners, outside CI |
| `make plots` | runs the wake-up at tt and writes doc/wake_transient.png |
| `make test` | builds from source, prints signoff/pending, runs the unit tests and the logic testbench, and runs `signoff run` on each configuration in signoff/ |

`make test` is what `.ci/run` calls after installing the Python packages in requirements.txt.

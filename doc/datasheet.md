# WEAT on-die temperature sensor

WEAT puts the threshold voltage of a local nfet_01v8 on the sample capacitor of the MCU's ADC. The threshold falls by about 0.9 mV/K and is linear in temperature to within about 1 K from -40 to 125 C, so firmware reads the die temperature with one ADC conversion. A threshold-voltage extractor biases a reference device so that its threshold appears at node VT. A two-stage Miller buffer copies VT onto VOUT, and its offset is trimmed at every wake-up by a successive-approximation search that uses the buffer itself as the preamplifier. No separate comparator offset enters the result.

The sensor draws no current between readings. Firmware raises EN, waits for READY (or a fixed 20 us), converts VOUT and the supply, and lowers EN again.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDDA | supply | analog supply |
| VDDD | supply | logic supply, at the same voltage as VDDA |
| VSS | supply | ground |
| EN | input | enable, VDDD level, asynchronous; low clears the logic and turns every current off |
| CLK | input | 2 MHz clock, VDDD level |
| VOUT | output | threshold voltage, for a 2 pF sample capacitor; pulled to VSS while EN is low |
| READY | output | asserted once VOUT has settled, deasserted at once by EN low |

## Operating conditions

| Parameter | Value |
|---|---|
| VDDA, VDDD | 1.62 to 1.98 V |
| Junction temperature | -40 to 125 C |
| CLK | 2 MHz |
| Load on VOUT | 2 pF ADC sample capacitor |
| EN while the supplies ramp | low |

EN must be low while VDDD ramps. The logic is cleared only by EN low, and flops that power up with EN already high stay unknown until EN falls (see doc/failures.md, "EN high from power-up"). A GPIO that resets low meets this.

## Wake-up sequence

EN high starts the bias and the extractor at once. The logic sees EN through a two-flop synchroniser and waits while the bias and the DAC reference settle. It then asserts CAL, which switches the Miller and sample capacitors out and ties both buffer inputs to VT, and searches the 7-bit trim code from the MSB down. A kit inverter reads the sign of the open-loop buffer output at the end of each bit. CAL then falls, the loop closes onto the sample capacitor, and READY rises after the settle count. EN low at any time clears every flop, pulls VOUT to VSS and stops every current. The next rise of EN runs a whole new wake-up and never reuses the old trim.

| Setting | Clocks a bit | Wait clocks | Settle clocks | READY after EN | Status |
|---|---|---|---|---|---|
| default | 2 | 8 | 6 | 14.9 us | product setting |
| fast | 1 | 4 | 4 | 8.4 us | not usable at the slow corner |

The READY times are those of the wake bench at tt (`signoff sim signoff/weat.toml wake --corner tt`, with `--at fast_setting=1` for the fast setting), extracted core, and follow (2 + wait + 7 x bits + settle) clock periods plus the edge that catches EN. The settings are the parameters CLOCKS_PER_BIT, WAIT_CLOCKS and SETTLE_CLOCKS of rtl/weat_ctrl.sv.

![Wake-up at tt](wake_transient.png)

The plot is made by `make plots` from the same wake run at tt (extracted core). VOUT follows the extractor as the loop starts, is held while CAL is high, and settles onto VT within 0.2 mV (grey band) 12.3 us after EN.

## Output and temperature

The extractor's output is the threshold voltage of the square-law model of its reference device (nfet_01v8, w=0.5 l=2), not the vth parameter of the kit's BSIM4 model. The two differ by an amount that is itself linear in temperature. The core bench at tt (`signoff sim signoff/weat_vtx_core.toml core --corner tt`, extracted core) compares VT with the vth of a copy of the reference device placed beside the core with its drain at 0.61 V:

| Temperature | VT | vth of the reference copy | Difference |
|---|---|---|---|
| -40 C | 583.7 mV | 620.6 mV | -37.0 mV |
| 20 C | 530.1 mV | 555.3 mV | -25.2 mV |
| 125 C | 435.5 mV | 441.0 mV | -5.5 mV |

VT falls by 0.895 mV/K while vth falls by 1.09 mV/K. Firmware should therefore use the output's own slope below, never the device model's.

The absolute value of VT spreads with process and mismatch (a sigma estimated at about 7 mV, about 8 K, in the design review of the first whole circuit), and no row of the specification holds it. A one-point calibration removes it: store VOUT at a known temperature T0 in production, and convert with

    T = T0 + (VOUT - VOUT(T0)) / S

where S is the slope. The slope moves little across the corners (-0.880 to -0.902 mV/K on the extracted core, core bench at tt, slow and fast), so a nominal S of -0.89 mV/K leaves at most about 1.3 % of the distance from T0, about 1.1 K at 85 K from a calibration at 40 C. A second calibration point removes that too.

![VOUT against temperature at three corners](vout_vs_temperature.png)

![Deviation from the best-fit line](deviation_from_line.png)

Both plots come from the Verilog-A model fitted at each corner by the model bench, with the trimmed transistor points of the same bench run marked (doc/model_records.md).

## Blocks

### Bias (weat_bias)

A self-biased beta multiplier with a 1:4 nfet pair and a res_high_po source resistor R of about 70 kohm sets the reference current. In weak inversion it is

    I = n UT ln(4) / R

which gives 0.67 uA at 27 C with n = 1.3. The pair runs at a gm/ID of 14, in moderate inversion, and the bias bench reads 1.00 uA at tt (`signoff sim signoff/weat.toml bias --corner tt`, schematic), 4.2 uA from VDDA in all with the DAC reference, and 0.89 us from EN to within 1 % of final. A start-up kicker leaves the zero-current state, and a separate reference branch of 200 unit rows gives the DAC its 10.1 nA unit current.

### Extractor (weat_vtx around weat_vtx_core)

The reference diode of factor 4K and a K diode carry equal currents, and the output column places

    VT = 2 VGS(4K) - VGS(K) = Vth

because each VGS is Vth plus an overdrive of sqrt(I / beta), and the overdrive of K is twice that of 4K. An offset generator adds about 2.5 kT/q, and a current feedback loop through 535 kohm of res_high_po sets the column current, which makes VT independent of the supply and of channel-length modulation (Malits, Brouk and Nemirovsky, Study of CMOS-SOI Integrated Temperature Sensing Circuits for On-Chip Temperature Monitoring, Sensors 18(5), 2018, section 3). The core is drawn in common centroid (doc/vtx_core_layout.png). The core bench on the extracted core reads a deviation from the best-fit line of 0.677 K at tt, 0.627 K at slow and 0.679 K at fast, and the extractor reaches 1 mV of final within 3.46 us of EN at tt (startup bench, extracted core).

![The drawn extractor core](vtx_core_layout.png)

### Buffer (weat_buf)

A pfet_01v8_lvt pair (gm/ID 16 at 5 uA, 90 um2 a device) drives a cascoded second stage with a switched Miller capacitor Cc of about 2.4 pF (cap_mim_m3_1, 35 by 35 um). Its unity-gain frequency is

    f_u = gm1 / (2 pi Cc)

about 5 MHz, and the loop bench on the 2 pF sample capacitor reads a phase margin of 70.3 deg and an open-loop gain of 94.4 dB at tt (`signoff sim signoff/weat.toml loop --corner tt`, extracted core). During the search CAL switches both capacitors out, so the buffer runs open loop as the preamplifier, and it must read a quarter step within a bit period. The preamp bench leaves 78 ns of the 1000 ns bit at the slow corner, and -422 ns at one clock a bit (CI, extracted core), which is why the fast setting is not the product's.

### Trim DAC (weat_dac)

Each DAC unit of 10 nA steered from one side of the first-stage load to the other moves the input-referred offset by one step,

    step = 2 Iu / gm1

which is 0.25 mV nominally and 0.24 mV by the model bench's fit at tt, over a range of about plus or minus 16 mV. The top four bits are thermometer-decoded into 15 segments and the low three are binary, so every code step stayed within 0.5 and 1.5 of the nominal step in each of 30 mismatch samples at each corner (trim bench, CI). One extra unit is steered during the search only, which lowers the trial point by half a step so that the search rounds.

### Logic (weat_ctrl)

rtl/weat_ctrl.sv holds the synchroniser, the wake sequence and the search, about 110 kit cells with 21 flops. EN low clears every flop asynchronously, and the clear is released through the synchroniser. A count above its phase's load, or bit index 7, restarts the wake sequence, so a flop upset ends in READY over a fresh search within one wake-up. Through the kit's stock OpenROAD flow on sky130hd at a 500 ns period (`signoff sim signoff/weat.toml flow --corner tt`) it routes with no violation in 1520 um2, and with a 5 % derate its worst slack is 0.59 ns at the slow corner and 0.11 ns at the fast one, both on hold.

## Results

Each figure names its run. `sim` is `signoff sim signoff/weat.toml BENCH --corner C`, with the number of mismatch samples where the row has them, and `CI` is the sign-off run (`signoff run`, tt, slow and fast) of a clean clone of commit 182915b, made on 24 December 2026, which ended in SIGNOFF PASS. Only the documents and signoff/pending have changed since that commit. The view is the extracted core with the other blocks as schematics unless it says model.

| Row | Limit | Figure | View | Run |
|---|---|---|---|---|
| Enable to 0.2 mV of final | 20 us | 12.34 us (tt), 12.44 us (worst, fast) | extracted core | wake, sim tt; CI |
| Offset after trim | 0.5 mV | 0.143 mV (worst of 30 samples, fast) | extracted core | trim, CI |
| Offset before trim, sigma | reported | 1.60 mV (tt), 1.59 mV (slow), 1.60 mV (fast) | extracted core | trim, CI 30 samples |
| Deviation from line, -40 to 125 C | 2 K | 1.014 K (worst of 10 samples, tt), 0.92 K (slow), 0.99 K (fast) | extracted core | temp, sim 10 samples; CI |
| Supply shift, 1.62 to 1.98 V | 3 K | 1.13 K (slow) | extracted core | supply, sim slow; CI |
| Wake-up current, tt | 60 uA | 38.1 uA | extracted core | wake, sim tt |
| Power-down current, VDDA | 1 uA | 0.060 uA (fast, 1.98 V, 125 C) | extracted core | pd, CI |
| Logic leakage, VDDD | reported | 0.107 uA (fast) | extracted core | pd, CI |
| Output against the extractor | 0.5 mV | 0.035 mV (tt), 0.102 mV (worst, fast) | extracted core | wake, sim tt; CI |
| Buffer phase margin, 2 pF | 45 deg | 70.3 deg (tt), 67.0 deg (worst, fast) | extracted core | loop, sim tt; CI |
| Buffer gain margin | 10 dB | 26.4 dB (worst, fast) | extracted core | loop, CI |
| Extractor phase margin | 45 deg | 67.1 deg (tt), 64.1 deg (worst, fast) | extracted core | loop, sim tt; CI |
| Bias start-up | 5 us | 1.30 us (tt), 1.32 us (worst, slow) | extracted core | startup, sim tt; CI |
| Extractor start-up | 10 us | 3.46 us (tt), 4.74 us (worst, slow) | extracted core | startup, sim tt; CI |
| Preamplifier slack, two clocks a bit | 0 ns | 78.1 ns (worst, slow) | extracted core | preamp, CI |
| DAC code step, share of nominal | 0.5 to 1.5 | 0.69 to 1.23 over 30 samples at three corners | extracted core | trim, CI |
| Model against transistors, Vout over temperature | 0.3 mV | 0.012 mV (tt), 0.013 mV (slow), 0.007 mV (fast) | model and extracted core | model, sim at each corner; CI |
| Logic testbench, failed checks | 0 | 0 of 884 (default), 0 of 637 (fast) | RTL | logic, sim; CI |
| Unknown outputs after reset | 0 | 0 | gate-level netlist | logic, sim; CI |
| Routing violations | 0 | 0 | routed logic | flow, sim; CI |
| Worst slack with 5 % derate | 0 ns | 0.59 ns (slow), 0.11 ns (fast) | routed logic | flow, sim; CI |

## Fast setting

The whole wake-up at the fast setting was run at three corners by `make wake-fast` (every case of the wake rows, extracted core). It settles in 6.8 us at tt, 7.0 us at slow and 6.9 us at fast, and meets every wake row at tt and fast except the window of 14 to 20 us for READY after an EN pulse, which is the default setting's wake-up length (the fast setting gives 8.1 us, a whole wake-up). At slow the search misreads bits: the output ends 0.56 mV from the extractor, and 10.8 mV with a test offset of three quarters of the trim range, because the preamplifier needs about 900 ns to read a quarter step there. The fast setting therefore stays a parameter and is not the product's default.

## Unmet rows

The binding rows are met. Two stretch rows and one stretch figure are not:

| Row | Limit | Best figure | Reason |
|---|---|---|---|
| Enable to 0.2 mV of final, stretch | 10 us | 12.34 us (tt) at the default setting | The default setting needs 14 clocks for the search and 6 for settling. The fast setting settles in 7.0 us but misreads bits at the slow corner. |
| Deviation from line, stretch | 1 K | 1.014 K in one tt sample of ten | The same samples with the core as schematic read 0.81 K at worst. No single cause was isolated. |
| Preamplifier slack at one clock a bit | stretch | -422 ns (slow), -131 ns (tt), 163 ns (fast), CI | The open-loop buffer needs about 900 ns at slow to read a quarter step after an opposite full-scale overdrive. |

No row is claimed out of reach, and signoff/pending lists every open item.

## Model

model/weat.va (Verilog-A, compiled by OpenVAF at build time) holds VOUT as a quartic in temperature with a supply term, the trim residual of the rounded search, and first-order settling once CAL falls. The model bench fits its parameters from block runs at each corner and compares it with the trimmed transistors at twelve temperatures. doc/model_records.md holds the long records that use it, the line at 1 K steps, VOUT against VDD and the trim residual over 2000 offsets.

![Trim residual against input offset](trim_residual.png)

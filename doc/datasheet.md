# WEAT on-die temperature sensor

WEAT puts the threshold voltage of a local nfet_01v8 on the sample capacitor of the MCU's ADC. The threshold falls by about 0.9 mV/K and is linear in temperature to within about 1 K from -40 to 125 C, so firmware reads the die temperature with one ADC conversion. A threshold-voltage extractor biases a reference device so that its threshold appears at node VT. A two-stage Miller buffer copies VT onto VOUT, and its offset is trimmed at every wake-up by a successive-approximation search that uses the buffer itself as the preamplifier. No separate comparator offset enters the result.

The sensor draws no current between readings. Firmware raises EN, waits for READY (10.0 us at most with a 2 MHz clock, or a fixed 20 us), converts VOUT and the supply, and lowers EN again.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDDA | supply | analog supply |
| VDDD | supply | logic supply, at the same voltage as VDDA |
| VSS | supply | ground |
| EN | input | enable, VDDD level, asynchronous; low clears the logic and turns every current off |
| CLK | input | 2 MHz clock at VDDD level, 50 % duty cycle (its high phase is the bit-start pulse) |
| VOUT | output | threshold voltage, for a 2 pF sample capacitor; pulled to VSS while EN is low |
| READY | output | asserted once VOUT has settled, deasserted at once by EN low |

## Operating conditions

| Parameter | Value |
|---|---|
| VDDA, VDDD | 1.62 to 1.98 V |
| Junction temperature | -40 to 125 C |
| CLK | 2 MHz, 50 % duty cycle (the high phase is the bit-start pulse) |
| Load on VOUT | 2 pF ADC sample capacitor |
| EN while the supplies ramp | low |

EN must be low while VDDD ramps. The logic is cleared only by EN low, and flops that power up with EN already high stay unknown until EN falls (see doc/failures.md, "EN high from power-up"). A GPIO that resets low meets this.

## Wake-up sequence

EN high starts the bias and the extractor at once. The logic sees EN through a two-flop synchroniser and waits while the bias, the DAC reference and the extractor settle. It then asserts CAL, which switches the Miller and sample capacitors out and ties both buffer inputs to VT, and searches the 7-bit trim code from the MSB down, one clock a bit. For the clock's high phase after each edge that sets a new trial code, the logic raises EQ, which holds the buffer's output at the sign inverter's own trip so that no trial starts from the previous one's overdrive. A kit inverter reads the sign of the open-loop buffer output at the end of each bit. The buffer's input low-pass is bypassed until 7 clocks (3.5 us) before READY, when the logic raises FILT. CAL then falls, the loop closes onto the sample capacitor, and READY rises after the settle count. EN low at any time clears every flop, pulls VOUT to VSS and stops every current. The next rise of EN runs a whole new wake-up and never reuses the old trim.

EN is asynchronous, so the times below run from the earliest phase of EN, just before the clock edge that catches it, and a rise just after an edge adds one clock period.

| Setting | Clocks a bit | Wait clocks | Settle clocks | First trial after EN | READY after EN | Status |
|---|---|---|---|---|---|---|
| default | 1 | 7 | 4 | 4.0 us | 9.5 to 10.0 us | product setting |
| two-clock | 2 | 8 | 6 | 4.5 us | 14.5 to 15.0 us | the co-simulated view's alternative netlist |

The times follow (wait + 1) clock periods to the first trial and (wait + 1 + 7 x bits + settle) to READY, and the wake bench reads READY 9.51 us after an EN raised 10 ns before an edge and 9.90 us after one raised 0.4 us before it (wake bench at tt, CI run of commit 4c58a46, every drawn block extracted). The settings are the parameters CLOCKS_PER_BIT, WAIT_CLOCKS and SETTLE_CLOCKS of rtl/weat_ctrl.sv. The wait covers the DAC reference, whose 64 units lie within a tenth of a unit of final 2.68 us after EN at slow (`signoff sim signoff/weat.toml bias --corner slow` on commit bebc3d4, the bias with the DAC alone, neither changed since), and the extractor at tt and fast. At the slow corner it does not cover the extractor, which charges the bypassed filter capacitor for some 5 us. With EN raised 10 ns before an edge, VT is still 153 mV below its final value at the first decision there, against 1.0 mV below it at tt and 0.2 mV above it at fast. Both gates of the pair follow the filter node through equal switches, so they differ by 6.5 uV at that decision, and the search decides the first trial right for a quarter step and for three steps either side of its trip at every corner (first_trial bench, CI run of commit 4c58a46).

![Wake-up at tt](wake_transient.png)

The plot is made by `make plots` from a wake run at tt on commit 4c58a46 (every drawn block extracted). Before the extractor starts, VOUT jumps to about 0.14 V as the buffer's output stage starts with the bias and to about 0.12 V as the logic releases the buffer two clocks later. It then follows the extractor as the loop starts, is held while CAL is high, and settles onto VT within 0.2 mV (grey band) 8.4 us after EN. The short step of VT 6.4 us after EN is the bypass switch's charge as FILT rises, while CAL still holds the buffer in the search.

## Output and temperature

The extractor's output is the threshold voltage of the square-law model of its reference device (nfet_01v8, w=0.5 l=2), not the vth parameter of the kit's BSIM4 model. The two differ by an amount that is itself linear in temperature. The core bench at tt (`signoff sim signoff/weat_vtx_core.toml core --corner tt`, extracted core) compares VT with the vth of a copy of the reference device placed beside the core with its drain at 0.61 V:

| Temperature | VT | vth of the reference copy | Difference |
|---|---|---|---|
| -40 C | 583.2 mV | 620.6 mV | -37.5 mV |
| 20 C | 530.1 mV | 555.3 mV | -25.2 mV |
| 125 C | 437.7 mV | 441.0 mV | -3.3 mV |

VT falls by 0.879 mV/K while vth falls by 1.09 mV/K. Firmware should therefore use the output's own slope below, never the device model's.

The absolute value of VT spreads with process and mismatch (a sigma estimated at about 7 mV, about 8 K, in the design review of the first whole circuit), and no row of the specification holds it. A one-point calibration removes it: store VOUT at a known temperature T0 in production, and convert with

    T = T0 + (VOUT - VOUT(T0)) / S

where S is the slope. The slope moves little across the corners (-0.865 to -0.885 mV/K on the extracted core, core bench in CI at tt, slow and fast), so a nominal S of -0.875 mV/K leaves at most about 1.2 % of the distance from T0, about 1.0 K at 85 K from a calibration at 40 C. A second calibration point removes that too.

![VOUT against temperature at three corners](vout_vs_temperature.png)

![Deviation from the best-fit line](deviation_from_line.png)

Both plots come from the Verilog-A model fitted at each corner by the model bench, with the trimmed transistor points of the same bench run marked (doc/model_records.md).

## The reading

One ADC conversion of VOUT carries the extractor's noise as filtered by the buffer's input low-pass, the buffer's own noise and the kT/C of the filter capacitor. The figures below are estimates from .noise at the trimmed closed loop, which is the state in which the ADC samples, integrated from 0.1 Hz to 100 MHz. ngspice has no periodic noise analysis, so the clocked search is not part of them, and flicker below 0.1 Hz (about 0.05 mV a decade by the plan's estimate) is not included. They come from the noise bench in the CI run of commit 4c58a46 (every drawn block extracted), in kelvin by each corner's slope at the trimmed code.

| Figure | tt | slow | fast |
|---|---|---|---|
| One conversion, 0.1 Hz to 100 MHz | 0.169 mV (0.192 K) | 0.146 mV (0.168 K) | 0.204 mV (0.229 K) |
| of which 0.1 Hz to 1 kHz | 0.051 mV | 0.052 mV | 0.053 mV |
| of which 1 to 100 kHz | 0.070 mV | 0.068 mV | 0.076 mV |
| of which 0.1 to 10 MHz | 0.121 mV | 0.103 mV | 0.146 mV |
| Filter time constant | 0.76 us | 0.90 us | 0.64 us |
| Noise held by the filter at its release, left at READY | 1.7 uV | 2.9 uV | 0.9 uV |
| Slope at the trimmed code | -0.884 mV/K | -0.871 mV/K | -0.891 mV/K |

The filter is released 3.5 us before READY, so the noise that it holds at the release (0.14 to 0.21 mV) has decayed by more than four time constants when the ADC samples, and the bench adds what is left in quadrature. The project row reading_noise holds one conversion to 0.25 K at every corner. The ADC's own kT/C on its 2 pF sample capacitor, 0.045 mV (0.05 K), belongs to the ADC and is not included.

### Repeatability between wake-ups

The trim is searched afresh at every wake-up. A part whose offset lies close to a rounding boundary of the 7-bit search can end on either of two codes, and its reading then moves by one step from one wake-up to the next. The preamplifier's input-referred noise over its decision bandwidth (1 MHz at one clock a bit) is larger than a quarter step, so this toggle is common:

| Figure | tt | slow | fast |
|---|---|---|---|
| Preamplifier noise, input-referred | 79 uV | 75 uV | 84 uV |
| Quarter step | 59 uV | 49 uV | 73 uV |
| Toggle of a part on a boundary, half a step | 0.134 K | 0.113 K | 0.165 K |
| Toggle, rms over parts spread evenly between boundaries | 0.110 K | 0.097 K | 0.129 K |
| One conversion with the toggle, rms over parts | 0.221 K | 0.194 K | 0.262 K |

A reading repeated in a new wake-up therefore spreads by about 0.26 K rms at fast, more than one conversion within a wake-up. The one-clock search doubles the decision bandwidth and the lower first-stage gain raises the second stage's share, which together added about 0.01 K to the spread at fast over the two-clock design.

### Averaging

Conversions within one wake-up share their noise unless they are at least three filter time constants apart (about 3 us). Even then the band below 1 kHz (0.05 mV) and the trim's code are common to all of them, so an average of N such conversions does not fall below about 0.06 K plus the toggle, however large N is. Averages over separate wake-ups also average the toggle and the flicker, and fall as the square root of N down to the flicker below 0.1 Hz.

### Supply rejection

Ripple on VDDA and VDDD together reaches VOUT as follows (ripple bench, AC at the trimmed closed loop with the filter engaged, CI run of commit 4c58a46, every drawn block extracted):

| Ripple frequency | tt | slow | fast |
|---|---|---|---|
| 10 kHz | -38.0 dB (0.014 K/mV) | -37.0 dB (0.016 K/mV) | -37.1 dB (0.016 K/mV) |
| 100 kHz | -18.9 dB (0.128 K/mV) | -18.9 dB (0.130 K/mV) | -17.9 dB (0.143 K/mV) |
| 1 MHz | -15.1 dB (0.198 K/mV) | -17.5 dB (0.154 K/mV) | -13.3 dB (0.242 K/mV) |
| 10 MHz | -25.4 dB (0.060 K/mV) | -23.8 dB (0.074 K/mV) | -25.9 dB (0.057 K/mV) |

The extractor passes ripple above its own loop bandwidth, and the input low-pass divides it above 250 kHz. One millivolt of ripple between 100 kHz and 1 MHz therefore reads as 0.13 to 0.24 K. Firmware should convert with the CPU in its wait state and with switching regulators, charge pumps and busy peripherals quiet, and where a ripple of known frequency cannot be stopped, average two conversions half its period apart.

### Energy

The wake bench integrates the supply current from EN to READY. A reading draws 0.89 nJ from VDDA at tt, 0.61 nJ at slow and 1.31 nJ at fast, and 25 pJ from VDDD at tt and 157 pJ at fast (wake bench, CI run of commit 4c58a46, every drawn block extracted), over the 9.9 us from EN to READY. At two clocks a bit it drew 1.22 nJ from VDDA at tt, before the blocks were drawn. Most of it is the sign inverter, which conducts at its own trip for the 250 ns of each bit-start pulse. The figure counts the kit buffers and the sign inverter only, because the co-simulated logic draws no current in the simulation.

## Blocks

### Bias (weat_bias)

A self-biased beta multiplier with a 1:4 nfet pair and a res_high_po source resistor R of about 70 kohm sets the reference current. In weak inversion it is

    I = n UT ln(4) / R

which gives 0.67 uA at 27 C with n = 1.3. The pair runs at a gm/ID of 14, in moderate inversion, and the bias bench reads 1.00 uA at tt, 6.3 uA from VDDA in all with the DAC reference and the cascode bias, and 1.00 us from EN to within 1 % of final (`signoff sim signoff/weat.toml bias --corner tt`, every drawn block extracted). A start-up kicker leaves the zero-current state, and a separate reference branch of 200 unit rows gives the DAC its unit current, 9.86 nA at tt. The rows' drains reach their gates (NDAC) through 100 kohm, and a small error amplifier drives NDAC until the two agree, which settles the last percent that the fast-charge follower leaves. The 64 units of the first trial lie within a tenth of a unit of final 2.15 us after EN at tt and 2.68 us at slow. A 1 uA copy into a long diode gives VCAS, the gate of the DAC's cascodes, about 0.85 V at every corner, and a switch holds it at VSS while EN is low.

The bias is drawn by layout/bias.py, 146.9 by 192.7 um (28394 um2). The 1:4 pair is in common centroid, the source resistor is four 0.69 um strips between dummy strips, and the 200 reference units lie in rows of the DAC's unit geometry.

![The drawn bias](bias_layout.png)

### Extractor (weat_vtx around weat_vtx_core)

The reference diode of factor 4K and a K diode carry equal currents, and the output column places

    VT = 2 VGS(4K) - VGS(K) = Vth

because each VGS is Vth plus an overdrive of sqrt(I / beta), and the overdrive of K is twice that of 4K. An offset generator lifts the feedback node GON above the extracted voltage, and a current feedback loop through about 149 kohm of res_high_po sets the column current, which makes VT independent of the supply and of channel-length modulation (Malits, Brouk and Nemirovsky, Study of CMOS-SOI Integrated Temperature Sensing Circuits for On-Chip Temperature Monitoring, Sensors 18(5), 2018, section 3).

Every device group is 16 units of nfet_01v8 (w=0.5 l=2) or its mirror, four times the first sizing at the same current density, so the extractor draws about 10.4 uA and its noise density at VT is half that of the first sizing below 100 kHz (R31 in the design review). The offset generator has eight units for each unit of the stacked 4K diode (128 in all). At a quarter of the 4K diode's current density it adds to GON a part that grows with temperature, which slows the fall of the feedback current and more than halves the bow of VT (doc/attempts/vtx_core_curvature.md). The core is drawn in common centroid, 83.6 by 230.3 um (doc/vtx_core_layout.png). The core bench on the extracted core reads a deviation from the best-fit line of 0.294 K at tt, 0.324 K at slow and 0.278 K at fast (weat_vtx_core.toml), and the extractor reaches 1 mV of final within 4.72 us of EN at tt with the bypassed filter capacitor on VT (startup bench), both in the CI run of commit 4c58a46.

![The drawn extractor core](vtx_core_layout.png)

### Buffer (weat_buf)

A pfet_01v8_lvt pair (gm/ID 16 at 5 uA, 90 um2 a device) drives a cascoded second stage with a switched Miller capacitor Cc of about 2.4 pF (cap_mim_m3_1, 35 by 35 um). Its unity-gain frequency is

    f_u = gm1 / (2 pi Cc)

about 5 MHz, and the loop bench on the 2 pF sample capacitor reads a phase margin of 71.1 deg and an open-loop gain of 80.7 dB at fast (loop bench, CI run of commit 4c58a46, every drawn block extracted). VT puts the output as low as 0.42 V at fast, which leaves the cascoded second stage little headroom, so that stage runs 18 uA in wide devices at low overdrive. Its current density differs from that of the first stage's diodes, which leaves a systematic offset of a few steps that the trim removes. The mirrors take PBIAS directly, with no enable switch, so they start with the bias and no parked gate charge reaches the bias block when the buffer is enabled.

A low-pass of about 203 kohm (four res_high_po strips) and a 3 pF MIM sits between INP and the filter node (LOWPASS), with a corner near 250 kHz, so that the extractor's white noise above it does not reach VOUT. A switch bypasses the resistor while FILT is low, so that VT settles at its own speed, and half-size dummies on both sides of it take back its channel charge when FILT rises. Each gate of the pair reaches the filter node through a switch of its own, w=2 l=0.3. The one to INF is on while the buffer is enabled, and the one to INN only during the search, with a half-size dummy that takes back its charge when CAL falls. Both gates therefore follow the filter node through equal paths during the search and agree while VT still rises.

During the search CAL switches both capacitors out, so the buffer runs open loop as the preamplifier, and it must read a quarter step within one 500 ns bit. Its memory of the previous trial is cleared by EQ, which for the first 250 ns of the bit joins SENSE to the sign inverter's output and so holds AMP at the inverter's own trip, while LA recovers by itself. The first stage's gain is held low enough for LA's time constant to allow that, and a wide clamp keeps AMP low enough during an overdrive that the load PMOS do not kick the bias line. A clamp from VDDA stops LA a couple of hundred millivolts under LB after an overdrive. Its gate sits a replica diode's drop above LB: a long pfet off PBIAS feeds 0.08 to 0.13 uA into the replica, whose source is LB, and a like pfet feeds the same into LA, so the two cancel. At balance the clamp carries 10 to 13 nA from -40 to 125 C and 1.62 to 1.98 V (operating points at code 64 in the trim bench's deck with slow transistors and the buffer's schematic, run outside the project's benches), set by the replica and not by VT, so it neither moves a first trial taken while VT still rises nor grows at the high supply and cold. The clamp and the replica are l=0.5, long enough for a small threshold spread across mismatch and no drain-induced leak at 1.98 V. The preamp bench, a quarter step after an opposite full-scale code, leaves 209 ns at tt, 136 ns at slow and 205 ns at fast, less the flop's setup (preamp bench, CI run of commit 4c58a46, every drawn block extracted).

The buffer is drawn by layout/buffer.py, 121.2 by 158.6 um (19224 um2). The pair and the mirror loads are split into fingers, interleaved ABBA in two rows that cross, with dummies at each end, and LA, LB, AMP and SENSE share one short channel beside the pair, because their wiring sets the preamplifier's speed. PBIAS runs under supply tracks, apart from TAIL and PCASC, so that VT's rise after enable does not pull the bias current. The two gate switches sit side by side, and so do the clamp's two pfets. The wiring of each matched pair is held equal, because a difference turns into offset during the search and its recovery. Read from the extraction (sum of the extracted capacitors on each net inside weat_buf, preamp bench at slow in the CI run of commit 4c58a46):

| Net | Extracted wiring |
|---|---|
| LA | 70.4 fF |
| LB | 70.7 fF |
| INF, the pair's gate behind its switch | 47.9 fF |
| INN, the pair's feedback gate | 52.2 fF |
| LOWPASS, the filter node | 153.7 fF, of which 143.0 fF to VSS with the filter MIM's bottom plate |

![The drawn buffer](buffer_layout.png)

### Trim DAC (weat_dac)

Each DAC unit of 10 nA steered from one side of the first-stage load to the other moves the input-referred offset by one step,

    step = 2 Iu / gm1

which is 0.25 mV nominally and 0.23 mV by the model bench's fit at tt, over a range of about plus or minus 16 mV. The top four bits are thermometer-decoded into 15 segments and the low three are binary, so every code step stayed within 0.71 and 1.18 of the nominal step in each of 30 mismatch samples at each corner (trim bench), and the drawn DAC's worst step error over 10 samples is 0.21 step at tt, 0.26 at slow and 0.15 at fast (dac bench in weat_dac.toml), both in the CI run of commit 4c58a46. One extra unit is steered during the search only, which lowers the trial point by half a step so that the search rounds.

Each bit's and segment's drain join reaches its LA and LB switches through a cascode (w=1 l=0.5, in weak inversion), whose gate is VCAS. The units of a segment are spread over the array, so each join carries 40 to 80 fF of wiring, and without the cascode the join had to swing between LA's and LB's voltages on the segment's own 80 nA at every trial, which cost the preamplifier about 450 ns at slow. With the cascode only a node of about 3 fF swings. The units' drains then sit at 0.20 to 0.33 V, below the reference rows' drains at NDAC, which leaves the unit current 2.7 % below the reference at tt and 4.2 % at slow, and the trim range near plus or minus 15 mV.

The DAC is drawn by layout/trim_dac.py, 117.6 by 130.2 um (15323 um2). Its 127 units form one array inside a ring of dummy units, each segment's units spread symmetrically about the centre and the binary bits at the centre. The switches, their cascodes and the kit's inverters and decode cells, placed from the kit's standard-cell GDS, lie in rows above the array.

![The drawn trim DAC](trim_dac_layout.png)

### Logic (weat_ctrl)

rtl/weat_ctrl.sv holds the synchroniser, the wake sequence, the search, the filter release and the bit-start pulse, about 120 kit cells with 22 flops and one latch. EQ is the clock gated by a latch that is transparent while the clock is low, so it is glitch-free and is high only for the clock's high phase after each edge that sets a new trial. EN low clears every flop asynchronously, and the clear is released through the synchroniser. A count above its phase's load, or bit index 7, restarts the wake sequence, so a flop upset ends in READY over a fresh search within one wake-up. Through the kit's stock OpenROAD flow on sky130hd at a 500 ns period (flow bench, CI) it routes with no violation in 1496 um2, and with a 5 % derate its worst slack is 0.59 ns at the slow corner and 0.11 ns at the fast one, both on hold.

## Results

Each figure names its run. `sim` is `signoff sim signoff/weat.toml BENCH --corner C`, and `CI` is the sign-off run (`signoff run` on every configuration, tt, slow and fast, with the row's mismatch samples) of a clean clone of commit 4c58a46, made on 26 December 2026, which ended in SIGNOFF PASS for all five configurations. In the view, "drawn blocks extracted" means the extractions of weat_vtx_core, weat_buf, weat_dac and weat_bias, with weat_vtx_drive, the kit cells and the estimated wiring between the blocks as schematics.

| Row | Limit | Figure | View | Run |
|---|---|---|---|---|
| Enable to 0.2 mV of final | 20 us, stretch 10 us | 8.40 us (tt), 8.77 us (worst, slow) | drawn blocks extracted | wake, CI |
| Offset after trim, search decided at DC | 0.5 mV | 0.193 mV (worst of 30 samples, fast) | drawn blocks extracted | trim, CI |
| Offset after trim at 1.98 V and -40 C, search decided at DC | 0.5 mV | 0.107 mV (worst of 30 samples, fast) | drawn blocks extracted | trim at vdd=1.98, temp=-40, CI |
| Offset before trim, sigma | reported | 1.89 mV (tt), 1.92 mV (slow), 1.87 mV (fast) | drawn blocks extracted | trim, CI 30 samples |
| Deviation from line, -40 to 125 C | 2 K, stretch 1 K | 0.45 K (tt), 0.52 K (worst of 10 samples, slow), 0.38 K (fast) | drawn blocks extracted | temp, CI 10 samples |
| Supply shift, 1.62 to 1.98 V | 3 K | 1.09 K (slow) | drawn blocks extracted | supply, CI |
| Wake-up current, tt | 60 uA | 48.2 uA | drawn blocks extracted | wake, CI |
| Power-down current, VDDA | 1 uA | 0.302 uA (fast, 1.98 V, 125 C) | drawn blocks extracted | pd, CI |
| Logic leakage, VDDD | reported | 0.131 uA (fast) | drawn blocks extracted | pd, CI |
| Output against the extractor | 0.5 mV | 0.185 mV (worst, fast) | drawn blocks extracted | wake, CI |
| Output at READY against final | 0.2 mV | 0.056 mV (worst, slow) | drawn blocks extracted | wake, CI |
| Output with EN 10 ns before a clock edge | 0.5 mV; 0.2 mV at READY | 0.185 mV (worst, fast); 0.091 mV (worst, slow) | drawn blocks extracted | wake, CI |
| First decision with a quarter step and with three steps either side of its trip, EN 10 ns before an edge | right; output 0.5 mV | right in all 12 cases; 0.118 mV (worst, slow) | drawn blocks extracted | first_trial, CI |
| Buffer phase margin, 2 pF | 45 deg | 73.0 deg (tt), 71.1 deg (worst, fast) | drawn blocks extracted | loop, CI |
| Buffer gain margin | 10 dB | 24.3 dB (worst, fast) | drawn blocks extracted | loop, CI |
| Buffer open-loop gain | 80 dB | 80.7 dB (worst, fast) | drawn blocks extracted | loop, CI |
| Extractor phase margin, filter capacitor on VT | 45 deg | 60.6 deg (tt), 58.3 deg (worst, fast) | drawn blocks extracted | loop, CI |
| Bias start-up | 5 us | 1.27 us (tt), 1.71 us (worst, slow) | drawn blocks extracted | startup, CI |
| Extractor start-up | 10 us | 4.72 us (tt), 5.69 us (worst, slow) | drawn blocks extracted | startup, CI |
| Preamplifier slack, one clock a bit | 0 ns | 209 ns (tt), 136 ns (worst, slow) | drawn blocks extracted | preamp, CI |
| DAC code step, share of nominal | 0.5 to 1.5 | 0.71 to 1.18 over 30 samples at three corners | drawn blocks extracted | trim, CI |
| DAC step error | 0.5 step | 0.26 step (worst of 10 samples, slow) | drawn DAC and bias extracted | dac, CI (weat_dac.toml) |
| Extractor core deviation from line | 2 K | 0.324 K (worst, slow) | extracted core alone | core, CI (weat_vtx_core.toml) |
| Model against transistors, Vout over temperature | 0.3 mV | 0.236 mV (tt), 0.227 mV (slow), 0.236 mV (fast) | model and drawn blocks extracted | model, CI |
| Noise of one conversion | 0.25 K | 0.192 K (tt), 0.168 K (slow), 0.229 K (fast) | drawn blocks extracted | noise, CI |
| Energy from VDDA, EN to READY | reported | 0.89 nJ (tt), 0.61 nJ (slow), 1.31 nJ (fast) | drawn blocks extracted | wake, CI |
| Logic testbench, failed checks | 0 | 0 | RTL | logic, CI |
| Unknown outputs after reset | 0 | 0 | gate-level netlist | logic, CI |
| Routing violations | 0 | 0 | routed logic | flow, CI |
| Worst slack with 5 % derate | 0 ns | 0.59 ns (slow), 0.11 ns (fast) | routed logic | flow, CI |

The trim, temperature and supply benches run the search as a chain of operating points with VT settled, so their offsets after trim are those of the search decided at DC, as by an ideal comparator. The search on the transistors in time, with the logic and with VT still rising at slow, is judged by the wake and first-trial rows, through the output against the extractor.

The model's rounding lands one code away from the transistors' at three of the twelve temperatures at each corner (code_misses of 3 in the model bench's output, CI run of commit 4c58a46). Those points lie near the boundary between two codes, and they set the agreement figures above.

The noise row is a project row of signoff/weat.toml. The supply rejection of the section on the reading comes from the ripple bench in the same CI run, which prints it as reported rows.

## Two-clock setting

The two-clock setting (two clocks a bit, 8 clocks of wait and 6 of settle) was the product's default until the bit-start reset was added, and remains a parameter of the logic and the co-simulated view's alternative netlist (`--at two_clock=1`, and `make wake-two-clock` for every wake case at three corners). The rows wake_pulse and wake_pulse_ready keep judging it, and at tt it reads READY 14.85 us after the last rise of EN and the output 0.009 mV from the extractor (wake bench with pulse=1 and two_clock=1, CI run of commit 4c58a46). It leaves the preamplifier a 1000 ns bit, 636 ns more than it needs at slow (preamp bench, same run).

## Unmet rows

The binding rows, the stretch rows, the project rows and each drawn block's own row are met at tt, slow and fast, on the drawn blocks' extractions. No row is claimed out of reach. signoff/pending lists every open item, which are the extractor's drive and the assembled macro, not drawn yet. CI's aims of 30 minutes and about 150 CPU-minutes are missed: the CI run of commit 4c58a46 took 60.5 minutes of wall time and 385 CPU-minutes. The offset row at 1.98 V and -40 C adds 60 trim samples and the first-trial rows twelve whole wake-ups. Of the crossings in doc/crossings.md, the loop and preamplifier benches were rerun on commit 4c58a46 with every drawn block extracted (open-loop gain 80.5 dB at fast_1v62 against 80 dB, one-clock slack at least 177 ns), and the others were run before the buffer, DAC and bias were drawn and have not been rerun on the extractions.

## Model

model/weat.va (Verilog-A, compiled by OpenVAF at build time) holds VOUT as a quartic in temperature with a supply term, the trim residual of the rounded search, and first-order settling once CAL falls. The model bench fits its parameters from block runs at each corner and compares it with the trimmed transistors at twelve temperatures. doc/model_records.md holds the long records that use it, the line at 1 K steps, VOUT against VDD and the trim residual over 2000 offsets.

![Trim residual against input offset](trim_residual.png)

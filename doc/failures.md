# Design failures

Each failure met while designing WEAT, with its cause and fix.

## Slow DAC reference

A plain reference diode of 100 units at 1 uA needed 3.9 us at typical to settle NDAC, because it slews about 5 pF of unit gates. A source follower now charges NDAC at enable and is cut off by a detector once the reference diode conducts, which brings it to 1.8 us.

## Slow bias start

The start-up kicker was first wired from PBIAS to NBIAS, so its current was limited by the NBIAS diode, and the bias took 1.0 us to start. The kicker now pulls PBIAS towards VSS, which gives 0.35 us.

## False supply-probe current

With trapezoidal integration, a PMOS probe showed a current decaying from 1.44 to 1.15 uA over 10 us after the hard start-up kick, while the device current itself stayed at 1.00 uA. The bias and DAC benches use Gear integration.

## Start-up leakage

The start-up pull-up of the beta multiplier (gate on NBIAS, l=10) leaked 380 nA at the fast corner. Two l=20 devices in series bring it to 94 nA. Note that pfet_01v8 has no model bin above l=20, so a single l=40 device fails to load.

## Supply parameters inside control blocks

signoff substitutes {vdd} and {vddd} in the netlist but not inside a .control block, so a threshold written as {vddd}/2 there fails. The benches measure the supply node instead.

## Narrow-width current loss in the buffer mirrors

The tail and second-stage loads were first drawn as single wide devices (w=20 and w=40). Their currents came out at 6.4 uA in place of 10 uA, because the mirror reference is a w=2 device and width effects differ. The copies are now repeated w=2 l=2 instances of the reference.

## Miller switch off at the slow corner

The NMOS Miller switch on LA (about 0.75 V) had too little gate drive at 1.62 V and -40 C, which left 12 degrees of phase margin at 22 MHz. The switches are wider (w=16 and w=8) and a poly nulling resistor is in series with the capacitor.

## Loop gain read from the follower

Reading the loop gain as H/(1-H) from the follower's response put A0 13 dB too high and started the phase at -180 degrees, because the common-mode gain of the first stage is about one. Margins are read only near and above crossover, and A0 is taken as the product of the two stage gains.

## NMOS cascode in triode at the fast corner

With AMP near 0.4 V at the fast corner the second-stage cascode was in triode and A0 fell to 71.6 dB. A wider cascode with a lower bias (diode of l=5) brought it above 80 dB.

## Slow preamplifier recovery

A quarter step after a full-scale overdrive took about 1 us, since LA recovers at the first-stage load resistance times its 0.3 pF and AMP swings little for a small input. The first stage now runs at a gain of about 8 with a PMOS cascode in the second stage, a floor clamp on LA and clamps on AMP during the search, which gives 634 ns at typical.

## Trim step leaking into the held output

In the buffer bench a DAC step placed at the same instant as CAL rising reached VOUT before the output switch opened. The step now comes 0.5 us into the search.

## Logic lost its state in the whole-circuit transient

The first wake-up runs never raised READY. The transistor netlist of the logic was checked against the synthesised Verilog in Icarus and agreed, so the fault was in the transient itself. The kit's flop netlists give no junction areas, and some of their inner nodes (for example the node between the reset and clock PMOS of sky130_fd_sc_hd__dfrtp_1) hold almost no charge. With trapezoidal integration or steps longer than 0.5 ns such a node swung to -1.2 V and the master latch flipped. Gear integration with a 0.5 ns step limit kept the flops correct at the slow corner only. The transients now co-simulate the logic (see below).

## Enable edge on a clock edge

The bench first raised EN exactly on a rising clock edge, which leaves the first synchroniser flop metastable in a noiseless simulation. EN now rises 100 ns after a clock edge. The core flops are also held cleared synchronously until the synchroniser releases them, so a rise of EN inside their removal window can only load the cleared state.

## Extractor devices in different model bins

The K and 4K devices of the extractor were first drawn with different widths, which fall into different model bins, and the square-law identity was off by tens of millivolts. The 4K devices are now four repeated K units.

## Extractor start-up kick left on

A single pfet pull-up (0.42/8) outran its detector, so the kick stayed on, forced 8 uA into each column and pinned the top node near the rail. Three 0.42/20 pfets in series and a detector made of four copies of the reference device fixed it.

## Extractor bias collapsing when hot

Self-bias from a device held at VGS = VT had a loop gain near one at low current density, and the current collapsed at 125 C with a 21 mV error. The current is now set by the offset-generator voltage across a poly resistor.

## Bent extractor output

A bias current rising as T^0.8 bent the output by 1.5 to 2.2 mV over temperature. The resistor-set current falls about as T^-0.5, which gives the straightest output.

## Power-down switch leakage into the extractor

Minimum-length power-down pfets leaked into the amplifier output node at 125 C and gave a 1 mV amplifier offset at the hot end. The switches on that node and on VT are 1 um long.

## Extractor supply shift

An L = 2 lvt mirror moved the column current by 5 % from 1.62 to 1.98 V, a 1.6 mV shift of VT. An L = 8 mirror halves it.

## Extractor phase margin

Without a nulling resistor the extractor loop had 51 degrees of phase margin. A 75 kohm poly resistor in series with the Miller capacitor gives 63 degrees with the buffer's input as load.

## Search blind to an offset in series with the input

The first rounding test put its offset in series with the buffer input. In the search both buffer inputs sit on that node, so the search could not see it, and the code stayed put while the closed-loop error grew. The test now sinks its current from LA, as a mismatch of the input pair would.

## Search stopping after the first trial

The whole-circuit wake-up stopped after the first trial bit at the typical and fast corners, with CAL stuck high and READY low. Two faults combined. The kit's flop netlists, which carry no junction areas or wiring, lose state bits in a transient, and Yosys had re-encoded the phase register one-hot while the case default held every flop, so an illegal phase froze the sequence. Every transient of the whole circuit now runs the synthesised gate-level netlist in Icarus through d_cosim, the phase register is kept binary (`synth -nofsm`, with a build check for two phase flops), DONE is its own case and the default returns to the wait phase. The wake-up then completed at the three corners, with READY 14.9 us after EN.

## Co-simulated logic with no ports

The first d_cosim run stopped with "Top module has no ports", because the compiled netlist also holds every kit cell model as a root module and Icarus picked one of them. The build now names the root with `iverilog -s weat_ctrl`.

## Slow wake-up transient

With a 1 ns print step, ngspice limits its largest step to that value, so a 41 us wake-up took 4.4 minutes of one core at typical. A 10 ns print step lets the step control widen between edges. The run takes 1.9 minutes and its figures moved by less than 0.02 us and 0.002 mV.

## Verdict check too strict

The test target first required the last line of the sign-off run to be exactly SIGNOFF OPEN or SIGNOFF PASS, while the command adds the configuration's name and a summary after the verdict. A clean-clone run ended in SIGNOFF OPEN and the target still failed. The check now accepts the verdict followed by a space.


## Margins that could not fail

The loop bench read the buffer's loop gain from the follower and folded the phase into plus or minus 180 degrees, so a crossover at -204 degrees read as a healthy margin. The loop is now broken at FB (DC closed through an inductor, AC injected through a capacitor) and the phase is read unwrapped from DC. With the Miller switches tied to CAL the bench reads -17 to -24 degrees.

## Decision time flattered by stand-ins

With behavioural DAC currents, an ideal PBIAS and VT behind 10 kohm, the worst preamplifier slack read 334 ns. On the real bias, extractor and DAC the slow corner gives 898 ns of decision time, a slack of 101 ns at two clocks a bit. The DAC's drain load, its kick into NDAC and the real VT impedance were missing. No fix was needed at two clocks a bit.

## Slow trip search in the preamp bench

A DC sweep of the trip current in 10 pA steps needed gmin stepping at every point and ran for over 20 minutes. A bisection of 20 operating points takes seconds.

## Start-up bench out of step with the buffer

The start-up bench carried its own copy of the analog wiring, which broke when weat_buf gained its FB port. The bench now instantiates weat_analog.

## Bias probe on a floating node

A probe gate on the flattened name xstep.xbias.pbias gave no error, but it made a new floating node and read -2e-14 A in place of 1 uA. PBIAS is a port of weat_bias, so its flattened name is the parent's net (xstep.pbias). The deck now stops unless the probe agrees with the bias diode's current within 10 %.

## Trim DAC carry as wide as its mismatch

The binary DAC of w=1 l=7 units at 10 nA had a 63 to 64 step of 0.163 plus or minus 0.096 mV at the slow corner, with flat or reversed steps in two of 30 samples, while the untrimmed offsets put most parts near that carry. The top four bits are now 15 thermometer segments of 8 units, decoded by kit gates inside weat_dac, and the units are w=2 l=10. A segment carry moves 15 units, and the trim bench reads every distinct step within 0.79 and 1.27 of the nominal step over 30 samples at slow.

## Slow DAC reference with larger units

The larger units put more gate capacitance on NDAC. The reference now has two mirror copies into 200 unit rows and a wider detector on the fast-charge follower, and NDAC settles in 1.5 us at the slow corner (bias bench).

## Trim bench too slow on operating points

Every closed-loop operating point of the whole analog circuit starts afresh and costs about a second, so reading every distinct DAC step from operating points was too slow for 90 samples. The trim bench reads the steps from one transient that holds each code for 0.5 us and carries the solution from code to code.

## First drawing of the extractor core against both DRC decks

The first GDS of weat_vtx_core failed five rules. The met1 pad on each tap contact was 0.12 um high, under the 0.14 um width and short of the mcon it covered, so it is now 0.23 um. A met3 column that met a single via2 was under the 0.24 um2 minimum area, so every column is at least 0.8 um long. The pfet gate contacts sat 0.19 um off the diffusion, inside the spacing that Magic requires from poly contacts to the p implant, and now sit 0.235 um off as in the kit's own pfet. The clearance of each band had been applied to the band above the one meant, which put the first pfet n-well 3.4 um from the offset generator's deep n-well, and the clearances are now listed per band as the spacing below it.

## Probes inside the drawn core

The vtx, start-up and wake benches read the threshold of the core's reference device by a device probe. The extracted netlist renumbers devices, so that probe has no target once the core is drawn. Each bench now reads the threshold of a copy of the reference device placed in the bench at the same drain voltage, with its gate grounded so that it loads nothing.

## Upsets in the sequence counters

With the first logic, a count forced to all ones in the wait, the search or the settle phase counted down 31 clocks before moving on, so READY came late. A bit index forced to 7 in the search wrote past the trim word and then searched again from bit 6 over stale low bits, so READY rose over a wrong code (63 where 71 was due). The case default could not catch either, because the phase is binary and all four codes are used. A count above its phase's load, or bit index 7 in the search, now takes the same synchronous restart as a synchroniser that is still low, and READY comes over a fresh search within 29 clocks (16 at the fast setting) in the logic bench.

## EN high from power-up

The reset test first raised EN at time zero. With EN never low, the asynchronous clear never acts, and CAL, the trim bits and READY stayed unknown for the whole run (1137 unknown output bits in Icarus). Logic alone can't clear flops that no edge or reset reaches, so the datasheet requires EN low while VDDD ramps, and the reset test raises EN 50 ns after power-up, after a low.

## Choosing the fast-setting netlist in a deck

An .if block around two .include lines did not choose between them: ngspice reads every included file and keeps the first definition of a subcircuit. With the choice inside the subcircuit, the presence of .if broke the kit's own parameters ("Undefined parameter [rrdl]"). The co-simulated view now runs both synthesised netlists side by side in Icarus, and a deck parameter (fast_setting) drives an input of the wrapper that passes one of them on.

## Fast setting at the slow corner

At one clock a bit the whole wake-up settles in 7.0 us at slow, but the search misreads bits. It ends 0.56 mV from the extractor and, with a test offset of three quarters of the trim range, 10.8 mV away (code 64), because the preamplifier needs about 900 ns to read a quarter step at slow (make wake-fast). The default stays at two clocks a bit.

## Flow traps

The flow's makefile takes the clock period out of the SDC with sed, which would read a Tcl variable as text, so the period is also given to synthesis in flow/config.mk. The flow unsets SDC_FILE after synthesis, so the post-clock-tree script reads the constraints through a variable of its own. At zero violations the router writes an empty report, so the count is also read from the router's log, and a missing or disagreeing count fails the bench.

## Slow operating points in the model bench

Each whole-circuit operating point first took about 3 s, because ngspice restarted it with gmin stepping, and a DC sweep of a test current on LA in search mode took 195 s for one temperature through the high-gain open-loop transition. The model bench's own decks now use `.options klu noopiter`, which brings a twelve-temperature search to about 2.5 minutes with the same printed values, and the model takes the search's rounding unit as exactly half a step instead of measuring the decision point (about 4 uV apart in one check at tt).

## Model fault candidates that did not move the figure

Tying the NMOS cascode gate of the buffer to VDDA moved VOUT by one code at some temperatures, 0.28 to 0.29 mV, under the agreement limit, and tying it to VCP broke the closed loop so that the bench stopped with an error instead of a figure. A minimum-length off switch on VT moved VT by 0.3 uV, because VT is a low-impedance node. The planted fault kept is a tenfold cascode bias source, with which the open-loop search stops balancing where the closed loop does above about 65 C (3.1 mV at tt).

## Noise bench slope read as the intercept

The first noise bench unpacked the line fit in the wrong order and took the intercept (about 0.55 V) as the slope, so it printed the reading in a unit of no meaning. It now takes the slope first, and its slope_mv_per_k is compared with the core bench's (-0.89 mV/K at tt) before any figure is used.

## AC runs driven by the noise source

The noise bench's test current on LA carries an AC magnitude of 1 A for the preamplifier's input-referred noise. Left on, it drove the AC runs of the filter corner and the supply rejection, which read VT moving 75 times the supply. Both AC runs now set that magnitude to zero first.

## Filter bypass kick

The first bypass switch of the input low-pass had no dummies. When FILT rose, its channel charge kicked VT by about 14 mV at slow, and at the one-clock setting the output was still 0.218 mV from final at READY. Half-size dummies driven by FILT on both sides of the switch take the charge back, and the same case reads 0.048 mV.

## Loop bench without its supply vector

Once the loop bench saved only the nets that it measures, it printed no figures, because it reads the logic supply to find its half level and v(vddd) was not saved. The bench saves it.

## Scaled extractor noise

Four times the extractor's current and area halved its noise density at VT below 100 kHz, but with the bypassed filter capacitor on VT the noise integrated to 100 MHz fell only from 0.221 to 0.171 mV at tt. VT is a gm-C node whose band widens with the gm. The input low-pass sets the reading's noise band instead, and one conversion reads 0.174 mV at tt behind it.

## Extractor bow

The core alone bent by 0.68 K from its best-fit line, because the feedback current fell as about T^-0.5 and the second-order coefficient of res_high_po bends it further. No other resistor of the kit has a smaller coefficient at a usable sheet resistance. Running the offset generator at a quarter of the 4K diode's current density, eight units for each 4K unit, adds a part of GON that grows with temperature and brings the core to 0.29 K at tt (doc/attempts/vtx_core_curvature.md).

## Schematic amplifier in another model bin

The schematic's extractor amplifier used single w=2 devices, while the layout draws each as two w=1 fingers. The binned models gave the w=2 devices an offset of +0.49 mV at 125 C at fast, which straightened the hot end on the schematic only (0.465 K against 0.679 K extracted). The schematic now writes the fingers as drawn, and both views agree to 0.001 K.

## LA equalised with LB at the bit start

The first bit-start reset shorted LA to LB as well as SENSE to SIGN. LA's balance point lies the first stage's offset times its gain away from LB (5 mV in the preamp bench), so every trial started from the wrong side, and the switch's channel charge, left on LA alone because LB is a diode, pushed AMP 0.25 V the wrong way at the release (slack at one clock -81 ns at tt). Without the LA-LB switch LA recovers by itself during the pulse, and the reset only holds AMP at the inverter's trip.

## Bias kick from the high-clamped AMP

With the trip reset alone the one-clock slack was still -353 ns at slow. A waveform run showed PGATE 14 mV low after the reset, recovering over some 300 ns, because at VDDA = 1.62 V the high clamp held AMP near 1.5 V, the load PMOS went into triode, and their channel charge fell onto PGATE as AMP was pulled back to the trip. A clamp five times wider holds AMP lower and cut the kick to 4 mV. A local low-impedance PGATE diode was tried and left out, because it gained only 24 ns.

## Reset switch on AMP

Moving the trip reset switch from SENSE to AMP, to drive AMP directly, cost 6 dB of open-loop gain at fast (76.1 dB against 81.8 dB), because its off-state leakage from SIGN loads the high-impedance AMP in the closed loop. The switch stays on SENSE, which the search switches cut from AMP when CAL is low.

## First-stage gain and the one-clock decision

The last memory after the reset was LA's own tail: at slow LA was still 2 mV short of its balance when the pulse ended (slack -95 ns at one clock). Wider LA and LB diodes lower the first-stage gain and LA's time constant with it, and every step wider costs open-loop gain at fast: 83.3 dB at w=0.8, 81.8 dB at w=1.0 and 81.1 dB at w=1.1, against 80 dB. w=1.6 gave +195 ns at slow, in a variant whose reset switch sat on AMP and cost gain of its own. w=1.1 gives +80 ns at slow in the final design.

## Extractor still slewing in the one-clock search

With 4 clocks of wait, the one-clock wake-up at slow ended 2.8 mV from the extractor when EN rose just before a clock edge, and 0.55 mV with the +0.75 test offset. VT, which charges the bypassed filter capacitor, was still 150 mV below final at 4.5 us, so the search ran on a moving common mode. 6 clocks of wait put the first trial 3.5 us after EN at its earliest phase and READY at 9.0 us.

## Bit-start arm flop after an upset

The first bit-start pulse was armed by a falling-edge flop. When a forced upset of the count came later in the same low phase, the next rising edge restarted the logic with CAL low while the armed flop still pulsed EQ for one high phase. A latch transparent while the clock is low follows the upset until the rising edge, and the logic bench's eq checks pass at both settings. In the flow the latch's output gets a hold buffer before the gate, so the constraint file finds the gate through buffers.

## NDAC settling at one clock a bit

The DAC reference settled to a tenth of a unit in 64 in 2.8 to 5.2 us, against a first trial 2.5 us after the earliest EN. Better aiming of the fast charge could not close it, because the landing spread was -33 % to +61 % over the corners and the tail after it is set by the reference diodes' own time constant of 0.5 to 0.74 us. An error amplifier on the reference, which compares the units' drains with their gates through 100 kohm, settles the last percent and brings it to 1.1 to 1.6 us at every corner and crossing. The amplifier's pair is low-threshold, because a standard pair ran its tail into the rail at ss and -40 C, and its mirror is wide, because a narrow one sat 0.3 V above NDAC and shifted the unit current by up to 1 %. With 200 kohm in place of 100 kohm the loop rang.

## Reset switch leakage in power-down

At minimum length the bit-start reset switch between SIGN and SENSE leaked from VDDD in power-down, where SIGN sits at VDDD and SENSE is held at VSS, and the logic supply's power-down current rose from 0.12 to 0.33 uA at fast. At l=0.5 it reads 0.12 uA again, and the one-clock slack at slow is unchanged (80 ns).

## A bench node named eq

The first preamp bench named the bit-start net eq. ngspice's expression parser reads eq as its equality operator, so a wrdata of v(eq) failed with a syntax error. The bench's net is named equalise.

## Measures at the wake run's last point

Once the wake run's length followed the logic's parameters, the measures at its last time point failed as out of interval, because the printed stop time rounds past the last point. The bench takes its end one nanosecond before the last point.

## Row parameters used only in .param lines

signoff refused the wake bench while en_before_edge and two_clock appeared only in .param lines ("the deck never uses {two_clock}"). The EN source now spells both out in its own expressions, which is why the mid-search pulse time is written in the source as well as in the run length.

## First drawing of the buffer against both DRC decks

The via3 landing on each MIM's top plate sat 0.4 um off the plate. Magic keeps unrelated met3 1.34 um from a MIM and KLayout keeps it 1.2 um from the bottom plate, so the via3 now lands 1.9 um off. The kit module's via3 pad was short of the 0.09 um enclosure on two adjacent sides and is now 0.4 by 0.6 um. The 15 um pair fingers and the 16 and 20 um switch and cascode fingers broke the rule that keeps every diffusion within 15 um of a tap, so no finger is now wider than 10 um, and the schematic lists the fingers as drawn.

## Short gates in the kit's finger

Below 0.57 um the kit module's finger drew no gate contact, and at 0.15 um a source or drain riser would also have met the gate pad. The finger now has at least one contact on a head widened to 0.33 um, and the buffer's short fingers take their sources, drains and taps down to the channel below.

## Unequal wiring on LA and LB

In the buffer's first drawing LA carried 154.6 fF and LB 148.1 fF (4.3 %), and the pair's INN gate about 7 % more than its INF gate, because each track had different neighbours in different channels. Matched tracks of one length between the two supplies brought them to 0.6 % and 1.6 %, and in the local redraw LB's track runs 14 um past the shared span to make up for the switches and gates that load LA alone, which leaves 56.5 and 56.8 fF (0.5 %), and 64.4 fF on INF's wiring against 63.7 fF on INN's.

## Buffer routing across the whole block

The buffer's first drawing gave every net a met2 track across its whole channel and a met3 column at the block's right edge. LA carried 100 fF, AMP 75 fF and TAIL 138 fF, and the one-clock preamplifier slack on the extracted buffer fell to -345 ns at tt and -619 ns at slow. Tracks now span only their own terminals, each column sits beside its terminals, and LA, LB, AMP and SENSE share one channel beside the pair, which gives +193 ns at tt and -80 ns at slow. At slow the remaining shortfall is LA's own wiring: with LA's extracted capacitors removed the same run reads +80 ns.

## EQ beside the bias lines

In an intermediate redraw of the buffer PBIAS ran 3.7 fF beside EQ, and each EQ edge moved PGATE by 5 to 7 mV, which slowed the decision at tt from 362 to 729 ns. Supply tracks now separate the bias lines, the control lines and the fast nets in every channel, and columns of different groups keep two pitches apart.

## N-well gaps in the pair's band

Pfet rows 1 um apart in the buffer's pair band left their n-wells 0.6 um apart, which fails nwell.2a in KLayout and Magic. The band joins the n-wells of neighbouring pfet rows.

## First drawing of the bias against both DRC decks

The first GDS of weat_bias failed one KLayout rule and none of Magic's. The 0.69 um strips of the beta multiplier and the 0.35 um strips of the error amplifier lay in two groups 1.0 um apart, each with its own rpm, which left the two rpm shapes 0.56 um apart against the 0.84 um of rpm.2. The groups are now 1.5 um apart.

## Probe inside the drawn bias

The start-up bench checked its PBIAS probe against the bias diode's current, which it read by a device probe inside the block (xmp2). The extraction renumbers devices, so that probe stops ngspice once weat_bias is listed with its layout. The bench now reads the current from a copy of xmp2 beside the probe, with its gate on PBIAS and its drain held at PBIAS by a unity controlled source, and at tt it reads the same 1.0041 uA and probe ratio (0.99707) as the device probe did.

## KLU on the DAC's operating-point sweep

Once the benches took KLU, the DAC bench's sweep over the code pairs failed its warm start at nearly every point, fell back to gmin and source stepping, and printed a DNL of 3.6 steps and a negative rounding unit with the drawn DAC. Without KLU the same deck converges in about 30 iterations a point and reads 0.0004 steps at tt, so the DAC bench keeps ngspice's default solver.

## Decode cells with one net on two pins

In a221o_1 (segment 5) and a32o_1 (segment 11) one trim line drives two inputs a site apart. Their via2 pads left a 0.11 um met2 notch (met2.2), so such pads now share one met2 pad, and a short local met3 track under the 0.24 um2 minimum area is now at least 0.8 um long.

## LA and LB on the drawn DAC

In the DAC's first drawing LB carried 35 fF of wiring and LA 30 fF, because LB ran beside a VSS track and LA beside the drain joins, and later risers across the join channel raised them to 68 and 62 fF. LA and LB now run 1.2 um apart between the joins and the switches, LB nearest because it also takes the rounding switch, which leaves 24.9 and 22.0 fF.

## A table in a B source

The first operating-point DAC bench stopped with "no such function 'table'". The B sources that turn the sweep index into a code use pwl(), which ngspice's B source supports.

## Drain joins of the drawn DAC and the preamplifier

With the drawn DAC in place of its schematic, the preamplifier's one-clock slack fell from 221 ns to -233 ns at tt and to -425 ns at slow. Each segment's units are spread over the array, so its drain join carries 40 to 80 fF of wiring against the 8 fF estimated, and where the join must fall from LA's voltage to LB's only the segment's own 80 nA discharges it. Stubs onto met3 columns brought the slack to -139 ns (tt) and -384 ns (slow), and removing only the joins' capacitance restored +226 ns at tt, so the joins take a cascode each.

## Drain joins held by cascodes

A cascode per DAC group (w=1 l=0.5, in weak inversion at 80 nA), its gate on VCAS from a 1 uA copy into a long diode in the bias, keeps each drain join still, so only the node of about 3 fF between the cascode and the switches swings between LA and LB. On the schematic with 80 fF on every join the one-clock slack at slow went from -238 ns without cascodes to +235 ns with them. With every block drawn and extracted, the redrawn buffer and the cascoded DAC read +211 ns at tt, +182 ns at slow and +203 ns at fast (preamp sim).

## DAC units below the reference

With the cascodes the units' drains sit at 0.20 to 0.33 V, while the reference rows' drains sit at NDAC (0.38 to 0.54 V), so the unit current is 2.7 % low at tt and 4.2 % low at slow and the trim step about 6 % smaller at tt. The code steps keep their ratios, since both follow the same unit. Cascoding the reference rows from VCAS as well would give both the same drain voltage, and is not done yet.

## Buffer's mirror gate beside its tail

In the redrawn buffer the switched mirror gate PGATE ran beside TAIL and PCASC in both mirror channels and in neighbouring met3 columns, with 12.9 fF to TAIL and 14.4 fF to PCASC. When VT reached the buffer's input after enable, TAIL followed it, and the charge coupled into PGATE and PBIAS pulled the bias block's reference current down by 1.8 %, so the bias start-up read 5.11 us at slow. PGATE and PBIAS now lie lowest in each channel under a VDDA track, and their columns run outside the block's left edge, which leaves 3.2 fF to TAIL and 5.6 fF to PCASC and gives 1.59 us at slow.

## First trial on the extracted blocks at slow

With every block drawn, the wake case with EN raised just before a clock edge ended on code 64 in place of 61 at slow, 0.66 mV from the extractor, and the EN-pulse case read 0.59 mV (wake sim), so the first decision came out wrong. NDAC was within a tenth of a unit 2.68 us after EN (bias sim) against the first trial at 3.5 us, and VT settled as on the schematic (within 0.2 mV 6.32 us after EN against 6.28 us, startup sim), so the first trial sees VT still rising through the extracted input paths, as in "Extractor still slewing in the one-clock search". The share of each input path was not isolated. A seventh clock of wait puts the first trial 4.0 us after such an EN, and every wake row at slow is met again (0.088 mV), with READY 0.5 us later.

## First trial while VT still rises

The first-trial bench (a whole wake-up with EN 10 ns before a clock edge and a test current on LA a set number of steps from the first trial's trip at DC) read a quarter step on the keep side wrong at slow. It ended on code 63, 0.147 mV from the extractor, while tt and fast read every case right (first_trial sim). At slow the first decision comes while VT is still some 150 mV below its final value and rising at 0.3 to 0.5 V/us. Three faults turned that rise into an input.

- INN followed INF through the minimum-width CAL switch into eight gates of the pair and lagged it by 0.5 to 0.7 mV, about three steps toward dropping the MSB. Both gates now reach the filter node (LOWPASS) through equal switches, w=2 l=0.3, the one to INF on while the buffer is enabled. They agree within 6 uV at the first decision at slow. With this alone the quarter step was still read wrong (code 63, first_trial sim with the schematic buffer).
- The buffer's mirror gate sat at VDDA while EN_ANALOG was low and was joined to PBIAS two clocks after EN. Its charge threw the running bias back to near zero current, PBIAS crept back for some 3 us at slow and was still moving by 50 mV during the first trial. The mirrors now take PBIAS directly. The pull-up that parked the gate also leaked into PBIAS at fast and held the bias about 6 % low, so the unit current at fast rose from 13.7 to 14.5 nA. The buffer now draws its current from EN on, two clocks earlier than before. With every change of this note a reading takes 0.88 nJ from VDDA at tt, against 0.83 nJ before (wake bench in the CI runs of commits bebc3d4 and 4a970e6).
- The LA clamp (w=1 l=0.5) leaked 5 nA into LA at the operating point at slow, a third of a step. Its gate is TAIL, which follows VT, so the leak was absent while VT was low and the first trial saw a different offset from the later ones. With the first two faults mended the quarter step read right on the schematic buffer but wrong on its extraction. Four minimum devices in parallel leak 0.9 nA and read every case right at tt, slow and fast on the extraction. They hold LA less firmly after an overdrive, and the one-clock preamplifier slack at slow fell from 181 to 130 ns (one minimum device gave 52 ns, three gave 121 ns, preamp sim).

With the parked gate's pull-up gone, the bias no longer leaks at fast and runs about 6 % higher there, and the buffer's open-loop gain at fast fell from 81.1 to 78.9 dB (loop bench in the CI run of commit bb71f59). VT puts AMP as low as 0.42 V at fast, and the cascoded second stage ran short of headroom. A lower cascode bias gave 79.4 dB at best and cost gain at slow. The second stage now runs 18 uA in devices of w=26, in place of 20 uA in w=24, at lower overdrive, which gives 81.1 dB at fast (loop sim). Its current density no longer matches that of the first stage's diodes, so the systematic offset sits 2 to 7 steps from zero (preamp trip at slow and fast), well inside the trim range, and the one-clock preamplifier slack at slow fell further, to 37 ns (preamp sim).

## LA clamp's leak across mismatch at the high supply and cold

The trim bench at 1.98 V and -40 C (the row offset_trimmed_cold_1v98, 30 samples with typical and fast transistors) left one sample at tt with 0.869 mV after trim, its offset before trim at -12.4 mV, while fast kept all 30 within 0.096 mV but needed codes up to 122 (trim sim on the design before this note). The LA clamp was four nfets of w=0.42 l=0.15 from VDDA to LA with their gates on TAIL, and TAIL follows VT, which is highest at -40 C. There the clamp stood some 0.66 V gate to source, about a threshold, and at 1.98 V the short channel's drain-induced lowering added to it. Across 300 mismatch instances of one such device at tt, 1.98 V and -40 C (a deck of lone devices run outside the project's benches), its leak had a median of 6.4 nA and reached 0.42 uA at the 99th percentile and 0.88 uA at worst, against 0.25 nA median at the slow corner's 1.62 V. A leak of that size shifts the offset by more than half the trim range.

A clamp gated by TAIL cannot both leak little and pull hard: its leak follows VT, which rises through the first trial at slow, so it must stay near 1 nA there, and a device long enough for a small threshold spread (l=0.5) leaks 3 to 7 nA at that gate voltage. The clamp's gate now sits a replica diode's drop above LB. A long pfet off PBIAS feeds 0.08 to 0.13 uA into the replica (two fingers of w=8 l=0.5, source on LB), a like pfet feeds the same into LA, and the clamp (w=1.68 l=0.5) carries 10 to 13 nA at balance from -40 to 125 C and 1.62 to 1.98 V with slow transistors (operating points of the trim bench's deck with the buffer's schematic, outside the project's benches), whatever VT does, and pulls hard once LA falls below LB. Its size was set by the one-clock preamplifier slack at slow on the extraction: 25 ns with a clamp of w=0.42 and one replica finger, 123 ns with w=0.84 and one finger, and 136 ns as built, against 37 ns with the four minimum clamps (preamp sim). The clamp's conductance at balance cost the buffer 0.35 dB of open-loop gain at fast (80.75 dB, loop sim), and LA carries 70.4 fF of extracted wiring, against 59.6 fF before.

With it every one of the 30 samples at 1.98 V and -40 C trims within 0.094 mV at tt and 0.107 mV at fast, with offsets before trim from -5.3 to +1.8 mV and codes from 54 to 90 (trim sim), and the first trial reads every case right at slow and at ss, 1.62 V, 125 C (first_trial sim). The offset before trim reads a sigma of 1.87 to 1.92 mV over the trim row's 30 samples, against 1.60 to 1.73 mV before (CI runs of commits 4c58a46 and bebc3d4). The added devices change every sample's draws, and the two pfets of 0.12 uA differ by 4.3 nA sigma over 200 instances at tt (a lone-device deck like the one above), a fifth of a step, so the rise has not been traced to one device.

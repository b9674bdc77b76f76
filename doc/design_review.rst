Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the specification added three cases (C1 to C3). The first whole circuit was reviewed again (R10 to R15), and so was the plan as changed after it (R16 to R20). The plan for the fast wake-up and the drawn macro (R21 to R25), the finished design's reading (R26, R27), the plan for the reading (R28 to R32) the planted faults against the drawn blocks (R33) the first trial while VT still rises (R34) and the trim at the high supply and cold (R35) came last. Each finding below has its fix, or the reason for none, and the test or run that covers it. Figures come from the schematic at the typical corner unless a row says otherwise. The status says what has been run so far.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 22 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A search that keeps a bit while the sign says "still below" truncates, and an offset just below a code boundary is left with a whole step (0.25 mV), which breaks the 0.5 mV row once the other terms are added.
     - high
     - One DAC unit (half a step) is sunk from LB while CAL is high, so the search rounds to the nearest code.
     - tests/test_trim_rounding.py sweeps a test offset across a whole step at typical, so that several offsets lie just below a code boundary, and requires half a step plus the finite-gain error at most. The trim bench holds offset_trimmed over 30 samples at three corners.
     - run in CI
   * - R2
     - The DAC step follows the bias while the pair's gm follows temperature, so the step moves between the slow and fast corners and the range shrinks at -40 C.
     - high
     - Open-loop gain of 80 dB or more, pair devices of 40 um2 of gate each, step budgeted at both ends.
     - The trim bench prints step_mv beside residual_mv at each corner and sample.
     - 0.24 mV at typical; the trim rows are met at three corners
   * - R3
     - At the fast corner and 125 C, with the n-well on the source, the pair leaves saturation.
     - high
     - The pair's n-well is on VDDA.
     - The loop and preamp benches print pair_sat_mv (Vsd less Vdsat of the worse pair device) at each corner, with VT at that corner's end of the window.
     - 450 mV at typical, 182 mV at fast from the loop bench
   * - R4
     - Bench and figure names that differ from the locked rows leave those rows without a figure.
     - high
     - Bench names and printed figures follow the locked rows.
     - signoff run itself.
     - run in CI
   * - R5
     - After CAL falls the sign inverter's input would rest at VT and draw current from VDDD, and AMP would float in Off.
     - medium
     - SENSE follows AMP only while CAL is high and is held at VSS otherwise; AMP and VOUT are pulled to VSS in Off.
     - The wake bench prints iddd_ready_ua (VDDD current in Ready); the pd bench prints logic_leak_ua.
     - 0.41 uA in Ready at slow; 0.11 uA of logic leakage at fast
   * - R6
     - A short EN low pulse, during the search or during Ready, or a stopped clock, could leave READY high over a wrong output or restart with an old trim.
     - high
     - EN low clears every flop at once; the flops stay cleared until the two-flop synchroniser releases them.
     - The logic bench (benches/logic.py, rows logic_bench and logic_reset) runs tests/logic/weat_ctrl_tb.sv in Icarus at the default and the two-clock setting. It drops EN after every clock of a wake-up for 300 ns across an edge and for 40 ns between edges, and stops the clock with EN in the wait, the search and Ready. The reset test runs the gate-level netlist from unknown flops.
     - run in CI; the whole circuit with a 300 ns EN pulse in the search gives READY 9.10 us after the last rise of EN and 0.108 mV at the default (rows wake_pulse_default, wake_pulse_default_ready at tt) and 14.85 us and 0.108 mV at two clocks a bit (wake_pulse, wake_pulse_ready), wake sim at tt
   * - R7
     - One clock a bit with the default counts misses the 10 us stretch.
     - low
     - The wait and settle counts are parameters. The default is one clock a bit with 6 of wait and 4 of settle, once the bit-start reset (R21) made the preamplifier fast enough, and two clocks a bit with 8 and 6 is the alternative netlist.
     - The logic bench runs at both settings. The preamp bench prints decision_slack_1clk_ns (stretch row) and decision_slack_2clk_ns. `make wake-two-clock` runs every wake case at the two-clock setting at three corners.
     - settle_stretch met: 7.46 us (tt), 7.78 us (slow), 7.49 us (fast), wake sim at each corner; the one-clock slack is 221 ns (tt), 80 ns (slow), 215 ns (fast), preamp sim
   * - R8
     - The DAC's 128 unit gates slow the bias start-up if they hang on the main bias branch.
     - high
     - The DAC has its own reference branch (two mirror copies into 200 unit rows) with a fast-charge follower, and an error amplifier that drives NDAC until the rows' drains agree with their gates.
     - The startup bench loads the bias with the whole of weat_analog and the 2 pF capacitor; the bias bench prints ndac_us and ndac_step_us.
     - bias start-up 0.95 us at worst over three corners (startup sim); 64 units within a tenth of a unit 1.40 us (tt), 1.59 us (slow), 1.10 us (fast) after EN, bias sim
   * - R9
     - Re-trimming at each supply can add a step and a DNL gap to the extractor's own supply shift.
     - medium
     - The extractor's share is held well below 1.6 K by its long-channel feedback mirror.
     - The supply bench prints vtx_shift_k and buffer_shift_k apart from shift_k.
     - 0.86 K and 0.23 K at typical; supply_shift is 1.13 K at worst
   * - C1
     - The whole-circuit search never runs on a buffer with a large offset, so a miswired trim bus or a DAC reference still settling at the search could pass every row.
     - high
     - The wake bench also runs with a test current on LA worth three quarters of the trim range, of each sign, taken from a bench copy of the DAC unit on NDAC. A known current in place of mismatch samples reaches both ends of the range at every corner.
     - Project rows wake_offset and wake_offset_settle at three corners.
     - code 12 at slow (+0.75, 0.041 mV) and code 117 at fast (-0.75, 0.016 mV)
   * - C2
     - A block stuck in its zero-current state settles at once and passes a start-up row measured against its own final value.
     - high
     - The startup bench requires the supply ramp to end where the EN step ends, with the bias above half its nominal current and VT within 60 mV of its reference device's threshold (startup.state_ok). The wake bench checks VT the same way (wake.state_ok).
     - Project rows startup_state and wake_state.
     - startup_state and wake_state met at three corners
   * - C3
     - READY rises on a count, and an output still settling at that moment passes rows that are read at the end of the run.
     - high
     - vout_error_mv is taken from the moment READY rises, and the wake bench prints ready_error_mv, the distance from the final value at that moment.
     - Project row ready_settled (0.2 mV).
     - met at three corners (0.0002 mV at most)
   * - R10
     - The whole-circuit wake-up stopped after the first trial at tt and fast, because the kit's cell netlists of the logic lose state bits in a transient.
     - high
     - Every transient of the whole circuit runs the synthesised gate-level netlist in Icarus through d_cosim, behind kit buffers on VDDD in weat_top. The transistor view of the logic stays for the power-down bench.
     - Locked rows function_tt, function, settle and wake_current; the wake bench prints ready_us.
     - met at three corners in the CI run of commit 3466306: READY 9.40 us after EN, VOUT within 0.108 mV (tt), 0.072 mV (slow) and 0.017 mV (fast) of VT
   * - R11
     - Yosys re-encoded the phase register one-hot and the case default held, so an illegal phase froze CAL high.
     - medium
     - synth -nofsm keeps the phase binary, DONE is its own case and the default returns to the wait phase.
     - make build fails unless the synthesised netlist holds the phase in two flops (scripts/logic_netlist.py --flops phase=2). The logic bench forces bit_index 7, a count of all ones and a count one above its load after every clock of a wake-up and requires READY over the right code within one wake-up.
     - run in CI; the forced cases first failed and the logic now restarts the wake sequence on an illegal count or bit index (doc/failures.md)
   * - R12
     - The loop bench folded the phase into plus or minus 180 degrees, so a negative margin read as a large positive one.
     - high
     - weat_buf has a feedback-sense port FB, which weat_analog ties to VOUT. The loop bench breaks the loop there (inductor at DC, capacitor for AC) and reads the phase unwrapped from DC.
     - loop bench at three corners; the planted fault tests/faults/miller_switch_on_cal.patch ties the Miller switches to CAL and must fail buffer_phase_margin.
     - 73.8, 76.1 and 70.5 degrees at tt, slow and fast; the fault reads -21.2 to -14.1 degrees (CI run of commit 3466306)
   * - R13
     - The preamp, loop and buffer benches drove LA and LB from behavioural sources and PBIAS and VT from ideal ones.
     - high
     - The benches instantiate weat_bias, weat_vtx, weat_buf and weat_dac with the trim bits through kit buffers. The overdrive comes from DAC codes and the quarter step is half the unit current of a bench copy of the DAC unit on NDAC, measured in the same run.
     - preamp and loop benches at three corners and at the crossings (doc/crossings.md).
     - slack 221, 80 and 215 ns at tt, slow and fast at one clock a bit, CI run of commit 3466306; at least 144 ns at every crossing
   * - R14
     - The binary DAC's major carry was as wide as its mismatch.
     - high
     - The top four bits are 15 thermometer segments of 8 units each, decoded by kit gates in weat_dac, with units of w=2 l=10.
     - The trim bench prints step_min and step_max, every distinct step as a share of the nominal step, and project rows dac_step_min (0.5) and dac_step_max (1.5) hold them over 30 samples at three corners.
     - 0.79 to 1.27 over 30 samples at slow
   * - R15
     - No schematic carried estimated wire loads.
     - medium
     - Every block carries a capacitor on each net from its span in the floorplan at about 0.1 fF/um and at least 1 fF, and weat_analog and weat_top carry the routes between blocks.
     - loop, preamp, startup and wake rerun with them.
     - done; the extractor lost 0.8 degrees of margin at most. weat_vtx_core is now drawn, has no estimates left, and every bench simulates its extraction
   * - R16
     - Three thermometer bits of 16 units with the old units left half the samples outside the step rule at slow.
     - high
     - Segments and units sized together: 8 units a segment, so a carry moves 15 units, with units of about twice the old area.
     - as R14
     - as R14
   * - R17
     - The preamp bench judged a fixed 1000 ns, so the fast setting could become the default with a misread bit.
     - high
     - The preamp bench takes its bit period from the logic's clocks-a-bit parameter (typed out from the RTL by scripts/logic_params.py) and prints the slack at one clock a bit as well.
     - preamp bench at both settings.
     - one clock a bit is the default and its slack is met at three corners (R21)
   * - R18
     - A 12 mV test offset lay outside the trim range at slow.
     - medium
     - The test offset is three quarters of that corner's range, from the unit current measured in the same run.
     - as C1
     - as C1
   * - R19
     - The specification's crossings were not run.
     - medium
     - scripts/crossings.py (make crossings) runs each block bench at six crossings, once and outside CI.
     - doc/crossings.md
     - every block works at every crossing; thin figures are listed there
   * - R20
     - With a binary two-bit phase every code is legal, so a forced invalid phase cannot fail.
     - low
     - The build checks the phase flop count, and the logic bench is to force bit_index 7 and a count above its load.
     - as R11
     - as R11
   * - R21
     - A replica of the sign inverter's trip conducts about 50 uA whatever its input, which breaks the power-down row on VDDA or hides energy on VDDD.
     - high
     - No replica. For the clock's high phase after each new trial, EQ from weat_ctrl closes a switch from SIGN back to SENSE, so the sign inverter itself holds AMP at its trip, and it conducts only then. The switch sits on SENSE, cut from AMP by the search switches in the closed loop. LA is not equalised with LB (doc/failures.md, "LA equalised with LB at the bit start"); the first-stage gain is lowered, by wider LA and LB diodes, so that LA recovers within the pulse.
     - pd at fast; wake prints energy_nj from VDDA and energy_vddd_pj from VDDD; preamp at three corners and the crossings
     - power-down 0.30 uA at fast (pd sim); VDDD 35 pJ at tt and 142 pJ at fast for a reading (wake sim); one-clock slack 80 ns at slow, the least of the corners
   * - R22
     - A first stage boosted during the search only trims the offset at the wrong bias.
     - high
     - The tail, loads and NDAC stay the same in the search and the closed loop. No boost is built. The wider LA and LB diodes and NDAC's error amplifier are the same in both, and the wide AMP clamp acts after the first stage and only while CAL is high.
     - wake with the test offsets of each sign; trim
     - run in CI; the wake with three quarters of the range on LA reads 0.086 mV (tt), 0.105 mV (slow), 0.125 mV (fast) at worst, wake sim
   * - R23
     - The wake bench never raises EN just before a clock edge, and its pulse time follows the old default.
     - medium
     - The wake bench takes the first trial, the search and the wake-up length of both settings from build/logic/weat_ctrl_params.spice, places the EN pulse in the middle of the search, and with en_before_edge=1 raises EN 10 ns before a clock edge. The bias bench prints ndac_step_us beside first_trial_us, and the startup bench vt_fine_us and a bench-side copy of the input filter's error at READY beside wake_us.
     - wake with EN just before an edge (rows wake_edge, wake_edge_settled), pulse rows at both settings; bias and startup at three corners and the crossings
     - with EN 10 ns before an edge the output reads 0.152 mV from the extractor and 0.104 mV from final at READY at slow, wake sim; NDAC in 1.10 to 1.59 us against the first trial at 3.5 us
   * - R24
     - Probes of devices inside a drawn block stop ngspice once the block is listed with its layout.
     - high
     - Benches read nets and bench-side device copies: loop and preamp read the pair's vdsat from copies driven by the pair's own terminal voltages, startup reads the bias current from a copy of the bias diode beside the PBIAS probe, and the DAC bench is one operating-point sweep over the 18 code pairs of every distinct step.
     - signoff run of each new configuration; the CI time printed
     - every bench of weat.toml runs on the extracted buffer, DAC, bias and core; each block's configuration runs once with --only spec (weat_buf 67 s, weat_dac 57 s and weat_bias 353 s as first drawn)
   * - R25
     - A configuration that lists only its own drawn block runs the other drawn blocks bare.
     - medium
     - Each configuration lists every drawn block that its benches instantiate, with its layout: weat_buf, weat_dac and weat_bias list each other and the core, and weat.toml lists all four. weat_vtx_drive and the inter-block wiring stay schematic until the macro is drawn.
     - every configuration's run; the preamp slack on the extracted blocks
     - all five configurations in the CI run below
   * - R26
     - One conversion carried 0.58 mV rms of noise at tt (0.65 K), nearly all the extractor's white floor passed at the buffer's full bandwidth.
     - high
     - Four times the extractor's current and area, and a 250 kHz low-pass (200 kohm of res_high_po and a 3 pF MIM) between VT and the pair's gate, bypassed until 3.5 us before READY. The project row reading_noise holds noise.reading_k to 0.25 K.
     - noise bench at three corners
     - 0.195 K (tt), 0.169 K (slow), 0.234 K (fast), noise bench, extracted core, CI run of commit 3466306
   * - R27
     - Supply ripple passed to VOUT at 0 dB near 1 MHz.
     - medium
     - The ripple bench prints the rejection at 10 kHz, 100 kHz, 1 MHz and 10 MHz, and the datasheet gives it in kelvin per millivolt. The input low-pass divides the ripple above its corner.
     - ripple bench at three corners
     - -14.5 dB at 1 MHz at tt, -12.8 dB at fast (ripple bench, extracted core, CI run of commit 3466306); reported rows without a limit
   * - R28
     - A part near a rounding boundary toggles between two codes from one wake-up to the next.
     - high
     - The DAC stays at seven bits and the toggle is budgeted. The noise bench prints the preamplifier's input-referred noise over its decision bandwidth against the quarter step, and the toggle's spread over parts.
     - noise bench at three corners
     - 63 uV against a quarter step of 61 uV at tt; the toggle spreads a reading by 0.09 to 0.12 K rms over parts
   * - R29
     - At one clock a bit the filter must be released while VT is still settling.
     - high
     - The release is a count of the logic (RELEASE_CLOCKS, 7 clocks, 3.5 us before READY), four of the longest time constants (0.88 us) over the passive corners. At one clock a bit 7 clocks of wait put the release 6.0 us after EN, once VT at slow is within about 1 mV of final, because with 4 the filter copy still read 1.56 mV at READY, and with 6 the first trial on the extracted blocks still met VT rising at slow.
     - wake rows at three corners with the filter; startup bench with its filter copy; logic bench
     - filter copy 0.034 mV from final at READY at slow (startup sim); ready_settled 0.002 mV (tt), 0.016 mV (slow), 0.002 mV (fast), wake sim
   * - R30
     - The INN-to-INP switch dumps its channel charge on the filter capacitor when CAL falls.
     - medium
     - A switch at twice minimum length beside a half-length dummy driven by CALB, and half-size dummies on both sides of the bypass switch. The extractor's loop and start-up benches run with the bypassed capacitor on VT.
     - wake function and ready_settled; loop and startup with FILT low
     - run in CI
   * - R31
     - More extractor current alone widens VT's band until the buffer sets the noise band.
     - high
     - Four times the current and area together with the filter, the drive's Miller capacitor rescaled.
     - noise, loop and startup benches; wake_current
     - run in CI
   * - R32
     - Once the filter is released during the wake-up, the state at READY is not the operating point that .noise assumes.
     - medium
     - The noise bench adds the noise held at the release, decayed by the time from release to READY with the filter's time constant read from an AC run, and states its lowest frequency (0.1 Hz). The datasheet gives averages only for conversions far enough apart.
     - noise bench
     - run in CI
   * - R33
     - A planted circuit fault that patches a drawn block's schematic alone never reaches the simulated extraction.
     - high
     - Both buffer faults patch circuit/buffer.spice and layout/buffer.py together, with `make layout` (and `make layout model` for the cascode fault) as their build, so LVS still matches and the extraction carries the slip.
     - signoff run's faults check on weat.toml
     - run in CI
   * - R34
     - At slow VT rises through the first trial, and INN's lag, the bias thrown back at enable and the clamp's leak misread a quarter step.
     - high
     - Matched gate switches, mirrors on PBIAS, smaller clamp.
     - first_trial rows
     - run in CI
   * - R35
     - At 1.98 V and -40 C the LA clamp's leak across mismatch moves the offset out of the trim range.
     - high
     - Clamp gate a replica diode's drop above LB, l=0.5.
     - offset_trimmed_cold_1v98 row
     - run in CI

* weat_buf: two-stage Miller buffer and search preamplifier
.subckt weat_buf VDDA VSS EN CAL FILT EQ INP FB VOUT SENSE SIGN PBIAS LA LB

* control complements
xinven EN VSS VSS VDDA VDDA ENB sky130_fd_sc_hd__inv_1
xinvcal CAL VSS VSS VDDA VDDA CALB sky130_fd_sc_hd__inv_1
xinvfilt FILT VSS VSS VDDA VDDA FILTB sky130_fd_sc_hd__inv_1
xinveq EQ VSS VSS VDDA VDDA EQB sky130_fd_sc_hd__inv_1

* tail, 10 uA
* The mirrors take PBIAS itself, with no enable switch, and so start with the bias. A mirror gate parked
* at VDDA and joined to PBIAS at enable throws the running bias back toward zero current.
xmtail1 TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail2 TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail3 TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail4 TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail5 TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail6 TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail7 TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail8 TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail9 TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail10 TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input low-pass, 250 kHz at tt
* The time constant spans 0.48 to 0.88 us over the passive corners and temperature, and the logic
* releases the filter 4 of the longest before READY. The MIM is used because VT sits too low for a MOS gate.
xrfilt1 INP FILTR1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrfilt2 FILTR1 FILTR2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrfilt3 FILTR2 FILTR3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrfilt4 FILTR3 LOWPASS VSS sky130_fd_pr__res_high_po w=0.35 l=50
xcfilt LOWPASS VSS sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5

* filter bypass while the extractor settles
* A few kohm even at slow and -40 C, so VT sees the capacitor within 10 ns, and no DC current to drop a
* voltage. The half-size dummies take back the channel charge at the release, because VT alone is a
* small node and jumped by some 14 mV at slow without them.
xmbypass INP FILTB LOWPASS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmbypassdummyin INP FILT INP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbypassdummyout LOWPASS FILT LOWPASS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pair gates, each behind a matched switch from the filter node
* In the search both gates reach the filter node through equal switches into equal loads, so they agree
* while VT still rises in the first trial. The INF switch is on while the buffer is enabled, and its gate
* sits at the same logic level as CAL.
xmgateinf INF EN LOWPASS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmincal INN CAL LOWPASS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the gate of the INN switch, to take back the charge that it leaves on the filter capacitor as CAL falls
xmincaldummy LOWPASS CALB LOWPASS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, n-well on VDDA
* gm/id 16 at 5 uA, 90 um2 each, drawn as eight fingers in common centroid
xmpairp1 LA INF TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmpairp2 LA INF TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmpairp3 LA INF TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmpairp4 LA INF TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmpairp5 LA INF TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmpairp6 LA INF TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmpairp7 LA INF TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmpairp8 LA INF TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmpairn1 LB INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmpairn2 LB INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmpairn3 LB INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmpairn4 LB INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmpairn5 LB INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmpairn6 LB INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmpairn7 LB INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmpairn8 LB INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 ad=2.175 as=2.175 pd=15.58 ps=15.58

* mirror load, gm/id 10
* The small diodes set the first-stage gain, and at w=1.1 they lower it enough for LA to recover from an
* overdrive within the bit-start pulse at slow. At w=0.8 LA was still 2 mV short at the release and the
* one-clock decision missed by 95 ns at slow. Each step wider costs open-loop gain at fast (83.3 dB at
* w=0.8, 81.8 dB at w=1.0, 81.1 dB at w=1.1).
xmloadb1 LB LB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmloadb2 LB LB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmloadbd LB LB VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=2 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmloada1 LA LB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmloada2 LA LB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmloadad LA LA VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=2 ad=0.319 as=0.319 pd=2.78 ps=2.78

* second stage, 18 uA
* VT puts AMP as low as 0.42 V at fast, which squeezes the cascoded stack. The wider devices at less
* current run at lower overdrive, where 20 uA in w=24 left only 79 dB of open-loop gain there.
* gm/id 18, both drawn as two fingers
xmcs1 CASC LA VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xmcs2 CASC LA VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
* cascode
xmcasc1 AMP NCASC CASC VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xmcasc2 AMP NCASC CASC VSS sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xmload21 PCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload22 PCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload23 PCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload24 PCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload25 PCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload26 PCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload27 PCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload28 PCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload29 PCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload210 PCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload211 PCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload212 PCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload213 PCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload214 PCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload215 PCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload216 PCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload217 PCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload218 PCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpcasc1 AMP VCP PCASC VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpcasc2 AMP VCP PCASC VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode bias, 1 uA each
xmcbp NCASC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcbn NCASC NCASC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcpn VCP NCASC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* long diode leaves 0.2 V across the load at the slow corner
xmcpp VCP VCP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* miller capacitor, both plates switched
* the poly resistor and the two switches form the nulling resistor
xmmilla MILLA CALB AMP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnull MILLA MILLR VSS sky130_fd_pr__res_high_po w=0.69 l=8
xcmiller MILLR MILLB sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xmmillb1 MILLB CALB LA VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmmillb2 MILLB CALB LA VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* inverting input, fed from the sense of VOUT
xminfb INN CALB FB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output switch
xmout VOUT CALB AMP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sense
xmsensen SENSE CAL AMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsensep SENSE CALB AMP VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsenseoff SENSE CALB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit-start reset
* EQ is high for the clock's high phase after each new trial code. It joins SENSE, and AMP through the
* search switches, to the sign inverter's output, which holds AMP at the inverter's own trip, so no trial
* starts from the last one's overdrive. The inverter conducts only while EQ is high, so power-down and the
* closed loop never see it. The switch sits on SENSE, which the search switches cut from AMP in the closed
* loop, because its leakage on AMP itself cost 6 dB of open-loop gain at fast. LA is not equalised with
* LB, because LA's balance lies an offset times the first-stage gain away from LB, and an equalised LA
* started each trial 5 mV from it. At minimum length the switch leaked 0.2 uA from SIGN to the grounded
* SENSE in power-down at fast, so it is l=0.5.
xmtripn SENSE EQ SIGN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtripp SENSE EQB SIGN VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* la floor, referenced to LB
* A clamp stops LA a couple of hundred millivolts under LB after an overdrive. Its gate sits a replica
* diode's drop above LB, so its current at balance is set by the replica and not by VT, and it draws
* no more as VT rises through the first trial at slow. The replica's 0.08 to 0.13 uA into LB is matched
* by a like source into LA. A clamp gated by TAIL sat only a threshold from conduction at -40 C, and
* four of w=0.42 l=0.15 leaked up to some 1 uA across mismatch at 1.98 V, more than the trim range.
* replica current and its match into LA, l=8 off the 1 uA mirror unit, side by side
xmclampsrc CLAMPG PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmclampbal LA PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* replica, two fingers of 9.5 times the clamp's W/L in all, so the clamp carries 10 to 13 nA at balance
* from -40 to 125 C and 1.62 to 1.98 V at slow, 3 to 6 % of LA's conductance
xmclampref CLAMPG CLAMPG LB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* clamp, l=0.5 for a small threshold spread and no drain-induced leak at 1.98 V; as wide as the
* gain allows, since its pull sets the one-clock slack at slow (25 ns at w=0.42 and 123 ns at w=0.84,
* each with one replica finger)
xmclampla VDDA CLAMPG LA VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.84 ps=3.84

* amp clamps for the search, off near the trip point
* The high clamp is wide to keep AMP low enough for the load PMOS to stay near saturation at slow. With
* w=2 they came out of triode as AMP was reset and kicked 14 mV onto PBIAS, which took some 300 ns to
* recover. Both clamps are cut off by CAL in the closed loop, so the wide one adds no leakage on AMP there.
xmclampen CLAMPD CAL VDDA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmclamplo CLAMPD NCASC AMP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmclamphi CLAMPS VCP AMP VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmclampens CLAMPS CAL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-downs in off
xmampoff AMP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvoutoff VOUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends weat_buf

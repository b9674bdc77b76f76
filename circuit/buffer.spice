* weat_buf: two-stage Miller buffer and search preamplifier
.subckt weat_buf VDDA VSS EN CAL FILT EQ INP FB VOUT SENSE SIGN PBIAS LA LB

* control complements
xinven EN VSS VSS VDDA VDDA ENB sky130_fd_sc_hd__inv_1
xinvcal CAL VSS VSS VDDA VDDA CALB sky130_fd_sc_hd__inv_1
xinvfilt FILT VSS VSS VDDA VDDA FILTB sky130_fd_sc_hd__inv_1
xinveq EQ VSS VSS VDDA VDDA EQB sky130_fd_sc_hd__inv_1

* local bias gate
* PBIAS reaches the mirrors through a switch, so an idle buffer neither loads nor drags the bias block
xmgaten PBIAS EN PGATE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgatep PGATE ENB PBIAS VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgateoff PGATE EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 10 uA
xmtail1 TAIL PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail2 TAIL PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail3 TAIL PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail4 TAIL PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail5 TAIL PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail6 TAIL PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail7 TAIL PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail8 TAIL PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail9 TAIL PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail10 TAIL PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input low-pass, 250 kHz at tt
* The time constant spans 0.48 to 0.88 us over the passive corners and temperature, and the logic
* releases the filter 4 of the longest before READY. The MIM is used because VT sits too low for a MOS gate.
xrfilt1 INP FILTR1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrfilt2 FILTR1 FILTR2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrfilt3 FILTR2 FILTR3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrfilt4 FILTR3 INF VSS sky130_fd_pr__res_high_po w=0.35 l=50
xcfilt INF VSS sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5

* filter bypass while the extractor settles
* A few kohm even at slow and -40 C, so VT sees the capacitor within 10 ns, and no DC current to drop a
* voltage. The half-size dummies take back the channel charge at the release, because VT alone is a
* small node and jumped by some 14 mV at slow without them.
xmbypass INP FILTB INF VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmbypassdummyin INP FILT INP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbypassdummyout INF FILT INF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair, n-well on VDDA
* gm/id 16 at 5 uA, 90 um2 each
xmpairp LA INF TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmpairn LB INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 ad=17.4 as=17.4 pd=120.6 ps=120.6

* mirror load, gm/id 10
* The small diodes set the first-stage gain, and at w=1.1 they lower it enough for LA to recover from an
* overdrive within the bit-start pulse at slow. At w=0.8 LA was still 2 mV short at the release and the
* one-clock decision missed by 95 ns at slow. Each step wider costs open-loop gain at fast (83.3 dB at
* w=0.8, 81.8 dB at w=1.0, 81.1 dB at w=1.1).
xmloadb LB LB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmloadbd LB LB VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=2 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmloada LA LB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmloadad LA LA VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=2 ad=0.319 as=0.319 pd=2.78 ps=2.78

* second stage, 20 uA
* gm/id 17
xmcs CASC LA VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* cascode
xmcasc AMP NCASC CASC VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmload21 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload22 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload23 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload24 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload25 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload26 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload27 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload28 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload29 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload210 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload211 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload212 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload213 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload214 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload215 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload216 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload217 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload218 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload219 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload220 PCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpcasc AMP VCP PCASC VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode bias, 1 uA each
xmcbp NCASC PGATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcbn NCASC NCASC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcpn VCP NCASC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* long diode leaves 0.2 V across the load at the slow corner
xmcpp VCP VCP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* miller capacitor, both plates switched
* the poly resistor and the two switches form the nulling resistor
xmmilla MILLA CALB AMP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnull MILLA MILLR VSS sky130_fd_pr__res_high_po w=0.69 l=8
xcmiller MILLR MILLB sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xmmillb MILLB CALB LA VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* inverting input, fed from the sense of VOUT
xminfb INN CALB FB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Minimum width, and twice minimum length so that the dummy can be half its gate. The dummy takes back
* the half of the channel charge that the switch leaves on the filter capacitor as CAL falls.
xmincal INN CAL INF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmincaldummy INF CALB INF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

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

* la floor
* a follower from the pair's common source stops LA about 0.2 V under its trip level after an overdrive
* and is off at the operating point
xmlaclamp VDDA TAIL LA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amp clamps for the search, off near the trip point
* The high clamp is wide to keep AMP low enough for the load PMOS to stay near saturation at slow. With
* w=2 they came out of triode as AMP was reset and kicked 14 mV onto PGATE, which took some 300 ns to
* recover. Both clamps are cut off by CAL in the closed loop, so the wide one adds no leakage on AMP there.
xmclampen CLAMPD CAL VDDA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmclamplo CLAMPD NCASC AMP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmclamphi CLAMPS VCP AMP VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmclampens CLAMPS CAL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-downs in off
xmampoff AMP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvoutoff VOUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
* estimated from a floorplan of about 80 by 60 um at 0.1 fF/um
cw_vdda VDDA VSS 16f
cw_en EN VSS 3f
cw_enb ENB VSS 6f
cw_cal CAL VSS 6f
cw_calb CALB VSS 10f
cw_filt FILT VSS 3f
cw_filtb FILTB VSS 3f
cw_eq EQ VSS 3f
cw_eqb EQB VSS 3f
cw_sign SIGN VSS 2f
cw_pbias PBIAS VSS 2f
cw_pgate PGATE VSS 10f
cw_tail TAIL VSS 4f
cw_inp INP VSS 3f
cw_filtr1 FILTR1 VSS 5f
cw_filtr2 FILTR2 VSS 5f
cw_filtr3 FILTR3 VSS 5f
cw_inf INF VSS 8f
cw_inn INN VSS 3f
cw_fb FB VSS 5f
cw_la LA VSS 6f
cw_lb LB VSS 4f
cw_casc CASC VSS 1f
cw_amp AMP VSS 8f
cw_pcasc PCASC VSS 4f
cw_ncasc NCASC VSS 3f
cw_vcp VCP VSS 3f
cw_milla MILLA VSS 1f
cw_millr MILLR VSS 1f
cw_millb MILLB VSS 4f
cw_vout VOUT VSS 3f
cw_sense SENSE VSS 1f
cw_clampd CLAMPD VSS 1f
cw_clamps CLAMPS VSS 1f

.ends weat_buf

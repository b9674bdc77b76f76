* weat bias: beta multiplier, start-up, power-down and dac reference
.subckt weat_bias VDDA VSS EN PBIAS NBIAS NDAC VCAS

* enable complement
xinv EN VSS VSS VDDA VDDA ENB sky130_fd_sc_hd__inv_1

* pmos mirror, gm/id 10 at 1 uA
xmp1 NBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos pair 1 to 4, gm/id 14 at 1 uA
xmn1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2a PBIAS NBIAS NR VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2b PBIAS NBIAS NR VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2c PBIAS NBIAS NR VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2d PBIAS NBIAS NR VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source resistor, about 70 kohm
xr1 NR R1 VSS sky130_fd_pr__res_high_po w=0.69 l=35.5
xr2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.69 l=35.5
xr3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.69 l=35.5
xr4 R3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=35.5

* start-up
* The pull-up has its gate on NBIAS, so it is throttled once the core runs. At l=4 a side it kicks the core
* about 0.2 us after EN, where l=20 took 0.9 us at ss and 125 C, and it leaves some 60 nA flowing into xmsd.
xmsu1 SU1 ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu2 SU2 NBIAS SU1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu3 S NBIAS SU2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsd S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsk PBIAS S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmso S ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down
xmop PBIAS EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmod NDAC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoc VCAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dac reference, 2 uA into 200 units for 10 nA a unit
* The number of rows sets the unit current. Two mirror copies and 200 rows, in place of one and 100,
* double the current that settles NDAC after the fast charge and cut its time constant by about a quarter.
xmpd1 DREF PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd2 DREF PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref0 DREF NDAC VSS weat_dac_reference_row
xref1 DREF NDAC VSS weat_dac_reference_row
xref2 DREF NDAC VSS weat_dac_reference_row
xref3 DREF NDAC VSS weat_dac_reference_row
xref4 DREF NDAC VSS weat_dac_reference_row
xref5 DREF NDAC VSS weat_dac_reference_row
xref6 DREF NDAC VSS weat_dac_reference_row
xref7 DREF NDAC VSS weat_dac_reference_row
xref8 DREF NDAC VSS weat_dac_reference_row
xref9 DREF NDAC VSS weat_dac_reference_row
xref10 DREF NDAC VSS weat_dac_reference_row
xref11 DREF NDAC VSS weat_dac_reference_row
xref12 DREF NDAC VSS weat_dac_reference_row
xref13 DREF NDAC VSS weat_dac_reference_row
xref14 DREF NDAC VSS weat_dac_reference_row
xref15 DREF NDAC VSS weat_dac_reference_row
xref16 DREF NDAC VSS weat_dac_reference_row
xref17 DREF NDAC VSS weat_dac_reference_row
xref18 DREF NDAC VSS weat_dac_reference_row
xref19 DREF NDAC VSS weat_dac_reference_row

* dac cascode gate
* One mirror copy of 1 uA into a narrow long diode in moderate inversion (gm/id about 7) puts VCAS some
* 0.3 V above the gate-source voltage of a cascode at 80 nA in weak inversion. The segment joins then sit
* from 0.2 V at -40 C to 0.33 V at 125 C, enough for the units, and LA at 0.6 V or more leaves at least
* 0.27 V across their cascodes. Both gate-source voltages follow the same nfet corner.
xmcp VCAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcd VCAS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fast charge of the dac gates
* The follower charges the unit gates until the detector pulls G low, which leaves the unit current
* within some 80 % of final, and the error amplifier settles the rest. Only the detector's current remains
* after that. The follower at l=1 and the pull-up at l=5 make the detector trip earlier where the follower
* is strongest, which takes 0.1 us off the settling at typical.
xmfp G PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfd1 G NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfd2 G NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfd3 G NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfd4 G NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfd5 G NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfd6 G NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfd7 G NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfd8 G NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfc VDDA G NDAC VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfo G ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* error amplifier on the reference
* The units' drains (DREF) reach their gates through 100 kohm, which carries only the charging current of
* NDAC, so DREF - NDAC is the error of the reference current and is zero once settled. The amplifier feeds
* that error back into NDAC, which settles the last percent in about a quarter of the diodes' own time.
* Its offset moves the unit current by the offset over 100 kohm, so it is kept to a fraction of a millivolt
* (under 0.1 % of the unit current). Nothing here switches, so NDAC is the same in the search and the loop.
* At 200 kohm the loop rings against the capacitance of the unit drains.
xrs1 DREF RS1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrs2 RS1 NDAC VSS sky130_fd_pr__res_high_po w=0.35 l=50
* tail, one reference copy of 1 uA
xmet ET PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-threshold pair, since a standard pair at 0.54 V runs its tail into the rail at ss and -40 C
xmea1 EM DREF ET VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmea2 EM DREF ET VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmeb1 NDAC NDAC ET VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmeb2 NDAC NDAC ET VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide mirror near the units' current density, so EM sits at NDAC and both sides see the same drain voltages
xmem1 EM EM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmem2 EM EM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmem3 EM EM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmem4 EM EM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmeo1 NDAC EM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmeo2 NDAC EM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmeo3 NDAC EM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmeo4 NDAC EM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends weat_bias

* ten dac units, the same device as in weat_dac, with the drains apart from the gates
.subckt weat_dac_reference_row DREF NDAC VSS
xu0 DREF NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1 DREF NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2 DREF NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3 DREF NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4 DREF NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5 DREF NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu6 DREF NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu7 DREF NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu8 DREF NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu9 DREF NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends weat_dac_reference_row

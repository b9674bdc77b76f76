* weat bias: beta multiplier, start-up, power-down and dac reference
.subckt weat_bias VDDA VSS EN PBIAS NBIAS NDAC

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
* The long pull-up has its gate on NBIAS, so it is nearly off once the core runs.
xmsu1 SU1 ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu2 SU2 NBIAS SU1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu3 S NBIAS SU2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsd S NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsk PBIAS S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmso S ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down
xmop PBIAS EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmod NDAC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dac reference, 2 uA into 200 units for 10 nA a unit
* The number of rows sets the unit current. Two mirror copies and 200 rows, in place of one and 100,
* double the current that settles NDAC after the fast charge and cut its time constant by about a quarter.
xmpd1 NDAC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd2 NDAC PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref0 NDAC VSS weat_dac_reference_row
xref1 NDAC VSS weat_dac_reference_row
xref2 NDAC VSS weat_dac_reference_row
xref3 NDAC VSS weat_dac_reference_row
xref4 NDAC VSS weat_dac_reference_row
xref5 NDAC VSS weat_dac_reference_row
xref6 NDAC VSS weat_dac_reference_row
xref7 NDAC VSS weat_dac_reference_row
xref8 NDAC VSS weat_dac_reference_row
xref9 NDAC VSS weat_dac_reference_row
xref10 NDAC VSS weat_dac_reference_row
xref11 NDAC VSS weat_dac_reference_row
xref12 NDAC VSS weat_dac_reference_row
xref13 NDAC VSS weat_dac_reference_row
xref14 NDAC VSS weat_dac_reference_row
xref15 NDAC VSS weat_dac_reference_row
xref16 NDAC VSS weat_dac_reference_row
xref17 NDAC VSS weat_dac_reference_row
xref18 NDAC VSS weat_dac_reference_row
xref19 NDAC VSS weat_dac_reference_row

* fast charge of the dac gates
* The follower charges the unit gates until the detector pulls G low near the final NDAC (a little above
* it at typical and fast), and the reference settles the rest. Only the detector's current, about a
* twelfth of the reference, remains after that.
xmfp G PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfd G NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmfc VDDA G NDAC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfo G ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
* 0.1 fF/um of span in a floorplan of about 110 by 120 um, most of it the reference array
cw_vdda VDDA VSS 12f
cw_en EN VSS 3f
cw_enb ENB VSS 8f
cw_pbias PBIAS VSS 10f
cw_nbias NBIAS VSS 6f
cw_nr NR VSS 3f
cw_r1 R1 VSS 1f
cw_r2 R2 VSS 1f
cw_r3 R3 VSS 1f
cw_su1 SU1 VSS 1f
cw_su2 SU2 VSS 1f
cw_s S VSS 2f
cw_g G VSS 3f
cw_ndac NDAC VSS 70f

.ends weat_bias

* ten dac units as diodes, the same device as in weat_dac
.subckt weat_dac_reference_row NDAC VSS
xu0 NDAC NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1 NDAC NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2 NDAC NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3 NDAC NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4 NDAC NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5 NDAC NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu6 NDAC NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu7 NDAC NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu8 NDAC NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu9 NDAC NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends weat_dac_reference_row

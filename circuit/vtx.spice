* weat_vtx: threshold-voltage extractor with enable, start-up and output stage
.subckt weat_vtx VDDA VSS EN VT
xcore VDDA VSS VT H2 H2 X PG GON V2 weat_vtx_core
xdrive VDDA VSS EN VT H2 X PG GON V2 weat_vtx_drive
.ends weat_vtx

* The parts around the core are a subcircuit of their own, so that the loop bench can open the
* amplifier input (FB) without a copy of them.
.subckt weat_vtx_drive VDDA VSS EN VT H2 X PG GON V2

* enable complement
xinv EN VSS VSS VDDA VDDA ENB sky130_fd_sc_hd__inv_1

* output stage, sixteen load units
xmo1 H2 X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2 H2 X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo3 H2 X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo4 H2 X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo5 H2 X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo6 H2 X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo7 H2 X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo8 H2 X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo9 H2 X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo10 H2 X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo11 H2 X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo12 H2 X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo13 H2 X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo14 H2 X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo15 H2 X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo16 H2 X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* miller compensation with nulling resistor
* Four times the capacitor and a quarter of the resistor of the first core, for four times its
* amplifier and output gm. With the bypassed 3 pF filter capacitor on VT the loop has 58 to 67 degrees.
xrz H2 CZ VSS sky130_fd_pr__res_high_po w=0.35 l=18.75
xcc CZ X sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* start-up
* SU is pulled up by about 0.1 uA and kicks PG down until the reference diode carries current.
* The detector is four reference units, a quarter of the reference, and still sinks about six times the
* pull-up once the core runs, so the detector and kick keep the sizes of the first core.
xsup1 SU1 ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsup2 SU2 ENB SU1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsup3 SU ENB SU2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdet1 SU V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdet2 SU V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdet3 SU V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdet4 SU V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xskick PG SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsoff SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down
* Switches on X and VT are 1 um long, because a minimum-length device leaks nanoamps at 125 C
* into these high-impedance nodes and moves the output by a millivolt. They carry no current while
* the core runs, and the VT switch empties the filter capacitor within a few hundred nanoseconds.
xoffpg PG EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffx X EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffgon GON ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffv2 V2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffvt VT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, 0.1 fF/um of span in an 80 x 25 um strip beside the core
cw_vdda VDDA VSS 8f
cw_en EN VSS 5f
cw_enb ENB VSS 7f
cw_vt VT VSS 3f
cw_h2 H2 VSS 4f
cw_x X VSS 6f
cw_cz CZ VSS 1f
cw_pg PG VSS 3f
cw_gon GON VSS 2f
cw_v2 V2 VSS 3f
cw_su SU VSS 2.5f
cw_su1 SU1 VSS 1f
cw_su2 SU2 VSS 1f

.ends weat_vtx_drive

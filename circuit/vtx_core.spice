* weat_vtx_core: matched devices of the threshold-voltage extractor
.subckt weat_vtx_core VDDA VSS VT H2 FB X PG GON V2

* reference column, about 0.6 uA
* The mirror is long so that the column current moves by less than 1 % from 1.62 to 1.98 V.
xms1 H1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2 H1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The stacked 4K diode sits in an isolated p-well in deep n-well with its body on V2, so its
* threshold equals that of the reference below it.
xb1 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb3 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb4 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reference 4K diode, the device whose threshold is extracted, gm/id 20
xr1 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr2 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr3 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr4 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output column, VT = V2 + VGS(4K) - VGS(K)
* The K diode has its own deep n-well with the body on VT. Its 4K sink copies the reference
* current at a drain voltage about 85 mV lower, which leaves a fixed offset of about +1 mV.
xa H2 H2 VT VT sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk1 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk2 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk3 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk4 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* error amplifier, holds H2 on H1
xp1 X H1 TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 XD FB TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1 TAIL V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt2 TAIL V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xl1 XD XD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 X XD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* offset generator
* A copy of the stacked 4K diode at its own current density puts the extracted voltage plus half
* the K overdrive (about 2.5 kT/q) on GON.
xo1 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo3 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo4 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo5 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo6 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo7 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo8 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* current feedback, GON over about 535 kohm in fourteen drawn strips
* This current falls slightly with temperature (as T^-0.5), which is where the extracted voltage
* is straightest. In temperature sweeps of the schematic at tt, a current that rose as T^0.8
* bent the output by 1.5 mV or more.
xrf1 GON RF1 VSS sky130_fd_pr__res_high_po_0p35 l=37.5
xrf2 RF1 RF2 VSS sky130_fd_pr__res_high_po_0p35 l=37.5
xrf3 RF2 RF3 VSS sky130_fd_pr__res_high_po_0p35 l=37.5
xrf4 RF3 RF4 VSS sky130_fd_pr__res_high_po_0p35 l=37.5
xrf5 RF4 RF5 VSS sky130_fd_pr__res_high_po_0p35 l=37.5
xrf6 RF5 RF6 VSS sky130_fd_pr__res_high_po_0p35 l=37.5
xrf7 RF6 RF7 VSS sky130_fd_pr__res_high_po_0p35 l=37.5
xrf8 RF7 RF8 VSS sky130_fd_pr__res_high_po_0p35 l=37.5
xrf9 RF8 RF9 VSS sky130_fd_pr__res_high_po_0p35 l=37.5
xrf10 RF9 RF10 VSS sky130_fd_pr__res_high_po_0p35 l=37.5
xrf11 RF10 RF11 VSS sky130_fd_pr__res_high_po_0p35 l=37.5
xrf12 RF11 RF12 VSS sky130_fd_pr__res_high_po_0p35 l=37.5
xrf13 RF12 RF13 VSS sky130_fd_pr__res_high_po_0p35 l=37.5
xrf14 RF13 VSS VSS sky130_fd_pr__res_high_po_0p35 l=37.5
xfm1 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm2 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm3 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm4 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends weat_vtx_core

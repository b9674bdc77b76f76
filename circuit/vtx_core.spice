* weat_vtx_core: matched devices of the threshold-voltage extractor
.subckt weat_vtx_core VDDA VSS VT H2 FB X PG GON V2

* reference column, about 2.4 uA
* Every group is four times the unit count of the first core at the same current density, which
* halves the white and flicker noise at VT and keeps each ratio of the core exactly.
* The mirror is long so that the column current moves by less than 1 % from 1.62 to 1.98 V.
xms1 H1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2 H1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3 H1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms4 H1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms5 H1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms6 H1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms7 H1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms8 H1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The stacked 4K diode sits in an isolated p-well in deep n-well with its body on V2, so its
* threshold equals that of the reference below it.
xb1 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb3 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb4 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb5 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb6 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb7 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb8 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb9 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb10 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb11 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb12 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb13 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb14 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb15 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb16 H1 H1 V2 V2 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reference 4K diode, the device whose threshold is extracted, gm/id 20
xr1 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr2 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr3 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr4 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr5 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr6 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr7 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr8 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr9 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr10 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr11 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr12 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr13 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr14 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr15 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr16 V2 V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output column, VT = V2 + VGS(4K) - VGS(K)
* The K diode has its own deep n-well with the body on VT. Its 4K sink copies the reference
* current at a drain voltage about 85 mV lower, which leaves a fixed offset of about +1 mV.
xa1 H2 H2 VT VT sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa2 H2 H2 VT VT sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa3 H2 H2 VT VT sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xa4 H2 H2 VT VT sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk1 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk2 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk3 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk4 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk5 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk6 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk7 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk8 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk9 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk10 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk11 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk12 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk13 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk14 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk15 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk16 VT V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* error amplifier, holds H2 on H1
* The pair and loads are w=1 fingers as drawn. A w=2 device falls in another model bin, whose
* offset reaches +0.5 mV at 125 C at fast and straightens the hot end on the schematic only.
xp1_1 X H1 TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_2 X H1 TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_3 X H1 TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_4 X H1 TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_5 X H1 TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_6 X H1 TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_7 X H1 TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_8 X H1 TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_1 XD FB TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_2 XD FB TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_3 XD FB TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_4 XD FB TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_5 XD FB TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_6 XD FB TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_7 XD FB TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_8 XD FB TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1 TAIL V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt2 TAIL V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt3 TAIL V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt4 TAIL V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt5 TAIL V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt6 TAIL V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt7 TAIL V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt8 TAIL V2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xl1_1 XD XD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1_2 XD XD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1_3 XD XD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1_4 XD XD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1_5 XD XD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1_6 XD XD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1_7 XD XD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1_8 XD XD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2_1 X XD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2_2 X XD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2_3 X XD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2_4 X XD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2_5 X XD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2_6 X XD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2_7 X XD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2_8 X XD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* offset generator, eight units for each unit of the stacked 4K diode
* At a quarter of the 4K diode's current density, GON is the extracted voltage plus half the K
* overdrive plus a part that grows with temperature (about 55 mV at -40 C, 90 mV at 125 C). That part
* slows the fall of the feedback current and more than halves the bow of VT from -40 to 125 C. It
* also lifts GON toward PG, which leaves these devices 51 mV above Vdsat at slow, 1.62 V and -40 C, so
* more units would take them out of saturation when cold.
xo1 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo2 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo3 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo4 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo5 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo6 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo7 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo8 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo9 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo10 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo11 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo12 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo13 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo14 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo15 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo16 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo17 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo18 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo19 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo20 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo21 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo22 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo23 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo24 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo25 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo26 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo27 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo28 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo29 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo30 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo31 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo32 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo33 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo34 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo35 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo36 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo37 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo38 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo39 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo40 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo41 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo42 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo43 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo44 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo45 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo46 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo47 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo48 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo49 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo50 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo51 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo52 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo53 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo54 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo55 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo56 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo57 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo58 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo59 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo60 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo61 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo62 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo63 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo64 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo65 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo66 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo67 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo68 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo69 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo70 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo71 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo72 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo73 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo74 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo75 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo76 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo77 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo78 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo79 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo80 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo81 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo82 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo83 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo84 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo85 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo86 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo87 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo88 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo89 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo90 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo91 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo92 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo93 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo94 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo95 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo96 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo97 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo98 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo99 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo100 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo101 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo102 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo103 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo104 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo105 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo106 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo107 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo108 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo109 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo110 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo111 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo112 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo113 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo114 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo115 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo116 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo117 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo118 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo119 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo120 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo121 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo122 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo123 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo124 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo125 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo126 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo127 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo128 PG H1 GON GON sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* current feedback, GON over about 149 kohm, two parallel chains of seven drawn strips
* The strips are a ninth longer than the first sizing to hold the current against the higher GON.
* The current falls as about T^-0.4. A current that rose as T^0.8 bent the output by 1.5 mV or more.
xrfa1 GON RA1 VSS sky130_fd_pr__res_high_po_0p35 l=41.67
xrfa2 RA1 RA2 VSS sky130_fd_pr__res_high_po_0p35 l=41.67
xrfa3 RA2 RA3 VSS sky130_fd_pr__res_high_po_0p35 l=41.67
xrfa4 RA3 RA4 VSS sky130_fd_pr__res_high_po_0p35 l=41.67
xrfa5 RA4 RA5 VSS sky130_fd_pr__res_high_po_0p35 l=41.67
xrfa6 RA5 RA6 VSS sky130_fd_pr__res_high_po_0p35 l=41.67
xrfa7 RA6 VSS VSS sky130_fd_pr__res_high_po_0p35 l=41.67
xrfb1 GON RB1 VSS sky130_fd_pr__res_high_po_0p35 l=41.67
xrfb2 RB1 RB2 VSS sky130_fd_pr__res_high_po_0p35 l=41.67
xrfb3 RB2 RB3 VSS sky130_fd_pr__res_high_po_0p35 l=41.67
xrfb4 RB3 RB4 VSS sky130_fd_pr__res_high_po_0p35 l=41.67
xrfb5 RB4 RB5 VSS sky130_fd_pr__res_high_po_0p35 l=41.67
xrfb6 RB5 RB6 VSS sky130_fd_pr__res_high_po_0p35 l=41.67
xrfb7 RB6 VSS VSS sky130_fd_pr__res_high_po_0p35 l=41.67
xfm1 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm2 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm3 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm4 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm5 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm6 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm7 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm8 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm9 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm10 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm11 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm12 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm13 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm14 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm15 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm16 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends weat_vtx_core

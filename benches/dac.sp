WEAT trim dac with its bias, unit current, DNL at every carry, rounding unit and idle supply current
.include ../circuit/bias.spice
.include ../circuit/trim_dac.spice

vdda vdda 0 {vdd}
vdac vdac 0 {vdd}
ven en 0 {vdd}

* first-stage load nodes held by the bench
vla la 0 0.55
vlb lb 0 0.55

* One dc sweep of an index visits the codes below, so each point starts from the last one's solution,
* about 30 Newton iterations a point at tt. The codes are 0, both codes of every distinct step (0-1, 1-2,
* 3-4, then 8k-1 to 8k), 127, and 64 again with CAL for the rounding unit.
vindex index 0 0
bcode code 0 v = pwl(v(index), 0,0, 1,1, 2,2, 3,3, 4,4, 5,7, 6,8, 7,15, 8,16, 9,23, 10,24, 11,31, 12,32,
+ 13,39, 14,40, 15,47, 16,48, 17,55, 18,56, 19,63, 20,64, 21,64, 22,71, 23,72, 24,79, 25,80, 26,87, 27,88,
+ 28,95, 29,96, 30,103, 31,104, 32,111, 33,112, 34,119, 35,120, 36,127)
bcal cal 0 v = {vdd} * pwl(v(index), 20,0, 21,1, 22,0)
* trim lines from the bits of the code
bt0 t0 0 v = {vdd} * (floor(v(code) + 0.25) - 2 * floor(v(code) / 2 + 0.125))
bt1 t1 0 v = {vdd} * (floor(v(code) / 2 + 0.125) - 2 * floor(v(code) / 4 + 0.0625))
bt2 t2 0 v = {vdd} * (floor(v(code) / 4 + 0.0625) - 2 * floor(v(code) / 8 + 0.03))
bt3 t3 0 v = {vdd} * (floor(v(code) / 8 + 0.03) - 2 * floor(v(code) / 16 + 0.015))
bt4 t4 0 v = {vdd} * (floor(v(code) / 16 + 0.015) - 2 * floor(v(code) / 32 + 0.008))
bt5 t5 0 v = {vdd} * (floor(v(code) / 32 + 0.008) - 2 * floor(v(code) / 64 + 0.004))
bt6 t6 0 v = {vdd} * floor(v(code) / 64 + 0.004)

* the dac's kit cells on their own supply, so that its idle current is read alone
xbias vdda 0 en pbias nbias ndac vcas weat_bias
xdac vdac 0 en cal ndac vcas t0 t1 t2 t3 t4 t5 t6 la lb weat_dac

* buffer mirror gates
xload0 mirror pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1 mirror pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 mirror pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 mirror pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4 mirror pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5 mirror pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6 mirror pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload7 mirror pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload8 mirror pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload9 mirror pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmirror mirror 0 0.9

.dc vindex 0 36 1
.save i(vla) i(vlb) i(vdac)

.control
run

let sink_b = -i(vlb)
let difference = -i(vla) - sink_b

* one code step is two units
let step = (difference[36] - difference[0]) / 127
* steps of every carry, by the index of their upper code
let largest = 0
foreach high 1 2 4 6 8 10 12 14 16 18 20 23 25 27 29 31 33 35
  let low = $high - 1
  let dnl = abs((difference[$high] - difference[low]) / step - 1)
  if dnl > largest
    let largest = dnl
  end
end
let dnl_lsb = largest
let iu_na = step / 2 * 1e9
let iround_na = (sink_b[21] - sink_b[20]) * 1e9
let full_scale_na = difference[36] * 1e9
let supply = -i(vdac)
let idd_off_na = supply[0] * 1e9
print iu_na dnl_lsb iround_na full_scale_na idd_off_na
.endc
.end

WEAT trim dac with its bias, unit current, DNL at the carries, rounding unit and idle supply current
.include ../circuit/bias.spice
.include ../circuit/trim_dac.spice
.options klu

vdda vdda 0 {vdd}
vdac vdac 0 {vdd}
vbench vbench 0 {vdd}

* first-stage load nodes held by the bench
vla la 0 0.55
vlb lb 0 0.55

* enable at 1 us and code 0 until 7 us, then 127 3 4 7 8 63 64 119 120 and 64 with CAL, 2 us each
* 3 to 4 is the largest carry inside the binary part, the others are segment carries
ven en_source 0 pulse(0 {vdd} 1u 5n 5n 1 2)
vt0 t0_source 0 pwl(0 0 7u 0 7001n {vdd} 11u {vdd} 11001n 0 13u 0 13001n {vdd} 15u {vdd} 15001n 0 17u 0 17001n {vdd} 19u {vdd} 19001n 0 21u 0 21001n {vdd} 23u {vdd} 23001n 0)
vt1 t1_source 0 pwl(0 0 7u 0 7001n {vdd} 11u {vdd} 11001n 0 13u 0 13001n {vdd} 15u {vdd} 15001n 0 17u 0 17001n {vdd} 19u {vdd} 19001n 0 21u 0 21001n {vdd} 23u {vdd} 23001n 0)
vt2 t2_source 0 pwl(0 0 7u 0 7001n {vdd} 9u {vdd} 9001n 0 11u 0 11001n {vdd} 15u {vdd} 15001n 0 17u 0 17001n {vdd} 19u {vdd} 19001n 0 21u 0 21001n {vdd} 23u {vdd} 23001n 0)
vt3 t3_source 0 pwl(0 0 7u 0 7001n {vdd} 9u {vdd} 9001n 0 15u 0 15001n {vdd} 19u {vdd} 19001n 0 23u 0 23001n {vdd} 25u {vdd} 25001n 0)
vt4 t4_source 0 pwl(0 0 7u 0 7001n {vdd} 9u {vdd} 9001n 0 17u 0 17001n {vdd} 19u {vdd} 19001n 0 21u 0 21001n {vdd} 25u {vdd} 25001n 0)
vt5 t5_source 0 pwl(0 0 7u 0 7001n {vdd} 9u {vdd} 9001n 0 17u 0 17001n {vdd} 19u {vdd} 19001n 0 21u 0 21001n {vdd} 25u {vdd} 25001n 0)
vt6 t6_source 0 pwl(0 0 7u 0 7001n {vdd} 9u {vdd} 9001n 0 19u 0 19001n {vdd})
vcal cal_source 0 pwl(0 0 25u 0 25001n {vdd})
xen_driver en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
xt0_driver t0_source 0 0 vbench vbench t0 sky130_fd_sc_hd__buf_2
xt1_driver t1_source 0 0 vbench vbench t1 sky130_fd_sc_hd__buf_2
xt2_driver t2_source 0 0 vbench vbench t2 sky130_fd_sc_hd__buf_2
xt3_driver t3_source 0 0 vbench vbench t3 sky130_fd_sc_hd__buf_2
xt4_driver t4_source 0 0 vbench vbench t4 sky130_fd_sc_hd__buf_2
xt5_driver t5_source 0 0 vbench vbench t5 sky130_fd_sc_hd__buf_2
xt6_driver t6_source 0 0 vbench vbench t6 sky130_fd_sc_hd__buf_2
xcal_driver cal_source 0 0 vbench vbench cal sky130_fd_sc_hd__buf_2

* the dac's kit cells on their own supply, so that its idle current is read alone
xbias vdda 0 en pbias nbias ndac weat_bias
xdac vdac 0 en cal ndac t0 t1 t2 t3 t4 t5 t6 la lb weat_dac

* buffer mirror gates and wiring between the blocks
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
cpbias pbias 0 10f
cndac ndac 0 30f

* Gear integration avoids a slowly decaying false current after the start-up kick.
.options method=gear
.tran 5n 27u
.save i(vla) i(vlb) i(vdac)

.control
run

* sunk currents at the end of each code window
let sink_a = -i(vla)
let sink_b = -i(vlb)
let difference = sink_a - sink_b
meas tran d0 avg difference from=6.5u to=7u
meas tran d127 avg difference from=8.5u to=9u
meas tran d3 avg difference from=10.5u to=11u
meas tran d4 avg difference from=12.5u to=13u
meas tran d7 avg difference from=14.5u to=15u
meas tran d8 avg difference from=16.5u to=17u
meas tran d63 avg difference from=18.5u to=19u
meas tran d64 avg difference from=20.5u to=21u
meas tran d119 avg difference from=22.5u to=23u
meas tran d120 avg difference from=24.5u to=25u
meas tran b64 avg sink_b from=20.5u to=21u
meas tran b64_cal avg sink_b from=26.5u to=27u
meas tran idac_off avg i(vdac) from=0.5u to=0.95u

* one code step is two units
let step = (d127 - d0) / 127
let iu_na = step / 2 * 1e9
let dnl_4 = (d4 - d3) / step - 1
let dnl_8 = (d8 - d7) / step - 1
let dnl_64 = (d64 - d63) / step - 1
let dnl_120 = (d120 - d119) / step - 1
let dnl_lsb = max(max(abs(dnl_4), abs(dnl_8)), max(abs(dnl_64), abs(dnl_120)))
let iround_na = (b64_cal - b64) * 1e9
let full_scale_na = d127 * 1e9
let idd_off_na = -idac_off * 1e9
print iu_na dnl_lsb iround_na full_scale_na idd_off_na dnl_4 dnl_8 dnl_64 dnl_120
.endc
.end

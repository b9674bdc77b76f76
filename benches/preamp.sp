* weat preamp: search-mode decision on a quarter step after a full-scale overdrive
.include ../circuit/buffer.spice

* extractor output at the window end of each corner
.param vt = {vdd < 1.7 ? 0.65 : vdd > 1.9 ? 0.40 : 0.55}
.param unit = 10n
.param overdrive = {127 * unit}
.param quarter = {0.5 * unit}

* supplies and stand-in bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbias vbias 0 {vdd}
xmref pbias pbias vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref pbias 0 1u
vt vtsrc 0 {vt}
rt vtsrc vt 10k

* search mode
ven en 0 {vdd}
vcal cal 0 {vdd}

xbuf vdda 0 en cal vt vout sense pbias la lb weat_buf
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* sign inverter on the logic supply, loaded like a flop input
xsign sense 0 0 vddd vddd sign sky130_fd_sc_hd__inv_1
xsignload sign 0 0 vddd vddd signload sky130_fd_sc_hd__inv_1

* trim dac stand-in: mid-code, trip offset and a differential step (volts read as amperes)
xcla la 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xclb lb 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
vtrip trip 0 0
vstep step 0 pwl(0 {-overdrive} 1u {-overdrive} 1.001u {quarter} 3u {quarter} 3.001u {overdrive}
+ 4u {overdrive} 4.001u {-quarter} 6u {-quarter})
bdaca la 0 i = 0.635u + (v(trip) + v(step)) / 2
bdacb lb 0 i = 0.635u - (v(trip) + v(step)) / 2

.control
save v(sign) v(sense) v(vddd) v(xbuf.amp) v(la) v(lb) v(xbuf.tail) @m.xbuf.xmpairp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xbuf.xmpairn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
alter vstep dc = 0

* operating point at the trip
op
let satp = v(xbuf.tail) - v(la) - @m.xbuf.xmpairp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let satn = v(xbuf.tail) - v(lb) - @m.xbuf.xmpairn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pair_sat_mv = 1000 * min(satp, satn)
print pair_sat_mv

* trip current, coarse then fine
dc vtrip -3u 3u 5n
let sgn = v(sign) - v(vddd) / 2
meas dc coarse when sgn=0 fall=1
let low = coarse - 20n
let high = coarse + 20n
dc vtrip $&low $&high 10p
let sgn = v(sign) - v(vddd) / 2
meas dc fine when sgn=0 fall=1
alter vtrip dc = $&fine
let trip_na = fine * 1e9
print trip_na

* quarter step after each overdrive
tran 1n 6u
let sgn = v(sign) - v(vddd) / 2
let rise = -1
let fall = -1
meas tran fall when sgn=0 fall=1 from=1u to=3u
meas tran rise when sgn=0 rise=1 from=4u to=6u
let decision_ns = 2000
if fall > 0
  if rise > 0
    let decision_ns = 1e9 * max(fall - 1u, rise - 4u)
  end
end
let decision_slack_ns = 1000 - decision_ns
print decision_ns decision_slack_ns
.endc
.end

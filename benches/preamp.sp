WEAT preamplifier decision on a quarter step after a full-scale overdrive
.include ../circuit/bias.spice
.include ../circuit/vtx.spice
.include ../circuit/vtx_core.spice
.include ../circuit/buffer.spice
.include ../circuit/trim_dac.spice
.include ../build/logic/weat_ctrl_params.spice
.options klu

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}
vclocks clocks 0 {clocks_per_bit}
vperiod period 0 {clock_ns}
vsetup setup 0 {setup_ns}

* enable, cal and filt high, as in the last bits of the search
xen_driver vbench 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
xcal_driver vbench 0 0 vddd vddd cal sky130_fd_sc_hd__buf_1
xfilt_driver vbench 0 0 vddd vddd filt sky130_fd_sc_hd__buf_1

* bit-start pulse for the clock's high phase after each code change, as the logic gives it
veq eq_source 0 dc 0 pwl(0 0 1u 0 1.002u {vddd} {1u+clock_ns*0.5n} {vddd} {1.002u+clock_ns*0.5n} 0
+ 3u 0 3.002u {vddd} {3u+clock_ns*0.5n} {vddd} {3.002u+clock_ns*0.5n} 0
+ 5u 0 5.002u {vddd} {5u+clock_ns*0.5n} {vddd} {5.002u+clock_ns*0.5n} 0)
xeq_driver eq_source 0 0 vddd vddd equalise sky130_fd_sc_hd__buf_1

* trim code 64 for the dc analyses, then 0, 64, 127 and 64 in the transient
vmsb msb_source 0 dc {vddd} pwl(0 0 1u 0 1.002u {vddd})
vlow low_source 0 dc 0 pwl(0 0 3u 0 3.002u {vddd} 5u {vddd} 5.002u 0)
xt0_driver low_source 0 0 vddd vddd t0 sky130_fd_sc_hd__buf_1
xt1_driver low_source 0 0 vddd vddd t1 sky130_fd_sc_hd__buf_1
xt2_driver low_source 0 0 vddd vddd t2 sky130_fd_sc_hd__buf_1
xt3_driver low_source 0 0 vddd vddd t3 sky130_fd_sc_hd__buf_1
xt4_driver low_source 0 0 vddd vddd t4 sky130_fd_sc_hd__buf_1
xt5_driver low_source 0 0 vddd vddd t5 sky130_fd_sc_hd__buf_1
xt6_driver msb_source 0 0 vddd vddd t6 sky130_fd_sc_hd__buf_1

* analog blocks in search mode
xbias vdda 0 en pbias nbias ndac vcas weat_bias
xvtx vdda 0 en vt weat_vtx
xbuf vdda 0 en cal filt equalise vt vout vout sense sign pbias la lb weat_buf
xdac vdda 0 en cal ndac vcas t0 t1 t2 t3 t4 t5 t6 la lb weat_dac
xsample vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* pair copies for the saturation margin
* Each copy is the pair's finger, eight times, and takes its four terminal voltages from the pair's own nets
* through ideal sources, so it carries the pair's current and loads nothing.
ecopy_tail copy_tail 0 xbuf.tail 0 1
ecopy_la copy_la 0 la 0 1
ecopy_lb copy_lb 0 lb 0 1
ecopy_inf copy_inf 0 xbuf.inf 0 1
ecopy_inn copy_inn 0 xbuf.inn 0 1
xpair_copy_p copy_la copy_inf copy_tail vdda sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 m=8 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpair_copy_n copy_lb copy_inn copy_tail vdda sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 m=8 ad=2.175 as=2.175 pd=15.58 ps=15.58

* sign inverter on the logic supply, with a flop-sized load
xsign sense 0 0 vddd vddd sign sky130_fd_sc_hd__inv_1
xsign_load sign 0 0 vddd vddd sign_load sky130_fd_sc_hd__inv_1

* unit current, from a bench copy of the dac unit on NDAC; half of one unit is a quarter step
xunit_copy unit_drain ndac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunit_copy unit_supply unit_drain 0
vunit_supply unit_supply 0 0.6

* test currents into LA: the offset that puts code 64 on the trip, and the quarter step
itrip la 0 dc 0
iquarter la 0 dc 0 pwl(0 0 1 0)

* largest setup of the trim flop (dfrtp_1) in the kit's ss_n40C_1v60 library
.param setup_ns=1.2

.control
save v(sign) v(vddd) v(period) v(setup) v(vt) v(la) v(lb) v(xbuf.tail) i(vunit_copy) v(clocks)
+ @m.xpair_copy_p.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xpair_copy_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* unit current and bit period
op
let unit = i(vunit_copy)
let unit_na = 1e9 * unit
let period_ns = v(period)
let bit_ns = period_ns * v(clocks)
let flop_setup_ns = v(setup)
print unit_na bit_ns
set unit = "$&unit"
set period_ns = "$&period_ns"
set bit_ns = "$&bit_ns"
set setup_ns = "$&flop_setup_ns"

* trip by bisection, to 6 pA
set low = -3e-6
set high = 3e-6
repeat 20
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter itrip dc = $middle
  op
  let above = v(sign) - v(vddd) / 2
  if above > 0
    set low = $middle
  else
    set high = $middle
  end
end
let trip = ($low + $high) / 2
alter itrip dc = $&trip
let trip_na = 1e9 * trip
print trip_na

* pair saturation margin at the trip
op
let sat_p = v(xbuf.tail) - v(la) - abs(@m.xpair_copy_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_n = v(xbuf.tail) - v(lb) - abs(@m.xpair_copy_n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_sat_mv = 1000 * min(sat_p, sat_n)
let vt_mv = 1000 * v(vt)
print vt_mv pair_sat_mv

* quarter step of each sign, each after the full-scale code of the other
let step = $unit / 2
let step_back = -step
alter @iquarter[pwl] = [ 0 0 1u 0 1.002u $&step 3u $&step 3.002u 0 5u 0 5.002u $&step_back 7u $&step_back ]
tran 1n 7u
let sgn = v(sign) - v(vddd) / 2
let far_low = 0.25 * v(vddd)[0]
let far_high = 0.75 * v(vddd)[0]
meas tran settled_low find sgn at=2.99u
meas tran settled_high find sgn at=6.99u
if settled_low > 0 | settled_high < 0
  echo "no decision within 2 us of a quarter step"
  quit 1
end

* Decided once SIGN passes a quarter of the supply from its far rail for the last time, because during
* the bit-start pulse it sits at its own trip, which may lie either side of half the supply.
meas tran fall_at when v(sign)=$&far_low fall=last from=1u to=3u
meas tran rise_at when v(sign)=$&far_high rise=last from=5u to=7u
let decision_ns = 1e9 * max(fall_at - 1u, rise_at - 5u)
let decision_slack_ns = $bit_ns - decision_ns - $setup_ns
let decision_slack_1clk_ns = $period_ns - decision_ns - $setup_ns
let decision_slack_2clk_ns = 2 * $period_ns - decision_ns - $setup_ns
print decision_ns decision_slack_ns decision_slack_1clk_ns decision_slack_2clk_ns
.endc
.end

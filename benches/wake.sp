WEAT wake-up, whole circuit with the trim logic co-simulated in Icarus
.include ../circuit/weat_top.spice
.include ../circuit/weat_analog.spice
.include ../circuit/bias.spice
.include ../circuit/vtx.spice
.include ../circuit/vtx_core.spice
.include ../circuit/buffer.spice
.include ../circuit/trim_dac.spice
.include ../build/logic/weat_ctrl_cosim.spice

* supplies; the bench drivers have their own so that VDDD carries the IP alone
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}

* enable and a 2 MHz clock, through kit buffers
* EN rises 0.4 us before the clock edge at 1.5 us, or with en_before_edge=1 10 ns before it, the earliest
* phase. With pulse=1 it also drops for 300 ns in the middle of the search. two_clock=1 runs the co-simulated
* view's two-clock netlist in place of the default.
.include ../build/logic/weat_ctrl_params.spice
.options klu
.param pulse=0
.param two_clock=0
.param en_before_edge=0
.param edge_at=1.5u
.param first_trial={first_trial_ns*1n}
.param search_length={search_ns*1n}
.param wake_length={wake_ns*1n}
.param first_trial_two_clock={two_clock_first_trial_ns*1n}
.param search_length_two_clock={two_clock_search_ns*1n}
.param wake_length_two_clock={two_clock_wake_ns*1n}
ven en_step 0 pwl(0 0 {edge_at - 0.4u + 0.39u*en_before_edge} 0 {edge_at - 0.395u + 0.39u*en_before_edge} {vddd})
ven_pulse en_source en_step pulse(0 {-vddd*pulse}
+ {edge_at - 150n + (first_trial + search_length/2)*(1-two_clock) + (first_trial_two_clock + search_length_two_clock/2)*two_clock}
+ 5n 5n 295n 1)

* 8 us past READY, and at least 20 us past EN for the average current
.param stop_at={max(edge_at + 21.1u, edge_at + 8u + (wake_length + pulse*(first_trial + search_length/2 + 650n))*(1-two_clock)
+ + (wake_length_two_clock + pulse*(first_trial_two_clock + search_length_two_clock/2 + 650n))*two_clock)}
vclk clk_source 0 pulse(0 {vddd} 0 5n 5n 245n 500n)
xen_driver en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
xclk_driver clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

xtop vdda vddd 0 en clk vout ready weat_top

* test offset, offset_share of the trim range
* A bench copy of the DAC unit on NDAC measures the unit current of this run, and a controlled source
* sinks offset_share times the full range (127 units) from LA, as a mismatch of the input pair would.
.param offset_share=0
xunit_copy unit_drain xtop.xanalog.ndac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunit_copy unit_supply unit_drain 0
vunit_supply unit_supply 0 0.6
ftest xtop.xanalog.la 0 vunit_copy {127*offset_share}

* reference device copy, off, drain at the reference diode's drain voltage
* It stands beside the core because the devices of an extracted core are renumbered and can't be probed.
xreference reference_drain 0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
vreference reference_drain 0 0.61

* adc sample capacitor, 2 pF
xsample vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.tran 10n {stop_at}
.save v(vout) v(ready) v(en) v(vdda) v(vddd) v(xtop.xanalog.vt) i(vdda) i(vddd) i(vunit_copy)
+ @m.xreference.msky130_fd_pr__nfet_01v8[vth]
+ v(xtop.t0) v(xtop.t1) v(xtop.t2) v(xtop.t3) v(xtop.t4) v(xtop.t5) v(xtop.t6)

.control
run
let t_end = time[length(time) - 1] - 1n
wrdata wake_waveform.txt v(vout) v(ready) v(en) v(xtop.xanalog.vt)
meas tran logic_supply find v(vddd) at=1u
let half = logic_supply / 2
meas tran t_enable when v(en)=half rise=last
meas tran t_ready when v(ready)=half rise=1
meas tran v_final find v(vout) at=$&t_end
meas tran vt_final find v(xtop.xanalog.vt) at=$&t_end
let error = abs(v(vout) - v_final)
meas tran t_settled when error=2e-4 fall=last
let settle_us = (t_settled - t_enable) * 1e6
let ready_us = (t_ready - t_enable) * 1e6
print settle_us ready_us

* output against the extractor from ready on, and the error at the moment ready rises
let difference = abs(v(vout) - v(xtop.xanalog.vt))
meas tran worst_error max difference from=$&t_ready to=$&t_end
meas tran v_at_ready find v(vout) at=$&t_ready
let vout_error_mv = worst_error * 1e3
let ready_error_mv = abs(v_at_ready - v_final) * 1e3
print vout_error_mv ready_error_mv

* supply currents
let t_average_end = t_enable + 20u
meas tran idda_average avg i(vdda) from=$&t_enable to=$&t_average_end
let iavg_ua = -idda_average * 1e6
let t_ready_window = t_ready + 2u
meas tran iddd_ready avg i(vddd) from=$&t_ready_window to=$&t_end
let iddd_ready_ua = -iddd_ready * 1e6
print iavg_ua iddd_ready_ua

* energy of one reading, en to ready
* VDDD carries the kit buffers and the sign inverter only, because the co-simulated logic draws no current.
meas tran analog_supply find v(vdda) at=1u
meas tran charge_vdda integ i(vdda) from=$&t_enable to=$&t_ready
meas tran charge_vddd integ i(vddd) from=$&t_enable to=$&t_ready
let energy_nj = -charge_vdda * analog_supply * 1e9
let energy_vddd_pj = -charge_vddd * logic_supply * 1e12
print energy_nj energy_vddd_pj

* trim code at the end
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  meas tran level_$bit find v(xtop.t$bit) at=$&t_end
  if level_$bit > half
    let code = code + weight
  end
  let weight = weight * 2
end
print code vt_final v_final

* unit current at the end
meas tran unit_current find i(vunit_copy) at=$&t_end
let unit_na = unit_current * 1e9
print unit_na

* the extractor must end in its wanted state, near the threshold of its reference device
meas tran vth_reference find @m.xreference.msky130_fd_pr__nfet_01v8[vth] at=$&t_end
let vt_below_vth_mv = (vth_reference - vt_final) * 1e3
let state_ok = 0
if abs(vt_below_vth_mv) < 60
  let state_ok = 1
end
print vt_below_vth_mv state_ok
.endc
.end

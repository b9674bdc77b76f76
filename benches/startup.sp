WEAT analog start-up with real loads, enable step and supply ramp
.include ../circuit/bias.spice
.include ../circuit/vtx.spice
.include ../circuit/vtx_core.spice
.include ../circuit/buffer.spice
.include ../circuit/trim_dac.spice

* the analog blocks as in weat_top, closed loop at code 0, with a probe copy of the reference current
.subckt analog vdda en vt vout ibias_probe
xbias vdda 0 en pbias nbias ndac weat_bias
xvtx vdda 0 en vt weat_vtx
xbuf vdda 0 en 0 vt vout sense pbias la lb weat_buf
xdac vdda 0 en 0 ndac 0 0 0 0 0 0 0 la lb weat_dac
xsample vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xprobe probe_drain pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe probe_drain ibias_probe 0
.ends analog

* enable step at 1 us
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
ven en_source 0 pulse(0 {vdd} 1u 5n 5n 1 2)
xen_driver en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
xstep vdda en vt vout probe_step analog
vsink_step probe_step 0 0.9

* supply ramp from 0 in 10 us with enable high
vramp vramp 0 pwl(0 0 10u {vdd})
xen_ramp vramp 0 0 vramp vramp en_ramp sky130_fd_sc_hd__buf_2
xramp vramp en_ramp vt_ramp vout_ramp probe_ramp analog
vsink_ramp probe_ramp 0 0.9

* gear integration, as in the bias bench
.options method=gear
.tran 5n 30u
.save v(en) v(vbench) v(vt) v(vt_ramp) v(vout) i(vsink_step) i(vsink_ramp)
+ @m.xstep.xvtx.xcore.xr1.msky130_fd_pr__nfet_01v8[vth]

.control
run
meas tran supply find v(vbench) at=0.5u
let half = supply / 2
meas tran t_enable when v(en)=half rise=1

* reference current to 1 %
let ibias = i(vsink_step)
meas tran ibias_final avg ibias from=29u to=30u
let bias_error = abs(ibias / ibias_final - 1)
meas tran t_bias when bias_error=0.01 fall=last
let bias_us = (t_bias - t_enable) * 1e6

* extractor output to 1 mV with the buffer on it
meas tran vt_final avg v(vt) from=29u to=30u
let vt_error = abs(v(vt) - vt_final)
meas tran t_vt when vt_error=1m fall=last
let vtx_us = (t_vt - t_enable) * 1e6
print bias_us vtx_us

* the ramp must end in the state that the step reaches, and that state must be the wanted one
meas tran iramp_final avg i(vsink_ramp) from=29u to=30u
meas tran vt_ramp_final avg v(vt_ramp) from=29u to=30u
meas tran vth_ref avg @m.xstep.xvtx.xcore.xr1.msky130_fd_pr__nfet_01v8[vth] from=29u to=30u
let ibias_ua = ibias_final * 1e6
let ramp_bias_pct = (iramp_final / ibias_final - 1) * 100
let ramp_vt_mv = (vt_ramp_final - vt_final) * 1e3
let vt_below_vth_mv = (vth_ref - vt_final) * 1e3
let state_ok = 0
if abs(ramp_bias_pct) < 1 & abs(ramp_vt_mv) < 1 & abs(vt_below_vth_mv) < 60 & ibias_ua > 0.5
  let state_ok = 1
end
print ibias_ua ramp_bias_pct ramp_vt_mv vt_below_vth_mv state_ok
.endc
.end

WEAT threshold extractor: enable step, supply ramp and loop gain
.include ../circuit/vtx_core.spice
.include ../circuit/vtx.spice
.options klu

* Every copy of the extractor carries the buffer's input filter capacitor (3 pF) beside the pair's gate
* load, as it sees them while the filter is bypassed.

* enable step at 1 us
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
ven en_source 0 pulse(0 {vdd} 1u 5n 5n 1 2)
xen_driver en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
xvtx vdda 0 en vt weat_vtx
xload vt 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xfilter vt 0 sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* supply ramp over 5 us with enable tied high
vramp vramp 0 pwl(0 0 5u {vdd})
xen_ramp vramp 0 0 vramp vramp en_ramp sky130_fd_sc_hd__buf_2
xvtx_ramp vramp 0 en_ramp vt_ramp weat_vtx
xload_ramp vt_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xfilter_ramp vt_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* loop opened at the error amplifier input, closed at dc through the inductor
vloop vloop 0 {vdd}
xen_loop vbench 0 0 vbench vbench en_loop sky130_fd_sc_hd__buf_2
xcore_loop vloop 0 vt_loop h2_loop fb_loop x_loop pg_loop gon_loop v2_loop weat_vtx_core
xdrive_loop vloop 0 en_loop vt_loop h2_loop x_loop pg_loop gon_loop v2_loop weat_vtx_drive
xload_loop vt_loop 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xfilter_loop vt_loop 0 sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
lbreak h2_loop fb_loop 1g
cbreak fb_loop probe 1
vprobe probe 0 dc 0 ac 1

* reference device copy, off, drain at the reference diode's drain voltage
* It stands beside the core because the devices of an extracted core are renumbered and can't be probed.
xreference reference_drain 0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
vreference reference_drain 0 0.61

.options method=gear
.save v(en) v(vbench) v(vt) v(vt_ramp) i(vdda) @m.xreference.msky130_fd_pr__nfet_01v8[vth]
.save v(vt_loop) v(h2_loop) v(fb_loop)

.control
set num_threads=1

* dc solution of the loop copy, the reference for the step and the ramp
op
let vt_dc = v(vt_loop)
set vt_dc_text = $&vt_dc

* loop gain and phase margin
ac dec 20 10 1g
let loop_gain = -v(h2_loop) / v(fb_loop)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
let vtx_pm_deg = 180 + unity_deg
let vtx_ugb_mhz = unity_hz / 1e6
print vtx_pm_deg vtx_ugb_mhz

* enable step, supply ramp and power-down current
tran 5n 16u
meas tran idd_off avg i(vdda) from=0.5u to=0.95u
meas tran idd avg i(vdda) from=15u to=16u
meas tran vt_v avg v(vt) from=15u to=16u
meas tran vth_ref_v avg @m.xreference.msky130_fd_pr__nfet_01v8[vth] from=15u to=16u
meas tran vt_ramp avg v(vt_ramp) from=15u to=16u
let en_half = v(en) - 0.5 * v(vbench)
meas tran enable_at when en_half=0 rise=1
let vt_error = abs(v(vt) - vt_v)
meas tran settled_at when vt_error=1m cross=last
meas tran fine_at when vt_error=50u cross=last
let vtx_us = (settled_at - enable_at) * 1e6
let vtx_fine_us = (fine_at - enable_at) * 1e6
let idd_ua = -idd * 1e6
let idd_off_ua = -idd_off * 1e6
* wanted state: the extracted value sits some tens of millivolts below the model threshold, a stuck one far away
let vtx_ok = abs(vt_v - vth_ref_v) lt 0.06
let vtx_ramp_mv = (vt_ramp - $vt_dc_text) * 1e3
let vtx_step_mv = (vt_v - $vt_dc_text) * 1e3
print vt_v vth_ref_v vtx_us vtx_fine_us vtx_ok idd_ua idd_off_ua vtx_ramp_mv vtx_step_mv
.endc
.end

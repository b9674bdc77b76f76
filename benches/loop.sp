WEAT loop gains of the buffer, broken at FB, and of the extractor
.include ../circuit/bias.spice
.include ../circuit/vtx.spice
.include ../circuit/vtx_core.spice
.include ../circuit/buffer.spice
.include ../circuit/trim_dac.spice
.options klu

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}

* enable high, cal low, filter engaged, trim code 64
xen_driver vbench 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
xcal_driver 0 0 0 vddd vddd cal sky130_fd_sc_hd__buf_1
xfilt_driver vbench 0 0 vddd vddd filt sky130_fd_sc_hd__buf_1
xeq_driver 0 0 0 vddd vddd eq sky130_fd_sc_hd__buf_1
xt0_driver 0 0 0 vddd vddd t0 sky130_fd_sc_hd__buf_1
xt1_driver 0 0 0 vddd vddd t1 sky130_fd_sc_hd__buf_1
xt2_driver 0 0 0 vddd vddd t2 sky130_fd_sc_hd__buf_1
xt3_driver 0 0 0 vddd vddd t3 sky130_fd_sc_hd__buf_1
xt4_driver 0 0 0 vddd vddd t4 sky130_fd_sc_hd__buf_1
xt5_driver 0 0 0 vddd vddd t5 sky130_fd_sc_hd__buf_1
xt6_driver vbench 0 0 vddd vddd t6 sky130_fd_sc_hd__buf_1

* analog blocks
xbias vdda 0 en pbias nbias ndac vcas weat_bias
xvtx vdda 0 en vt weat_vtx
xbuf vdda 0 en cal filt eq vt fb vout sense sign pbias la lb weat_buf
xdac vdda 0 en cal ndac vcas t0 t1 t2 t3 t4 t5 t6 la lb weat_dac
xsign sense 0 0 vddd vddd sign sky130_fd_sc_hd__inv_1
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

* buffer loop broken at fb
lbreak vout fb 1e12
cbreak fb inject 1
vinject inject 0 dc 0 ac 1

* second extractor, opened at its error amplifier input
* It drives a second buffer in the closed loop, so that VT carries the real input load. The two share
* PBIAS and NDAC, which only add gate load at the operating point. That buffer's filter is bypassed,
* as while the extractor settles, so the whole filter capacitor sits on VT.
xcore_open vdda 0 vt_open h2_open fb_open x_open pg_open gon_open v2_open weat_vtx_core
xdrive_open vdda 0 en vt_open h2_open x_open pg_open gon_open v2_open weat_vtx_drive
lbreak_open h2_open fb_open 1e12
cbreak_open fb_open inject_open 1
vinject_open inject_open 0 dc 0 ac 0
vfilt_load filt_load_source 0 0
xfilt_load_driver filt_load_source 0 0 vddd vddd filt_load sky130_fd_sc_hd__buf_1
xbuf_load vdda 0 en cal filt_load eq vt_open vout_load vout_load sense_load sign_load pbias la_load lb_load weat_buf
xsign_load sense_load 0 0 vddd vddd sign_load sky130_fd_sc_hd__inv_1
xdac_load vdda 0 en cal ndac vcas t0 t1 t2 t3 t4 t5 t6 la_load lb_load weat_dac
xsample_load vout_load 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
save v(vout) v(fb) v(h2_open) v(fb_open) v(vt) v(la) v(lb) v(xbuf.tail) v(vddd)
+ @m.xpair_copy_p.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xpair_copy_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* pair saturation margin
op
let sd_p = v(xbuf.tail) - v(la)
let sd_n = v(xbuf.tail) - v(lb)
let sat_p = sd_p - abs(@m.xpair_copy_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_n = sd_n - abs(@m.xpair_copy_n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_sat_mv = 1000 * min(sat_p, sat_n)
let vt_mv = 1000 * v(vt)
print vt_mv pair_sat_mv
let logic_supply = v(vddd)
set logic_supply = "$&logic_supply"

* buffer loop gain
ac dec 40 10m 10g
let t = -v(vout) / v(fb)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
let start_deg = t_deg[0]
if abs(start_deg) > 10
  echo "buffer loop gain does not start near 0 degrees"
  quit 1
end
let buffer_a0_db = t_db[0]

* every margin as read, from the first and the last unity crossing
meas ac unity_first when t_db=0 fall=1
meas ac unity_last when t_db=0 fall=last
meas ac phase_first find t_deg at=unity_first
meas ac phase_last find t_deg at=unity_last
let buffer_pm_deg = 180 + min(phase_first, phase_last)
let buffer_ugb_mhz = unity_first / 1e6
meas ac f180 when t_deg=-180 cross=1
meas ac gain180 find t_db at=f180
let buffer_gm_db = -gain180
print buffer_a0_db buffer_ugb_mhz buffer_pm_deg buffer_gm_db

* extractor loop gain
alter @vinject[acmag]=0
alter @vinject_open[acmag]=1
ac dec 40 10m 10g
let g = -v(h2_open) / v(fb_open)
let g_db = db(g)
let g_deg = 180 / pi * cph(g)
let start_deg = g_deg[0]
if abs(start_deg) > 10
  echo "extractor loop gain does not start near 0 degrees"
  quit 1
end
meas ac vtx_unity_first when g_db=0 fall=1
meas ac vtx_unity_last when g_db=0 fall=last
meas ac vtx_phase_first find g_deg at=vtx_unity_first
meas ac vtx_phase_last find g_deg at=vtx_unity_last
let vtx_pm_deg = 180 + min(vtx_phase_first, vtx_phase_last)
let vtx_ugb_mhz = vtx_unity_first / 1e6
print vtx_ugb_mhz vtx_pm_deg

* extractor loop gain again with the filter engaged
alter vfilt_load dc=$logic_supply
ac dec 40 10m 10g
let g = -v(h2_open) / v(fb_open)
let g_db = db(g)
let g_deg = 180 / pi * cph(g)
meas ac vtx_unity_first when g_db=0 fall=1
meas ac vtx_unity_last when g_db=0 fall=last
meas ac vtx_phase_first find g_deg at=vtx_unity_first
meas ac vtx_phase_last find g_deg at=vtx_unity_last
let vtx_filtered_pm_deg = 180 + min(vtx_phase_first, vtx_phase_last)
print vtx_filtered_pm_deg
.endc
.end

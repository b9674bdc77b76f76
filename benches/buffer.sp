WEAT buffer search, then settling of the closed loop onto the sample capacitor
.include ../circuit/bias.spice
.include ../circuit/vtx.spice
.include ../circuit/vtx_core.spice
.include ../circuit/buffer.spice
.include ../circuit/trim_dac.spice
.include ../build/logic/weat_ctrl_params.spice
.options klu
.options reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}

* enable at 0.5 us, search from 4.5 us to 11.5 us, and the filter released as the logic releases it
* before a READY that would come settle_clocks after the search
.param ready_at={11.5u + settle_clocks * 0.5u}
.param release_at={ready_at - release_ns * 1n}
ven en_source 0 pwl(0 0 0.5u 0 0.502u {vddd})
vcal cal_source 0 pwl(0 0 4.5u 0 4.502u {vddd} 11.5u {vddd} 11.502u 0)
vfilt filt_source 0 pwl(0 0 {release_at} 0 {release_at + 2n} {vddd})
vready ready_time 0 {ready_at}
xen_driver en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
xcal_driver cal_source 0 0 vddd vddd cal sky130_fd_sc_hd__buf_1
xfilt_driver filt_source 0 0 vddd vddd filt sky130_fd_sc_hd__buf_1
xeq_driver 0 0 0 vddd vddd eq sky130_fd_sc_hd__buf_1

* trim code 0 until the search, then 127, 0 and 64
vmsb msb_source 0 pwl(0 0 5u 0 5.002u {vddd} 7.5u {vddd} 7.502u 0 9.5u 0 9.502u {vddd})
vlow low_source 0 pwl(0 0 5u 0 5.002u {vddd} 7.5u {vddd} 7.502u 0)
xt0_driver low_source 0 0 vddd vddd t0 sky130_fd_sc_hd__buf_1
xt1_driver low_source 0 0 vddd vddd t1 sky130_fd_sc_hd__buf_1
xt2_driver low_source 0 0 vddd vddd t2 sky130_fd_sc_hd__buf_1
xt3_driver low_source 0 0 vddd vddd t3 sky130_fd_sc_hd__buf_1
xt4_driver low_source 0 0 vddd vddd t4 sky130_fd_sc_hd__buf_1
xt5_driver low_source 0 0 vddd vddd t5 sky130_fd_sc_hd__buf_1
xt6_driver msb_source 0 0 vddd vddd t6 sky130_fd_sc_hd__buf_1

* analog blocks
xbias vdda 0 en pbias nbias ndac vcas weat_bias
xvtx vdda 0 en vt weat_vtx
xbuf vdda 0 en cal filt eq vt vout vout sense sign pbias la lb weat_buf
xdac vdda 0 en cal ndac vcas t0 t1 t2 t3 t4 t5 t6 la lb weat_dac
xsample vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xsign sense 0 0 vddd vddd sign sky130_fd_sc_hd__inv_1

.control
save v(vout) v(vt) v(cal) v(vddd) i(vdda) v(ready_time)
tran 2n 17.5u
meas tran logic_supply find v(vddd) at=1u
let half = logic_supply / 2
meas tran cal_fall when v(cal)=half fall=1
meas tran final find v(vout) at=17.5u
let error = abs(v(vout) - final)
meas tran last_out when error=0.2m cross=last from=$&cal_fall
let settle_ns = 1e9 * (last_out - cal_fall)
meas tran vt_end find v(vt) at=17.5u
let offset_mv = 1000 * (final - vt_end)
meas tran ready_at find v(ready_time) at=1u
meas tran v_at_ready find v(vout) at=$&ready_at
let ready_error_mv = 1000 * abs(v_at_ready - final)
print ready_error_mv
meas tran iavg avg i(vdda) from=15.5u to=17.5u
let idd_ua = -1e6 * iavg
print settle_ns offset_mv idd_ua
.endc
.end

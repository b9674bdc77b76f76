WEAT analog start-up with real loads, enable step and supply ramp
.include ../circuit/bias.spice
.include ../circuit/vtx.spice
.include ../circuit/vtx_core.spice
.include ../circuit/buffer.spice
.include ../circuit/trim_dac.spice
.include ../circuit/weat_analog.spice
.include ../build/logic/weat_ctrl_params.spice
.options klu

* enable step at 1 us, closed loop at code 64, filter bypassed as while the extractor settles
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en_source 0 pulse(0 {vddd} 1u 5n 5n 1 2)
xen_step en_source 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xen_analog_step en_source 0 0 vddd vddd en_analog sky130_fd_sc_hd__buf_1
xcal_step 0 0 0 vddd vddd cal sky130_fd_sc_hd__buf_1
xfilt_step 0 0 0 vddd vddd filt sky130_fd_sc_hd__buf_1
xeq_step 0 0 0 vddd vddd eq sky130_fd_sc_hd__buf_1
xt0_step 0 0 0 vddd vddd t0 sky130_fd_sc_hd__buf_1
xt1_step 0 0 0 vddd vddd t1 sky130_fd_sc_hd__buf_1
xt2_step 0 0 0 vddd vddd t2 sky130_fd_sc_hd__buf_1
xt3_step 0 0 0 vddd vddd t3 sky130_fd_sc_hd__buf_1
xt4_step 0 0 0 vddd vddd t4 sky130_fd_sc_hd__buf_1
xt5_step 0 0 0 vddd vddd t5 sky130_fd_sc_hd__buf_1
xt6_step vddd 0 0 vddd vddd t6 sky130_fd_sc_hd__buf_1
xstep vdda vddd 0 en en_analog cal filt eq t0 t1 t2 t3 t4 t5 t6 vout sign weat_analog
xsample vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* copy of the buffer's input filter on the step's VT, released as the logic releases it
* The copy is fed through a unity source so that its capacitor does not load the extractor a second time.
ecopy copy_input 0 xstep.vt 0 1
vrelease release_source 0 pulse(0 {vddd} {1u + (wake_ns - release_ns) * 1n} 5n 5n 1 2)
xrelease_driver release_source 0 0 vddd vddd copy_filt sky130_fd_sc_hd__buf_1
xrelease_invert copy_filt 0 0 vdda vdda copy_filtb sky130_fd_sc_hd__inv_1
xrcopy1 copy_input copy_r1 0 sky130_fd_pr__res_high_po w=0.35 l=50
xrcopy2 copy_r1 copy_r2 0 sky130_fd_pr__res_high_po w=0.35 l=50
xrcopy3 copy_r2 copy_r3 0 sky130_fd_pr__res_high_po w=0.35 l=50
xrcopy4 copy_r3 copy_filtered 0 sky130_fd_pr__res_high_po w=0.35 l=50
xccopy copy_filtered 0 sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5
xmcopybypass copy_input copy_filtb copy_filtered 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmcopydummyin copy_input copy_filt copy_input 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcopydummyout copy_filtered copy_filt copy_filtered 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_copy_filtb copy_filtb 0 3f
cw_copy_filt copy_filt 0 3f
cw_copy_r1 copy_r1 0 5f
cw_copy_r2 copy_r2 0 5f
cw_copy_r3 copy_r3 0 5f
cw_copy_filtered copy_filtered 0 8f

* wake-up deadline from the logic
vwake wake 0 {wake_ns}

* supply ramp from 0 in 10 us with enable high
vdda_ramp vdda_ramp 0 pwl(0 0 10u {vdd})
vddd_ramp vddd_ramp 0 pwl(0 0 10u {vddd})
xen_ramp vddd_ramp 0 0 vddd_ramp vddd_ramp en_ramp sky130_fd_sc_hd__buf_2
xen_analog_ramp vddd_ramp 0 0 vddd_ramp vddd_ramp en_analog_ramp sky130_fd_sc_hd__buf_1
xcal_ramp 0 0 0 vddd_ramp vddd_ramp cal_ramp sky130_fd_sc_hd__buf_1
xfilt_ramp 0 0 0 vddd_ramp vddd_ramp filt_ramp sky130_fd_sc_hd__buf_1
xeq_ramp 0 0 0 vddd_ramp vddd_ramp eq_ramp sky130_fd_sc_hd__buf_1
xt0_ramp 0 0 0 vddd_ramp vddd_ramp t0_ramp sky130_fd_sc_hd__buf_1
xt1_ramp 0 0 0 vddd_ramp vddd_ramp t1_ramp sky130_fd_sc_hd__buf_1
xt2_ramp 0 0 0 vddd_ramp vddd_ramp t2_ramp sky130_fd_sc_hd__buf_1
xt3_ramp 0 0 0 vddd_ramp vddd_ramp t3_ramp sky130_fd_sc_hd__buf_1
xt4_ramp 0 0 0 vddd_ramp vddd_ramp t4_ramp sky130_fd_sc_hd__buf_1
xt5_ramp 0 0 0 vddd_ramp vddd_ramp t5_ramp sky130_fd_sc_hd__buf_1
xt6_ramp vddd_ramp 0 0 vddd_ramp vddd_ramp t6_ramp sky130_fd_sc_hd__buf_1
xramp vdda_ramp vddd_ramp 0 en_ramp en_analog_ramp cal_ramp filt_ramp eq_ramp t0_ramp t1_ramp t2_ramp t3_ramp t4_ramp
+ t5_ramp t6_ramp vout_ramp sign_ramp weat_analog
xsample_ramp vout_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* reference current probes
* Each probe copies the bias diode (xmp2) with its gate on the inner PBIAS net. That net is a port of
* weat_bias, so its flattened name is the one in weat_analog (xstep.pbias), not xstep.xbias.pbias,
* which would make a new floating node.
xprobe_step probe_step xstep.pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsink_step probe_step 0 0.9
xprobe_ramp probe_ramp xramp.pbias vdda_ramp vdda_ramp sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsink_ramp probe_ramp 0 0.9

* bias diode copy, drain held at the diode's own drain voltage, so it carries the diode's current
* It stands beside the probe because the devices of an extracted bias are renumbered and can't be probed.
* A unity source drives its drain, so only its gate sits on PBIAS.
xdiode_step diode_step xstep.pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdiode_step diode_step diode_drive 0
ediode_step diode_drive 0 xstep.pbias 0 1

* reference device copy, off, drain at the reference diode's drain voltage
* It stands beside the core because the devices of an extracted core are renumbered and can't be probed.
xreference reference_drain 0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
vreference reference_drain 0 0.61

* gear integration, as in the bias bench
.options method=gear
.tran 5n 30u
.save v(en) v(vddd) v(wake) v(copy_filtered) v(xstep.vt) v(xramp.vt) v(vout) v(xstep.pbias) i(vsink_step) i(vsink_ramp)
+ @m.xreference.msky130_fd_pr__nfet_01v8[vth] i(vdiode_step)

.control
set num_threads=1
run
meas tran supply find v(vddd) at=0.5u
let half = supply / 2
meas tran t_enable when v(en)=half rise=1

* probe against the bias diode
* A probe gate left on a node of its own would read some other current, so the run stops there.
meas tran iprobe_end avg i(vsink_step) from=29u to=30u
meas tran idiode_end avg i(vdiode_step) from=29u to=30u
let probe_ratio = iprobe_end / idiode_end
print probe_ratio
if abs(probe_ratio - 1) > 0.1
  echo "bias probe is not on PBIAS"
  quit 1
end

* reference current to 1 %
let ibias = i(vsink_step)
meas tran ibias_final avg ibias from=29u to=30u
let bias_error = abs(ibias / ibias_final - 1)
meas tran t_bias when bias_error=0.01 fall=last
let bias_us = (t_bias - t_enable) * 1e6

* extractor output to 1 mV with the buffer on it
meas tran vt_final avg v(xstep.vt) from=29u to=30u
let vt_error = abs(v(xstep.vt) - vt_final)
meas tran t_vt when vt_error=1m fall=last
let vtx_us = (t_vt - t_enable) * 1e6
print bias_us vtx_us

* extractor output to 0.2 mV, and the filter copy at the deadline
meas tran t_vt_fine when vt_error=0.2m fall=last
let vt_fine_us = (t_vt_fine - t_enable) * 1e6
let wake_us = v(wake)[0] / 1000
let t_wake = t_enable + wake_us * 1e-6
meas tran filtered_at_wake find v(copy_filtered) at=$&t_wake
let filter_error_mv = (filtered_at_wake - vt_final) * 1e3
print vt_fine_us wake_us filter_error_mv

* the ramp must end in the state that the step reaches, and that state must be the wanted one
meas tran iramp_final avg i(vsink_ramp) from=29u to=30u
meas tran vt_ramp_final avg v(xramp.vt) from=29u to=30u
meas tran vth_ref avg @m.xreference.msky130_fd_pr__nfet_01v8[vth] from=29u to=30u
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

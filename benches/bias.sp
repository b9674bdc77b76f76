WEAT bias with its real loads, enable step and supply ramp
.include ../circuit/bias.spice
.include ../circuit/trim_dac.spice
.include ../build/logic/weat_ctrl_params.spice
.options klu

* bias, dac and ten buffer mirror gates, with the loads' own supply so that VDDA carries the bias alone
.subckt bias_fixture vdda vloads en pbias ndac lb
xbias vdda 0 en pbias nbias ndac vcas weat_bias
xdac vloads 0 en 0 ndac vcas 0 0 0 0 0 0 0 la lb weat_dac
vla la 0 0.55
vlb lb_source 0 0.55
vlbsense lb_source lb 0
xload0 mirror pbias vloads vloads sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1 mirror pbias vloads vloads sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 mirror pbias vloads vloads sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 mirror pbias vloads vloads sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4 mirror pbias vloads vloads sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5 mirror pbias vloads vloads sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6 mirror pbias vloads vloads sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload7 mirror pbias vloads vloads sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload8 mirror pbias vloads vloads sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmirror mirror 0 0.9
cpbias pbias 0 10f
cndac ndac 0 30f
.ends bias_fixture

* the tenth mirror gate is the probe of the reference current
.subckt bias_probe vloads pbias sense
xprobe drain pbias vloads vloads sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense drain sense 0
vdrain sense 0 0.9
.ends bias_probe

* first trial bit after enable, from the logic
vfirst_trial first_trial 0 {first_trial_ns}

* enable step at 1 us
vdda_step vdda_step 0 {vdd}
vloads_step vloads_step 0 {vdd}
vbench vbench 0 {vdd}
ven en_source 0 pulse(0 {vdd} 1u 5n 5n 1 2)
xen_step en_source 0 0 vbench vbench en_step sky130_fd_sc_hd__buf_2
xstep vdda_step vloads_step en_step pbias_step ndac_step lb_step bias_fixture
xprobe_step vloads_step pbias_step sense_step bias_probe

* supply ramp from 0 in 10 us, enable held high
vdda_ramp vdda_ramp 0 pwl(0 0 10u {vdd})
vloads_ramp vloads_ramp 0 pwl(0 0 10u {vdd})
vbench_ramp vbench_ramp 0 pwl(0 0 10u {vdd})
xen_ramp vbench_ramp 0 0 vbench_ramp vbench_ramp en_ramp sky130_fd_sc_hd__buf_2
xramp vdda_ramp vloads_ramp en_ramp pbias_ramp ndac_ramp lb_ramp bias_fixture
xprobe_ramp vloads_ramp pbias_ramp sense_ramp bias_probe

* Gear integration avoids a slowly decaying false current in the mirror probe after the start-up kick.
.options method=gear
.tran 5n 30u
.save v(vbench) v(en_step) v(first_trial) i(vdda_step) v.xprobe_step.vsense#branch v.xstep.vlbsense#branch
+ v.xprobe_ramp.vsense#branch v.xramp.vlbsense#branch

.control
run
meas tran supply find v(vbench) at=0.5u
let half = supply / 2
meas tran t_enable when v(en_step)=half rise=1

* reference current after the enable step
let ibias = v.xprobe_step.vsense#branch
meas tran ibias_final find ibias at=29.9u
let bias_error = abs(ibias / ibias_final - 1)
meas tran t_bias when bias_error=0.01 fall=last
let ibias_ua = ibias_final * 1e6
let bias_us = (t_bias - t_enable) * 1e6

* dac unit current, 127 units sunk from LB
let iunit = v.xstep.vlbsense#branch / 127
meas tran iunit_final find iunit at=29.9u
let unit_error = abs(iunit / iunit_final - 1)
meas tran t_unit when unit_error=0.01 fall=last
let iu_na = iunit_final * 1e9
let ndac_us = (t_unit - t_enable) * 1e6

* the first trial's 64 units to a tenth of a unit, before that trial
meas tran t_step when unit_error=1.5625e-3 fall=last
let ndac_step_us = (t_step - t_enable) * 1e6
let first_trial_us = v(first_trial)[0] / 1000

* supply current of the bias alone
meas tran idda_final avg i(vdda_step) from=28u to=29.9u
meas tran idda_off avg i(vdda_step) from=0.5u to=0.95u
let idd_ua = -idda_final * 1e6
let idd_off_na = -idda_off * 1e9

* after the ramp, both the reference and the unit current
meas tran iramp_final find v.xprobe_ramp.vsense#branch at=29.9u
meas tran iunit_ramp find v.xramp.vlbsense#branch at=29.9u
let ramp_ratio = iramp_final / ibias_final
let unit_ratio = iunit_ramp / 127 / iunit_final
let ramp_ok = 0
if abs(ramp_ratio - 1) < 0.01 & abs(unit_ratio - 1) < 0.01
  let ramp_ok = 1
end

print ibias_ua bias_us ramp_ok idd_ua ndac_us ndac_step_us first_trial_us iu_na idd_off_na ramp_ratio unit_ratio
.endc
.end

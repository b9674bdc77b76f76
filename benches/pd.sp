WEAT power-down, whole circuit with EN low
.include ../circuit/weat_top.spice
.include ../circuit/weat_analog.spice
.include ../circuit/bias.spice
.include ../circuit/vtx.spice
.include ../circuit/vtx_core.spice
.include ../circuit/buffer.spice
.include ../circuit/trim_dac.spice
.include ../build/logic/weat_ctrl.spice
.options klu

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}

* enable held low and the clock stopped, through kit buffers
ven en_source 0 0
vclk clk_source 0 0
xen_driver en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
xclk_driver clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

xtop vdda vddd 0 en clk vout ready weat_top
xsample vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.options method=gear
.tran 20n 20u
.save i(vdda) i(vddd) v(vout)

.control
run
meas tran idda avg i(vdda) from=10u to=20u
meas tran iddd avg i(vddd) from=10u to=20u
meas tran vout_max max v(vout) from=10u to=20u
let idd_ua = -idda * 1e6
let logic_leak_ua = -iddd * 1e6
let vout_off_mv = vout_max * 1e3
print idd_ua logic_leak_ua vout_off_mv
.endc
.end

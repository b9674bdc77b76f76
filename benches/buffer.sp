* weat buffer: search, then settling of the closed loop onto the sample capacitor
.include ../circuit/buffer.spice
.options reltol=1e-4

* extractor output at the window end of each corner
.param vt = {vdd < 1.7 ? 0.65 : vdd > 1.9 ? 0.40 : 0.55}

* supplies and stand-in bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbias vbias 0 {vdd}
xmref pbias pbias vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref pbias 0 1u
vt vtsrc 0 {vt}
rt vtsrc vt 10k

* enable at 0.5 us, search from 4.5 us to 11.5 us
ven ensrc 0 pwl(0 0 0.5u 0 0.502u {vddd})
vcal calsrc 0 pwl(0 0 4.5u 0 4.502u {vddd} 11.5u {vddd} 11.502u 0)
xdriveen ensrc 0 0 vddd vddd en sky130_fd_sc_hd__buf_1
xdrivecal calsrc 0 0 vddd vddd cal sky130_fd_sc_hd__buf_1

xbuf vdda 0 en cal vt vout sense pbias la lb weat_buf
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xsign sense 0 0 vddd vddd sign sky130_fd_sc_hd__inv_1

* trim dac stand-in: full-scale code until 0.5 us into the search, mid-code after it (volts read as amperes)
xcla la 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xclb lb 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
vtrim trim 0 pwl(0 1.27u 5u 1.27u 5.002u 0)
bdaca la 0 i = 0.635u + v(trim) / 2
bdacb lb 0 i = 0.635u - v(trim) / 2

.control
save v(vout) v(vt) v(cal) v(vdda) i(vdda)
tran 2n 17.5u
let half = v(vdda) / 2
meas tran calfall when v(cal)=half fall=1
meas tran final find v(vout) at=17.5u
let error = abs(v(vout) - final)
let lastout = -1
meas tran lastout when error=0.2m cross=last from=$&calfall
let settle_ns = 0
if lastout > calfall
  let settle_ns = 1e9 * (lastout - calfall)
end
meas tran vtend find v(vt) at=17.5u
let offset_mv = 1000 * (final - vtend)
meas tran iavg avg i(vdda) from=15.5u to=17.5u
let idd_ua = -1e6 * iavg
print settle_ns offset_mv idd_ua
.endc
.end

* weat loop: buffer loop gain with the 2 pF sample capacitor
.include ../circuit/buffer.spice
.include ../circuit/vtx.spice
.include ../circuit/vtx_core.spice

* extractor output at the window end of each corner
.param vt = {vdd < 1.7 ? 0.65 : vdd > 1.9 ? 0.40 : 0.55}

* supplies and stand-in bias
vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
xmref pbias pbias vbias vbias sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
iref pbias 0 1u
vt vtsrc 0 dc {vt} ac 1
rt vtsrc vt 10k

* closed loop
ven en 0 {vdd}
vcal cal 0 0

xbuf vdda 0 en cal vt vout sense pbias la lb weat_buf

* trim dac stand-in at mid-code
xcla la 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xclb lb 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
idaca la 0 0.635u
idacb lb 0 0.635u

* sample capacitor and output probe
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
iprobe 0 vout dc 0 ac 0

* extractor loop, opened at the error amplifier's feedback input and closed at dc through the inductor
vloop vloop 0 {vdd}
xen_loop vloop 0 0 vloop vloop en_loop sky130_fd_sc_hd__buf_2
xcore_loop vloop 0 vt_loop h2_loop fb_loop x_loop pg_loop gon_loop v2_loop weat_vtx_core
xdrive_loop vloop 0 en_loop vt_loop h2_loop x_loop pg_loop gon_loop v2_loop weat_vtx_drive
* the buffer input pair gate, about 0.35 pF
xbuffer_gate vt_loop 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=13
lbreak h2_loop fb_loop 1g
cbreak fb_loop probe 1
vprobe probe 0 dc 0 ac 1

.control
save v(vt) v(vout) v(h2_loop) v(fb_loop) v(la) v(lb) v(xbuf.amp) v(xbuf.tail) @m.xbuf.xmpairp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xbuf.xmpairn.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* pair saturation margin
op
let satp = v(xbuf.tail) - v(la) - @m.xbuf.xmpairp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let satn = v(xbuf.tail) - v(lb) - @m.xbuf.xmpairn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pair_sat_mv = 1000 * min(satp, satn)
print pair_sat_mv

* loop gain from the follower's response to its input, T = H / (1 - H)
* the common-mode gain spoils T below about 1 MHz, so only margins and the crossover are read from it
ac dec 50 1 10g
let t = v(vout) / v(vt) / (1 - v(vout) / v(vt))
let tdb = db(t)
let tph = 180 / pi * cph(t)
let fugb = -1
meas ac fugb when tdb=0 fall=last
if fugb < 0
  echo "no unity-gain crossing"
  quit 1
end
meas ac phugb find tph at=fugb
let phase = phugb - 360 * floor((phugb + 180) / 360)
let buffer_pm_deg = 180 + phase
let buffer_ugb_mhz = fugb / 1e6

* gain margin at the -180 degree crossing above crossover, else at the largest lag
let tphn = tph - phugb + phase
meas ac lagmax min tphn from=$&fugb to=10g
let lagnear = lagmax + 0.01
if lagmax < -180
  let lagnear = -180
end
meas ac f180 when tphn=lagnear fall=1 from=$&fugb
meas ac g180 find tdb at=f180
let buffer_gm_db = -g180
print buffer_ugb_mhz buffer_pm_deg buffer_gm_db

* extractor loop gain, from the same sweep
let vtx_gain = -v(h2_loop) / v(fb_loop)
let vtx_db = db(vtx_gain)
let vtx_deg = 180 / pi * cph(vtx_gain)
meas ac vtx_unity when vtx_db=0 fall=1
meas ac vtx_unity_deg find vtx_deg at=vtx_unity
let vtx_pm_deg = 180 + vtx_unity_deg
print vtx_pm_deg

* dc gain as the product of the stages, the first driven from the output
let a2 = mag(v(xbuf.amp)[0] / v(la)[0])
set stage2 = "$&a2"
alter @vt[acmag] = 0
alter @iprobe[acmag] = 1u
ac lin 1 1 1
let a1 = mag(v(la) / v(vout))
let buffer_a0_db = db(a1 * $stage2)
print buffer_a0_db
.endc
.end

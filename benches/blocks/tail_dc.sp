acavco_mirror and acavco_enable bias point, headroom, disabled current and noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/acavco_mirror.spice
.include ../../cells/acavco_enable.spice
.include ../../cells/acavco_buffer.spice

* TAIL BLOCK
.subckt tailblock ibias en tail nbias on vdd vss
xmirror ibias tail nbias on byp bypb win vdd vss acavco_mirror
xenable en on byp bypb win vdd vss acavco_enable
.ends tailblock
.param vdd=1.8

* BUFFER
* The buffer cell itself loads nbias and on, so its tail is exactly the cell's (gate filter,
* 15 units, 15 degeneration strips and the 15-finger switch). Its inputs sit at the tank's DC
* level and it has its own supply, so the tail block's currents stay apart.
.subckt buffer nbias on bvdd vss
Xbuf bvdd bvdd outp outn nbias on bvdd vss acavco_buffer
.ends buffer

* ENABLED COPY
* The bias source has the output resistance of a cascoded PLL bias generator.
Vdd vdd 0 {vdd}
Vbs vbs 0 {vdd}
Ibs vbs ibias dc 100u ac 1
Rbs vbs ibias 10meg
Ven en 0 {vdd}
Vd drain 0 0.75
Hsense nout 0 Vd 1
Vbd bvdd 0 {vdd}
Xdut ibias en drain nbias on vdd 0 tailblock
Xrep nbias on bvdd 0 buffer

* DISABLED COPY
Vdd_off vdd_off 0 {vdd}
Vbs_off vbs_off 0 {vdd}
Ibs_off vbs_off ibias_off 100u
Rbs_off vbs_off ibias_off 10meg
Ven_off en_off 0 0
Vd_off drain_off 0 0.75
Vbd_off bvdd_off 0 {vdd}
Xoff ibias_off en_off drain_off nbias_off on_off vdd_off 0 tailblock
Xrep_off nbias_off on_off bvdd_off 0 buffer

.control
set num_threads=1
* BIAS AND HEADROOM
op
let i_tail_ma = -i(vd)*1e3
let v_nbias = v(nbias)
let margin_mv = (@m.xdut.xmirror.xmtail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmirror.xmtail.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let v_src_mv = v(xdut.xmirror.tail_src)*1e3
let v_sw_mv = v(xdut.xmirror.tail_sw)*1e3
let i_buffer_ma = -i(vbd)*1e3
let buffer_margin_mv = (@m.xrep.xbuf.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xrep.xbuf.xm3.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let buffer_sw_mv = v(xrep.xbuf.switch)*1e3
print i_tail_ma v_nbias margin_mv v_src_mv v_sw_mv i_buffer_ma buffer_margin_mv buffer_sw_mv

* LOW DRAIN
dc vd 0.55 0.75 0.2
let i_055 = -i(vd)*1e3
let i_tail_055_ma = i_055[0]
print i_tail_055_ma

* DISABLED CURRENT
* It is taken from a transient, because a failed op would pass silently.
tran 10n 2u
meas tran i_vdd_off avg i(vdd_off) from=1.5u to=2u
meas tran i_drain_off avg i(vd_off) from=1.5u to=2u
let i_off_ua = -(i_vdd_off + i_drain_off)*1e6
let i_drain_off_na = -i_drain_off*1e9
print i_off_ua i_drain_off_na

* NOISE
* Hsense turns the tail current into nout at 1 V/A, so the output reads in A/rtHz.
noise v(nout) Ibs dec 10 1k 100meg
setplot noise1
let in_1mhz_pa = onoise_spectrum[30]*1e12
let f_check_hz = frequency[30]
print f_check_hz in_1mhz_pa
.endc
.end

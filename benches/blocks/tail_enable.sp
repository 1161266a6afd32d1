acavco_mirror and acavco_enable enable step after long and short idles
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

* ONE TAIL WITH ITS LOADS
.subckt stage drive vdd
Ren drive en 1k
Vbs vbs 0 {vdd}
Ibs vbs ibias 100u
Rbs vbs ibias 10meg
Vd drain 0 0.75
Vbd bvdd 0 {vdd}
Xdut ibias en drain nbias on vdd 0 tailblock
Xrep nbias on bvdd 0 buffer
.ends stage

Vdd vdd 0 {vdd}

* REFERENCE, ENABLED THROUGHOUT
Vhigh high 0 {vdd}
Xref high vdd stage

* LONG IDLE
Vlong long 0 pwl(0 0 20n 0 20.1n {vdd})
Xlong long vdd stage

* SHORT IDLES
Vs50 s50 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 70n 0 70.1n {vdd})
Xs50 s50 vdd stage
Vs200 s200 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 220n 0 220.1n {vdd})
Xs200 s200 vdd stage
Vs1u s1u 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 1020n 0 1020.1n {vdd})
Xs1u s1u vdd stage
Vs3u s3u 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 3020n 0 3020.1n {vdd})
Xs3u s3u vdd stage

* Gear keeps the drain-source currents free of trapezoidal ringing at the coarse step.
.option method=gear

.save v(xref.nbias) i(v.xref.vd)
.save v(xlong.nbias) i(v.xlong.vd) v(xlong.en) v(xlong.xdut.byp)
.save v(xs50.nbias) i(v.xs50.vd) v(xs200.nbias) i(v.xs200.vd)
.save v(xs1u.nbias) i(v.xs1u.vd) v(xs3u.nbias) i(v.xs3u.vd)

.control
set num_threads=1
tran 1n 3.6u 0 5n

* FINAL VALUES
meas tran v_final find v(xref.nbias) at=3.5u
meas tran i_final find i(v.xref.vd) at=3.5u

* LONG IDLE
meas tran v_long find v(xlong.nbias) at=270n
meas tran i_long find i(v.xlong.vd) at=270n
let step_mv = abs(v_long - v_final)*1e3
let i_ratio = i_long/i_final
meas tran window_s trig v(xlong.en) val=0.8 rise=1 targ v(xlong.xdut.byp) val=0.8 fall=1
let window_ns = window_s*1e9
meas tran v_long_end find v(xlong.nbias) at=3.5u
let settle_mv = abs(v_long_end - v_final)*1e3
print step_mv i_ratio window_ns settle_mv

* SHORT IDLES
meas tran v_50 find v(xs50.nbias) at=320n
meas tran i_50 find i(v.xs50.vd) at=320n
meas tran v_200 find v(xs200.nbias) at=470n
meas tran i_200 find i(v.xs200.vd) at=470n
meas tran v_1u find v(xs1u.nbias) at=1270n
meas tran i_1u find i(v.xs1u.vd) at=1270n
meas tran v_3u find v(xs3u.nbias) at=3270n
meas tran i_3u find i(v.xs3u.vd) at=3270n
let step_50n_mv = abs(v_50 - v_final)*1e3
let step_200n_mv = abs(v_200 - v_final)*1e3
let step_1u_mv = abs(v_1u - v_final)*1e3
let step_3u_mv = abs(v_3u - v_final)*1e3
let i_ratio_50n = i_50/i_final
let i_ratio_200n = i_200/i_final
let i_ratio_1u = i_1u/i_final
let i_ratio_3u = i_3u/i_final
print step_50n_mv step_200n_mv step_1u_mv step_3u_mv
print i_ratio_50n i_ratio_200n i_ratio_1u i_ratio_3u
.endc
.end

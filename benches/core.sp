acavco drawn core with the lumped inductor, the enable gates and the buffer as its load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/acavco_core.spice
.include ../cells/acavco_enable.spice
.include ../cells/acavco_buffer.spice
.include ../cells/acavco_inductor.spice
.include noise.inc

.param vdd=1.8
.param vtune_nominal=0.94

* CORE AND ITS NEIGHBOURS
.subckt core_load vdd vss en vtune ibias outp outn
xcore tp tn vtune ibias nbias on byp bypb win vdd vss acavco_core
xinductor tp tn vdd vss acavco_inductor
xenable en on byp bypb win vdd vss acavco_enable
xbuffer tp tn outp outn nbias on vdd vss acavco_buffer
.ends core_load

* SUPPLY, BIAS AND CONTROLS
vsupply vdd 0 {vdd}
vbiassupply vbias 0 {vdd}
ibias vbias ibias 100u
rbias vbias ibias 10meg
cbias ibias 0 200f
ven en_source 0 {vdd}
ren en_source en 1k
vtune tune_source 0 {vtune_nominal}
rtune tune_source vtune 200
ctune vtune 0 10p

xdut vdd 0 en vtune ibias outp outn core_load
cloadp outp 0 30f
cloadn outn 0 30f

.control
set num_threads=1
noise v(xdut.tp, xdut.tn) inoise lin 1 2.5g 2.5g
setplot const
let sigma = noise1.inoise_spectrum / sqrt(2 * noise_dt)
alterparam noise_sigma = $&sigma
reset

save v(xdut.tp) v(xdut.tn) v(outp) v(outn)
tran 4p 150n 0 4p
set wr_singlescale
set wr_vecnames
wrdata core.dat v(xdut.tp) v(xdut.tn) v(outp) v(outn)
.endc
.end

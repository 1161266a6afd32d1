acavco supply current with enable low
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/acavco.spice

.param vdd=1.8

* SUPPLY AND BIAS
* The bias generator has its own supply, so vsupply carries the macro's current alone.
vsupply vdd 0 {vdd}
vbiassupply vbias 0 {vdd}
ibias vbias ibias 100u
rbias vbias ibias 10meg
cbias ibias 0 200f

* CONTROLS
ven en_source 0 0
ren en_source en 1k
vtune tune_source 0 1.6
rtune tune_source vtune 200
ctune vtune 0 10p

* DUT AND DIVIDER LOAD
xdut vdd 0 en vtune ibias outp outn acavco
cloadp outp 0 30f
cloadn outn 0 30f

* Taken from a transient, since a failed operating point would pass silently to a transient one.
.save i(vsupply)
.tran 1n 2u 0 10n
.meas tran i_supply avg i(vsupply) from=1u to=2u
.meas tran i_ua param='-i_supply * 1e6'
.control
set num_threads=1
run
.endc
.end

acavco supply current with enable low
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/acavco.spice
.include fixture.inc
.include noise.inc

.param vdd=1.8

* CONTROLS
ven en_source 0 0
vtune tune_source 0 1.6

* Taken from a transient, since a failed operating point would pass silently to a transient one.
.control
set num_threads=1
source benches/band_select.ctl

save i(vsupply)
tran 1n 2u 0 10n
meas tran i_supply avg i(vsupply) from=1u to=2u
let i_ua = -i_supply * 1e6
print i_ua
.endc
.end

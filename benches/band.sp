acavco band selection from the circuit's own frequency
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/acavco.spice
.include fixture.inc
.include noise.inc

.param vdd=1.8

* CONTROLS
* The selection holds en and vtune itself, so these sources only idle.
ven en_source 0 0
vtune tune_source 0 0.9

.control
set num_threads=1
source benches/band_select.ctl
.endc
.end

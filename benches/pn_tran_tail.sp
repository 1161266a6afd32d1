acavco phase noise from a long transient, pair noise following the cycle and tail noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/acavco.spice
.include fixture.inc
.include noise.inc
.include noise_pair.inc
.include noise_tail.inc

.param vdd=1.8
* The seeds' 21 ps steps are white well past the carrier. None falls on the end of a 13 ns count
* or of the 10.2 us record, because one that does can stop ngspice with a timestep too small.
.param noise_step=21p
.param vtune_nominal=0.94
.param carrier=2.5g
.csparam carrier_hz={carrier}
.csparam with_tail=1

* CONTROLS
ven en_source 0 {vdd}
vtune tune_source 0 {vtune_nominal}

* As pn_tran_pair, with the mirror's own output noise added at the tail (noise_tail.inc): its
* density at 1 MHz, flicker included, which pushes the frequency, and its density at 2 f0. The
* flicker of the other devices and the tuning line are not in the run.
.include pn_tran_cycle.inc
.end

acavco drawn core in the macro, enabled from the start at the nominal vtune
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/acavco.spice
.include fixture.inc
.include noise.inc

.param vdd=1.8
.param vtune_nominal=0.94

* CONTROLS
ven en_source 0 {vdd}
vtune tune_source 0 {vtune_nominal}

.control
set num_threads=1
noise v(xdut.tp, xdut.tn) inoise lin 1 2.5g 2.5g
let sigma = inoise_spectrum / sqrt(2 * noise_dt)
alterparam noise_sigma = $&sigma
reset

* Start-up takes under 10 ns at every corner, and the post measures the last 20 ns.
save v(xdut.tp) v(xdut.tn) v(outp) v(outn)
tran 4p 80n 0 4p
set wr_singlescale
set wr_vecnames
wrdata core.dat v(xdut.tp) v(xdut.tn) v(outp) v(outn)
.endc
.end

acavco start-up and duty cycle of one mismatch sample
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/acavco.spice
.include fixture.inc
.include noise.inc

.param vdd=1.8
.param vtune_nominal=0.94
.param en_idle={vdd}

* CONTROLS
* en rises at 5 ns from a long idle once en_idle is set low, after the .noise.
ven en_source 0 pwl(0 {en_idle} 5.01n {en_idle} 5.11n {vdd})
vtune tune_source 0 {vtune_nominal}

.control
set num_threads=1
source benches/band_select.ctl

noise v(xdut.tp, xdut.tn) inoise lin 1 2.5g 2.5g
let sigma = inoise_spectrum / sqrt(2 * noise_dt)
alterparam noise_sigma = $&sigma

alterparam en_idle = 0
reset
set wr_singlescale
set wr_vecnames
save v(en) v(outp) v(outn)
tran 4p 155n 0 4p
wrdata mc.dat v(en) v(outp) v(outn)
.endc
.end

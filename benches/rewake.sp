acavco wake-up after a short idle that follows a long run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/acavco.spice
.include fixture.inc
.include noise.inc

.param vdd=1.8
.param vtune_nominal=0.94
.param idle=200n
.param en_idle={vdd}
.csparam idle_time={idle}

* CONTROLS
* The oscillator runs 60 ns from an operating point with en high, so the bypass window has long
* closed, then en is at en_idle for the idle time: low for the wake run, high for the reference,
* which runs 100 ns, as in the wake deck.
ven en_source 0 pwl(0 {vdd} 60.01n {vdd} 60.11n {en_idle} {60.11e-9+idle} {en_idle} {60.21e-9+idle} {vdd})
vtune tune_source 0 {vtune_nominal}

.control
set num_threads=1
source benches/band_select.ctl

noise v(xdut.tp, xdut.tn) inoise lin 1 2.5g 2.5g
let tank_noise_pa = inoise_spectrum * 1e12
print tank_noise_pa
let sigma = inoise_spectrum / sqrt(2 * noise_dt)
alterparam noise_sigma = $&sigma
reset

set wr_singlescale
set wr_vecnames
save v(en) v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(xdut.nbias) i(vsupply) i(vbiassupply)
tran 4p 100n 0 4p
wrdata ref.dat v(en) v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(xdut.nbias) i(vsupply) i(vbiassupply)

* Only the record from shortly before en rises again is written.
let stop = idle_time + 60.21e-9 + 300e-9
let start = idle_time + 60.21e-9 - 20e-9
alterparam en_idle = 0
reset
tran 4p $&stop $&start 4p
wrdata wake.dat v(en) v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(xdut.nbias) i(vsupply) i(vbiassupply)
.endc
.end

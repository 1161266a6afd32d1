acavco wake-up from a long idle, against a run enabled from the start
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/acavco.spice
.include fixture.inc
.include noise.inc

.param vdd=1.8
.param vtune_nominal=0.94
.param en_idle={vdd}

* CONTROLS
* en_idle is the level of en before 5 ns: high for the reference run, low for the wake run,
* whose operating point is then the long idle. The reference runs 100 ns, since its last 20 ns
* agree with those of a 305 ns run within 1 ppm in frequency and 0.01% in swing.
ven en_source 0 pwl(0 {en_idle} 5.01n {en_idle} 5.11n {vdd})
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

alterparam en_idle = 0
reset
tran 4p 305n 0 4p
wrdata wake.dat v(en) v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(xdut.nbias) i(vsupply) i(vbiassupply)
.endc
.end

acavco start-up and duty cycle of one mismatch sample
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/acavco.spice
.include fixture.inc

.param vdd=1.8
.param vtune_nominal=0.65
.param noise_step=20p
.param noise_sigma=1u
.param en_idle={vdd}

* CONTROLS
* en rises at 5 ns from a long idle once en_idle is set low, after the .noise.
* Edges sit 10 ps off the 20 ps grid of the noise source, because a source breakpoint that
* falls on one of its breakpoints can stop ngspice with a timestep too small.
ven en_source 0 pwl(0 {en_idle} 5.01n {en_idle} 5.11n {vdd})
vtune tune_source 0 {vtune_nominal}

* START-UP NOISE
inoise xdut.tp xdut.tn dc 0 ac 0 trrandom(2 {noise_step} 0 {noise_sigma})

.control
set num_threads=1
noise v(xdut.tp, xdut.tn) inoise lin 1 2.5g 2.5g
setplot const
let sigma = noise1.inoise_spectrum / sqrt(2 * 20e-12)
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

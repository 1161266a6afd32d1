acavco tuning curve, whole circuit
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/acavco.spice
.include fixture.inc
.include noise.inc

.param vdd=1.8

* CONTROLS
* en is high from the start. vtune climbs 0.2 to 1.6 V in 0.1 V stairs of 25 ns, after 60 ns
* of start-up at the first stair. The loop filter is 200 ohm with 10 pF of ripple capacitor.
ven en_source 0 {vdd}
vtune tune_source 0 pwl(0 0.2 60.01n 0.2 61.01n 0.3 85.01n 0.3 86.01n 0.4 110.01n 0.4 111.01n 0.5 135.01n 0.5 136.01n 0.6 160.01n 0.6
+ 161.01n 0.7 185.01n 0.7 186.01n 0.8 210.01n 0.8 211.01n 0.9 235.01n 0.9 236.01n 1.0 260.01n 1.0 261.01n 1.1 285.01n 1.1 286.01n 1.2 310.01n 1.2
+ 311.01n 1.3 335.01n 1.3 336.01n 1.4 360.01n 1.4 361.01n 1.5 385.01n 1.5 386.01n 1.6 410.01n 1.6)

.control
set num_threads=1
source benches/band_select.ctl

* The noise current at the tank comes from the tank's own .noise at its operating point, as a
* flat density over the random source's bandwidth.
noise v(xdut.tp, xdut.tn) inoise lin 1 2.5g 2.5g
let tank_noise_pa = inoise_spectrum * 1e12
print tank_noise_pa
let sigma = inoise_spectrum / sqrt(2 * noise_dt)
alterparam noise_sigma = $&sigma
reset

save v(tune_source) v(vtune) v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(xdut.xcore.tail)
tran 4p 410n 0 4p
set wr_singlescale
set wr_vecnames
wrdata tune.dat v(tune_source) v(vtune) v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(xdut.xcore.tail)
.endc
.end

acavco tuning curve, whole circuit
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/acavco.spice

.param vdd=1.8
.param noise_step=20p
.param noise_sigma=1u

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vbiassupply vbias 0 {vdd}
ibias vbias ibias 100u
rbias vbias ibias 10meg
cbias ibias 0 200f

* CONTROLS
* The loop filter is 200 ohm with 10 pF of ripple capacitor at the pin. en is high from the start. vtune climbs 0.2 to 1.6 V in 0.1 V stairs of 25 ns, after 60 ns
* of start-up at the first stair.
ven en_source 0 {vdd}
ren en_source en 1k
vtune tune_source 0 pwl(0 0.2 60n 0.2 61n 0.3 85n 0.3 86n 0.4 110n 0.4 111n 0.5 135n 0.5 136n 0.6 160n 0.6
+ 161n 0.7 185n 0.7 186n 0.8 210n 0.8 211n 0.9 235n 0.9 236n 1.0 260n 1.0 261n 1.1 285n 1.1 286n 1.2 310n 1.2
+ 311n 1.3 335n 1.3 336n 1.4 360n 1.4 361n 1.5 385n 1.5 386n 1.6 410n 1.6)
rtune tune_source vtune 200
ctune vtune 0 10p

* DUT AND DIVIDER LOAD
xdut vdd 0 en vtune ibias outp outn acavco
cloadp outp 0 30f
cloadn outn 0 30f

* START-UP NOISE
inoise xdut.tp xdut.tn dc 0 ac 0 trrandom(2 {noise_step} 0 {noise_sigma})

.control
set num_threads=1
* The noise current at the tank comes from the tank's own .noise at its operating point, as a
* flat density over the random source's bandwidth.
noise v(xdut.tp, xdut.tn) inoise lin 1 2.5g 2.5g
setplot const
let tank_noise_pa = noise1.inoise_spectrum * 1e12
print tank_noise_pa
let sigma = noise1.inoise_spectrum / sqrt(2 * 20e-12)
alterparam noise_sigma = $&sigma
reset

save v(tune_source) v(vtune) v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(xdut.tail)
tran 4p 410n 0 4p
set wr_singlescale
set wr_vecnames
wrdata tune.dat v(tune_source) v(vtune) v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(xdut.tail)
.endc
.end

* PAIR NOISE OVER THE CYCLE
* Each half's channel noise is a seeded white current from its drain to the tail, scaled by the
* half's own .noise density at its instantaneous vgs, vds and tail voltage (quasi-static). The
* circuit itself does the rest: a half's noise reaches the tank only while the other half
* conducts, because the tail is a current source. The deck fills pair_noise.table from .noise
* runs of halfcopy, one half as drawn, before its transient.
.param noise_unit={1 / sqrt(2 * noise_step)}
vseed_a seed_a 0 dc 0 trrandom(2 {noise_step} 0 1)
vseed_b seed_b 0 dc 0 trrandom(2 {noise_step} 0 1)

* densities in pA/rtHz, half A with drain tp, half B with drain tn
atable_a %vd(xdut.tn xdut.xcore.tail) %vd(xdut.tp xdut.xcore.tail) %v(xdut.xcore.tail) %v(density_a) half_noise
atable_b %vd(xdut.tp xdut.xcore.tail) %vd(xdut.tn xdut.xcore.tail) %v(xdut.xcore.tail) %v(density_b) half_noise
.model half_noise table3d (order=2 file="pair_noise.table")

* The ENO interpolation can dip just below zero in the off region, where the density is nil.
bnoise_a xdut.tp xdut.xcore.tail i = {1e-12 * noise_unit} * v(seed_a) * max(v(density_a), 0)
bnoise_b xdut.tn xdut.xcore.tail i = {1e-12 * noise_unit} * v(seed_b) * max(v(density_b), 0)

* REST OF THE TANK'S NOISE
* What is not the pair stays stationary across the tank, here driven from a seed like the pair's
* because ngspice freezes a trrandom current source after its first step when trrandom voltage
* sources share the circuit. The deck sets rest_gain, and noise_sigma to 0 so that noise.inc's
* source serves only as the .noise input.
.param rest_gain=0
vseed_rest seed_rest 0 dc 0 trrandom(2 {noise_step} 0 1)
grest xdut.tp xdut.tn seed_rest 0 {rest_gain}

* HALF COPY
* Only the .noise runs bias it. The sense output is its drain current through a noiseless 1 ohm.
xhalfcopy halfcopy_d halfcopy_g halfcopy_s 0 sky130_fd_pr__nfet_01v8 w=158.4 l=0.15 nf=36 ad=22.968 as=22.968 pd=168.84 ps=168.84 $ as half A of acavco_pair
vhalfcopy_g halfcopy_g 0 dc 0 ac 1
vhalfcopy_d halfcopy_d 0 dc 0
vhalfcopy_s halfcopy_s 0 dc 0
hhalfcopy halfcopy_sense 0 vhalfcopy_d 1

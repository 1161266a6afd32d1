* START-UP NOISE
* A seeded differential current at the tank, since devices are silent in transient. Each deck
* sets noise_sigma from the tank's own .noise before its transient. Source edges in the decks
* sit 10 ps off this 20 ps grid, because an edge that falls on one of its breakpoints can stop
* ngspice with a timestep too small.
.param noise_step=20p
.param noise_sigma=1u
.csparam noise_dt={noise_step}
inoise xdut.tp xdut.tn dc 0 ac 0 trrandom(2 {noise_step} 0 {noise_sigma})

* START-UP NOISE
* A seeded differential current at the tank, since devices are silent in transient. Each deck
* sets noise_sigma from the tank's own .noise before its transient. Its 100 ps steps keep the
* density within 1.2 dB of flat up to 2.8 GHz, and finer steps set most of a transient's time
* points. Source edges in the decks sit 10 ps off this grid, because an edge that falls on one of
* its breakpoints can stop ngspice with a timestep too small. The source sets each breakpoint only
* from one that a step was forced onto, and after an edge 10 ps off the grid the 4 ps steps can
* reach the next one unforced, so the source stops stepping. The rewake edges sit 15 ps off.
.param noise_step=100p
.param noise_sigma=1u
.csparam noise_dt={noise_step}
inoise xdut.tp xdut.tn dc 0 ac 0 trrandom(2 {noise_step} 0 {noise_sigma})

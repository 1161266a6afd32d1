.subckt acavco_varactor tp tn vtune vss

* Source, drain and well sit on the tank node, so only the gate capacitance
* tunes the tank. Each array has 145 fingers of 4 um in five columns of 29,
* sized at ff_hot for the band, one bank step and margin. The fingers are
* contacted at both ends, in their own n-well with an n-tap ring on the tank
* node and a p-tap ring on vss.
*
* The fingers are written with m, as Magic extracts them one by one: written
* with nf, the kit's model gives a different depletion capacitance and the
* tuning curve's top moves by several percent. Magic extracts no device for
* the well, so this schematic has no well diode; a schematic-only bench adds
* acavco_well beside the core.

* SIDE TP
XVP tp vtune tp tp sky130_fd_pr__pfet_01v8 w=4 l=0.18 m=145 ad=0.5793 as=0.5793 pd=4.428 ps=4.428 ; 0.18 um gates for a varactor Q of 40 or more

* SIDE TN
XVN tn vtune tn tn sky130_fd_pr__pfet_01v8 w=4 l=0.18 m=145 ad=0.5793 as=0.5793 pd=4.428 ps=4.428 ; mirror of side tp

.ends acavco_varactor

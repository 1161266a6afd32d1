.subckt acavco_varactor tp tn vtune vss

* Source, drain and well sit on the tank node, so only the gate capacitance
* tunes the tank. Each array has 240 fingers of 4 um in eight columns of 30,
* contacted at both ends, in its own n-well with an n-tap ring on the tank
* node and a p-tap ring on vss.
*
* Magic extracts no device for the well, only area capacitance to the
* substrate, so this schematic has no well diode. The drawn cell gives
* 102 fF from each of tp and tn to vss and 181 fF from each to vtune (met2
* comb and contact strips beside the gates). Benches that simulate this
* schematic must carry these as wire loads.

* SIDE TP
XVP tp vtune tp tp sky130_fd_pr__pfet_01v8 w=960 l=0.18 nf=240 ad=138.88 as=138.88 pd=1061.44 ps=1061.44 ; 0.18 um gates for a varactor Q of 40 or more

* SIDE TN
XVN tn vtune tn tn sky130_fd_pr__pfet_01v8 w=960 l=0.18 nf=240 ad=138.88 as=138.88 pd=1061.44 ps=1061.44 ; mirror of side tp

.ends acavco_varactor

.subckt acavco_varactor tp tn vtune

* Source, drain and well sit on the tank node, so only the gate capacitance
* and the well diode load the tank. Each array has 84 fingers of 5 um in four
* rows of 21, in its own n-well.

* SIDE TP
XVP tp vtune tp tp sky130_fd_pr__pfet_01v8 w=420 l=0.5 nf=84 ad=63.8 as=63.8 pd=465.52 ps=465.52 ; 210 um2 keeps f(0.2 V) under 2.40 GHz at ss_cold
XDP 0 tp sky130_fd_pr__model__parasitic__diode_pd2nw area=500 perim=90 ; n-well about 21 x 24 um, 60 fF at 1.8 V

* SIDE TN
XVN tn vtune tn tn sky130_fd_pr__pfet_01v8 w=420 l=0.5 nf=84 ad=63.8 as=63.8 pd=465.52 ps=465.52 ; mirror of side tp
XDN 0 tn sky130_fd_pr__model__parasitic__diode_pd2nw area=500 perim=90 ; mirror of side tp

.ends acavco_varactor

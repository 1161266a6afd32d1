.subckt acavco_well tp tn vss

* The varactor's n-well diodes, for schematic-side runs of the core only. Magic extracts the
* well as area capacitance to the substrate and no device, so the drawn core's schematic
* leaves them out and a bench of the schematic core places this cell beside it. Each well
* is 27.2 by 15.8 um as drawn.
XDP vss tp sky130_fd_pr__model__parasitic__diode_pd2nw area=429 perim=86
XDN vss tn sky130_fd_pr__model__parasitic__diode_pd2nw area=429 perim=86

.ends acavco_well

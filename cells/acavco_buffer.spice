.subckt acavco_buffer tp tn outp outn nbias on vdd vss

* LOADS
* 400 ohm, wide poly so that load mismatch stays small beside the pair's offset
XRLP vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=5.91
XRLN vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=5.91

* INPUT PAIR
* 10/0.15 keeps the load on each tank node near 16 fF
XM1 outn tp common vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 outp tn common vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* TAIL
* 15 fingers of the 25/2 mirror unit for 1.5 mA
XM3 common nbias degen vss sky130_fd_pr__nfet_01v8 w=375 l=2 nf=15 ad=58 as=58 pd=404.64 ps=404.64

* The degeneration is 15 copies of the unit's 2.8 kohm resistor in parallel, so the ratio
* to the reference holds over process and temperature, head resistance included.
XRS1 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=10.95
XRS2 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=10.95
XRS3 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=10.95
XRS4 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=10.95
XRS5 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=10.95
XRS6 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=10.95
XRS7 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=10.95
XRS8 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=10.95
XRS9 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=10.95
XRS10 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=10.95
XRS11 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=10.95
XRS12 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=10.95
XRS13 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=10.95
XRS14 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=10.95
XRS15 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=10.95

* ENABLE
* wide, so its drop (about 18 mV) is a small part of the tail headroom at 1.62 V
XM4 switch on vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

.ends acavco_buffer

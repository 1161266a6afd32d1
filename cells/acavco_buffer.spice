.subckt acavco_buffer tp tn outp outn nbias on vdd vss

* LOADS
* 400 ohm, wide poly so that load mismatch stays small beside the pair's offset
XRLP vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=5.91
XRLN vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=5.91

* INPUT PAIR
* Low threshold, because the pair's gates sit at the tank's DC level (vdd) and the tail needs the
* headroom at 1.62 V. Each tank node sees about 33 fF (32 to 35 fF at the sign-off corners in the
* block bench buffer_tran), the Miller gain at the balanced point included.
XM1 outn tp common vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM2 outp tn common vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* TAIL FILTER
* The tail gate has its own filter from nbias, with the gate itself as the capacitor (about 4 pF),
* so the tail's gate-drain charge at the tank's harmonics stays off the core tail's gate.
XRG nbias gate vss sky130_fd_pr__res_high_po w=0.35 l=10 $ about 11 kohm, 45 ns with the gate

* TAIL
* 15 units of the mirror (30 fingers of 12.5/2) for 1.5 mA
XM3 common gate degen vss sky130_fd_pr__nfet_01v8 w=375 l=2 nf=30 ad=54.375 as=58 pd=383.7 ps=409.3

* The degeneration is 15 copies of the reference's 2.8 kohm strip in parallel, so the ratio
* holds over process and temperature, head resistance included.
XRS1 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRS2 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRS3 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRS4 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRS5 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRS6 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRS7 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRS8 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRS9 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRS10 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRS11 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRS12 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRS13 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRS14 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRS15 degen switch vss sky130_fd_pr__res_high_po w=1.41 l=11.2

* ENABLE
* 15 fingers of the mirror's 5/0.15 switch unit, 100 uA each as in the core tail's switch, so it
* drops the same 21 mV at ss_hot
XM4 switch on vss vss sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64

.ends acavco_buffer

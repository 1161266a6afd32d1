* three fingers of one transistor, two of them written with drain and source swapped, a transistor
* of another width, two varactor fingers with drain and source on one node, a resistor and two capacitors
.subckt dut a b c t vt vss
X0 a g c vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=1.5 ps=12 w=2 l=0.15
X1 c g a vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0 ps=0 w=2 l=0.15
X2 c g a vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2 as=0 ps=0 w=2 l=0.15
X3 b g c vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=0.15
X5 t vt t t sky130_fd_pr__pfet_01v8 ad=0.5 pd=4 as=3 ps=20 w=4 l=0.18
X6 t vt t t sky130_fd_pr__pfet_01v8 ad=0.5 pd=4 as=0 ps=0 w=4 l=0.18
X4 a b vss sky130_fd_pr__res_high_po_0p35 l=25
Cw0 a vss 1.5f
Cw1 b c 2.12k
.ends dut

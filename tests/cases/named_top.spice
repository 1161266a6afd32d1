.include named_cells.spice

.subckt dut a b vt bias vdd vss
xamp a b tail vss dut_amp
xsrc tail bias vdd vss dut_src
XMvar a vt a a sky130_fd_pr__pfet_01v8 w=2 l=0.18 m=2 ; drain, source and bulk on one node
.ends dut

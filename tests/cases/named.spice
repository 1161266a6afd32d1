* the pair's halves, each two fingers written either way round, two dummies that match two
* instances, the source's fingers on an inner net, a top-level varactor, a device split in two
* widths that match one instance, and a device that matches none
.subckt dut a b vt bias vdd vss
X3 tail b a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=2 l=0.15
X4 a b tail vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=2 l=0.15
X7 b a tail vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=2 l=0.15
X8 tail a b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=2 l=0.15
X9 tail vss vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15
X10 tail vss vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15
X12 tail bias xsrc_src vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=5 l=1
X13 xsrc_src bias tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=5 l=1
X20 a vt a a sky130_fd_pr__pfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=2 l=0.18
X21 a vt a a sky130_fd_pr__pfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=2 l=0.18
X30 vdd bias xsrc_mid vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=2 l=0.5
X31 vdd bias xsrc_mid vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=3 l=0.5
X40 b b b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=2 l=0.15
X22 xsrc_src vss vss sky130_fd_pr__res_high_po_0p35 l=25
C0 a vss 1f
.ends dut

.subckt dut_amp p n tail vss
XMA p n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
XMB n p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 $ mirror of XMA
XMD1 tail vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMD2 tail vss vss vss sky130_fd_pr__nfet_01v8
+ w=1 l=0.15
.ends dut_amp

.subckt dut_src tail bias vdd vss
XMout tail bias src vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
XRs src vss vss sky130_fd_pr__res_high_po w=0.35 l=25
XMsplit vdd bias mid vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2
.ends dut_src

.subckt acavco_bank tp tn bank_a0 bank_b0 bank_a1 bank_b1 bank_a2 bank_b2 bank_a3 bank_b3 sw0 sw1 sw2 sw3 hold0 hold1 hold2 hold3 vss

* Bit k has 2^k units. A unit is one 4.5 um MIM a side (about 38 fF) from the tank node to its
* switch node, top plate on the tank so that the bottom plate's substrate capacitance stays in
* series with the MIM while the bit is off. The switch joins the two switch nodes across the
* tank's virtual ground. A unit moves the frequency by about 1% on this schematic and 0.85% as
* drawn, where each switch's node strips add about 2.6 fF across it.
*
* The switch is 16 um a unit (four 4 um fingers), for an on-state Q of about 45 at ss_hot and
* 2.5 GHz with its gate at vdd, and it leaves about 5 fF a side in series with the MIM when off
* (AC runs of one unit; 12 um gave a Q of 41). Each switch node is held through 100 kohm (four
* 0.35 by 25 um strips) from its bit's hold line: at vss while the bit is on, at the reference
* diode's voltage (1.10 to 1.24 V) while it is off, so the node's swing of about 0.84 of the
* tank's takes an off switch's drain-to-gate voltage to 1.73 V at most and never takes its
* junction below vss.

* BIT 0, 1 unit
XC0P0 tp bank_a0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC0N0 tn bank_b0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XS0 bank_b0 sw0 bank_a0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XR0A1 bank_a0 hold0_a1 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR0A2 hold0_a1 hold0_a2 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR0A3 hold0_a2 hold0_a3 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR0A4 hold0_a3 hold0 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR0B1 bank_b0 hold0_b1 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR0B2 hold0_b1 hold0_b2 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR0B3 hold0_b2 hold0_b3 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR0B4 hold0_b3 hold0 vss sky130_fd_pr__res_high_po w=0.35 l=25

* BIT 1, 2 units
XC1P0 tp bank_a1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC1P1 tp bank_a1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC1N0 tn bank_b1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC1N1 tn bank_b1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XS1 bank_b1 sw1 bank_a1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XR1A1 bank_a1 hold1_a1 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR1A2 hold1_a1 hold1_a2 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR1A3 hold1_a2 hold1_a3 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR1A4 hold1_a3 hold1 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR1B1 bank_b1 hold1_b1 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR1B2 hold1_b1 hold1_b2 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR1B3 hold1_b2 hold1_b3 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR1B4 hold1_b3 hold1 vss sky130_fd_pr__res_high_po w=0.35 l=25

* BIT 2, 4 units
XC2P0 tp bank_a2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC2P1 tp bank_a2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC2P2 tp bank_a2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC2P3 tp bank_a2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC2N0 tn bank_b2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC2N1 tn bank_b2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC2N2 tn bank_b2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC2N3 tn bank_b2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XS2 bank_b2 sw2 bank_a2 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XR2A1 bank_a2 hold2_a1 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR2A2 hold2_a1 hold2_a2 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR2A3 hold2_a2 hold2_a3 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR2A4 hold2_a3 hold2 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR2B1 bank_b2 hold2_b1 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR2B2 hold2_b1 hold2_b2 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR2B3 hold2_b2 hold2_b3 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR2B4 hold2_b3 hold2 vss sky130_fd_pr__res_high_po w=0.35 l=25

* BIT 3, 8 units
XC3P0 tp bank_a3 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC3P1 tp bank_a3 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC3P2 tp bank_a3 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC3P3 tp bank_a3 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC3P4 tp bank_a3 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC3P5 tp bank_a3 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC3P6 tp bank_a3 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC3P7 tp bank_a3 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC3N0 tn bank_b3 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC3N1 tn bank_b3 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC3N2 tn bank_b3 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC3N3 tn bank_b3 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC3N4 tn bank_b3 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC3N5 tn bank_b3 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC3N6 tn bank_b3 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC3N7 tn bank_b3 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XS3 bank_b3 sw3 bank_a3 vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
XR3A1 bank_a3 hold3_a1 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR3A2 hold3_a1 hold3_a2 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR3A3 hold3_a2 hold3_a3 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR3A4 hold3_a3 hold3 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR3B1 bank_b3 hold3_b1 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR3B2 hold3_b1 hold3_b2 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR3B3 hold3_b2 hold3_b3 vss sky130_fd_pr__res_high_po w=0.35 l=25
XR3B4 hold3_b3 hold3 vss sky130_fd_pr__res_high_po w=0.35 l=25

.ends acavco_bank

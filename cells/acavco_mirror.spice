.subckt acavco_mirror ibias tail nbias on byp bypb win vdd vss

* REFERENCE DIODE
XMref ibias ibias ref_src vss sky130_fd_pr__nfet_01v8 w=25 l=2 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 $ mirror unit, Vov about 0.25 V at 100 uA
XRref ref_src ref_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2 $ 2.8 kohm unit strip, gm*Rs about 2
XMrsw ref_sw vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ always on, one finger of the tail switch

* TAIL
XMtail drain nbias tail_src vss sky130_fd_pr__nfet_01v8 w=500 l=2 nf=40 ad=72.5 as=76.12 pd=511.6 ps=537.2 $ 20 units, 2 mA
XRtail1 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2 $ 20 copies of the reference strip, about 140 ohm in parallel
XRtail2 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRtail3 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRtail4 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRtail5 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRtail6 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRtail7 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRtail8 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRtail9 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRtail10 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRtail11 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRtail12 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRtail13 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRtail14 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRtail15 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRtail16 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRtail17 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRtail18 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRtail19 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XRtail20 tail_src tail_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2
XMtsw tail_sw on vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ power-down switch, 21 mV drop at ss_hot

* TAIL FILTER
* The mirror's gate-to-source capacitance bypasses its degeneration near 2 f0, so its noise
* there is shorted to vss at its drain and reaches the pair only through Rf.
XRt1 drain tail vss sky130_fd_pr__res_high_po w=5.73 l=2.3 $ eight 200 ohm strips, 25 ohm: 50 mV of headroom, and its own noise into the tail under a third of the unfiltered mirror
XRt2 drain tail vss sky130_fd_pr__res_high_po w=5.73 l=2.3
XRt3 drain tail vss sky130_fd_pr__res_high_po w=5.73 l=2.3
XRt4 drain tail vss sky130_fd_pr__res_high_po w=5.73 l=2.3
XRt5 drain tail vss sky130_fd_pr__res_high_po w=5.73 l=2.3
XRt6 drain tail vss sky130_fd_pr__res_high_po w=5.73 l=2.3
XRt7 drain tail vss sky130_fd_pr__res_high_po w=5.73 l=2.3
XRt8 drain tail vss sky130_fd_pr__res_high_po w=5.73 l=2.3
XCt1 drain vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ four units, 12.8 pF: pole with Rf at 490 MHz, f0 / 5
XCt2 drain vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCt3 drain vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCt4 drain vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* FILTER
* The filter cap is cut off from nbias while the bypass is on, and from the diode during the
* window, so the tails' channel charge at either enable edge never reaches it.
XMrp ibias win rtop vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with 500 kohm, minimum size for little charge injection
XRf1 rtop rf1 vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 20 strips in series, 500 kohm, pole near 16 kHz
XRf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRf6 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRf7 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRf8 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRf9 rf8 rf9 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRf10 rf9 rf10 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRf11 rf10 rf11 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRf12 rf11 rf12 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRf13 rf12 rf13 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRf14 rf13 rf14 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRf15 rf14 rf15 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRf16 rf15 rf16 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRf17 rf16 rf17 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRf18 rf17 rf18 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRf19 rf18 rf19 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRf20 rf19 filt vss sky130_fd_pr__res_high_po w=0.35 l=25
XCf1 filt vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ four 50 um units, 20 pF in all
XCf2 filt vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCf3 filt vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCf4 filt vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XMcp filt byp nbias vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ wide, its thermal noise reaches the tail gate
XMdn nbias bypb nbias vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ half of XMcp, cancels its charge at the window end
XMdf filt bypb filt vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ half of XMcp, cap side

* FILTER BYPASS
XMbn ibias byp nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ helps near the low end of the nbias range
XMbp ibias bypb nbias vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ well under the diode's 4 kohm

.ends acavco_mirror

.subckt acavco_tail ibias en tail nbias on vdd vss

* REFERENCE DIODE
XMref ibias ibias ref_src vss sky130_fd_pr__nfet_01v8 w=25 l=2 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 $ mirror unit, Vov about 0.25 V at 100 uA
XRref ref_src ref_sw vss sky130_fd_pr__res_high_po w=1.41 l=11.2 $ 2.8 kohm unit, gm*Rs about 2
XMrsw ref_sw vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ always on, one twentieth of the tail switch

* TAIL
XMtail tail nbias tail_src vss sky130_fd_pr__nfet_01v8 w=500 l=2 nf=40 ad=72.5 as=76.12 pd=511.6 ps=537.2 $ 20 units, 2 mA
XRtail tail_src tail_sw vss sky130_fd_pr__res_high_po w=28.2 l=11.2 $ 20 unit strips side by side, about 140 ohm
XMtsw tail_sw on vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ power-down switch, 21 mV drop at ss_hot

* FILTER
* The filter cap is cut off from nbias while the bypass is on, and from the diode during the
* window, so the tails' channel charge at either enable edge never reaches it.
XMrp ibias win rtop vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with 500 kohm, minimum size for little charge injection
XRf rtop filt vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 500 kohm, pole near 16 kHz
XCf filt vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF
XMcp filt byp nbias vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ wide, its thermal noise reaches the tail gate
XMdn nbias bypb nbias vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ half of XMcp, cancels its charge at the window end
XMdf filt bypb filt vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ half of XMcp, cap side

* FILTER BYPASS
XMbn ibias byp nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ helps near the low end of the nbias range
XMbp ibias bypb nbias vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ well under the diode's 4 kohm

* ENABLE BUFFER
XMi1n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on en
XMi1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on en
XMi2n on enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so the tails turn off after the filter cap is isolated
XMi2p on enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drives both tail switches in about 1 ns

* WINDOW DELAY
* The delay cap is emptied through XMrst whenever en is low, so a short idle still opens a full window.
XRd on dly vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 500 kohm, window 0.49 to 0.81 us over corners
XCd dly vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33 $ 2.2 pF
XMrst dly enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the delay cap in a few ns

* BYPASS CONTROL
* byp is high while en is low or the window is open. It rises straight from en, so the filter
* cap is isolated before on falls.
XMn1 byp en mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMn2 mid dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crowbar current on the slow ramp
XMp1 byp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise at en falling
XMp2 byp dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, limits crowbar current
XMn3 bypb byp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load
XMp3 bypb byp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load

* WINDOW FLAG
* win is high only while the window is open, and opens the filter resistor then.
XMn4 win enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMn5 win dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crowbar current
XMp4 wmid enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum
XMp5 win dly wmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, limits crowbar current

.ends acavco_tail

.subckt acavco_enable en on byp bypb win vdd vss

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

.ends acavco_enable

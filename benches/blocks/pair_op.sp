acavco pair at its operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/acavco_pair.spice
.param vdd=1.8

* TANK NODES HELD AT THE SUPPLY
* The AC drive is differential, so the tail is a virtual ground and the
* current into tp gives the capacitance the pair loads one tank side with.
Vtp tp 0 dc {vdd} ac 1
Vtn tn 0 dc {vdd} ac 1 180
Xpair tp tn tail 0 acavco_pair

* TAIL
Itail tail 0 2m

.control
set num_threads=1
save tp tn tail vtp#branch @m.xpair.xma.msky130_fd_pr__nfet_01v8[gm] @m.xpair.xma.msky130_fd_pr__nfet_01v8[gds] @m.xpair.xma.msky130_fd_pr__nfet_01v8[cgg] @m.xpair.xma.msky130_fd_pr__nfet_01v8[id] @m.xpair.xmb.msky130_fd_pr__nfet_01v8[gm]
op
let gm_ms = @m.xpair.xma.msky130_fd_pr__nfet_01v8[gm]*1e3
let gm_b_ms = @m.xpair.xmb.msky130_fd_pr__nfet_01v8[gm]*1e3
let gds_ms = @m.xpair.xma.msky130_fd_pr__nfet_01v8[gds]*1e3
let id_ma = @m.xpair.xma.msky130_fd_pr__nfet_01v8[id]*1e3
let cgg_ff = @m.xpair.xma.msky130_fd_pr__nfet_01v8[cgg]*1e15
let vgs_v = v(tn) - v(tail)
print gm_ms gm_b_ms gds_ms id_ma vgs_v cgg_ff

ac lin 1 2.5e9 2.5e9
let pair_c_ff = real(-imag(i(vtp))/(2*pi*frequency)*1e15)
let pair_g_ms = real(real(i(vtp))*1e3)
print pair_c_ff pair_g_ms
.endc
.end

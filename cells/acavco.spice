* acavco top level: blocks and estimated wire loads

.include acavco_inductor.spice
.include acavco_pair.spice
.include acavco_varactor.spice
.include acavco_tail.spice
.include acavco_buffer.spice

.subckt acavco vdd vss en vtune ibias outp outn

* TANK
xinductor tp tn vdd acavco_inductor
xpair tp tn tail vss acavco_pair
xvaractor tp tn vtune acavco_varactor

* BIAS AND OUTPUT
xtail ibias en tail nbias on vdd vss acavco_tail
xbuffer tp tn outp outn nbias on vdd vss acavco_buffer

* WIRE LOADS
* Estimates until the core is drawn and extracted. The tank wires run from the pair to the
* varactor arrays, the buffer and the inductor ports, about 40 fF a side in all.
cwire_tp tp vss 40f
cwire_tn tn vss 40f
* The merged pair keeps its gate-drain crossing inside the device, so only a short overlap
* of the two tank rails is left between the sides.
cwire_cross tp tn 4f
cwire_tail tail vss 15f          $ pair sources to the tail drain
cwire_nbias nbias vss 10f        $ filter node to the buffer tail gate
cwire_outp outp vss 10f          $ buffer to the macro pins
cwire_outn outn vss 10f

.ends acavco

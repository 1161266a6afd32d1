.include acavco_pair.spice
.include acavco_varactor.spice
.include acavco_bank.spice
.include acavco_mirror.spice

.subckt acavco_core tp tn vtune ibias nbias on byp bypb win sw0 sw1 sw2 sw3 hold0 hold1 hold2 hold3 vdd vss
xpair tp tn tail vss acavco_pair
xvaractor tp tn vtune vss acavco_varactor
xbank tp tn bank_a0 bank_b0 bank_a1 bank_b1 bank_a2 bank_b2 bank_a3 bank_b3 sw0 sw1 sw2 sw3 hold0 hold1 hold2 hold3 vss acavco_bank
xmirror ibias tail nbias on byp bypb win vdd vss acavco_mirror
.ends acavco_core

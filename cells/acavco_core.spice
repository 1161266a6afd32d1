.include acavco_pair.spice
.include acavco_varactor.spice
.include acavco_mirror.spice

.subckt acavco_core tp tn vtune ibias nbias on byp bypb win vdd vss
xpair tp tn tail vss acavco_pair
xvaractor tp tn vtune vss acavco_varactor
xmirror ibias tail nbias on byp bypb win vdd vss acavco_mirror
.ends acavco_core

* acavco top level: blocks and estimated wire loads

.include acavco_core.spice
.include acavco_enable.spice
.include acavco_bankdrive.spice
.include acavco_buffer.spice
.include acavco_inductor.spice

.subckt acavco vdd vss en vtune ibias outp outn band0 band1 band2 band3

* CORE AND TANK
xcore tp tn vtune ibias nbias on byp bypb win sw0 sw1 sw2 sw3 hold0 hold1 hold2 hold3 vdd vss acavco_core
xinductor tp tn vdd vss acavco_inductor

* BIAS CONTROL AND OUTPUT
xenable en on byp bypb win vdd vss acavco_enable
xbankdrive band0 band1 band2 band3 ibias sw0 sw1 sw2 sw3 hold0 hold1 hold2 hold3 vdd vss acavco_bankdrive
xbuffer tp tn outp outn nbias on vdd vss acavco_buffer

* WIRE LOADS
* Only wires outside the drawn core are estimated here: the tank rails from the core's edge to
* the buffer and the inductor ports, the bias and control lines, and the output pins.
cwire_tp tp vss 30f
cwire_tn tn vss 30f
cwire_nbias nbias vss 10f        $ core edge to the buffer tail filter
cwire_on on vss 5f
cwire_byp byp vss 5f
cwire_bypb bypb vss 5f
cwire_win win vss 5f
cwire_sw0 sw0 vss 5f
cwire_hold0 hold0 vss 5f
cwire_sw1 sw1 vss 5f
cwire_hold1 hold1 vss 5f
cwire_sw2 sw2 vss 5f
cwire_hold2 hold2 vss 5f
cwire_sw3 sw3 vss 5f
cwire_hold3 hold3 vss 5f
cwire_outp outp vss 10f
cwire_outn outn vss 10f

.ends acavco

* A deck that includes this defines the sources en_source and tune_source.

* SUPPLY AND BIAS
* The bias generator has its own supply, so vsupply carries the macro's current alone.
vsupply vdd 0 {vdd}
vbiassupply vbias 0 {vdd}
ibias vbias ibias 100u
rbias vbias ibias 10meg
cbias ibias 0 200f

* ENABLE DRIVER AND LOOP FILTER
ren en_source en 1k
rtune tune_source vtune 200
ctune vtune 0 10p

* DUT AND DIVIDER LOAD
xdut vdd 0 en vtune ibias outp outn acavco
cloadp outp 0 30f
cloadn outn 0 30f

* A deck that includes this defines the sources en_source and tune_source.

* SUPPLY AND BIAS
* The bias generator has its own supply, so vsupply carries the macro's current alone.
vsupply vdd 0 {vdd}
vbiassupply vbias 0 {vdd}
ibias vbias ibias 100u
rbias vbias ibias 10meg
cbias ibias 0 200f

* ENABLE DRIVER AND LOOP FILTER
* While the band selection counts (count_mode at 1 V) en is held high and vtune at count_level,
* whatever the deck's own sources do.
.param band=15 band_counting=0 count_vtune=0.2
.csparam band_vdd={vdd}
vcount_mode count_mode 0 {band_counting}
vcount_level count_level 0 {count_vtune}
ben en_drive 0 v = v(count_mode) > 0.5 ? v(vdd) : v(en_source)
ren en_drive en 1k
btune tune_drive 0 v = v(count_mode) > 0.5 ? v(count_level) : v(tune_source)
rtune tune_drive vtune 200
ctune vtune 0 10p

* BAND CODE
* Static pins, one bit of the parameter band each, through the PLL's logic drive.
vband0 band0_source 0 {vdd * (band - 2 * floor(band / 2))}
vband1 band1_source 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vband2 band2_source 0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
vband3 band3_source 0 {vdd * (floor(band / 8) - 2 * floor(band / 16))}
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
rband3 band3_source band3 1k

* DUT AND DIVIDER LOAD
xdut vdd 0 en vtune ibias outp outn band0 band1 band2 band3 acavco
cloadp outp 0 30f
cloadn outn 0 30f

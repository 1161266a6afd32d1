acavco phase noise from a long transient, nominal vtune, tank noise only
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/acavco.spice
.include fixture.inc
.include noise.inc

.param vdd=1.8
* The seeds' 21 ps steps are white well past the carrier. None falls on the end of a 13 ns count
* or of the 10.2 us record, because one that does can stop ngspice with a timestep too small.
.param noise_step=21p
.param vtune_nominal=0.94
.param carrier=2.5g
.csparam carrier_hz={carrier}

* CONTROLS
ven en_source 0 {vdd}
vtune tune_source 0 {vtune_nominal}

.control
set num_threads=1
source benches/band_select.ctl

* Devices are silent in transient, so the seeded source of noise.inc is the only noise in the
* run. It is sized from the tank's own .noise and stands for the tank's white noise throughout.
* The result checks the model's tank and AM-to-PM terms, not flicker, pushing or the tuning line.
noise v(xdut.tp, xdut.tn) inoise lin 1 $&carrier_hz $&carrier_hz
let found = 0
let found = length(inoise_spectrum)
if found < 1
  echo error: no vector inoise_spectrum in the .noise of the tank
  quit 1
end
let tank_noise_pa = inoise_spectrum * 1e12
print tank_noise_pa
let sigma = inoise_spectrum / sqrt(2 * noise_dt)
alterparam noise_sigma = $&sigma
reset

* SAVED NODES
* ngspice drops a saved node that does not exist without a word, so the record's nodes are
* tested in an operating point before the transient.
op
foreach vector v(outp) v(outn)
  let found = 0
  let found = length($vector)
  if found < 1
    echo error: no vector $vector in the operating point
    quit 1
  end
end

* RECORD
* 60 ns of start-up, then 10.14 us (about 25,300 cycles) for the 1 MHz offset. The 4 ps step
* and trapezoidal integration hold the frequency to better than 0.1%.
save v(outp) v(outn)
tran 4p 10.2u 0 4p
set wr_singlescale
set wr_vecnames
wrdata pn.dat v(outp) v(outn)
.endc
.end

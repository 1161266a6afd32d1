acavco tuning curve and pushing at one band code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/acavco.spice
.include fixture.inc
.include noise.inc

.param vdd=1.8

* CONTROLS
* The staircase of tune.sp at the code given by the parameter band, with no band selection.
ven en_source 0 {vdd}
vtune tune_source 0 pwl(0 0.2 60.01n 0.2 61.01n 0.3 85.01n 0.3 86.01n 0.4 110.01n 0.4 111.01n 0.5 135.01n 0.5 136.01n 0.6 160.01n 0.6
+ 161.01n 0.7 185.01n 0.7 186.01n 0.8 210.01n 0.8 211.01n 0.9 235.01n 0.9 236.01n 1.0 260.01n 1.0 261.01n 1.1 285.01n 1.1 286.01n 1.2 310.01n 1.2
+ 311.01n 1.3 335.01n 1.3 336.01n 1.4 360.01n 1.4 361.01n 1.5 385.01n 1.5 386.01n 1.6 410.01n 1.6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

noise v(xdut.tp, xdut.tn) inoise lin 1 2.5g 2.5g
let tank_noise_pa = inoise_spectrum * 1e12
print tank_noise_pa
let sigma = inoise_spectrum / sqrt(2 * noise_dt)
alterparam noise_sigma = $&sigma
reset

* STAIRCASE
save v(tune_source) v(vtune) v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(band0) v(band1) v(band2) v(band3)
tran 4p 410n 0 4p
wrdata codes.dat v(tune_source) v(vtune) v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(band0) v(band1) v(band2) v(band3)

* STAIR FREQUENCIES
* Twenty periods from 12 ns before each stair's end. A failed meas keeps its old value, so
* each result is preset to -1 and must fall inside its own stair, or the stair reads 0 Hz.
let tank = v(xdut.tp) - v(xdut.tn)
setplot const
let stair_hz = vector(15) * 0
let stair = 0
while stair < 15
  let start = 48.01e-9 + 25e-9 * stair
  let stop = start + 12e-9
  setplot tran1
  let first = -1
  let last = -1
  meas tran first when tank=0 rise=1 td=$&start
  meas tran last when tank=0 rise=21 td=$&start
  let hz_now = 0
  if first > start - 1e-12
    if last > first
      if last < stop
        let hz_now = 20 / (last - first)
      end
    end
  end
  set hz_found = "$&hz_now"
  setplot const
  let stair_hz[stair] = $hz_found
  let stair = stair + 1
end

* VTUNE AT 2.50 GHZ
* First rising crossing before the peak, interpolated between stairs, or -1 if there is none.
let peak = 0
let stair = 1
while stair < 15
  if stair_hz[stair] > stair_hz[peak]
    let peak = stair
  end
  let stair = stair + 1
end
let push_vtune = -1
let stair = 0
while stair < peak
  if push_vtune < 0
    if stair_hz[stair] > 0
      if stair_hz[stair] <= 2.5e9
        if stair_hz[stair + 1] > 2.5e9
          let push_vtune = 0.2 + 0.1 * (stair + (2.5e9 - stair_hz[stair]) / (stair_hz[stair + 1] - stair_hz[stair]))
        end
      end
    end
  end
  let stair = stair + 1
end
set width=200
print stair_hz > stairs.dat
set push_found = "$&push_vtune"
echo push_vtune_v = $push_found

* PUSHING
* Four runs with vtune held at the crossing by the fixture's count mode: nominal, ibias at 105%,
* and the macro's own supply 30 mV up and down. The band pins and the bias generator keep their
* supplies. Each run starts from a reset, because an operating point solved after an alter
* starts from the last run's state and can land on a false one (tank nodes at 3.8 V). The post
* measures each run over its last 12 ns.
if push_vtune > 0
  alterparam band_counting = 1
  alterparam count_vtune = $push_found
  reset
  setplot const
  let bias_nominal = @ibias[dc]
  let bias_high = 1.05 * bias_nominal
  let supply_nominal = @vsupply[dc]
  let supply_high = supply_nominal + 0.03
  let supply_low = supply_nominal - 0.03

  save v(vtune) v(vdd) @ibias[current] v(xdut.tp) v(xdut.tn) v(outp) v(outn)
  tran 4p 60n 0 4p
  wrdata push_nominal.dat v(vtune) v(vdd) @ibias[current] v(xdut.tp) v(xdut.tn) v(outp) v(outn)

  reset
  alter ibias dc = $&bias_high
  save v(vtune) v(vdd) @ibias[current] v(xdut.tp) v(xdut.tn) v(outp) v(outn)
  tran 4p 60n 0 4p
  wrdata push_bias.dat v(vtune) v(vdd) @ibias[current] v(xdut.tp) v(xdut.tn) v(outp) v(outn)

  reset
  alter vsupply dc = $&supply_high
  save v(vtune) v(vdd) @ibias[current] v(xdut.tp) v(xdut.tn) v(outp) v(outn)
  tran 4p 60n 0 4p
  wrdata push_supply_high.dat v(vtune) v(vdd) @ibias[current] v(xdut.tp) v(xdut.tn) v(outp) v(outn)

  reset
  alter vsupply dc = $&supply_low
  save v(vtune) v(vdd) @ibias[current] v(xdut.tp) v(xdut.tn) v(outp) v(outn)
  tran 4p 60n 0 4p
  wrdata push_supply_low.dat v(vtune) v(vdd) @ibias[current] v(xdut.tp) v(xdut.tn) v(outp) v(outn)
end
.endc
.end

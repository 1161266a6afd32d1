acavco tank with pair, varactor and inductor, vtune sweep
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/acavco_inductor.spice
.include ../../cells/acavco_pair.spice
.include ../../cells/acavco_varactor.spice
.param vdd=1.8

* SUPPLY AND TUNING
Vdd ct 0 {vdd}
Vvt vtune 0 0.2

* CORE
Xind tp tn ct 0 acavco_inductor
Xpair tp tn tail 0 acavco_pair
Xvar tp tn vtune 0 acavco_varactor

* TAIL
* The ideal source sits under 0.3 V of fixed headroom, and the capacitor
* stands in for the tail device's drain.
Itail tail0 0 2m
Vhead tail tail0 0.3
Ctail tail 0 200f

* WIRE AND BUFFER LOADS
* From Magic's extraction of the drawn core (pair and varactor wiring and the wells) and the
* buffer's input capacitance: 141 fF to ground and 118 fF to vtune a side, 6.5 fF across the tank.
Cwp tp 0 141f
Cwn tn 0 141f
Cvp tp vtune 118f
Cvn tn vtune 118f
Ccross tp tn 6.5f

* START-UP NOISE
Inoise tp tn dc 0 trrandom(2 20p 0 1u)

.control
set num_threads=1
set rndseed=7
save tp tn tail vtune

foreach tag 02 05 09 12 16
  alter vvt dc = $tag/10
  tran 4p 40n 0 4p
  let vd = v(tp) - v(tn)
  let vox_tp = v(tp) - v(vtune)
  let vgs_a = v(tn) - v(tail)
  let vds_a = v(tp) - v(tail)
  meas tran t_start when vd=0 rise=1 td=28n
  meas tran t_stop when vd=0 rise=21 td=28n
  meas tran amp max vd from=30n to=40n
  meas tran vox max vox_tp from=30n to=40n
  meas tran vgs max vgs_a from=30n to=40n
  meas tran vds max vds_a from=30n to=40n
  let f = 20/(t_stop - t_start)/1e9
  echo f_v{$tag}_ghz = $&f
  echo amp_v{$tag}_v = $&amp
  echo vox_v{$tag}_v = $&vox
  echo pair_vgs_v{$tag}_v = $&vgs
  echo pair_vds_v{$tag}_v = $&vds
end
.endc
.end

acavco varactor, C-V of one side
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/acavco_varactor.spice
.param vdd=1.8

* BIAS
* Only side tp carries the AC drive. Side tn sits at the same DC level from
* its own source, so its current stays out of the measurement.
Vtp tp 0 dc {vdd} ac 1
Vtn tn 0 dc {vdd}
Vvt vtune 0 0
Xvar tp tn vtune 0 acavco_varactor

.control
set num_threads=1
save vtp#branch

* Loop vectors live in the const plot, because each AC run opens a new plot.
setplot const
let w = 2*pi*2.5e9
let step = 0

* NAMED POINTS
foreach tag 00 02 05 09 12 16 18
  alter vvt dc = $tag/10
  ac lin 1 2.5e9 2.5e9
  let c = real(-imag(i(vtp))/w*1e12)
  let q = real(imag(i(vtp))/real(i(vtp)))
  echo c_v{$tag}_pf = $&c
  echo q_v{$tag} = $&q
end

* WHOLE CURVE
echo vtune_v c_pf
setplot const
while step < 37
  let vg = step*0.05
  alter vvt dc = $&vg
  ac lin 1 2.5e9 2.5e9
  let c = real(-imag(i(vtp))/w*1e12)
  echo $&vg $&c
  setplot const
  let step = step + 1
end
.endc
.end

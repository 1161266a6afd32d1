* SIZING AND RECORD
* The pair's halves are read from the .noise vectors under the names that acavco.extracted gives
* them after the schematic (xpair_XMA and xpair_XMB), so the run stops with an error when the
* extraction names them otherwise or the schematic is simulated.
* ngspice goes on after a missing vector, so every vector that the deck reads by name is tested
* once the analysis that makes it has run, and the deck quits before its table sweep and its
* transient when one is missing.
.control
set num_threads=1

* TABLE AXES
* Volts of vgs and vds (the x and y inputs) and of the tail (z), wide enough for the swing at
* either vtune end. The record's extremes are checked against them after the transient.
let vgs_axis = -0.6 + 0.1 * vector(29)
let vds_axis = vgs_axis
let tail_axis = 0.5 + 0.2 * vector(8)
let axis_low = vgs_axis[0]
let axis_high = vgs_axis[length(vgs_axis) - 1]
let tail_low = tail_axis[0]
let tail_high = tail_axis[length(tail_axis) - 1]

* The table devices load their file at the first analysis, the band selection's included, so a
* flat one stands in until the real table is written, and the reset before the transient loads
* that.
let flat_axis = vector(3)
let flat_row = 0 * vector(3)
echo * flat table > pair_noise.table
echo 3 >> pair_noise.table
echo 3 >> pair_noise.table
echo 3 >> pair_noise.table
echo $&flat_axis >> pair_noise.table
echo $&flat_axis >> pair_noise.table
echo $&flat_axis >> pair_noise.table
let row_index = 0
while row_index < 9
  echo $&flat_row >> pair_noise.table
  let row_index = row_index + 1
end

source benches/band_select.ctl

* XSPICE devices otherwise cut trtol to 1 and shorten the transient's steps.
option xtrtol=7

* BALANCED POINT
* The nodes that the transient saves are tested here too.
op
set op_plot = $curplot
foreach vector v(xdut.tp) v(xdut.tn) v(xdut.xcore.tail) v(outp) v(outn) v(density_a) v(density_b)
  let found = 0
  let found = length($vector)
  if found < 1
    echo error: no vector $vector in the operating point
    quit 1
  end
end
if with_tail > 0
  let found = 0
  let found = length(v(tail_tap))
  if found < 1
    echo error: no vector v(tail_tap) in the operating point
    quit 1
  end
end
setplot const
let tail_balanced_v = {$op_plot}.v(xdut.xcore.tail)
let rail_balanced_v = 0.5 * ({$op_plot}.v(xdut.tp) + {$op_plot}.v(xdut.tn))
print tail_balanced_v
if with_tail > 0
  let tap_balanced_v = {$op_plot}.v(tail_tap)
  print tap_balanced_v
  alterparam tail_hold = $&tap_balanced_v
  reset
end

* TANK NOISE AND THE PAIR'S SHARE
* Referred to the tank as a differential current, as in pn_tran. What is not the pair (inductor,
* varactor, buffer) stays a stationary source across the tank (grest of noise_pair.inc).
noise v(xdut.tp, xdut.tn) inoise lin 1 $&carrier_hz $&carrier_hz 1
set tank_plot = $curplot
foreach vector onoise_spectrum inoise_spectrum onoise.m.xdut.xcore.xpair_xma.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xcore.xpair_xmb.msky130_fd_pr__nfet_01v8
  let found = 0
  let found = length($vector)
  if found < 1
    echo error: no vector $vector in the .noise of the tank
    quit 1
  end
end
let pair_squared = onoise.m.xdut.xcore.xpair_xma.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xcore.xpair_xmb.msky130_fd_pr__nfet_01v8^2
setplot const
let tank_gain = {$tank_plot}.onoise_spectrum / {$tank_plot}.inoise_spectrum
let tank_noise_pa = {$tank_plot}.inoise_spectrum * 1e12
let pair_noise_pa = sqrt({$tank_plot}.pair_squared) / tank_gain * 1e12
let rest_noise_pa = sqrt(tank_noise_pa^2 - pair_noise_pa^2)
print tank_noise_pa pair_noise_pa rest_noise_pa

* ONE HALF AT THE BALANCED POINT
* A half's noise reaches the tank halved while the other half conducts at the same gm, so
* pair_transfer (pair density over both halves' own) should read close to 0.25.
alter vhalfcopy_s dc = $&tail_balanced_v
alter vhalfcopy_g dc = $&rail_balanced_v
alter vhalfcopy_d dc = $&rail_balanced_v
noise v(halfcopy_sense) vhalfcopy_g lin 1 $&carrier_hz $&carrier_hz
set half_plot = $curplot
let found = 0
let found = length(onoise_spectrum)
if found < 1
  echo error: no vector onoise_spectrum in the .noise of the half copy
  quit 1
end
setplot const
let half_noise_pa = {$half_plot}.onoise_spectrum * 1e12
let pair_transfer = pair_noise_pa^2 / (2 * half_noise_pa^2)
print half_noise_pa pair_transfer
destroy $half_plot

* TAIL NOISE
* The copy's short-circuit noise at twice the carrier and at 1 MHz. The low-passed source is
* white at the 1 MHz density, and the band-pass source adds what it lacks of the density at
* 2 f0 after its low-pass. Each gain makes up for the hold's sinc, since the seed is held for
* noise_dt.
if with_tail > 0
  let tail_hz = 2 * carrier_hz
  noise v(tailcopy_sense) vtailcopy_tail lin 1 $&tail_hz $&tail_hz
  set tail_plot = $curplot
  let found = 0
  let found = length(onoise_spectrum)
  if found < 1
    echo error: no vector onoise_spectrum in the .noise of the tail copy at 2 f0
    quit 1
  end
  setplot const
  let tail_noise_pa = {$tail_plot}.onoise_spectrum * 1e12
  noise v(tailcopy_sense) vtailcopy_tail lin 1 1meg 1meg
  set tail_plot = $curplot
  let found = 0
  let found = length(onoise_spectrum)
  if found < 1
    echo error: no vector onoise_spectrum in the .noise of the tail copy at 1 MHz
    quit 1
  end
  setplot const
  let tail_noise_1mhz_pa = {$tail_plot}.onoise_spectrum * 1e12
  let hold = pi * 1e6 * noise_dt
  let gain = tail_noise_1mhz_pa * 1e-12 / sqrt(2 * noise_dt) * hold / sin(hold)
  alterparam tail_lowpass_gain = $&gain
  let hold = pi * tail_hz * noise_dt
  let low_at_band = sin(hold) / hold / sqrt(1 + (tail_hz / tail_lowpass_corner_hz)^2)
  let band_squared = tail_noise_pa^2 - (tail_noise_1mhz_pa * low_at_band)^2
  if band_squared < 0
    let band_squared = 0
  end
  let tail_band_pa = sqrt(band_squared)
  print tail_noise_pa tail_noise_1mhz_pa low_at_band tail_band_pa
  let gain = tail_band_pa * 1e-12 / sqrt(2 * noise_dt) * hold / sin(hold)
  alterparam tail_bandpass_gain = $&gain
end

* HALF NOISE TABLE
* One .noise run of the copy at each point. The table devices reload their file at every
* analysis, so the densities are kept until the sweep ends and then written as table3d wants
* them: the counts, the three axes, then for each tail voltage one row of vgs values for each vds.
let vgs_count = length(vgs_axis)
let vds_count = length(vds_axis)
let tail_count = length(tail_axis)
let density = vector(vgs_count * vds_count * tail_count)
let point = 0
let tail_index = 0
while tail_index < tail_count
  let source_v = tail_axis[tail_index]
  alter vhalfcopy_s dc = $&source_v
  let vds_index = 0
  while vds_index < vds_count
    let drain_v = source_v + vds_axis[vds_index]
    alter vhalfcopy_d dc = $&drain_v
    let vgs_index = 0
    while vgs_index < vgs_count
      let gate_v = source_v + vgs_axis[vgs_index]
      alter vhalfcopy_g dc = $&gate_v
      noise v(halfcopy_sense) vhalfcopy_g lin 1 $&carrier_hz $&carrier_hz
      set half_plot = $curplot
      setplot const
      let density[point] = {$half_plot}.onoise_spectrum * 1e12
      destroy $half_plot
      let point = point + 1
      let vgs_index = vgs_index + 1
    end
    let vds_index = vds_index + 1
  end
  let tail_index = tail_index + 1
end

echo * density of one half in pA/rtHz at the carrier > pair_noise.table
echo $&vgs_count >> pair_noise.table
echo $&vds_count >> pair_noise.table
echo $&tail_count >> pair_noise.table
echo $&vgs_axis >> pair_noise.table
echo $&vds_axis >> pair_noise.table
echo $&tail_axis >> pair_noise.table
let point = 0
while point < length(density)
  let row_end = point + vgs_count - 1
  let density_row = density[point, row_end]
  echo $&density_row >> pair_noise.table
  let point = point + vgs_count
end

* RECORD
* As pn_tran: 60 ns of start-up, then 10.14 us, 4 ps steps and trapezoidal integration.
let gain = rest_noise_pa * 1e-12 / sqrt(2 * noise_dt)
alterparam rest_gain = $&gain
alterparam noise_sigma = 0
reset
save v(outp) v(outn) v(xdut.tp) v(xdut.tn) v(xdut.xcore.tail) v(density_a) v(density_b)
tran 4p 10.2u 0 4p

* Steps of less than 1 fs occur in these records, which wrdata's usual ten digits print as one
* time and the post refuses, so pn.dat is written with sixteen digits. The cluster of such
* points that closes every record is left out.
set tran_plot = $curplot
let last = length(time) - 1
while time[last] - time[last - 1] < 1e-14
  let last = last - 1
end
let record_time = time[0, last]
let record_outp = v(outp)[0, last]
let record_outn = v(outn)[0, last]
setplot new
let time = {$tran_plot}.record_time
let outp = {$tran_plot}.record_outp
let outn = {$tran_plot}.record_outn
settype time time
settype voltage outp outn
setscale time
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata pn.dat v(outp) v(outn)
set numdgt=10
setplot $tran_plot

* INJECTED DENSITY
* pair_mean_pa is the pair's share of the tank density scaled by the cycle average of the
* halves' density against its balanced value. It is what a stationary source would inject for
* the same average, before the switching and the tank's sensitivity weight it.
let power = v(density_a)^2 + v(density_b)^2
meas tran power_mean avg power from=60n to=10.2u
let noise_ratio = power_mean / (2 * half_noise_pa^2)
let half_mean_pa = sqrt(0.5 * power_mean)
let pair_mean_pa = pair_noise_pa * sqrt(noise_ratio)
print half_mean_pa noise_ratio pair_mean_pa

* TABLE RANGE
let drain_a = v(xdut.tp) - v(xdut.xcore.tail)
let drain_b = v(xdut.tn) - v(xdut.xcore.tail)
let pair_low_v = vecmin(drain_a)
let pair_high_v = vecmax(drain_a)
if vecmin(drain_b) < pair_low_v
  let pair_low_v = vecmin(drain_b)
end
if vecmax(drain_b) > pair_high_v
  let pair_high_v = vecmax(drain_b)
end
let tail_min_v = vecmin(v(xdut.xcore.tail))
let tail_max_v = vecmax(v(xdut.xcore.tail))
print pair_low_v pair_high_v tail_min_v tail_max_v
if pair_low_v < axis_low or pair_high_v > axis_high or tail_min_v < tail_low or tail_max_v > tail_high
  echo error: the record leaves the half noise table, whose densities are then held at its edge
  quit 1
end
.endc

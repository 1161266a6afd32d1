acavco wake-up after a short idle that follows a long run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/acavco.spice
.include fixture.inc
.include noise.inc

.param vdd=1.8
.param vtune_nominal=0.94
.param idle=200n
.param en_idle={vdd}
.csparam idle_time={idle}

* CONTROLS
* The oscillator runs 60 ns from an operating point with en high, so the bypass window has long
* closed, then en is at en_idle for the idle time: low for the wake run, high for the reference,
* which runs 100 ns, as in the wake deck. The edges sit 15 ps off the noise source's grid, for
* the reason given in noise.inc.
ven en_source 0 pwl(0 {vdd} 60.015n {vdd} 60.115n {en_idle} {60.115e-9+idle} {en_idle} {60.215e-9+idle} {vdd})
vtune tune_source 0 {vtune_nominal}

.control
set num_threads=1
source benches/band_select.ctl

noise v(xdut.tp, xdut.tn) inoise lin 1 2.5g 2.5g
let tank_noise_pa = inoise_spectrum * 1e12
print tank_noise_pa
let sigma = inoise_spectrum / sqrt(2 * noise_dt)
alterparam noise_sigma = $&sigma
set noise_level = "$&sigma"
reset

set wr_singlescale
set wr_vecnames
save v(en) v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(xdut.nbias) i(vsupply) i(vbiassupply)
tran 4p 100n 0 4p
wrdata ref.dat v(en) v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(xdut.nbias) i(vsupply) i(vbiassupply)

* WAKE RUN
* The idle is stepped freely. The run pauses 20 ns after en falls, once the tank has died away,
* and holds the noise source at zero so that its breakpoints no longer bound the step. It pauses
* again 20 ns before en rises to restore the noise and the 4 ps step, and the record from there
* on is stepped as the reference is. The tran line gives no maximum step, because
* nostepsizelimit frees only a step that is left unset, and the record starts 1 ns before the
* first pause, because a stop fires only on a point that is kept.
* A trrandom source that is altered back steps again only from a forced breakpoint on its own
* grid, so it is restored 20 ps before a grid point at which the run pauses once more. The
* pauses are written out to six digits, so each is checked as written.
let stop = idle_time + 60.215e-9 + 300e-9
let quiet = 60.115e-9 + 20e-9
let first = quiet - 1e-9
let restart = (floor((idle_time + 60.215e-9 - 20e-9) / noise_dt) + 1) * noise_dt
let again = restart - 20e-12
set quiet_at = "$&quiet"
set again_at = "$&again"
set restart_at = "$&restart"
if $again_at - $quiet_at < 1e-9
  echo "error: rewake: an idle of $&idle_time s leaves no quiet stretch to step over"
  quit 1
end
if $restart_at - $again_at < 10e-12
  echo "error: rewake: the pauses at $again_at and $restart_at s are too close as written"
  quit 1
end
alterparam en_idle = 0
reset
stop when time = $quiet_at
stop when time = $again_at
stop when time = $restart_at
tran 4p $&stop $&first
set nostepsizelimit
alter @inoise[pwl] = [ 0 0 ]
resume
unset nostepsizelimit
alter @inoise[trrandom] = [ 2 $&noise_dt 0 $noise_level ]
resume
resume
wrdata wake.dat v(en) v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(xdut.nbias) i(vsupply) i(vbiassupply)
.endc
.end

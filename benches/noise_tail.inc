* TAIL NOISE
* The mirror's output noise as two seeded currents from the tap node to vss, in parallel with the
* mirror, each sized by the deck from .noise of tailcopy before its transient. The first is white
* at the copy's density at 1 MHz, flicker included, and low-passed at 200 MHz, where the mirror's
* own flicker would long have fallen off. It carries the pushing. The second is band-passed around
* twice the carrier with a Q of 4, which leaves 1/10,000 of it at 1 MHz, and makes up what the
* first lacks of the copy's density at 2 f0, where the pair turns it into phase noise. Together
* they give the copy's own density at 1 MHz and at 2 f0 (the tail_noise_1mhz_pa and tail_noise_pa
* that the deck prints). The band-pass also leaves a sixth of its density at f0 and a quarter at
* 3 f0.
.param tail_lowpass_gain=0
.param tail_bandpass_gain=0
.param tail_hold=0.9
.param two_pi=6.283185307179586  $ numparam has no pi
.param tail_lowpass_hz=200meg
.param tail_bandpass_q=4
.param tail_bandpass_ohm=1k
.csparam tail_lowpass_corner_hz={tail_lowpass_hz}

* The two tail seeds step half a step after the pair's seeds. On one grid, breakpoints of different
* sources drift apart by rounding alone over microseconds, and two that nearly meet stopped the run
* with a timestep too small (at 1.39 and 2.44 us at tt).
vseed_tail_lowpass seed_tail_lowpass 0 dc 0 trrandom(2 {noise_step} {noise_step / 2} 1)
rtail_lowpass seed_tail_lowpass tail_lowpass 1k
ctail_lowpass tail_lowpass 0 {1 / (two_pi * tail_lowpass_hz * 1k)}
gnoise_tail_lowpass tail_tap 0 tail_lowpass 0 {tail_lowpass_gain}

vseed_tail_bandpass seed_tail_bandpass 0 dc 0 trrandom(2 {noise_step} {noise_step / 2} 1)
rtail_bandpass seed_tail_bandpass tail_bandpass {tail_bandpass_ohm}
ltail_bandpass tail_bandpass 0 {tail_bandpass_ohm / (tail_bandpass_q * two_pi * 2 * carrier)}
ctail_bandpass tail_bandpass 0 {tail_bandpass_q / (two_pi * 2 * carrier * tail_bandpass_ohm)}
gnoise_tail_bandpass tail_tap 0 tail_bandpass 0 {tail_bandpass_gain}

* TAIL COPY
* A second core, enabled and biased like the macro, with its tank rails and vtune at 0 V so that
* its pair and varactors are off and add nothing. Its bank switches are off, with their holds on
* the reference diode as the bank drive sets them for a bit that is off. Its tap is held at
* tail_hold through a noiseless 1 ohm sense. It stays in the transient, idle, since a netlist .if
* breaks the kit's parameters in ngspice, and costs about as much time as the macro itself.
xtailcopy tailcopy_rail tailcopy_rail tailcopy_rail tailcopy_ibias tailcopy_nbias tailcopy_vdd 0 tailcopy_vdd 0
+ 0 0 0 0 tailcopy_ibias tailcopy_ibias tailcopy_ibias tailcopy_ibias tailcopy_vdd 0 acavco_core
vtailcopy_rail tailcopy_rail 0 0
vtailcopy_vdd tailcopy_vdd 0 {vdd}
itailcopy_bias tailcopy_vdd tailcopy_ibias 100u
rtailcopy_bias tailcopy_vdd tailcopy_ibias 10meg
ctailcopy_bias tailcopy_ibias 0 200f
ctailcopy_nbias tailcopy_nbias 0 10f
vtailcopy_tail tailcopy_tap 0 dc {tail_hold} ac 1
htailcopy tailcopy_sense 0 vtailcopy_tail 1

* TAP NODE
* The copy's short-circuit current at the pair's sources is the Norton noise of the mirror through
* its low-pass with the filter resistor's own noise, so it is sensed and injected at the tail, where
* the macro's own filter stands as the source's impedance. The deck holds the copy at the macro's
* balanced voltage of the same node.
vtail_tap xdut.xcore.tail tail_tap 0
vtailcopy_tap xtailcopy.tail tailcopy_tap 0

* TAIL NOISE
* The mirror's output noise near twice the carrier, a seeded current from the tail to vss in
* parallel with the mirror. The seed is high-passed at 100 MHz, so the run carries no tail noise
* at the offset itself, which would be pushing. The deck sets tail_gain from the short-circuit
* noise current of tailcopy's tail at twice the carrier, and tail_hold from the balanced tail.
.param tail_gain=0
.param tail_hold=0.9
vseed_tail seed_tail 0 dc 0 trrandom(2 {noise_step} 0 1)
ctail_pass seed_tail tail_pass 1p
rtail_pass tail_pass 0 1.5915k
gnoise_tail xdut.xcore.tail 0 tail_pass 0 {tail_gain}

* TAIL COPY
* A second core, enabled and biased like the macro, with its tank rails held at 0 V so that its
* pair is off and adds nothing. Its tail is held at tail_hold through a noiseless 1 ohm sense.
* It stays in the transient, idle, since a netlist .if breaks the kit's parameters in ngspice,
* and costs about as much time as the macro itself.
xtailcopy tailcopy_rail tailcopy_rail tailcopy_rail tailcopy_ibias tailcopy_nbias tailcopy_vdd 0 tailcopy_vdd 0 tailcopy_vdd 0 acavco_core
vtailcopy_rail tailcopy_rail 0 0
vtailcopy_vdd tailcopy_vdd 0 {vdd}
itailcopy_bias tailcopy_vdd tailcopy_ibias 100u
rtailcopy_bias tailcopy_vdd tailcopy_ibias 10meg
ctailcopy_bias tailcopy_ibias 0 200f
ctailcopy_nbias tailcopy_nbias 0 10f
vtailcopy_tail xtailcopy.tail 0 dc {tail_hold} ac 1
htailcopy tailcopy_sense 0 vtailcopy_tail 1

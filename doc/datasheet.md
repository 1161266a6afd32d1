# acavco datasheet

acavco is a 2.5 GHz differential LC VCO for the reference PLL of a 2.5 Gb/s optical-link transceiver, on sky130A. It covers 2.40 to 2.60 GHz at every corner with vtune from 0.2 to 1.6 V at a coarse band code that the PLL selects, drives the divider through a CML buffer, and wakes from idle in under 250 ns, so the PLL can be powered down between bursts.

Every figure below comes from ngspice at the four sign-off corners with the extracted core (pair, varactors, bank and tail mirror with its filter as drawn, parasitic capacitance included) and the schematic enable gates, bank drive, buffer and lumped coupled inductor, at the band code that each run selects for itself. They are taken from the sign-off run named in the README (build/signoff/acavco, report.json and each bench's post.log or command.log). Phase noise comes from the Python model, since ngspice has no periodic noise analysis. It is an estimate from .noise of the whole circuit held at 32 phases of its steady cycle, weighted by the tank's sensitivity. The plots are written by `make plots` (acavco/plots.py) from a local sign-off run of commit 66eca58, whose figures equal the CI run's in every printed digit; the tuning family comes from `make codes` on an earlier circuit, as stated below it.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.80 | 1.98 | V |
| Temperature | 0 | 27 | 85 | C |
| Bias current into ibias | | 100 | | uA |
| ibias present before en rises | 100 | | | us |
| vtune | 0.2 | | 1.6 | V |
| Load on outp and outn, each | | 30 | | fF |

The sign-off corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, 0 C), ss_hot (ss, 1.62 V, 85 C) and ff_hot (ff, 1.98 V, 85 C), with high resistor and capacitor corners at ss and low ones at ff.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | supply and tank centre tap |
| vss | ground | 0 V | |
| en | input | 1.8 V CMOS | high runs the oscillator |
| vtune | input | 0.2 to 1.6 V | frequency control, gate load only |
| ibias | input | 100 uA into the pin | reference current from the PLL bias generator |
| outp, outn | output | CML | to the divider |
| band0 to band3 | input | 1.8 V CMOS, static during a count | coarse band code, band3 the most significant bit, 15 with every bank unit on |

## Performance

| Parameter | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Selected band code | 3 | 3 | 3 | 2 |  |
| Frequency at vtune 0.2 V | 2.339 | 2.340 | 2.329 | 2.363 | GHz |
| Frequency at vtune 1.6 V | 2.689 | 2.678 | 2.685 | 2.642 | GHz |
| vtune at 2.40 GHz | 0.707 | 0.498 | 0.646 | 0.865 | V |
| vtune at 2.60 GHz | 1.282 | 1.081 | 1.176 | 1.491 | V |
| Tuning gain at 2.50 GHz | 381 | 366 | 415 | 378 | MHz/V |
| Least tuning gain in the band | 277 | 258 | 292 | 143 | MHz/V |
| Peak of the tuning curve | 2.689 | 2.683 | 2.685 | 2.642 | GHz |
| vtune of the peak | 1.6 | 1.5 | 1.6 | 1.6 | V |
| Tank swing, differential, at vtune 0.94 V | 2.22 | 2.45 | 1.93 | 1.89 | Vpp |
| Output swing, differential, least over the sweep | 1265 | 1388 | 1419 | 1125 | mVpp |
| Supply current, enabled | 3.51 | 3.51 | 3.49 | 3.51 | mA |
| Power, enabled, with the 100 uA bias branch | 6.50 | 5.84 | 5.82 | 7.16 | mW |
| Supply current, disabled |  |  |  | 0.94 | uA |
| Tail node swing at 2 f0, near 2.50 GHz | 51 | 56 | 59 | 41 | mV peak |
| Tank common-mode swing at 2 f0, near 2.50 GHz | 59 | 65 | 55 | 47 | mV peak |
| Duty cycle over 30 mismatch samples | 49.8 to 50.3 | 49.8 to 50.2 | 49.7 to 50.3 | 49.7 to 50.3 | % |
| Codes selected over the 30 mismatch samples | 3 | 3 | 3 | 2 | |

The specification states power at tt only (14 mW at most) and disabled current at ff_hot only (5 uA at most). Every one of the 30 mismatch samples starts at every corner, and each selects the same code as its corner's nominal run. In the mismatch run the fingers of each varactor array share one draw, which overstates the varactor's part of the duty-cycle spread.

The curve is monotonic across the band at every corner at its selected code. At ss_cold the pfet varactors reach accumulation at the tank's troughs near the top of vtune, so the curve turns over at 1.5 V, at 2.683 GHz, 33 MHz above the 2.65 GHz that the own row band_peak_cold asks and 83 MHz above the band. At ff_hot the curve is flat near the band's bottom, where the varactor is still in inversion at vtune 0.8 V, so the least gain inside the band is 143 MHz/V there.

With the code selected, the band lies at vtune 0.50 V (ss_cold, 2.40 GHz) to 1.49 V (ff_hot, 2.60 GHz), and the loop must be stable for a tuning gain of 143 MHz/V at least inside the band and 366 to 415 MHz/V at 2.50 GHz.

![Tuning curves at the selected codes](tuning.png)

The inductor is a centre-tapped coil whose halves couple with k = 0.6, so its common-mode inductance is 0.31 nH (block bench inductor_ac, 26 GHz self-resonance with its own 60 fF a side) and the tank's common mode rings near 2 f0 with the pair's second harmonic. The tail node and the common mode then swing by 41 to 65 mV at 2 f0 (tune bench, at the vtune step nearest 2.50 GHz), where the tail swung by 118 to 125 mV before the tail filter. On the single-varactor core the coupling made the transistors' frequency at a given vtune 1.4% lower and the tank swing 11% smaller than with uncoupled halves: at tt and vtune 0.94 V the wake bench gave 2.464 GHz and 2.00 Vpp with k = 0.6 (CI run of commit 8813628), and 2.498 GHz and 2.24 Vpp on a copy of commit 2cc6d55 with the coupling removed and each half at 2.5 nH (`signoff sim signoff/acavco.toml wake --corner tt`).

## Band selection

The bank adds 15 steps of about 0.85% of frequency to the varactor's range, and the PLL selects the code before it locks. The procedure below is the one every testbench runs (benches/band_select.ctl), and every figure in this datasheet is taken at the code that it selects at its corner:
1. With en high, hold vtune at 0.2 V and count the output frequency at code 3, then hold vtune at 1.6 V and count again. Do the same at code 12. The code and vtune may change with en high between counts. Each count starts no sooner than 250 ns after the code or vtune changes, or after en rises.
2. Take 1/f^2 as linear in the code between the two codes at each vtune end, and predict f(0.2 V) and f(1.6 V) for every code.
3. Choose the code whose smaller margin (2.40 GHz less f(0.2 V), and f(1.6 V) less 2.60 GHz) is largest, and count it at both ends.
4. From those two counts and the step per code of step 2, predict the neighbour on the side of the smaller margin. If its smaller margin is predicted larger, count it too, and keep whichever of the two has the larger counted smaller margin.

The selection counts at most eight times. The band is judged at vtune 1.6 V and not at the curve's peak, because a loop that overshoots the band's top must not meet the falling side of the curve. Each count in our testbenches starts the oscillator from its operating point and measures eight periods from 8 ns, so a selection takes at most 104 ns of oscillation, of which at most 52 ns with vtune at 0.2 V (39 ns in every selection of the sign-off run, which counted no neighbour). Counts started a few ns after a code change with en high selected a code that misses the band at the slow corners and at tt with 1.62 V and 85 C. Those were runs of the whole macro with the extracted core, made outside the project's benches, which cannot show it. A counter in the PLL may count longer for resolution, and its waits and counts at 0.2 V take the varactor's oxide to the stress stated below.

| Band selection | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Selected code | 3 | 3 | 3 | 2 |  |
| Counted frequency at vtune 0.2 V | 2.3388 | 2.3401 | 2.3293 | 2.3636 | GHz |
| Counted frequency at vtune 1.6 V | 2.6874 | 2.6765 | 2.6836 | 2.6415 | GHz |
| Margin under 2.40 GHz at 0.2 V | 61.2 | 59.9 | 70.7 | 36.4 | MHz |
| Margin over 2.60 GHz at 1.6 V | 87.4 | 76.5 | 83.6 | 41.5 | MHz |
| Counts | 6 | 6 | 6 | 6 |  |
| Off bank switches, peak drain-to-gate over the counts | 1.64 | 1.73 | 1.66 | 1.49 | V |

Every mismatch sample and every run of the other benches selected the same code as the band bench at its corner. The code step is about 0.85% of frequency near the selected codes. The drawn bank's capacitance across each switch makes the step about a fifth smaller than the schematic's 1.1% (design notes). The tail filter lowered the frequency at a given code by one to two steps, since the tail no longer swings at 2 f0 and the swing grew, so each corner now selects a code one or two below its code before the filter (5, 4, 4 and 4).

![Tuning curves of every code at tt and ff_hot](tuning_family.png)

The curves of every code at every corner, with the tuning gain and the pushing by the bias current and by vdd at 2.50 GHz, are in doc/codes_figures.md, from `make codes` outside CI on the circuit of commit 3675cb6, before the tail filter (64 runs, 87 core-minutes; tt at code 4 was run again after the fix of its deck's count, design notes). At 2.50 GHz the gain over every code that crosses it and every corner lay between 121 and 386 MHz/V on that circuit. `make codes` has not been run on the filtered core.

## What the bank bought

The single-varactor core (232 varactor fingers a side, pair 100.8 um a half, no bank) is quoted from the CI run of commit 8813628 and the bank's core from the CI run of commit 9f1e31e, before the tail filter and the freed drive runs.

| At 2.50 GHz unless stated | Single varactor | With the bank | Unit |
|---|---|---|---|
| Tuning gain on transistors, least to greatest over the corners | 609 to 651 | 347 to 379 | MHz/V |
| Least tuning gain in the band | 493 | 96 | MHz/V |
| Supply pushing (model) | -755 to -805 | -362 to -466 | MHz/V |
| Supply density for a term 6 dB under the tank's, worst corner | 1.1 | 1.47 | nV/rtHz |
| Tuning-line term with 200 ohm, worst corner | -119.3 | -123.9 | dBc/Hz |
| AM-to-PM term, worst corner | -124.4 | -130.9 | dBc/Hz |
| Phase noise at 2.50 GHz, worst corner | -112.4 | -115.5 | dBc/Hz |
| Phase noise, the row's figure (worst point), worst corner | -111.6 | -112.3 | dBc/Hz |
| Phase noise, the row's figure at tt (the stretch row) | -112.4 | -113.2 | dBc/Hz |
| Model against transistors, worst error | 1.35 | 0.94 | % |
| Start-up loop gain at ss_hot, selected code (single varactor: least over the band) | 2.44 | 3.48 | |
| Enabled power at tt | 6.52 | 6.48 | mW |
| Core area | 17,794 | 21,430 | um2 |

The bank cut the tuning gain and the supply pushing by 40 to 45%, and took the tuning-line and AM-to-PM terms 4 to 6 dB down, so the tail's noise near 2 f0 then set the phase noise at 2.50 GHz. The worst point moved only 0.7 dB, because it lies at the top of vtune, where the varactor's swing still carries it into inversion. In that run the goals of 350 MHz/V, -113 dBc/Hz and 2.5 nV/rtHz at every corner were each met at one to three corners only.


## What the tail filter bought

The mirror's output device reaches the pair's sources through a low-pass: 25 ohm of res_high_po (eight strips) from its drain to the sources and 12.8 pF of MIM (four 40 um units) from its drain to vss, a pole at 490 MHz. Near 2 f0 the capacitor shorts the mirror's noise at its drain, and what reaches the tail node is mostly the resistor's own noise current, shared with the tail node's capacitance. At 1 MHz the capacitor is open and the resistor sits in series with the mirror's output resistance, so the tail's noise at the offset, which pushes the frequency, is unchanged. The resistor drops 50 mV, and the degeneration is kept. The comparison with a capacitor from the tail node to vss and with a 50 ohm filter paid for by a smaller degeneration is in the design notes.

Before is the CI run of commit 9f1e31e, and after is the sign-off run named in the README, which also has the model's drive runs with the common mode free.

| Before / after the filter | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Tail near 2 f0 at 2.50 GHz | -121.2 / -127.7 | -123.3 / -128.9 | -119.8 / -124.9 | -118.5 / -125.6 | dBc/Hz |
| Pair, phase part, at 2.50 GHz | -125.8 / -123.5 | -127.1 / -125.1 | -122.4 / -120.2 | -123.1 / -120.5 | dBc/Hz |
| Phase noise at 2.50 GHz | -117.4 / -118.7 | -119.0 / -119.8 | -115.5 / -116.0 | -115.5 / -116.7 | dBc/Hz |
| Phase noise, worst of the eight points | -113.2 / -117.6 | -114.1 / -117.4 | -114.2 / -116.0 | -112.3 / -115.2 | dBc/Hz |
| Amplitude at 2.50 GHz, differential peak (model) | 0.88 / 0.90 | 0.95 / 0.96 | 0.76 / 0.75 | 0.79 / 0.80 | V |
| Tail noise current at 1 MHz | 15.7 / 15.7 | 13.8 / 13.6 | 14.3 / 14.0 | 17.8 / 17.7 | pA/rtHz |
| Start-up loop gain, every unit on | 3.82 / 3.82 | 4.18 / 4.18 | 2.77 / 2.76 | 3.01 / 3.01 |  |
| Drop of the tail's term | 6.5 | 5.5 | 5.2 | 7.1 | dB |
| Mirror's saturation margin, balanced point / running cycle, least | 380 / 582 | 137 / 358 | 93 / 250 | 624 / 777 | mV |

The tail's term fell by 5.2 to 7.1 dB, so the goal of 6 dB under its earlier figure at every corner is met at tt and ff_hot and missed at ss_cold and ss_hot. The pair's term rose by 2.0 to 2.6 dB, since the held tail lets the half in triode load the tank more at the peaks, and the tail's term is now under the pair's and the inductor's at every corner. Phase noise at 2.50 GHz is -116.7 to -119.8 dBc/Hz at tt, ss_cold and ff_hot and -115.997 at ss_hot, so the goal of -116 at every corner is missed at ss_hot by 0.003 dB, and the worst of the model's points improved by 1.8 to 4.4 dB, partly from the drive runs' common mode. The mirror's saturation margin is least at ss_hot at the balanced point, 93 mV against the 50 mV of the own row mirror_margin; over the running cycle the tail's mean sits higher and the margin is larger.

## Phase noise

The Python model (acavco/model.py) estimates phase noise at 1 MHz at five vtune points from 0.2 to 1.6 V and at the vtunes that give 2.40, 2.50 and 2.60 GHz on its own curve, at each corner. The specification's figure is the worst of those points. The model bench makes its inputs at the same corner: a C-V run of one varactor finger, an AC run of the inductor, drive runs of everything else on the tank, the operating point, AC and .noise of the whole circuit at each point, and at each point a weighting run. The drive runs force the tank's differential voltage across the whole circuit with the coil in place, so its common mode rings at 2 f0 as it does running, and take the current of the rest of the tank as the source's current less the coil's. Each lasts 36 periods, and its last five periods must agree with the five before to 1e-3 in admittance and tail current. The weighting run forces the tank's differential voltage to the model's own amplitude and frequency with the coil in place and the common mode free, samples the tank and tail nodes at 32 phases of one cycle, and takes .noise of the circuit held at each of them. The pair's noise is weighted by the tank's phase sensitivity (sin^2 of the tank's phase) for the tank terms and by its amplitude sensitivity (cos^2) for AM-to-PM. The tail's noise near 2 f0 reaches the carrier through the 2 f0 component of the pair's steering. The terms at 1 MHz are:
- pair: the devices on the tank, weighted over the cycle, phase part;
- tail near 2 f0: the mirror's noise at 2 f0, steered by the switching pair;
- inductor: the coil's series loss;
- varactor resistance: the varactor's channel and gate resistance from the drawn geometry, which the kit's card lacks;
- substrate: the loss behind the varactor wells' junction capacitance (51 fF a side, 295 ohm through the well and the substrate to the p-tap ring) and the pair's drains (31 fF, 133 ohm), from the drawn geometry and the kit's sheet figures (n-well 950 ohm/sq, substrate 4.4 kohm/sq), 0.11 mS differential at 2.50 GHz;
- tuning line: the model's tuning gain times the noise at the vtune pin, with the testbench's 200 ohm;
- pushing: the tail's noise current at the offset, flicker included, times the model's df/dI;
- AM-to-PM: the amplitude parts of every noise above through the model's df/d(ln A), with the amplitude relaxing at f_sigma.

The bank's devices (MIMs, switches, hold resistors and their drive) are a block of their own in the noise split, and they reach the tank directly. They carry 0.25 to 0.44% of the tank's noise at 2.50 GHz.

| At 1 MHz offset | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Worst of the eight points (the row's figure) | -117.6 | -117.4 | -116.0 | -115.2 | dBc/Hz |
| vtune of the worst point | 1.25 | 0.95 | 0.90 | 1.60 | V |
| At 2.40 GHz | -120.2 | -120.9 | -117.2 | -118.2 | dBc/Hz |
| At 2.50 GHz | -118.7 | -119.8 | -116.0 | -116.7 | dBc/Hz |
| At 2.60 GHz | -118.1 | -117.4 | -116.0 | -115.7 | dBc/Hz |
| Worst point with the noise at the balanced point | -114.4 | -113.8 | -112.7 | -112.6 | dBc/Hz |
| vtune for 2.40 / 2.50 / 2.60 GHz (model) | 0.64 / 0.95 / 1.16 | 0.44 / 0.71 / 0.95 | 0.62 / 0.89 / 1.12 | 0.81 / 1.19 / 1.42 | V |

At 2.50 GHz the terms are:

| At 1 MHz offset, 2.50 GHz | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Pair, phase part | -123.5 | -125.1 | -120.2 | -120.5 | dBc/Hz |
| Tail near 2 f0 | -127.7 | -128.9 | -124.9 | -125.6 | dBc/Hz |
| Inductor | -126.0 | -127.4 | -122.8 | -123.3 | dBc/Hz |
| Varactor resistance | -131.5 | -132.5 | -128.6 | -130.6 | dBc/Hz |
| Substrate | -136.7 | -137.7 | -134.3 | -134.9 | dBc/Hz |
| Tuning line (200 ohm) | -124.4 | -124.6 | -123.2 | -124.8 | dBc/Hz |
| AM-to-PM, all amplitude parts | -138.5 | -142.2 | -132.9 | -131.7 | dBc/Hz |
| AM-to-PM, the pair's amplitude part alone | -140.9 | -144.7 | -135.4 | -133.8 | dBc/Hz |
| Sum | -118.7 | -119.8 | -116.0 | -116.7 | dBc/Hz |
| Sum with the noise at the balanced point | -115.4 | -116.0 | -112.9 | -114.0 | dBc/Hz |
| Figure of merit with the core's power | 181.1 | 182.7 | 178.9 | 178.7 | dB |
| Core power (tail current from vdd) | 3.60 | 3.23 | 3.23 | 3.97 | mW |

| Densities and gains at 2.50 GHz | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Pair noise at the balanced point (.noise) | 13.4 | 13.3 | 14.6 | 13.8 | pA/rtHz |
| Pair noise, phase part | 6.1 | 5.4 | 7.3 | 7.6 | pA/rtHz |
| Pair noise, amplitude part | 7.5 | 6.7 | 8.2 | 8.9 | pA/rtHz |
| Tail noise at 2 f0, referred to the tail node | 25.6 | 23.0 | 25.9 | 29.8 | pA/rtHz |
| Tail noise at 2 f0, phase part at the tank | 3.8 | 3.5 | 4.3 | 4.2 | pA/rtHz |
| Tail noise current at 1 MHz | 15.7 | 13.6 | 14.0 | 17.7 | pA/rtHz |
| Bank's share of the tank's noise | 0.21 | 0.27 | 0.33 | 0.19 | % |
| Substrate conductance, differential | 0.107 | 0.107 | 0.107 | 0.106 | mS |
| Tank parallel resistance, all losses | 581 | 622 | 496 | 523 | ohm |
| Amplitude, differential peak (model) | 0.90 | 0.96 | 0.75 | 0.80 | V |
| Tuning gain (model) | 471 | 477 | 490 | 407 | MHz/V |
| df/d(ln A) | 19 | 15 | 30 | 36 | MHz |
| Varactor Q | 13.5 | 12.9 | 11.3 | 18.1 |  |
| Supply noise density for a term 6 dB under the tank's | 1.47 | 1.24 | 2.03 | 2.30 | nV/rtHz |
| Loop-filter noise resistance for a term equal to the tank's | 521 | 405 | 833 | 1069 | ohm |
| Start-up loop gain, selected code, vtune 0.2 V | 4.56 | 5.09 | 3.42 | 3.56 |  |
| Start-up loop gain, every unit on, vtune 0.2 V | 3.82 | 4.18 | 2.76 | 3.01 |  |
| Frequency with every unit on, vtune 0.2 V | 2.093 | 2.051 | 2.045 | 2.134 | GHz |

The figure of merit is -L + 20 log(f0/df) - 10 log(P/1 mW) at 2.50 GHz and 1 MHz, with P the tail current drawn from vdd through the coil. The limit is -108 dBc/Hz at every corner, met with 7.2 dB to spare at ff_hot. The bank's goal, -113 dBc/Hz at every corner, is now met at every corner, and so is the stretch target, -115 dBc/Hz at tt (-117.6).

At 2.40, 2.50 and 2.60 GHz the worst figure is -115.7 dBc/Hz (ff_hot, 2.60 GHz), and at 2.50 GHz the figure is -116.0 to -119.8 dBc/Hz. The worst points lie at vtune 0.90 V (ss_hot) to 1.6 V (ff_hot, above the band). The pair's term is the largest of the tank's terms at every corner at 2.50 GHz, and the tail's near 2 f0 is now under the inductor's.

The model's pushing term is far below what the transistors' bias pushing gives. The model takes df/dI from its drive runs at 5% more bias with the tank's DC level held, while on transistors the frequency at the 2.50 GHz crossing falls as ibias rises, at every code and corner of the per-code table (doc/codes_figures.md, `make codes` on the circuit before the tail filter: -3.25 MHz for ibias raised by 5% at tt, code 3). The phase-noise totals of this section, and the plot below, whose tail pushing curve is the model's, therefore leave that pushing out. No run of the project has yet set the transistors' pushing against the tail's noise.

The start-up loop gain with every bank unit on is the model's small-signal loop gain at vtune 0.2 V and code 15, where the tank runs lowest (2.05 to 2.14 GHz) and the coil's loss is highest. It is 2.76 at ss_hot, under the 3 that the pair was widened for (own row loop_gain_all_on, on the open list), and 3.01 to 4.18 at the other corners. At the selected codes it is 3.42 or more. Every transistor bench starts at every corner, all 30 mismatch samples and the core's own row with every unit on included.

![Phase noise against offset, worst corner](phase_noise.png)

The kit's pfet_01v8 card has no channel or gate resistance, and the extraction gives the wells' capacitance to the substrate as an ideal capacitor, so no transistor bench sees either loss. The model adds both from the drawn geometry. At 2.50 GHz the varactor's Q is 11 to 18, and with the substrate the tank's parallel resistance is 496 to 622 ohm. The model's tuning gain is higher than the transistors' for the same reason (471 against 381 MHz/V at tt). A PLL should allow for both.

## The model against the transistors

With the varactor's and the substrate's resistance left out, as in the kit's card and the extraction, the model's frequency agrees with the whole circuit's transient (extracted core, agree bench, both at the code that the agree bench selects) within 0.85% at every corner, at vtune 0.2, 0.55, 0.9, 1.25 and 1.6 V and at the band bottom (2.40 GHz on the model's curve). The drive runs force only the tank's differential voltage with the coil in place, so the common mode rings at 2 f0 in them as it does in the circuit. Freeing the common mode took the error from 0.67 to 0.94% to 0.32 to 0.56% on the circuit before the filter (agree bench at each corner on the circuit of commit 1864b67 with the model of commit 75b8090, outside CI). With the filter it reads 0.59 to 0.85%, so the goal of 0.5% is missed at every corner. Two causes remain: the drive runs are taken at 2.5 GHz at vtune 0.2 V alone, while the capacitance of the rest of the tank changes with frequency once the common mode is free (886 to 896 fF from 2.34 to 2.65 GHz at tt), and at the top of vtune the model's amplitude is 1 to 5% above the transistors', where the frequency depends most on it. Drive runs at each point's own vtune and frequency would take both out.

| Agreement | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Worst frequency error over the six points | 0.78 | 0.85 | 0.59 | 0.76 | % |
| vtune of the worst error | 1.25 | 1.60 | 0.90 | 1.25 | V |

Long transients check the weighting at tt, outside CI (`make pncheck`, decks benches/pn_tran*.sp). Devices are silent in transient, so seeded sources are the only noise in each run, which records 10.2 us (about 25,000 cycles) and takes phase noise from its zero crossings and from the spectrum of its phase (acavco/jitter.py). In the pair run each half of the pair carries its own seeded current from drain to tail, scaled at every step by that half's .noise density at its instantaneous vgs, vds and tail voltage (a table from .noise runs of one half), and the rest of the tank's .noise density (4.6 pA/rtHz: inductor, varactor, buffer) stays a stationary source across the tank. The tail run adds two seeded currents at the pair's sources, sized from the short-circuit noise current there of a copy of the core whose pair is off, which is the mirror's noise through its low-pass together with the filter resistor's own: one white at its density at 1 MHz (15.5 pA/rtHz at tt, flicker included, so it pushes the frequency) and one band-passed around 2 f0 that makes up its density there (25.6 pA/rtHz, the model's figure at 2 f0 as well). The model's figures beside them are on the kit's card, with no varactor or substrate resistance, since the transient has neither.

| Filtered core at tt, 1 MHz offset | Transient, crossings | Transient, spectrum | Model, phase part alone | Model, with AM-to-PM |
|---|---|---|---|---|
| Pair and tail, vtune 0.915 V (2.465 GHz); model at its 2.50 GHz point (0.949 V) | -123.3 | -123.4 | -122.8 | -122.6 |

No run on the filtered core has yet recorded the whole 10.2 us. Five runs of `signoff sim signoff/acavco.toml pn_tran_tail --corner tt --at vtune_nominal=0.915`, one thread each, were made on the circuit of the CI run above:
- decks of commit e5a20a5, seeds every 21 ps: stopped at 1.39 us with "timestep too small";
- decks of commit a6b2bb9, seeds every 19 ps: stopped at 2.44 us in the same way; seeds every 23 ps: stopped by hand after 53 minutes to free its core;
- decks of commit 0836537, with the tail's two seeds half a step after the pair's: seeds every 23 ps stopped at 7.62 us with "timestep too small", and seeds every 21 ps had not finished when the bench's 90 minutes ran out, so it left no record.

The figures in the table come from the 7.62 us record of the 23 ps run of commit 0836537, which acavco.jitter refuses at 1 MHz because it holds fewer than ten periods of the offset. They were taken by acavco.jitter's own routine at 2 MHz, which the record holds, and carried to 1 MHz as 1/f^2 (6.0 dB): -129.3 and -129.4 dBc/Hz at 2 MHz. That evaluation was made by hand, outside `make pncheck`. The transient sits 0.7 to 0.8 dB under the model's weighted figure with AM-to-PM, at a vtune 34 mV lower. The cause of the stops is not found; they come at a different time for each seed step and grew later with the tail's seeds off the pair's grid (doc/design_notes.md).

Earlier runs on the single-varactor core, before the bank and the filter:

| Run at tt, 1 MHz offset | Transient, crossings | Transient, spectrum | Model, phase part alone | Model, with AM-to-PM |
|---|---|---|---|---|
| Pair following its conduction, rest stationary, vtune 0.94 V (2.464 GHz) | -123.8 | -123.9 | -125.2 | -123.7 |
| Pair and tail, vtune 0.94 V | -120.9 | -120.6 | -120.8 | -119.7 |
| Pair following its conduction, rest stationary, vtune 1.6 V (2.766 GHz, the worst point) | -121.7 | -123.5 | -125.1 | -116.9 |
| Pair and tail, vtune 1.6 V | no figure | no figure | -120.7 | -113.2 |
| Stationary tank noise from .noise at the balanced point, vtune 0.94 V, uncoupled coil (commit 4ca33ac) | -116.9 | -116.8 | | -117.5 |

Those runs were made by `make pncheck` on the decks of commit 21b5e31, with the circuit of commit def8c1e (the coupled coil, with the pair and the buffer switch before their repairs), one thread each: 1994 s (pair, 0.94 V), 2314 s (pair, 1.6 V) and about 4160 s (pair and tail). Both pair-and-tail runs ended with records whose time did not rise strictly, which acavco.jitter refuses. The one at 0.94 V was read after dropping those points; the one at 1.6 V then gave ten times the expected number of cycles, so no figure is given for it. The stationary runs on that circuit were not completed, so the stationary row is the earlier run on the uncoupled coil. At 0.94 V the transients agreed with the model's weighted figure with AM-to-PM within 0.1 dB (pair) and 1.2 dB (pair and tail, the transient lower). At 1.6 V, where AM-to-PM led, the pair run was 4.8 dB under the model's figure with AM-to-PM. Flicker, pushing and the tuning line were in none of those runs.

## Schematic to extraction

The extracted core runs 5.6% (vtune 0.2 V) to 7.0% (1.6 V) lower in frequency than its schematic at tt, both at the code that the extracted core selects (code 3), in the shift bench of the sign-off run named in the README, which runs in every sign-off (own row extraction_shift, -8.5% at least). Its extraction holds 2,824 fF of capacitance. The core is 276.1 by 103.5 um (28,571 um2), the 20 pF MIM, the tail filter and the bank included.

## Wake-up

en may rise at any time once ibias has been present for 100 us. The tail and buffer switches close within about 1 ns, and a bypass switch lets the reference diode recharge the tail gates while the 20 pF filter capacitor is held apart, for 0.5 to 0.8 us after the rise. The window restarts in full after any idle, however short.

| Parameter | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Amplitude at 250 ns over final, from a long idle | 0.991 | 0.988 | 0.987 | 0.993 | 0.9 at least |
| Frequency error at 250 ns, from a long idle | 0.035 | 0.099 | 0.037 | 0.006 | 0.5% at most |
| Amplitude at 250 ns, worst after idles of 50 ns to 3 us | 0.992 | 0.989 | 0.987 | 0.993 | 0.9 at least |
| Frequency error at 250 ns, worst after idles of 50 ns to 3 us | 0.034 | 0.091 | 0.036 | 0.006 | 0.5% at most |
| Tail-gate offset at 250 ns | -6.0 | -9.0 | -9.8 | -4.4 | mV |
| Tail-gate recovery time constant after en rises | 41 | 59 | 46 | 32 | ns |

![Wake-up at tt](wake.png)

After the window closes, the tail gate moves to its settled value through the 500 kohm filter resistor, with a time constant of about 10 us. This shifts the frequency by about 0.1% at most, at ss_cold. The bank's switch nodes are held from the reference diode through any idle, so they draw no charge at wake-up.

## Device stress

The varactor's oxide carries vdd plus half the tank swing less vtune. With vtune at the bottom of its range this passes the 1.95 V range of the pfet_01v8 model at tt, ss_cold and ff_hot. Inside the band it never does. An off bank switch has its gate at vss and its nodes at the reference diode's voltage, swinging with the tank through the MIM, so its drain-to-gate voltage peaks at 1.73 V at most over the band selection's counts. The band selection holds vtune at 0.2 V for its low counts, three of 13 ns each in the testbenches and four with a neighbour, and over those counts the varactor's peak passes 1.95 V at tt, ss_cold and ff_hot (2.01 to 2.22 V), as the last two rows give. A PLL holds the overstress for its waiting and counting time at 0.2 V, each time it selects the band.

| Parameter | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Varactor gate-to-channel peak at vtune 0.2 V | 2.12 | 1.99 | 1.84 | 2.21 | V |
| vtune from which the varactor stays within 1.95 V | 0.4 | 0.3 | 0.2 | 0.5 | V |
| Off bank switches, peak drain-to-gate | 1.64 | 1.73 | 1.66 | 1.49 | V |
| Pair peak Vgs | 1.26 | 1.32 | 1.14 | 1.09 | V |
| Pair peak Vds | 1.26 | 1.32 | 1.14 | 1.09 | V |
| Varactor gate-to-channel peak over the selection's counts at vtune 0.2 V | 2.13 | 2.01 | 1.87 | 2.22 | V |
| Length of the selection's counts at vtune 0.2 V, in the testbenches | 39 | 39 | 39 | 39 | ns |

The varactor's overstress occurs only with vtune below the band: during acquisition, with a railed loop, and during each band selection, whose counts hold vtune at 0.2 V. The tail current is fixed by design and never raised to gain swing.

## Integration notes

- The band code must be selected before the loop locks, by the procedure above. The code is static during each count. The counts must run with en high and vtune held at 0.2 V and at 1.6 V.
- The loop filter's impedance at the vtune pin sets the tuning-line term. At 2.50 GHz the term equals the tank's (the sum of its weighted terms) at 405 ohm (ss_cold), 521 ohm (tt), 833 ohm (ss_hot) and 1,069 ohm (ff_hot) of thermal noise, so the filter's noise resistance seen at the pin must stay under about 100 ohm at 1 MHz to keep the term 6 dB below the tank's at every corner. The testbenches use 200 ohm, which leaves it 3.1 (ss_cold) to 7.3 dB (ff_hot) below.
- The varactor is referred to the tank's DC level, vdd, so supply noise moves the frequency as vtune does, with a gain of -407 to -490 MHz/V at 2.50 GHz in the model. 10 nV/rtHz on vdd at 1 MHz gives -109.2 to -110.8 dBc/Hz. The supply noise density must stay under 1.24 nV/rtHz at 1 MHz (ss_cold; 1.47 at tt, 2.03 at ss_hot, 2.30 at ff_hot) to keep its term 6 dB below the tank's.
- The loop must be stable for a tuning gain from 143 MHz/V inside the band to 415 MHz/V at 2.50 GHz on transistors, and up to about 510 MHz/V at 2.60 GHz in the model's estimate with the varactor's and the substrate's loss.

- The testbenches drive vtune through 200 ohm with 10 pF to ground at the pin, as a loop filter does. The varactor gates couple ripple from the tank onto vtune, so the loop filter must keep a capacitor at the pin.
- en is driven through 1 kohm with a 100 ps edge in the testbenches. It loads one inverter and one gate input, both of minimum size.
- The macro draws its bias from ibias alone. With en low it draws 0.94 uA from vdd at ff_hot, and the 100 uA bias branch keeps flowing so that the reference stays settled.
- The buffer's inputs load each tank node with about 33 fF, and its outputs are specified into 30 fF per side.
- Each band pin loads one minimum inverter. The pins may be driven from the PLL's logic at 1.8 V, static during each count.

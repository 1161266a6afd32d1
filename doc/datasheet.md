# acavco datasheet

acavco is a 2.5 GHz differential LC VCO for the reference PLL of a 2.5 Gb/s optical-link transceiver, on sky130A. It covers 2.40 to 2.60 GHz at every corner with vtune from 0.2 to 1.6 V, drives the divider through a CML buffer, and wakes from idle in under 250 ns, so the PLL can be powered down between bursts.

Every figure below comes from ngspice at the four sign-off corners with the extracted core (pair, varactors and tail mirror as drawn, parasitic capacitance included) and the schematic enable gates, buffer and lumped coupled inductor. They are taken from the sign-off run named in the README (build/signoff/acavco, report.json and each bench's post.log or command.log). Phase noise comes from the Python model, since ngspice has no periodic noise analysis. It is an estimate from .noise of the whole circuit held at 32 phases of its steady cycle, weighted by the tank's sensitivity. The plots are written by `make plots` (acavco/plots.py) from the same run.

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
| band0 to band3 | input | 1.8 V CMOS, static | coarse band code, band3 the most significant bit, 15 with every bank unit on |

## Performance

| Parameter | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Frequency at vtune 0.2 V | 2.260 | 2.282 | 2.265 | 2.246 | GHz |
| Frequency at vtune 1.6 V | 2.765 | 2.807 | 2.816 | 2.661 | GHz |
| vtune at 2.40 GHz | 0.824 | 0.554 | 0.710 | 1.156 | V |
| vtune at 2.60 GHz | 1.158 | 0.885 | 1.030 | 1.490 | V |
| Tuning gain at 2.50 GHz | 609 | 651 | 636 | 637 | MHz/V |
| Least tuning gain in the band | 523 | 493 | 548 | 496 | MHz/V |
| Peak of the tuning curve | 2.76 at 1.6 V | 2.81 at 1.5 V | 2.82 at 1.6 V | 2.66 at 1.6 V | GHz |
| Tank swing, differential, at vtune 0.94 V | 2.00 | 2.23 | 1.81 | 1.71 | Vpp |
| Output swing, differential, least over the sweep | 1276 | 1372 | 1424 | 1139 | mVpp |
| Supply current, enabled | 3.52 | 3.47 | 3.53 | 3.53 | mA |
| Power, enabled, with the 100 uA bias branch | 6.52 | 5.78 | 5.87 | 7.20 | mW |
| Supply current, disabled | | | | 0.40 | uA |
| Duty cycle over 30 mismatch samples | 49.7 to 50.4 | 49.8 to 50.2 | 49.7 to 50.4 | 49.6 to 50.4 | % |
| Tail node swing at 2 f0, near 2.50 GHz | 167 | 169 | 130 | 145 | mV peak |
| Tank common-mode swing at 2 f0, near 2.50 GHz | 143 | 157 | 111 | 104 | mV peak |

The specification states power at tt only (14 mW at most) and disabled current at ff_hot only (5 uA at most). Every one of the 30 mismatch samples starts at every corner. In the mismatch run the fingers of each varactor array share one draw, which overstates the varactor's part of the duty-cycle spread.

![Tuning curves](tuning.png)

The curve is monotonic across the band at every corner. At ss_cold the pfet varactors reach accumulation at the tank's troughs near the top of vtune, so the curve turns over above 1.5 V, at 2.81 GHz, far above the band.

The band moves with the corner. A PLL must be able to acquire anywhere from vtune 0.55 V (ss_cold, 2.40 GHz) to 1.49 V (ff_hot, 2.60 GHz), and its loop must be stable for a tuning gain of 493 to 651 MHz/V. Over the crossings (doc/crossings.md) the band stays within vtune 0.71 to 1.36 V and the gain at 2.50 GHz within 604 to 653 MHz/V.

The inductor is a centre-tapped coil whose halves couple with k = 0.6, so its common-mode inductance is 0.31 nH (block bench inductor_ac, 26 GHz self-resonance with its own 60 fF a side) and the tank's common mode rings near 2 f0 with the pair's second harmonic. The tail node and the common mode then swing by 104 to 169 mV at 2 f0 (tune bench, at the vtune step nearest 2.50 GHz), and the transistors' frequency at a given vtune is 1.4% lower and the tank swing 11% smaller than with uncoupled halves. At tt and vtune 0.94 V the wake bench gives 2.464 GHz and 2.00 Vpp with k = 0.6 (sign-off run), and 2.498 GHz and 2.24 Vpp on a copy of commit 2cc6d55 with the coupling removed and each half at 2.5 nH (`signoff sim signoff/acavco.toml wake --corner tt`).

## Band selection

The bank adds 15 steps of about 1% of frequency to the varactor's range, and the PLL selects the code before it locks. The procedure below is the one every testbench runs (benches/band_select.ctl), and every figure in this datasheet is taken at the code that it selects at its corner:
1. With en high, hold vtune at 0.2 V and count the output frequency at code 3, then hold vtune at 1.6 V and count again. Do the same at code 12.
2. Take 1/f^2 as linear in the code between the two codes at each vtune end, and predict f(0.2 V) and f(1.6 V) for every code.
3. Choose the code whose smaller margin (2.40 GHz less f(0.2 V), and f(1.6 V) less 2.60 GHz) is largest, and count it at both ends.
4. From those two counts and the step per code of step 2, predict the neighbour on the side of the smaller margin. If its smaller margin is predicted larger, count it too, and keep whichever of the two has the larger counted smaller margin.

The selection counts at most eight times. The band is judged at vtune 1.6 V and not at the curve's peak, because a loop that overshoots the band's top must not meet the falling side of the curve. Each count in our testbenches starts the oscillator from its operating point and measures eight periods from 8 ns, so a selection takes at most 104 ns of oscillation. A counter in the PLL may count longer for resolution, and its counts take the varactor's oxide to the stress stated below.

## Phase noise

The Python model (acavco/model.py) estimates phase noise at 1 MHz at five vtune points from 0.2 to 1.6 V and at the vtunes that give 2.40, 2.50 and 2.60 GHz on its own curve, at each corner. The specification's figure is the worst of those points. The model bench makes its inputs at the same corner: a C-V run of one varactor finger, an AC run of the inductor, drive runs of everything else on the tank, the operating point, AC and .noise of the whole circuit at each point, and at each point a weighting run. The weighting run forces the tank's differential voltage to the model's own amplitude and frequency with the coil in place and the common mode free, samples the tank and tail nodes at 32 phases of one cycle, and takes .noise of the circuit held at each of them. The pair's noise is weighted by the tank's phase sensitivity (sin^2 of the tank's phase) for the tank terms and by its amplitude sensitivity (cos^2) for AM-to-PM. The tail's noise near 2 f0 reaches the carrier through the 2 f0 component of the pair's steering. The terms at 1 MHz are:
- pair: the devices on the tank, weighted over the cycle, phase part;
- tail near 2 f0: the mirror's noise at 2 f0, steered by the switching pair;
- inductor: the coil's series loss;
- varactor resistance: the varactor's channel and gate resistance from the drawn geometry, which the kit's card lacks;
- substrate: the loss behind the varactor wells' junction capacitance (80 fF a side, 194 ohm through the well and the substrate to the p-tap ring) and the pair's drains (20 fF, 115 ohm), from the drawn geometry and the kit's sheet figures (n-well 950 ohm/sq, substrate 4.4 kohm/sq), 0.15 mS differential at 2.50 GHz;
- tuning line: the model's tuning gain times the noise at the vtune pin, with the testbench's 200 ohm;
- pushing: the tail's noise current at the offset, flicker included, times the model's df/dI;
- AM-to-PM: the amplitude parts of every noise above through the model's df/d(ln A), with the amplitude relaxing at f_sigma.

| At 1 MHz offset | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Worst of the eight points (the row's figure) | -112.4 | -112.5 | -111.8 | -111.6 | dBc/Hz |
| vtune of the worst point | 1.60 | 1.25 | 0.97 | 1.41 | V |
| At 2.40 GHz | -115.7 | -116.8 | -114.2 | -113.6 | dBc/Hz |
| At 2.50 GHz | -114.1 | -115.2 | -112.9 | -112.4 | dBc/Hz |
| At 2.60 GHz | -113.6 | -114.8 | -111.8 | -111.6 | dBc/Hz |
| Worst point with the noise at the balanced point, as before | -109.6 | -109.6 | -110.2 | -110.7 | dBc/Hz |
| vtune for 2.40 / 2.50 / 2.60 GHz (model) | 0.76 / 0.94 / 1.05 | 0.50 / 0.65 / 0.76 | 0.66 / 0.83 / 0.97 | 1.11 / 1.29 / 1.41 | V |

At 2.50 GHz the terms are:

| At 1 MHz offset, 2.50 GHz | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Pair, phase part | -124.3 | -125.6 | -120.5 | -121.0 | dBc/Hz |
| Tail near 2 f0 | -118.8 | -120.7 | -118.1 | -116.5 | dBc/Hz |
| Inductor | -124.2 | -125.6 | -121.5 | -121.3 | dBc/Hz |
| Varactor resistance | -127.3 | -128.3 | -125.7 | -125.5 | dBc/Hz |
| Substrate | -133.5 | -134.6 | -131.7 | -131.4 | dBc/Hz |
| Tuning line (200 ohm) | -119.7 | -120.2 | -119.5 | -119.3 | dBc/Hz |
| Pushing | -125.7 | -126.6 | -127.6 | -126.8 | dBc/Hz |
| AM-to-PM, all amplitude parts | -125.5 | -125.5 | -124.4 | -125.6 | dBc/Hz |
| AM-to-PM, the pair's amplitude part alone | -132.9 | -132.5 | -130.4 | -133.0 | dBc/Hz |
| Sum | -114.1 | -115.2 | -112.9 | -112.4 | dBc/Hz |
| Sum with the noise at the balanced point, as before | -112.8 | -113.5 | -111.4 | -111.5 | dBc/Hz |
| Figure of merit with the core's power | 176.5 | 178.0 | 175.8 | 174.3 | dBc/Hz |
| Core power (tail current from vdd) | 3.60 | 3.23 | 3.23 | 3.98 | mW |

| Densities and gains at 2.50 GHz | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Pair noise at the balanced point (.noise) | 12.3 | 12.0 | 13.4 | 12.8 | pA/rtHz |
| The same from the held runs at the balanced point | 12.3 | 12.0 | 13.4 | 12.8 | pA/rtHz |
| Pair noise, phase part | 4.5 | 4.2 | 6.2 | 5.7 | pA/rtHz |
| Pair noise, amplitude part | 4.1 | 4.1 | 5.2 | 4.4 | pA/rtHz |
| Tail noise at 2 f0, referred to the tail node | 30.1 | 28.8 | 31.1 | 32.4 | pA/rtHz |
| Tail noise at 2 f0, phase part at the tank | 8.5 | 7.4 | 8.1 | 9.6 | pA/rtHz |
| Tail noise current at 1 MHz | 15.7 | 13.8 | 14.2 | 17.7 | pA/rtHz |
| Substrate conductance, differential | 0.149 | 0.148 | 0.148 | 0.149 | mS |
| Tank parallel resistance, all losses | 492 | 518 | 442 | 445 | ohm |
| Amplitude, differential peak (model) | 0.73 | 0.78 | 0.64 | 0.63 | V |
| Tuning gain (model) | 805 | 794 | 755 | 772 | MHz/V |
| Pushing | 47 | 48 | 42 | 36 | MHz/mA |
| df/d(ln A) | 75 | 91 | 61 | 51 | MHz |
| Varactor Q | 12.6 | 12.7 | 13.0 | 13.0 | |

The figure of merit is -L + 20 log(f0/df) - 10 log(P/1 mW) at 2.50 GHz and 1 MHz, with P the tail current drawn from vdd through the coil. The limit is -108 dBc/Hz at every corner, met with 3.6 dB to spare at ff_hot. The stretch target, -115 dBc/Hz at tt, is not met (-112.4, doc/design_notes.md).

Weighted over the cycle, the pair's noise on phase is 4.2 to 6.2 pA/rtHz against 12.0 to 13.4 pA/rtHz at the balanced point. Running, the tail node's capacitance carries most of the tail current while the tank crosses zero, so each half of the pair conducts about 60 uA there (held runs at tt), and at the peaks the half that conducts is in triode. The tail's noise near 2 f0, which the balanced point cannot see, is now the largest of the tank's terms at every corner. The sum is 0.8 to 1.7 dB lower than the balanced-point figure at 2.50 GHz, and 0.8 to 2.9 dB lower at the worst point. Inside the band the worst figure is -111.6 dBc/Hz (ff_hot, 2.60 GHz). The worst points at tt and ss_cold lie above the band (2.89 and 2.90 GHz on the model's curve), where the tank's troughs carry the varactor into inversion and AM-to-PM leads. Below about 300 kHz the tail's flicker noise through pushing leads.

![Phase noise against offset, worst corner](phase_noise.png)

The kit's pfet_01v8 card has no channel or gate resistance, and the extraction gives the wells' capacitance to the substrate as an ideal capacitor, so no transistor bench sees either loss. The model adds both from the drawn geometry. Over the band the varactor's Q is 10 to 15, and with the substrate the tank's parallel resistance falls to 442 to 518 ohm at 2.50 GHz. The amplitude is therefore about 35% below the card's (0.73 V against 1.15 V at tt), and the amplitude above is the model's figure with both losses. The model's tuning gain is higher than the transistors' for the same reason (805 against 609 MHz/V at tt). A PLL should allow for both.

## The model against the transistors

With the varactor's and the substrate's resistance left out, as in the kit's card and the extraction, the model's frequency agrees with the whole circuit's transient (extracted core, agree bench) within 1.35% at every corner, at vtune 0.2, 0.55, 0.9, 1.25 and 1.6 V and at the band bottom (2.40 GHz on the model's curve). The model's drive runs force each tank node through 1 ohm, which pins the common mode that the coupled coil lets ring at 2 f0. With uncoupled halves the error was at most 0.35% (sign-off run of f96859b), and the coupling alone lowers the transistors' frequency by 1.4% at tt (above), so most of the 1.0 to 1.35% is the coil's common mode, which moves the transistors' frequency and not the model's.

| Agreement | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Worst frequency error over the six points | 1.05 | 1.18 | 1.35 | 1.01 | % |

Long transients check the weighting at tt, outside CI (`make pncheck`, decks benches/pn_tran*.sp). Devices are silent in transient, so seeded sources are the only noise in each run, which records 10.2 us (about 25,000 cycles) and takes phase noise from its zero crossings and from the spectrum of its phase (acavco/jitter.py). In the pair run each half of the pair carries its own seeded current from drain to tail, scaled at every step by that half's .noise density at its instantaneous vgs, vds and tail voltage (a table from .noise runs of one half), and the rest of the tank's .noise density (4.6 pA/rtHz: inductor, varactor, buffer) stays a stationary source across the tank. The tail run adds a seeded current at the tail node sized from the mirror's own .noise at 2 f0 (29.9 pA/rtHz). The model's figures beside them are on the kit's card, with no varactor or substrate resistance, since the transient has neither, at the model's point for the same vtune.

| Run at tt, 1 MHz offset | Transient, crossings | Transient, spectrum | Model, phase part alone | Model, with AM-to-PM |
|---|---|---|---|---|
| Pair following its conduction, rest stationary, vtune 0.94 V (2.464 GHz) | -123.8 | -123.9 | -125.2 | -123.7 |
| Pair and tail, vtune 0.94 V | -120.9 | -120.6 | -120.8 | -119.7 |
| Pair following its conduction, rest stationary, vtune 1.6 V (2.766 GHz, the worst point) | -121.7 | -123.5 | -125.1 | -116.9 |
| Pair and tail, vtune 1.6 V | no figure | no figure | -120.7 | -113.2 |
| Stationary tank noise from .noise at the balanced point, vtune 0.94 V, uncoupled coil (commit 4ca33ac) | -116.9 | -116.8 | | -117.5 |

The runs were made by `make pncheck` on the decks of commit 21b5e31, with the circuit of commit def8c1e (the coupled coil, with the pair and the buffer switch before their repairs), one thread each: 1994 s (pair, 0.94 V), 2314 s (pair, 1.6 V) and about 4160 s (pair and tail). Both pair-and-tail runs ended with records whose time did not rise strictly, which acavco.jitter refuses. The one at 0.94 V was read after dropping those points; the one at 1.6 V then gave ten times the expected number of cycles, so no figure is given for it. The stationary runs of the same commit, with the coupled coil, did not finish in this session; the stationary row above is the earlier run on the uncoupled coil. At 0.94 V the transients agree with the model's weighted figure with AM-to-PM within 0.1 dB (pair) and 1.2 dB (pair and tail, the transient lower). At 1.6 V, where AM-to-PM leads, the pair run is 4.8 dB under the model's figure with AM-to-PM, so the model's AM-to-PM term at the top of vtune, which sets the row's worst point at tt, looks pessimistic. Flicker, pushing and the tuning line are in none of these runs.

## Schematic to extraction

The extracted core runs 4.0% (vtune 0.2 V) to 5.4% (1.6 V) lower in frequency than its schematic at tt (shift bench, named in the README). Most of the difference is the varactor arrays' wiring: 118 fF a side from the tank to vtune and 95 fF a side to the substrate. The core is 150 by 103.5 um.

## Wake-up

en may rise at any time once ibias has been present for 100 us. The tail and buffer switches close within about 1 ns, and a bypass switch lets the reference diode recharge the tail gates while the 20 pF filter capacitor is held apart, for 0.5 to 0.8 us after the rise. The window restarts in full after any idle, however short.

| Parameter | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Amplitude at 250 ns over final, from a long idle | 0.993 | 0.990 | 0.991 | 0.994 | 0.9 at least |
| Frequency error at 250 ns, from a long idle | 0.016 | 0.093 | 0.032 | 0.0002 | 0.5% at most |
| Amplitude at 250 ns, worst after idles of 50 ns to 3 us | 0.993 | 0.991 | 0.991 | 0.994 | 0.9 at least |
| Frequency error at 250 ns, worst after idles of 50 ns to 3 us | 0.016 | 0.087 | 0.031 | 0.002 | 0.5% at most |
| Tail-gate offset at 250 ns | -4.3 | -6.1 | -6.3 | -2.6 | mV |
| Tail-gate recovery time constant after en rises | 37 | 56 | 45 | 31 | ns |

![Wake-up at tt](wake.png)

After the window closes, the tail gate moves to its settled value through the 500 kohm filter resistor, with a time constant of about 10 us. This shifts the frequency by about 0.1% at most, at ss_cold.

## Device stress

The varactor's oxide carries vdd plus half the tank swing less vtune. With vtune at the bottom of its range this passes the 1.95 V range of the pfet_01v8 model at tt, ss_cold and ff_hot, and at the crossings ss_high_cold (2.35 V), ff_cold_rc_high (2.33 V), sf and fs. Inside the band it never does.

| Parameter | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Varactor gate-to-channel peak at vtune 0.2 V | 2.11 | 2.02 | 1.84 | 2.18 | V |
| vtune from which the varactor stays within 1.95 V | 0.4 | 0.3 | 0.2 | 0.5 | V |
| Pair peak Vgs and peak Vds | 1.37 | 1.45 | 1.25 | 1.10 | V |

The overstress therefore occurs only with vtune below the band, during acquisition or with a railed loop. The tail current is fixed by design and never raised to gain swing.

## Integration notes

- The loop filter's impedance at the vtune pin sets the tuning-line term. At 2.50 GHz the term equals the tank's (the sum of its weighted terms) at 334 ohm (ss_cold), 428 ohm (tt), 615 ohm (ss_hot) and 699 ohm (ff_hot) of thermal noise, so the filter's noise resistance seen at the pin must stay under about 85 ohm at 1 MHz to keep the term 6 dB below the tank's at every corner. The testbenches use 200 ohm, which leaves it 2.2 (ss_cold) to 5.4 dB (ff_hot) below.
- The varactor is referred to the tank's DC level, vdd, so supply noise moves the frequency as vtune does, with a gain of -755 to -805 MHz/V at 2.50 GHz in the model. 10 nV/rtHz on vdd at 1 MHz gives -104.9 to -105.5 dBc/Hz. The supply noise density must stay under 1.1 nV/rtHz at 1 MHz (ss_cold; 1.3 at tt, 1.7 at ss_hot, 1.9 at ff_hot) to keep its term 6 dB below the tank's.
- The loop must be stable for a tuning gain of 493 to 651 MHz/V on transistors, and up to about 980 MHz/V at 2.60 GHz in the model's estimate with the varactor's and the substrate's loss.

- The testbenches drive vtune through 200 ohm with 10 pF to ground at the pin, as a loop filter does. The varactor gates couple ripple from the tank onto vtune, so the loop filter must keep a capacitor at the pin.
- en is driven through 1 kohm with a 100 ps edge in the testbenches. It loads one inverter and one gate input, both of minimum size.
- The macro draws its bias from ibias alone. With en low it draws 0.4 uA from vdd at ff_hot, and the 100 uA bias branch keeps flowing so that the reference stays settled.
- The buffer's inputs load each tank node with about 33 fF, and its outputs are specified into 30 fF per side.

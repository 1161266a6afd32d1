# acavco datasheet

acavco is a 2.5 GHz differential LC VCO for the reference PLL of a 2.5 Gb/s optical-link transceiver, on sky130A. It covers 2.40 to 2.60 GHz at every corner with vtune from 0.2 to 1.6 V, drives the divider through a CML buffer, and wakes from idle in under 250 ns, so the PLL can be powered down between bursts.

Every figure below comes from ngspice at the four sign-off corners with the extracted core (pair, varactors and tail mirror as drawn, parasitic capacitance included) and the schematic enable gates, buffer and lumped inductor. They are taken from the sign-off run named in the README (build/signoff/acavco, report.json and each bench's post.log or command.log). Phase noise comes from the Python model and is an estimate from .noise at the operating point, since ngspice has no periodic noise analysis. The plots are written by `make plots` (acavco/plots.py) from the same run.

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

## Performance

| Parameter | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Frequency at vtune 0.2 V | 2.270 | 2.297 | 2.277 | 2.252 | GHz |
| Frequency at vtune 1.6 V | 2.782 | 2.779 | 2.829 | 2.687 | GHz |
| vtune at 2.40 GHz | 0.764 | 0.487 | 0.648 | 1.114 | V |
| vtune at 2.60 GHz | 1.116 | 0.853 | 0.970 | 1.443 | V |
| Tuning gain at 2.50 GHz | 591 | 564 | 654 | 625 | MHz/V |
| Least tuning gain in the band | 497 | 470 | 535 | 567 | MHz/V |
| Peak of the tuning curve | 2.78 at 1.6 V | 2.79 at 1.5 V | 2.83 at 1.6 V | 2.69 at 1.6 V | GHz |
| Tank swing, differential, at vtune 0.94 V | 2.24 | 2.60 | 2.06 | 1.66 | Vpp |
| Output swing, differential, least over the sweep | 1233 | 1361 | 1380 | 1096 | mVpp |
| Supply current, enabled | 3.50 | 3.49 | 3.48 | 3.50 | mA |
| Power, enabled, with the 100 uA bias branch | 6.48 | 5.82 | 5.80 | 7.14 | mW |
| Supply current, disabled | | | | 0.40 | uA |
| Duty cycle over 30 mismatch samples | 49.7 to 50.4 | 49.7 to 50.3 | 49.6 to 50.5 | 49.6 to 50.6 | % |

The specification states power at tt only (14 mW at most) and disabled current at ff_hot only (5 uA at most). Every one of the 30 mismatch samples starts at every corner. In the mismatch run the fingers of each varactor array share one draw, which overstates the varactor's part of the duty-cycle spread.

![Tuning curves](tuning.png)

The curve is monotonic across the band at every corner. At ss_cold the pfet varactors reach accumulation at the tank's troughs near the top of vtune, so the curve turns over above 1.5 V, at 2.79 GHz, far above the band.

The band moves with the corner. A PLL must be able to acquire anywhere from vtune 0.49 V (ss_cold, 2.40 GHz) to 1.44 V (ff_hot, 2.60 GHz), and its loop must be stable for a tuning gain of 470 to 654 MHz/V. Over the crossings (doc/crossings.md) the band stays within vtune 0.65 to 1.34 V and the gain at 2.50 GHz within 553 to 652 MHz/V.

## Phase noise

The Python model (acavco/model.py) estimates phase noise in Leeson's form at five vtune points from 0.2 to 1.6 V and at the vtune that gives 2.50 GHz, at each corner, and the specification's figure is the worst of those points. Its inputs are made by the model bench at the same corner: a C-V run of one varactor finger, an AC run of the inductor, drive runs of everything else on the tank, and the operating point, AC and .noise of the whole circuit at each point. The terms are printed each on its own and summed:
- tank and devices: the differential noise current at the tank from .noise at the operating point, with the thermal noise of the varactor's channel and gate resistance added;
- tuning line: the model's tuning gain times the noise at the vtune pin, from .noise with the testbench's 200 ohm;
- pushing: the tail's noise current at the offset, flicker included, times the model's df/dI;
- AM-to-PM: the tank noise's amplitude part through the model's df/d(ln A), with the amplitude relaxing at f_sigma.

| At 1 MHz offset | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Worst of the six points | -110.2 | -109.2 | -110.5 | -112.1 | dBc/Hz |
| vtune of the worst point | 1.60 | 1.25 | 1.25 | 1.60 | V |
| At 2.50 GHz, sum | -113.8 | -114.8 | -112.1 | -112.2 | dBc/Hz |
| At 2.50 GHz, tank and devices | -115.5 | -116.6 | -113.7 | -113.8 | dBc/Hz |
| At 2.50 GHz, tuning line (200 ohm) | -119.9 | -120.4 | -119.7 | -119.5 | dBc/Hz |
| At 2.50 GHz, pushing | -131.4 | -129.9 | -127.6 | -126.6 | dBc/Hz |
| At 2.50 GHz, AM-to-PM | -125.5 | -128.7 | -121.9 | -123.3 | dBc/Hz |
| vtune for 2.50 GHz (model) | 0.94 | 0.65 | 0.82 | 1.29 | V |
| Tuning gain at 2.50 GHz (model) | 787 | 777 | 735 | 754 | MHz/V |
| Pushing at 2.50 GHz | 24 | 33 | 42 | 37 | MHz/mA |
| Tail noise current at 1 MHz | 15.7 | 13.8 | 14.2 | 17.7 | pA/rtHz |
| Varactor Q at 2.50 GHz | 12.8 | 13.0 | 13.2 | 13.1 | |
| Amplitude at 2.50 GHz, differential peak | 0.80 | 0.87 | 0.70 | 0.70 | V |

The limit is -108 dBc/Hz at every corner, met with 1.2 dB to spare at ss_cold. The stretch target, -115 dBc/Hz at tt, is not met (doc/design_notes.md). The worst points lie above the band, where the tank's troughs carry the varactor into inversion and its AM-to-PM term leads. Below about 300 kHz the tail's flicker noise through pushing leads.

![Phase noise against offset, worst corner](phase_noise.png)

The kit's pfet_01v8 card has no channel or gate resistance, so no transistor bench sees the varactor's loss. The model adds it from the drawn geometry (channel R/12 with both ends on the tank, 4 um poly fingers contacted at both ends, the vtune straps). Over the band the varactor's Q is 10 to 15 and its loss lowers the amplitude by about 30% against the card, and the amplitude above is the model's figure with that loss. The model's tuning gain is therefore higher than the transistors' (591 MHz/V at tt), and the model's own frequency with the loss lies up to 3.3% above the transistors' above mid-band. A PLL should allow for both.

## The model against the transistors

With the varactor's resistance left out, as in the kit's card, the model's frequency agrees with the whole circuit's transient (extracted core, agree bench) within 0.35% at every corner, at vtune 0.2, 0.55, 0.9, 1.25 and 1.6 V and at the band bottom (2.40 GHz on the model's curve). The model's amplitude is within 5% of the transistors'.

| Agreement | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Worst frequency error over the six points | 0.34 | 0.35 | 0.33 | 0.19 | % |

A long transient cross-checks the tank and AM-to-PM terms at tt (`make pncheck`, outside CI, run once on the circuit and code of commit 4ca33ac; 962 s on one thread). It runs the whole circuit at vtune 0.94 V for 10.2 us (25,331 cycles) with a seeded noise current at the tank, sized from .noise, which is the only noise in the run. Its zero crossings give a phase diffusion of 3.27e-19 s and -116.9 dBc/Hz at 1 MHz (-116.8 from the spectrum of the phase), against -117.5 dBc/Hz from the model's tank and AM-to-PM terms on the kit's card at 2.50 GHz. Flicker, pushing and the tuning line are not in that run.

## Schematic to extraction

The extracted core runs 4.0% (vtune 0.2 V) to 5.4% (1.6 V) lower in frequency than its schematic at tt (shift bench, named in the README). Most of the difference is the varactor arrays' wiring: 118 fF a side from the tank to vtune and 95 fF a side to the substrate. The core is 150 by 103.5 um.

## Wake-up

en may rise at any time once ibias has been present for 100 us. The tail and buffer switches close within about 1 ns, and a bypass switch lets the reference diode recharge the tail gates while the 20 pF filter capacitor is held apart, for 0.5 to 0.8 us after the rise. The window restarts in full after any idle, however short.

| Parameter | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Amplitude at 250 ns over final, from a long idle | 0.995 | 0.994 | 0.992 | 0.993 | 0.9 at least |
| Frequency error at 250 ns, from a long idle | 0.028 | 0.095 | 0.040 | 0.015 | 0.5% at most |
| Amplitude at 250 ns, worst after idles of 50 ns to 3 us | 0.995 | 0.994 | 0.993 | 0.993 | 0.9 at least |
| Frequency error at 250 ns, worst after idles of 50 ns to 3 us | 0.027 | 0.088 | 0.039 | 0.014 | 0.5% at most |
| Tail-gate offset at 250 ns | -4.0 | -6.2 | -6.3 | -2.7 | mV |
| Tail-gate recovery time constant after en rises | 39 | 58 | 46 | 31 | ns |

![Wake-up at tt](wake.png)

After the window closes, the tail gate moves to its settled value through the 500 kohm filter resistor, with a time constant of about 10 us. This shifts the frequency by about 0.1% at most, at ss_cold.

## Device stress

The varactor's oxide carries vdd plus half the tank swing less vtune. With vtune at the bottom of its range this passes the 1.95 V range of the pfet_01v8 model at tt and ff_hot, and at the crossings ss_high_cold (2.30 V), ff_cold_rc_high (2.28 V), sf and fs. Inside the band it never does.

| Parameter | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Varactor gate-to-channel peak at vtune 0.2 V | 2.06 | 1.94 | 1.80 | 2.15 | V |
| vtune from which the varactor stays within 1.95 V | 0.4 | 0.2 | 0.2 | 0.5 | V |
| Pair peak Vgs and peak Vds | 1.34 | 1.48 | 1.24 | 1.11 | V |

The overstress therefore occurs only with vtune below the band, during acquisition or with a railed loop. The tail current is fixed by design and never raised to gain swing.

## Integration notes

- The loop filter's impedance at the vtune pin sets the tuning-line term. At 2.50 GHz the term equals the tank's at 477 ohm (ss_cold), 549 ohm (tt), 745 ohm (ff_hot) and 800 ohm (ss_hot) of thermal noise, so the filter's noise resistance seen at the pin must stay under about 120 ohm at 1 MHz to keep the term 6 dB below the tank's at every corner. The testbenches use 200 ohm, which leaves it 3.8 (ss_cold) to 6.0 dB (ss_hot) below.
- The varactor is referred to the tank's DC level, vdd, so supply noise moves the frequency as vtune does, with a gain of -735 to -787 MHz/V at 2.50 GHz. 10 nV/rtHz on vdd at 1 MHz gives -105 dBc/Hz. The supply noise density must stay under 1.3 nV/rtHz at 1 MHz (ss_cold; 1.5 at tt, 1.9 at ff_hot, 2.0 at ss_hot) to keep its term 6 dB below the tank's.
- The loop must be stable for a tuning gain of 470 to 654 MHz/V on transistors, and up to about 860 MHz/V in the model's estimate with the varactor's loss.

- The testbenches drive vtune through 200 ohm with 10 pF to ground at the pin, as a loop filter does. The varactor gates couple ripple from the tank onto vtune, so the loop filter must keep a capacitor at the pin.
- en is driven through 1 kohm with a 100 ps edge in the testbenches. It loads one inverter and one gate input, both of minimum size.
- The macro draws its bias from ibias alone. With en low it draws 0.4 uA from vdd at ff_hot, and the 100 uA bias branch keeps flowing so that the reference stays settled.
- The buffer's inputs load each tank node with about 33 fF, and its outputs are specified into 30 fF per side.

# acavco datasheet

acavco is a 2.5 GHz differential LC VCO for the reference PLL of a 2.5 Gb/s optical-link transceiver, on sky130A. It covers 2.40 to 2.60 GHz at every corner with vtune from 0.2 to 1.6 V, drives the divider through a CML buffer, and wakes from idle in under 250 ns, so the PLL can be powered down between bursts.

Every figure below comes from ngspice at the four sign-off corners with the extracted core (pair, varactors and tail mirror as drawn, parasitic capacitance included) and the schematic enable gates, buffer and lumped inductor. They are taken from the sign-off run named in the README (build/signoff/acavco, report.json and each bench's post.log). Phase noise waits for the Python model and is not given here. The plots are written by `make plots` (acavco/plots.py) from the same run.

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

- The testbenches drive vtune through 200 ohm with 10 pF to ground at the pin, as a loop filter does. The varactor gates couple ripple from the tank onto vtune, so the loop filter must keep a capacitor at the pin.
- en is driven through 1 kohm with a 100 ps edge in the testbenches. It loads one inverter and one gate input, both of minimum size.
- The macro draws its bias from ibias alone. With en low it draws 0.4 uA from vdd at ff_hot, and the 100 uA bias branch keeps flowing so that the reference stays settled.
- The buffer's inputs load each tank node with about 33 fF, and its outputs are specified into 30 fF per side.

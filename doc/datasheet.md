# acavco datasheet

acavco is a 2.5 GHz differential LC VCO for the reference PLL of a 2.5 Gb/s optical-link transceiver, on sky130A. It covers 2.40 to 2.60 GHz at every corner with vtune from 0.2 to 1.6 V, drives the divider through a CML buffer, and wakes from idle in under 250 ns, so the PLL can be powered down between bursts.

Every figure below comes from the schematic netlist with estimated wire loads, simulated in ngspice at the four sign-off corners. They are taken from the sign-off run named in the README (build/signoff/acavco, report.json and each bench's post.log). The core has not been drawn and extracted yet, and phase noise waits for the Python model, so neither is given here. The two plots are written by `make plots` (acavco/plots.py) from the same run.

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
| Frequency at vtune 0.2 V | 2.269 | 2.335 | 2.282 | 2.244 | GHz |
| Frequency at vtune 1.6 V | 3.395 | 3.136 | 3.267 | 3.306 | GHz |
| vtune at 2.40 GHz | 0.537 | 0.301 | 0.448 | 0.830 | V |
| vtune at 2.60 GHz | 0.749 | 0.517 | 0.655 | 1.037 | V |
| Tuning gain at 2.50 GHz | 963 | 990 | 978 | 1015 | MHz/V |
| Least tuning gain in the band | 771 | 828 | 761 | 789 | MHz/V |
| Peak of the tuning curve | 3.42 at 1.5 V | 3.41 at 1.3 V | 3.36 at 1.4 V | 3.31 at 1.6 V | GHz |
| Tank swing, differential, at vtune 0.65 V | 2.06 | 2.21 | 1.89 | 1.51 | Vpp |
| Output swing, differential, least over the sweep | 1276 | 1298 | 1319 | 1098 | mVpp |
| Supply current, enabled | 3.50 | 3.49 | 3.46 | 3.52 | mA |
| Power, enabled, with the 100 uA bias branch | 6.48 | 5.82 | 5.77 | 7.16 | mW |
| Supply current, disabled | | | | 0.40 | uA |
| Duty cycle over 30 mismatch samples | 49.8 to 50.6 | 49.8 to 50.6 | 49.7 to 50.7 | 49.7 to 50.7 | % |

The specification states power at tt only (14 mW at most) and disabled current at ff_hot only (5 uA at most). Every one of the 30 mismatch samples starts at every corner.

![Tuning curves](tuning.png)

The curve is monotonic across the band at every corner. At high vtune and low supply the pfet varactors reach accumulation at the tank's troughs, so the curve turns over above 1.3 V at ss_cold. The turnover stays above 3.1 GHz, far above the band.

The band moves with the corner. A PLL must be able to acquire anywhere from vtune 0.30 V (ss_cold, 2.40 GHz) to 1.04 V (ff_hot, 2.60 GHz), and its loop must be stable for a tuning gain of 760 to 1020 MHz/V.

## Wake-up

en may rise at any time once ibias has been present for 100 us. The tail and buffer switches close within about 1 ns, and a bypass switch lets the reference diode recharge the tail gates while the 20 pF filter capacitor is held apart, for 0.5 to 0.8 us after the rise. The window restarts in full after any idle, however short.

| Parameter | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Amplitude at 250 ns over final, from a long idle | 0.997 | 0.993 | 0.991 | 0.997 | 0.9 at least |
| Frequency error at 250 ns, from a long idle | 0.009 | 0.058 | 0.020 | 0.009 | 0.5% at most |
| Amplitude at 250 ns, worst after idles of 50 ns to 3 us | 0.997 | 0.993 | 0.991 | 0.997 | 0.9 at least |
| Frequency error at 250 ns, worst after idles of 50 ns to 3 us | 0.009 | 0.056 | 0.020 | 0.009 | 0.5% at most |
| Tail-gate offset at 250 ns | -2.0 | -6.2 | -6.8 | -1.2 | mV |

![Wake-up at tt](wake.png)

After the window closes, the tail gate moves to its settled value through the 500 kohm filter resistor, with a time constant of about 10 us. This shifts the frequency by 0.06% at most, at ss_cold.

## Device stress

The varactor's oxide carries vdd plus half the tank swing less vtune. With vtune at the bottom of its range this passes the 1.95 V range of the pfet_01v8 model at tt and ff_hot. Inside the band it never does.

| Parameter | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| Varactor gate-to-channel peak at vtune 0.2 V | 2.02 | 1.89 | 1.77 | 2.12 | V |
| vtune from which the varactor stays within 1.95 V | 0.3 | 0.2 | 0.2 | 0.4 | V |
| Pair peak Vgs and peak Vds | 1.10 | 1.16 | 1.07 | 1.02 | V |

The overstress therefore occurs only with vtune below the band, during acquisition or with a railed loop. The tail current is fixed by design and never raised to gain swing.

## Integration notes

- The testbenches drive vtune through 200 ohm with 10 pF to ground at the pin, as a loop filter does. The varactor gates couple ripple from the tank onto vtune, so the loop filter must keep a capacitor at the pin.
- en is driven through 1 kohm with a 100 ps edge in the testbenches. It loads one inverter and one gate input, both of minimum size.
- The macro draws its bias from ibias alone. With en low it draws 0.4 uA from vdd at ff_hot, and the 100 uA bias branch keeps flowing so that the reference stays settled.

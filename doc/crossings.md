# Crossings

The sign-off corners hold process, supply and temperature at their usual pairings. The crossings below take the other combinations that the specification's ranges allow. Each block's shortest bench, the whole-circuit tune, wake and off benches, the model bench and the mismatch bench run once at each of them, outside CI:

```
make crossings
```

It runs `signoff sim benches/crossings.toml varactor_cv pair_op inductor_ac tail_dc buffer_tran tune wake off model mc --corner C -j 2` for each crossing, two crossings at a time (CROSSING_PARALLEL and CROSSING_CORES in the Makefile), with one run folder each under build/crossings/. The whole circuit runs with the extracted core, as in the sign-off. The mismatch bench runs the 30 samples of the sign-off's mismatch rows with the same seeds (sample n has seed n), because the crossing replaces the rows' corners and keeps their sample count.

acavco/crossings.py then writes doc/crossings_figures.md. It holds every row, every figure that the block and whole-circuit benches print, the model's phase noise with its worst vtune point and its loop gain at each vtune point and the least of them, and the range of the mismatch samples' output, frequency and duty cycle. It ends with every miss:

- a row that is not met, stretch rows included
- a crossing, bench or mismatch sample that ran and printed no figures, or did not run
- a model figure that is absent, or a loop gain under 1
- a mismatch sample that did not start

A failed or missing run makes the script exit with status 1, so `make crossings` fails after writing the page.

The figures below come from `make crossings` on commit d64c0e2 (coupled coil, redrawn pair, 15-finger buffer switch, cycle-weighted model), run on 2026-12-23 in 30 minutes with two crossings at a time on two cores each. The make target ended with status 0, so every crossing, bench and sample ran and printed its figures.

| Crossing | Process | vdd (V) | Temperature (C) | Resistors and MIM |
|---|---|---|---|---|
| ff_low_hot | ff | 1.62 | 85 | low |
| ss_high_cold | ss | 1.98 | 0 | high |
| sf | sf | 1.80 | 27 | typical |
| fs | fs | 1.80 | 27 | typical |
| tt_low_hot | tt | 1.62 | 85 | typical |
| ss_hot_rc_low | ss | 1.62 | 85 | low |
| ff_cold_rc_high | ff | 1.98 | 0 | high |

## Results

Every locked row that these benches measure is met at every crossing except main_typical at ff_cold_rc_high (see Misses). No block stopped working, so no block needed a repair and no crossing needed a row of its own.

| Crossing | f at 0.2 V (GHz) | f at 1.6 V (GHz) | Band in vtune (V) | Tuning gain at 2.5 GHz (MHz/V) | Buffer tail margin (mV) | Tail-gate offset at 250 ns (mV) |
|---|---|---|---|---|---|---|
| ff_low_hot | 2.256 | 2.776 | 0.81 to 1.14 | 620 | 324 | -3.6 |
| ss_high_cold | 2.259 | 2.735 | 0.90 to 1.24 | 620 | 527 | -4.5 |
| sf | 2.267 | 2.791 | 0.74 to 1.07 | 647 | 479 | -4.8 |
| fs | 2.254 | 2.738 | 0.91 to 1.24 | 618 | 383 | -3.9 |
| tt_low_hot | 2.261 | 2.798 | 0.75 to 1.08 | 653 | 225 | -4.5 |
| ss_hot_rc_low | 2.267 | 2.817 | 0.71 to 1.03 | 635 | 225 | -4.8 |
| ff_cold_rc_high | 2.248 | 2.686 | 1.01 to 1.36 | 604 | 629 | -3.3 |

The buffer tail margin is Vds less Vdsat with the buffer's inputs at the tank's DC level (block bench buffer_tran, with its own reference diode).

### Phase noise and start-up

The model's phase noise at 1 MHz meets -108 dBc/Hz at every crossing, with its worst at ff_low_hot (-111.7 dBc/Hz at vtune 1.06 V, the band top). Inside the band it is -111.7 to -116.6 dBc/Hz. The balanced-point figure, which the model no longer uses, is printed beside it for comparison.

| Crossing | Worst point (dBc/Hz) | at vtune (V) | 2.40 GHz | 2.50 GHz | 2.60 GHz | Balanced point, worst (dBc/Hz) | Least loop gain |
|---|---|---|---|---|---|---|---|
| ff_low_hot | -111.7 | 1.06 | -113.8 | -112.5 | -111.7 | -110.7 | 2.54 |
| ss_high_cold | -112.3 | 1.60 | -116.6 | -114.9 | -114.5 | -109.5 | 3.41 |
| sf | -111.9 | 1.25 | -115.4 | -113.9 | -113.4 | -109.8 | 3.17 |
| fs | -112.1 | 1.60 | -115.5 | -114.3 | -113.8 | -109.4 | 3.12 |
| tt_low_hot | -111.7 | 1.01 | -114.0 | -112.6 | -111.7 | -110.6 | 2.50 |
| ss_hot_rc_low | -111.7 | 0.96 | -114.0 | -112.8 | -111.7 | -109.9 | 2.45 |
| ff_cold_rc_high | -112.3 | 1.60 | -116.5 | -114.9 | -114.6 | -110.1 | 3.66 |

Every one of the 30 mismatch samples starts at every crossing, and the duty cycle stays within 49.68 to 50.40%. The model's small-signal loop gain, with the varactor's and the substrate's loss, falls to 2.45 at ss_hot_rc_low and 2.50 at tt_low_hot (1.62 V, 85 C), under the 3 that the pair was sized for. No row holds the loop gain, and the transistor benches start at every crossing, but the margin is thinner than sized at the hot, low-supply crossings.

## Misses

- ff_cold_rc_high: the row main_typical reads 2.367 GHz at the nominal vtune of 0.94 V, under its 2.40 GHz limit. That row is stated at tt alone, where it is met. At other corners the band sits at another vtune (1.01 to 1.36 V here), which the PLL finds. It is recorded and needs no repair.
- Every crossing misses the stretch row phase_noise_stretch (-115 dBc/Hz), by -111.7 to -112.3 dBc/Hz. It is a stretch row stated at tt, and is open in signoff/pending.
- The varactor's gate-to-channel peak at vtune 0.2 V passes the 1.95 V range of the pfet_01v8 model at ss_high_cold (2.35 V), ff_cold_rc_high (2.33 V), sf (2.11 V) and fs (2.12 V). The varactor stays within it from vtune 0.7 V at ss_high_cold and ff_cold_rc_high and from 0.4 V at sf and fs, which is below the band at each of them, as design review R5 expects.

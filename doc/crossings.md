# Crossings

The sign-off corners hold process, supply and temperature at their usual pairings. The crossings below take the other combinations that the specification's ranges allow. Each block's shortest bench, the band selection, the whole-circuit tune, wake and off benches, the model bench and the mismatch bench run once at each of them, outside CI:

```
make crossings
```

It runs `signoff sim benches/crossings.toml varactor_cv pair_op inductor_ac tail_dc buffer_tran band tune wake off model mc --corner C -j 2` for each crossing, two crossings at a time (CROSSING_PARALLEL and CROSSING_CORES in the Makefile), with one run folder each under build/crossings/. The whole circuit runs with the extracted core, as in the sign-off. The mismatch bench runs the 30 samples of the sign-off's mismatch rows with the same seeds (sample n has seed n), because the crossing replaces the rows' corners and keeps their sample count.

acavco/crossings.py then writes doc/crossings_figures.md. It holds every row, the band selection's code, counts, margins and stress with the codes that tune, wake and off select again, every figure that the block and whole-circuit benches print, the model's phase noise with its worst vtune point and its loop gain at each vtune point and the least of them, and the range of the mismatch samples' output, frequency and duty cycle. It ends with every miss:

- a row that is not met, stretch rows included
- a crossing, bench or mismatch sample that ran and printed no figures, or did not run
- a model figure that is absent, or a loop gain under 1
- a mismatch sample that did not start

A failed or missing run makes the script exit with status 1, so `make crossings` fails after writing the page.

The figures below come from `make crossings` on commit 3675cb6 (the coarse-tuning bank, 145 varactor fingers a side, pair of 158.4 um a half, the circuit of the sign-off run named in the README), run on 2026-12-24 in 51 minutes with two crossings at a time on two cores each, beside other runs. Every crossing, bench and sample ran and printed its figures, and the make target ended with status 0. Each crossing's log names the rows it missed.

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

Every locked row is met at every crossing, main_typical at ff_cold_rc_high included (2.436 GHz at the nominal vtune, against 2.367 GHz before the bank). Every crossing selects one code, the same in its band, tune, wake and off benches and in all 30 mismatch samples. No block stopped working, so no block needed a repair.

| Crossing | Code | f at 0.2 V (GHz) | f at 1.6 V (GHz) | Margins at 0.2 / 1.6 V (MHz) | Band in vtune (V) | Tuning gain at 2.5 GHz (MHz/V) | Bank switch peak Vdg (V) |
|---|---|---|---|---|---|---|---|
| ff_low_hot | 6 | 2.343 | 2.665 | 57.1 / 64.8 | 0.67 to 1.27 | 369 | 1.51 |
| ss_high_cold | 3 | 2.361 | 2.666 | 39.4 / 66.4 | 0.67 to 1.33 | 354 | 1.76 |
| sf | 5 | 2.348 | 2.668 | 51.8 / 67.9 | 0.61 to 1.24 | 356 | 1.61 |
| fs | 4 | 2.347 | 2.655 | 52.7 / 55.2 | 0.74 to 1.37 | 358 | 1.67 |
| tt_low_hot | 5 | 2.342 | 2.669 | 57.6 / 68.9 | 0.64 to 1.23 | 378 | 1.59 |
| ss_hot_rc_low | 7 | 2.336 | 2.663 | 64.2 / 62.8 | 0.63 to 1.21 | 380 | 1.55 |
| ff_cold_rc_high | 3 | 2.354 | 2.634 | 46.1 / 34.2 | 0.80 to 1.46 | 341 | 1.72 |

### Phase noise and start-up

The model's phase noise at 1 MHz meets -108 dBc/Hz at every crossing, with its worst at ff_cold_rc_high (-112.3 dBc/Hz). At 2.50 GHz it is -114.9 to -119.5 dBc/Hz.

| Crossing | Worst point (dBc/Hz) | 2.40 GHz | 2.50 GHz | 2.60 GHz | Balanced point, worst (dBc/Hz) | Loop gain, every unit on | Least loop gain, selected code |
|---|---|---|---|---|---|---|---|
| ff_low_hot | -113.7 | -116.0 | -114.9 | -114.5 | -111.8 | 2.95 | 3.37 |
| ss_high_cold | -114.0 | -118.8 | -119.5 | -117.2 | -110.7 | 4.25 | 5.03 |
| sf | -112.9 | -118.4 | -117.0 | -115.1 | -109.9 | 3.83 | 4.39 |
| fs | -113.3 | -119.6 | -118.0 | -117.0 | -110.3 | 3.82 | 4.38 |
| tt_low_hot | -113.4 | -116.5 | -115.3 | -115.0 | -110.8 | 2.85 | 3.36 |
| ss_hot_rc_low | -114.2 | -116.6 | -115.3 | -115.1 | -111.3 | 3.01 | 3.38 |
| ff_cold_rc_high | -112.3 | -119.1 | -118.2 | -116.7 | -109.4 | 4.58 | 5.43 |

Every one of the 30 mismatch samples starts at every crossing, and the duty cycle stays within 49.67 to 50.43%. With every bank unit on, the model's loop gain falls under 3 at the hot crossings at 1.62 V (2.95 at ff_low_hot, 2.85 at tt_low_hot), as at ss_hot. At the selected code it is 3.36 or more.

## Misses

- ff_low_hot and tt_low_hot: the own row loop_gain_all_on (3 at least, stated at ss_hot) reads 2.95 and 2.85. It is open in signoff/pending.
- ff_cold_rc_high: the own row band_peak_cold (2.65 GHz at least, stated at ss_cold) reads 2.634 GHz. That is no turnover: the curve still rises at vtune 1.6 V, where the row's figure is taken as the curve's greatest point, and the locked row tune_high is met (34 MHz over 2.60 GHz).
- Every crossing misses the stretch row phase_noise_stretch (-115 dBc/Hz, stated at tt), by -112.3 to -114.2 dBc/Hz. It is open in signoff/pending.
- The bank's goals are missed at several crossings: the tuning gain at 2.50 GHz (350 MHz/V) at all but ff_cold_rc_high, the supply density (2.5 nV/rtHz) at all but ff_low_hot, and the worst phase noise (-113 dBc/Hz) at sf and ff_cold_rc_high.
- The varactor's gate-to-channel peak at vtune 0.2 V passes the 1.95 V range of the pfet_01v8 model at ss_high_cold (2.38 V), ff_cold_rc_high (2.35 V), sf (2.13 V) and fs (2.15 V). Each of them is at a vtune below the band, as design review R5 expects.

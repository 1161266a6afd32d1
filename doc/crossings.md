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

A failed or missing run makes the script exit with status 1, so `make crossings` fails after writing the page. The model and mismatch benches alone took 171 s at sf on three cores (478 s of processor time, `signoff sim benches/crossings.toml model mc --corner sf -j 3`, this branch's run of 2026-12-23).

The figures quoted below come from the run of the commit that added this page, before the model and mismatch benches joined the run, so they hold neither.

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

Every locked row that these benches measure is met at every crossing. No block stopped working, so no block needed a repair and no crossing needed a row of its own.

| Crossing | f at 0.2 V (GHz) | f at 1.6 V (GHz) | Band in vtune (V) | Tuning gain at 2.5 GHz (MHz/V) | Buffer tail margin (mV) | Tail-gate offset at 250 ns (mV) |
|---|---|---|---|---|---|---|
| ff_low_hot | 2.263 | 2.792 | 0.76 to 1.09 | 632 | 326 | -3.7 |
| ss_high_cold | 2.271 | 2.761 | 0.83 to 1.20 | 564 | 528 | -4.3 |
| sf | 2.275 | 2.792 | 0.69 to 1.04 | 596 | 480 | -4.8 |
| fs | 2.266 | 2.766 | 0.84 to 1.19 | 585 | 384 | -3.9 |
| tt_low_hot | 2.270 | 2.812 | 0.70 to 1.03 | 634 | 227 | -4.7 |
| ss_hot_rc_low | 2.278 | 2.829 | 0.65 to 0.97 | 652 | 227 | -5.1 |
| ff_cold_rc_high | 2.257 | 2.709 | 0.96 to 1.34 | 553 | 629 | -3.3 |

The buffer tail margin is Vds less Vdsat with the buffer's inputs at the tank's DC level (block bench buffer_tran, with its own reference diode).

## Misses

- ff_cold_rc_high: the row main_typical reads 2.390 GHz at the nominal vtune of 0.94 V, under its 2.40 GHz limit. That row is stated at tt alone, where it is met; at other corners the band sits at another vtune (0.96 to 1.34 V here), which the PLL finds. It is recorded and needs no repair.
- The varactor's gate-to-channel peak at vtune 0.2 V passes the 1.95 V range of the pfet_01v8 model at ss_high_cold (2.30 V), ff_cold_rc_high (2.28 V), sf (2.05 V) and fs (2.07 V). The varactor stays within it from vtune 0.6 V at ss_high_cold and ff_cold_rc_high and from 0.4 V at sf and fs, which is below the band at each of them, as design review R5 expects.

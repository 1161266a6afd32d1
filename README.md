# acavco

acavco is a 2.5 GHz differential LC VCO hard macro on sky130A for the reference PLL of a 2.5 Gb/s optical-link transceiver. It tunes over 2.40 to 2.60 GHz with vtune from 0.2 to 1.6 V at every corner, runs from 1.62 to 1.98 V and 0 to 85 C, and has an enable with a defined wake-up of 250 ns, so the link can idle its PLL between bursts. A 4-bit switched-MIM bank sets the coarse band, so the varactor spans only the band and one step, and the PLL selects the code from two counts per candidate code before it locks.

The gain cell is the point of the design. The cross-coupled pair is one merged common-centroid device, after "A Low-Parasitic and Common-Centroid Cross-Coupled CMOS Transistor Structure for High-Frequency VCO Design" (Section II): a 72-finger nfet split into two interleaved halves with shared sources, so the gate-drain crossing stays inside the device and the capacitance between the tank nodes stays small after layout. Its units are placed in ABBA groups on one side and BAAB groups on the other, so each half owns one edge unit, with a dummy gate on the diffusion at each end.

```
              vdd
               |  ct
        +--[acavco_inductor]--+          5 nH differential, Q 10 at 2.5 GHz, k 0.6
        |                     |
   tp --+----------+----------+-- tn
        |  +----[acavco_core]------------------+
        |  |  [acavco_varactor]  pfet gates on vtune
        |  |  [acavco_bank]      4 binary bits of switched MIM
        |  |  [acavco_pair]      merged 72-finger pair
        |  |  [acavco_mirror]    tail mirror, 2 f0 filter, bias filter, switches
        |  +-------------+---------------------+
        |                | nbias     ^ sw, hold      ^ on, byp, bypb, win
        +-----> [acavco_buffer]      |               |
                  --> outp, outn  [acavco_bankdrive] [acavco_enable]
   ibias ------> acavco_core          ^ band[3:0]      ^ en
```

The core (pair, varactors, bank and tail mirror with its 2 f0 low-pass, bias filter, bypass and power-down switches) is drawn by one klayout.db script, layout/acavco_core.py. The gates that make the bypass and window signals (acavco_enable), the bank's code inverters and hold gates (acavco_bankdrive), the CML buffer and the lumped inductor stay on the schematic.

The mirror feeds the pair's sources through a low-pass, 25 ohm of res_high_po with 12.8 pF of MIM from the mirror's drain to vss, so that the mirror's noise near 2 f0, which its gate-to-source capacitance lets past its degeneration, is shorted before it reaches the pair. It was chosen over a capacitor straight from the tail node to vss by the model bench at tt, ss_cold, ss_hot and ff_hot (doc/design_notes.md).

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | supply and tank centre tap |
| vss | ground | 0 V | |
| en | input | 1.8 V CMOS | high runs the oscillator |
| vtune | input | 0.2 to 1.6 V | frequency control, gate load only |
| band0 to band3 | input | 1.8 V CMOS, static during a count | coarse band code from the PLL's band selection, band3 the most significant bit |
| ibias | input | 100 uA into the pin | reference current from the PLL bias generator, present 100 us before en rises |
| outp, outn | output | CML | to the divider, 30 fF per side |

## Band selection

Bit k of the bank switches 2^k units across the tank, each unit a 4.5 um MIM a side in series with a 16 um nfet switch, about 0.85% of frequency. An off switch's nodes are held at the reference diode's voltage through 100 kohm, so they swing about 1.1 to 1.24 V and never take its oxide past 1.95 V. Every testbench but the core's selects its code by the PLL's procedure: with en high it counts the frequency at codes 3 and 12 with vtune held at 0.2 V and then at 1.6 V, takes 1/f^2 as linear in the code, counts the code whose smaller margin to 2.40 and 2.60 GHz is largest, and counts one neighbour if those counts predict it better (benches/band_select.ctl, checked by acavco/band.py). The code and vtune may change with en high between counts. Each count starts no sooner than 250 ns after the code or vtune changes, or after en rises. The testbenches start each count from an operating point instead (doc/datasheet.md). No table of codes is kept. The core's own row runs with every unit on, where start-up is hardest.

![The drawn core](doc/layout.png)

## Results

The table is build/signoff/acavco/spec/table.md of the CI run of commit 04e19de (.ci/run on a clean clone with an empty HOME and shared/ beside it, 2026-12-24; later commits change only documents, plots and the title of the layout plot), with the Source column added here. Every transistor row simulates the extracted core (Magic's extraction of the drawn pair, varactors, bank and tail mirror with its filter, parasitic capacitance included) together with the schematic enable gates, bank drive, buffer and lumped coupled inductor, at the band code that the run's own selection chose at that corner. signoff marks such a row "on the schematic", because part of its circuit has no layout. The phase-noise rows, the tail-noise row and the loop-gain row come from the Python model and are estimates from .noise of the whole circuit held over its cycle. Stretch rows and the goal rows are printed and gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| frequency at Vtune = 0.2 V, whole circuit | at most 2.4 | 2.3635 | GHz | ff_hot | 2.3291 | 2.3635 | met on the schematic | extracted core |
| frequency at Vtune = 1.6 V, whole circuit | at least 2.6 | 2.6423 | GHz | ff_hot | 2.6423 | 2.6891 | met on the schematic | extracted core |
| least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | at least 10 | 142.92 | MHz/V | ff_hot | 142.92 | 292.08 | met on the schematic | extracted core |
| least differential buffer output over the Vtune sweep, 30 fF per side | at least 400 | 1124.9 | mVpp | ff_hot | 1124.9 | 1418.8 | met on the schematic | extracted core |
| at 1 MHz offset, worst of the model's Vtune points; an estimate from .noise (Leeson form) | at most -108 | -115.19 | dBc/Hz | ff_hot | -117.59 | -115.19 | met on the schematic | Python model on the extracted core's block runs |
| enabled supply power, buffer and bias branch included | at most 14 | 6.5006 | mW | tt | 6.5006 | 6.5006 | met on the schematic | extracted core |
| supply current with enable low, bench bias excluded, on transistors | at most 5 | 0.94068 | uA | ff_hot | 0.94068 | 0.94068 | met on the schematic | extracted core |
| differential amplitude 250 ns after enable rises, over its final value | at least 0.9 | 0.98656 |  | ss_hot | 0.98656 | 0.99274 | met on the schematic | extracted core |
| frequency error 250 ns after enable rises, against the final frequency | at most 0.5 | 0.099144 | % | ss_cold | 0.0060355 | 0.099144 | met on the schematic | extracted core |
| 1 when the sample oscillates with full output after enable rises, at every corner | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic | extracted core |
| duty cycle of the differential output, at every corner | at least 47, at most 53 | 50.311 | % | ff_hot sample 7 | 49.725 | 50.311 | met on the schematic | extracted core |
| woken by its enable at the nominal Vtune, the whole circuit runs inside the band | at least 2.4, at most 2.6 | 2.4739 | GHz | tt | 2.4739 | 2.4739 | met on the schematic | extracted core |
| woken by its enable, the whole circuit delivers its buffered clock | at least 400 | 1125.7 | mVpp | ff_hot | 1125.7 | 1425.3 | met on the schematic | extracted core |
| model frequency against the transistors at five Vtune points, worst error | at most 2 | 0.84542 | % | ss_cold | 0.59417 | 0.84542 | met on the schematic | Python model against the extracted core |
| at 1 MHz offset, typical; an estimate from .noise | at most -115 | -117.59 | dBc/Hz | tt | -117.59 | -117.59 | met on the schematic (stretch) | Python model on the extracted core's block runs |
| tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | at least 143 | 366.39 | MHz/V | ss_cold | 366.39 | 414.83 | met on the schematic (stretch) | extracted core |
| tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | at most 1000 | 414.83 | MHz/V | ss_hot | 366.39 | 414.83 | met on the schematic (stretch) | extracted core |
| differential amplitude 250 ns after enable rises again after a short idle, over its final value | at least 0.9 | 0.987 |  | ss_hot idle=3u | 0.987 | 0.99431 | met on the schematic | extracted core |
| frequency error 250 ns after enable rises again after a short idle | at most 0.5 | 0.091256 | % | ss_cold idle=3u | 0.0056349 | 0.091256 | met on the schematic | extracted core |
| differential amplitude 250 ns after enable rises again after a 200 ns idle, over its final value | at least 0.9 | 0.98824 |  | ss_hot idle=200n | 0.98824 | 0.9932 | met on the schematic | extracted core |
| selected code: 2.40 GHz less the counted frequency at Vtune = 0.2 V | at least 0 | 36.39 | MHz | ff_hot | 36.39 | 70.66 | met on the schematic | extracted core |
| selected code: the counted frequency at Vtune = 1.6 V less 2.60 GHz | at least 0 | 41.48 | MHz | ff_hot | 41.48 | 87.43 | met on the schematic | extracted core |
| selected code: peak of the tuning curve at the cold slow corner | at least 2.65 | 2.683 | GHz | ss_cold | 2.683 | 2.683 | met on the schematic | extracted core |
| peak drain-to-gate voltage of the off bank switches over the band selection's counts | at most 1.95 | 1.7341 | V | ss_cold | 1.4894 | 1.7341 | met on the schematic | extracted core |
| tail noise current at 1 MHz, flicker included, at the model's 2.50 GHz point; from .noise | at most 20 | 17.707 | pA/rtHz | ff_hot | 13.604 | 17.707 | met on the schematic | Python model on the extracted core's block runs |
| tail mirror's least vds - vdsat, at the balanced point and over the running cycle of the model's points | at least 50 | 93.056 | mV | ss_hot | 93.056 | 624.47 | met on the schematic | extracted core, in the model bench's runs |
| tail mirror's output noise current at 1 MHz, flicker included, block bench with the enable gates; from .noise | at most 20 | 17.37 | pA/rtHz | ff_hot | 13.765 | 17.37 | met on the schematic | schematic mirror block |
| model's small-signal start-up loop gain at the hot slow corner with every bank unit on, vtune 0.2 V | at least 3 | 2.7608 |  | ss_hot | 2.7608 | 2.7608 | missed on the schematic | Python model on the extracted core's block runs |
| extracted core's frequency against its schematic at the same code, worst of five vtune points | at least -8.5 | -6.9772 | % | tt | -6.9772 | -6.9772 | met on the schematic | extracted core against its schematic |
| goal: tuning gain at the 2.50 GHz crossing at the selected code | at most 350 | 414.83 | MHz/V | ss_hot | 366.39 | 414.83 | missed on the schematic (stretch) | extracted core |
| goal: at 1 MHz offset, worst of the model's Vtune points at the selected code; an estimate from .noise | at most -113 | -115.19 | dBc/Hz | ff_hot | -117.59 | -115.19 | met on the schematic (stretch) | Python model on the extracted core's block runs |
| goal: supply noise density at 1 MHz for a supply term 6 dB under the tank's at 2.50 GHz | at least 2.5 | 1.2355 | nV/rtHz | ss_cold | 1.2355 | 2.2987 | missed on the schematic (stretch) | Python model on the extracted core's block runs |
| goal: at 1 MHz offset at the model's 2.50 GHz point, selected code; an estimate from .noise | at most -116 | -116 | dBc/Hz | ss_hot | -119.81 | -116 | missed on the schematic (stretch) | Python model on the extracted core's block runs |
| goal: model frequency against the transistors at five Vtune points, worst error | at most 0.5 | 0.84542 | % | ss_cold | 0.59417 | 0.84542 | missed on the schematic (stretch) | Python model against the extracted core |

Every locked row is met at every corner. The own row loop_gain_all_on is missed (2.76 at ss_hot against 3) and stands on the open list, signoff/pending, with the widths of the pair that were tried (doc/design_notes.md), so the run ends SIGNOFF OPEN. Every other own row is met: the mirror's saturation margin (mirror_margin, least 93 mV at ss_hot against 50), the tail's noise at 1 MHz from the model and from the mirror block (tail_noise, tail_noise_block), the schematic-to-extraction shift (extraction_shift, -6.98% at tt against -8.5%), the band rows and the bank's oxide. The stretch row (-115 dBc/Hz at tt) is met at -117.6, and its line on the open list is gone.

The goals of the tail filter and the freed drive runs:
- phase noise at 2.50 GHz of -116 dBc/Hz or better at every corner: met at tt, ss_cold and ff_hot (-116.7 to -119.8 dBc/Hz) and missed at ss_hot by 0.003 dB (-115.997);
- the tail's term at 2.50 GHz 6 dB or more under its figure in the CI run of 9f1e31e at every corner: met at tt (6.5 dB) and ff_hot (7.1 dB), missed at ss_cold (5.5 dB) and ss_hot (5.2 dB), with a filter of 17 ohm tried as well (doc/design_notes.md, datasheet);
- the model's worst frequency error of 0.5% or less at every corner: missed, 0.59 to 0.85%.

Of the bank's goals, the tuning gain at 2.50 GHz is 366 to 415 MHz/V (goal 350, missed at every corner), the worst phase noise is -115.2 dBc/Hz at ff_hot (goal -113, met at every corner), and the supply density for a term 6 dB under the tank's is 1.24 to 2.30 nV/rtHz (goal 2.5, missed at every corner).

The drawn core passes its own configuration, signoff/acavco_core.toml, in the same run: zero DRC errors in the kit's KLayout deck (sky130A_mr.drc) and in Magic's full rules, an LVS match, and the row core_oscillates at all four corners. That row runs Magic's own extraction of the core, finger by finger, inside the macro at the nominal vtune with every bank unit on (code 15, the hardest start-up, with no selection), and needs at least 1.0 Vpp of differential tank swing; the least is 1.50 Vpp, at ss_hot. Its planted layout fault, drain straps of the pair landing on their own half's gates, is caught by LVS. The kit's KLayout deck has no rule for the implants' enclosure of diffusion and tap (psd.5a and nsd.5a, 0.125 um), so `make test` checks that rule on the drawn core (tests/test_layout.py), where it finds nothing, and on a planted copy whose psdm stops 0.11 um past two taps' ends, where it must mark all four ends. In signoff/acavco.toml three planted circuit faults are caught in the same run (211 s for all three):
- a window reset switch with its gate on vss, caught by the own row rewake_short_amplitude (0.786 at ff_hot after a 200 ns idle);
- a window delay resistor with its top on vss, which leaves the bias filter bypassed for good and raises the tail's noise current at 1 MHz to 52 to 62 pA/rtHz, caught by the own row tail_noise_block on the mirror block bench (20 pA/rtHz at most). The model bench stops under this fault, because nbias then recovers through the reference diode over tens of nanoseconds and the drive runs do not settle, so the model's tail_noise row cannot catch it.
- bit 3's hold pfet fed from vdd instead of the reference diode, caught by the own row bank_oxide (2.05 to 2.37 V against 1.95 V).

## Python model

acavco/model.py computes frequency against vtune and phase noise from block runs that its command bench makes at the same corner: a C-V run of one varactor finger, an AC run of the inductor, drive runs of everything else on the tank at 13 amplitudes (the whole circuit with its differential tank voltage forced by a sine, the coil in place and the common mode free, less the coil's own current), and the operating point, AC and .noise of the whole circuit at each vtune point. The frequency comes from the inductor with its series loss against the fixed capacitance at the swing plus the varactor's first-harmonic capacitance, and the amplitude from the pair's fundamental current against the tank loss. The model adds the varactor's channel and gate resistance and the substrate's resistance behind the wells, from the drawn geometry, which the kit's card and the extraction lack.

Phase noise is weighted over the cycle. At each point the bench forces the whole circuit's tank differential voltage to the model's amplitude and frequency, with the coupled coil in place and the common mode free, samples the tank and the tail node at 32 phases of the cycle, and takes .noise of the circuit held at each. The pair's noise weighted by sin^2 of the tank's phase feeds the tank term and by cos^2 the AM-to-PM term, and the tail's noise near 2 f0 enters through the pair's steering. The bench prints at every point the pair (phase and amplitude parts), tail near 2 f0, inductor, varactor resistance, substrate, tuning line, pushing, AM-to-PM and total terms, and beside them the figure with the noise taken at the balanced point.

Both benches first select the band as the decks do and run every deck at that code. The model bench (`model`) prints model.pn_dbc, the worst of five vtune points and the points at 2.40, 2.50 and 2.60 GHz, and every figure that the datasheet quotes, with the start-up loop gain at every bank unit on from one more drive run at code 15 (model.loop_gain_all_on). The agreement bench (`agree`) runs the model as the kit's card and the extraction have it, with no varactor or substrate resistance, against the whole circuit's transient at the same points and at the band bottom. Outside CI, `make pncheck` runs 10.2 us transients at tt with seeded noise sources (stationary at the tank, following the pair's conduction, and at the tail) and extracts phase noise from their zero crossings (acavco/jitter.py); the datasheet records them against the model.

## Schematic to extraction

The command bench shift runs the tuning staircase twice at one corner: first with the extracted core, which selects its band, and then with the schematic core (its n-well diodes added) at the same code, and prints the frequency shift at five vtune points. It runs in every sign-off at tt (own row extraction_shift). In the CI run above, at code 3:

| vtune (V) | 0.2 | 0.5 | 0.9 | 1.2 | 1.6 |
|---|---|---|---|---|---|
| Schematic (GHz) | 2.477 | 2.503 | 2.617 | 2.743 | 2.891 |
| Extracted (GHz) | 2.339 | 2.361 | 2.459 | 2.571 | 2.689 |
| Shift (%) | -5.56 | -5.70 | -6.03 | -6.28 | -6.98 |

The worst shift is -6.98%. The core is 28,571 um2 (276.1 by 103.5 um, the 20 pF bias MIM, the tail filter and the bank included) and its extraction holds 2,824 fF of capacitance.

## Use

Two commands, from the project's root:

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, runs the whole circuit and the model at the typical corner (tuning sweep, wake-up, disabled current, model, agreement, each with its own band selection) and prints its table |
| `make test` | installs the Python packages and runs the tests of the model and the measurement code, and the implant check of the drawn core |

`make setup`, which every target runs first, makes a virtual environment under build/ (build/venv) from the first python3 on PATH and installs requirements.txt into it, so a system Python that is externally managed works. Every target puts that environment first on PATH, and .ci/run does the same for the sign-off. Both commands were run on a clean clone of commit 7172855 with an empty HOME and PATH=/usr/bin:/bin:/usr/local/bin, so that Debian's own python3 (3.13, externally managed) came first: `make test` passed its 424 tests (48 s) and `make typical` printed its table (162 s), every row met at tt but three goal rows.

The sign-off is `make signoff`, which builds the core's GDS and extraction (`make gds`, `make extract`) and runs `signoff run` on signoff/acavco_core.toml (the drawn core) and signoff/acavco.toml (every row of the specification). It needs the `signoff` command, ngspice, Magic and netgen through signoff, the sky130A kit under `$PDK_ROOT` and the klayout package that `make setup` installs (`make gds KLAYOUT_PYTHON=...` names another Python that has it). .ci/run runs the two configurations at once. In the run quoted above both sign-offs together took 1728 s (28.8 minutes) of wall time on 8 cores, and the whole of .ci/run 1780 s (29.7 minutes), while two pncheck transients ran on the same machine, one thread each. The spec stage took 1516 s and the planted faults 211 s. A last .ci/run on a clean clone of commit ee480ce, which changes only documents, plots and the layout plot's title since 04e19de, with an empty HOME, shared/ beside it and nothing else running, exited 0 in 1205 s (sign-off 1160 s, spec stage 981 s, faults 179 s) with the same verdicts and the same table to the last digit. The rewake runs step their idle freely, which halved that bench's cost (doc/design_notes.md), and the shift bench and the longer drive runs of the model were added in the same change. The band selection adds six to eight counts of 13 ns to every run but the core's. The last line of each decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending, which CI prints. In that run signoff/acavco_core.toml ended SIGNOFF PASS and signoff/acavco.toml SIGNOFF OPEN, on the row loop_gain_all_on alone.

Outside CI, `make crossings` runs the block benches, the band selection, the whole circuit, the model and the mismatch bench at the crossings of the supply, temperature and passive ranges (doc/crossings.md), `make codes` runs the tuning staircase and the pushing runs at every code at the four corners (doc/codes_figures.md), `make pncheck` runs the transient phase-noise checks, and `make plots` writes the datasheet's plots from a sign-off run and the last `make codes`. doc/crossings.md and doc/codes_figures.md were made on the circuit before the tail filter, and neither target has been run on the filtered core.

## Datasheet

Ports, operating conditions, figures at each corner, wake-up, device stress and integration notes are in doc/datasheet.md. The design review is kept in doc/design_review.rst, each failure met while designing in doc/design_notes.md, and the crossings in doc/crossings.md.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file: acavco (top, with the wire-load estimates outside the core), acavco_core (the drawn core) with acavco_pair, acavco_varactor, acavco_bank and acavco_mirror, acavco_enable, acavco_bankdrive (the code's inverters and hold gates), acavco_buffer, acavco_inductor, and acavco_well (the varactor wells, for schematic-only runs) |
| layout/ | acavco_core.py, the klayout.db script that draws the core |
| benches/ | the band selection (band_select.ctl, sourced by every deck but the core's, and the deck band.sp that runs it alone), whole-circuit testbenches (tune, wake, rewake, off, mc, and codes and pn_tran outside CI) around a shared fixture and start-up noise source, the core's own bench (core), the crossings configuration, and block benches in benches/blocks/ |
| acavco/ | the Python model (model.py), its command benches (modelbench.py) and their runs (modelruns.py), waveform measurements (measure.py), the band selection's record and rule (band.py), phase noise from a transient (jitter.py), the figures of each bench (post.py), the joined-finger extraction (extracted.py), the shift bench (shift.py), the crossings tables (crossings.py), the per-code table (codes.py) and the datasheet plots (plots.py) |
| signoff/ | the two configurations, the locked limits and the open list |
| doc/ | datasheet, design review, design notes, crossings, the per-code table |
| tests/ | tests of the model, the measurement code, the band selection, extracted.py and the core's implant enclosure, with their inputs in tests/cases/, and planted faults in tests/faults/ |

## Extraction

Magic writes each of the core's transistor fingers as its own instance, which makes every transient about twenty times slower than the same circuit with multi-finger devices. `make extract` therefore takes Magic's extraction from `signoff extract` and joins parallel fingers (acavco/extracted.py): the varactor fingers with m, since the kit's model gives a multi-finger pfet a different depletion capacitance, and every other device with nf. All parasitic capacitors are kept, and signoff checks the joined netlist against the schematic and against Magic's capacitance. Each joined transistor is named after the schematic instance with the same model, drain and source, gate and bulk (xpair_XMA, xpair_XMB, xmirror_XMtail), so that benches can name it whatever Magic numbers it; a device that matches none or several, such as the pair's two dummies, keeps Magic's name. At tt the joined netlist and the finger-by-finger one gave the same tuning curve within 0.15%. The varactor's fingers then share one mismatch draw in the mismatch run, which overstates its mismatch.

## Status

The core with its bank and its tail filter is drawn and extracted, every locked row is met on it at all four corners at the code that each run selects, and so is every own row but one: the bank's margins, its peak at ss_cold and its switches' stress, the tail's noise, the mirror's saturation margin and the schematic-to-extraction shift. The own row loop_gain_all_on is missed (2.76 at ss_hot against 3) after three widths of the pair and stays on the open list with its best figure (doc/design_notes.md). The stretch phase-noise row is met. Of the goals, phase noise at 2.50 GHz misses -116 dBc/Hz at ss_hot by 0.003 dB, the tail's term falls by less than 6 dB at the two slow corners, and the model's frequency error is 0.59 to 0.85% against the 0.5% aimed at. The 5 GHz variant is not built yet and is listed on the open list. Python 3 with numpy, scipy, matplotlib, klayout and pytest is used, in the virtual environment that `make setup` makes.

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
        |  |  [acavco_mirror]    tail mirror, filter, switches
        |  +-------------+---------------------+
        |                | nbias     ^ sw, hold      ^ on, byp, bypb, win
        +-----> [acavco_buffer]      |               |
                  --> outp, outn  [acavco_bankdrive] [acavco_enable]
   ibias ------> acavco_core          ^ band[3:0]      ^ en
```

The core (pair, varactors, bank and tail mirror with its filter, bypass and power-down switches) is drawn by one klayout.db script, layout/acavco_core.py. The gates that make the bypass and window signals (acavco_enable), the bank's code inverters and hold gates (acavco_bankdrive), the CML buffer and the lumped inductor stay on the schematic.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | supply and tank centre tap |
| vss | ground | 0 V | |
| en | input | 1.8 V CMOS | high runs the oscillator |
| vtune | input | 0.2 to 1.6 V | frequency control, gate load only |
| band0 to band3 | input | 1.8 V CMOS, static | coarse band code from the PLL's band selection, band3 the most significant bit |
| ibias | input | 100 uA into the pin | reference current from the PLL bias generator, present 100 us before en rises |
| outp, outn | output | CML | to the divider, 30 fF per side |

## Band selection

Bit k of the bank switches 2^k units across the tank, each unit a 4.5 um MIM a side in series with a 16 um nfet switch, about 1% of frequency. An off switch's nodes are held at the reference diode's voltage through 100 kohm, so they swing about 1.1 to 1.24 V and never take its oxide past 1.95 V. Every testbench but the core's selects its code the way the PLL must: with en high it counts the frequency at codes 3 and 12 with vtune held at 0.2 V and then at 1.6 V, takes 1/f^2 as linear in the code, counts the code whose smaller margin to 2.40 and 2.60 GHz is largest, and counts one neighbour if those counts predict it better (benches/band_select.ctl, checked by acavco/band.py). No table of codes is kept. The core's own row runs with every unit on, where start-up is hardest.

![The drawn core](doc/layout.png)

## Results

The table is build/signoff/acavco/spec/table.md of the CI run of commit 8813628 (.ci/run on a clean clone with an empty HOME, 2026-12-23; later commits change only documents, plots and the decks of `make pncheck`, which CI does not run), with the Source column added here. Every transistor row simulates the extracted core (Magic's extraction of the drawn pair, varactors and tail mirror, parasitic capacitance included) together with the schematic enable gates, buffer and lumped coupled inductor. signoff marks such a row "on the schematic", because part of its circuit has no layout. The phase-noise rows come from the Python model and are estimates from .noise of the whole circuit held over its cycle. The run ends SIGNOFF PASS. The stretch phase-noise row is missed (stretch rows gate nothing) and stays on the open list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| frequency at Vtune = 0.2 V, whole circuit | at most 2.4 | 2.2823 | GHz | ss_cold | 2.2465 | 2.2823 | met on the schematic | extracted core |
| frequency at Vtune = 1.6 V, whole circuit | at least 2.6 | 2.6608 | GHz | ff_hot | 2.6608 | 2.816 | met on the schematic | extracted core |
| least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | at least 10 | 493.39 | MHz/V | ss_cold | 493.39 | 548.11 | met on the schematic | extracted core |
| least differential buffer output over the Vtune sweep, 30 fF per side | at least 400 | 1138.7 | mVpp | ff_hot | 1138.7 | 1424.2 | met on the schematic | extracted core |
| at 1 MHz offset, worst of the model's Vtune points; an estimate from .noise (Leeson form) | at most -108 | -111.56 | dBc/Hz | ff_hot | -112.5 | -111.56 | met on the schematic | Python model on the extracted core's block runs |
| enabled supply power, buffer and bias branch included | at most 14 | 6.5219 | mW | tt | 6.5219 | 6.5219 | met on the schematic | extracted core |
| supply current with enable low, bench bias excluded, on transistors | at most 5 | 0.40493 | uA | ff_hot | 0.40493 | 0.40493 | met on the schematic | extracted core |
| differential amplitude 250 ns after enable rises, over its final value | at least 0.9 | 0.99046 |  | ss_cold | 0.99046 | 0.99358 | met on the schematic | extracted core |
| frequency error 250 ns after enable rises, against the final frequency | at most 0.5 | 0.092973 | % | ss_cold | 0.00022337 | 0.092973 | met on the schematic | extracted core |
| 1 when the sample oscillates with full output after enable rises, at every corner | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic | extracted core |
| duty cycle of the differential output, at every corner | at least 47, at most 53 | 50.444 | % | ff_hot sample 11 | 49.64 | 50.444 | met on the schematic | extracted core |
| woken by its enable at the nominal Vtune, the whole circuit runs inside the band | at least 2.4, at most 2.6 | 2.4638 | GHz | tt | 2.4638 | 2.4638 | met on the schematic | extracted core |
| woken by its enable, the whole circuit delivers its buffered clock | at least 400 | 1148.8 | mVpp | ff_hot | 1148.8 | 1465.1 | met on the schematic | extracted core |
| model frequency against the transistors at five Vtune points, worst error | at most 2 | 1.3507 | % | ss_hot | 1.0116 | 1.3507 | met on the schematic | Python model against the extracted core |
| at 1 MHz offset, typical; an estimate from .noise | at most -115 | -112.36 | dBc/Hz | tt | -112.36 | -112.36 | missed on the schematic (stretch) | Python model on the extracted core's block runs |
| tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | at least 143 | 608.75 | MHz/V | tt | 608.75 | 650.76 | met on the schematic (stretch) | extracted core |
| tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | at most 1000 | 650.76 | MHz/V | ss_cold | 608.75 | 650.76 | met on the schematic (stretch) | extracted core |
| differential amplitude 250 ns after enable rises again after a short idle, over its final value | at least 0.9 | 0.99114 |  | ss_cold idle=3u | 0.99114 | 0.99449 | met on the schematic | extracted core |
| frequency error 250 ns after enable rises again after a short idle | at most 0.5 | 0.087219 | % | ss_cold idle=3u | 0.00047013 | 0.087219 | met on the schematic | extracted core |
| differential amplitude 250 ns after enable rises again after a 200 ns idle, over its final value | at least 0.9 | 0.99173 |  | ss_hot idle=200n | 0.99173 | 0.99408 | met on the schematic | extracted core |

The drawn core passes its own configuration, signoff/acavco_core.toml, in the same run: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and the row core_oscillates at all four corners. That row runs Magic's own extraction of the core, finger by finger, inside the macro at the nominal vtune, and needs at least 1.0 Vpp of differential tank swing; the least is 1.72 Vpp, at ff_hot. Its planted layout fault, drain straps of the pair landing on their own half's gates, is caught by LVS. In signoff/acavco.toml two planted circuit faults are caught in the same run (172 s for both): a window reset switch with its gate on vss, caught by the own row rewake_short_amplitude (0.754 at ff_hot after a 200 ns idle), and a window delay resistor with its top on vss, which leaves the tail filter bypassed for good and raises the tail's noise at 1 MHz from 14 to 52 pA/rtHz at ss_cold, caught by the model's phase-noise row (-107.5 dBc/Hz at ss_cold, and above -108 at two of the four corners).

## Python model

acavco/model.py computes frequency against vtune and phase noise from block runs that its command bench makes at the same corner: a C-V run of one varactor finger, an AC run of the inductor, drive runs of everything else on the tank at 13 amplitudes (the whole circuit less its inductor, with its tank nodes forced by a sine), and the operating point, AC and .noise of the whole circuit at each vtune point. The frequency comes from the inductor with its series loss against the fixed capacitance at the swing plus the varactor's first-harmonic capacitance, and the amplitude from the pair's fundamental current against the tank loss. The model adds the varactor's channel and gate resistance and the substrate's resistance behind the wells, from the drawn geometry, which the kit's card and the extraction lack.

Phase noise is weighted over the cycle. At each point the bench forces the whole circuit's tank differential voltage to the model's amplitude and frequency, with the coupled coil in place and the common mode free, samples the tank and the tail node at 32 phases of the cycle, and takes .noise of the circuit held at each. The pair's noise weighted by sin^2 of the tank's phase feeds the tank term and by cos^2 the AM-to-PM term, and the tail's noise near 2 f0 enters through the pair's steering. The bench prints at every point the pair (phase and amplitude parts), tail near 2 f0, inductor, varactor resistance, substrate, tuning line, pushing, AM-to-PM and total terms, and beside them the figure with the noise taken at the balanced point.

The model bench (`model`) prints model.pn_dbc, the worst of five vtune points and the points at 2.40, 2.50 and 2.60 GHz, and every figure that the datasheet quotes. The agreement bench (`agree`) runs the model as the kit's card and the extraction have it, with no varactor or substrate resistance, against the whole circuit's transient at the same points and at the band bottom. Outside CI, `make pncheck` runs 10.2 us transients at tt with seeded noise sources (stationary at the tank, following the pair's conduction, and at the tail) and extracts phase noise from their zero crossings (acavco/jitter.py); the datasheet records them against the model.

## Schematic to extraction

The command bench shift runs the tuning staircase twice at one corner, with the schematic core (its n-well diodes added) and with the extracted core, and prints the frequency shift at five vtune points. At tt (`signoff sim signoff/acavco.toml shift --corner tt`, run on commit e810cb4):

| vtune (V) | 0.2 | 0.5 | 0.9 | 1.2 | 1.6 |
|---|---|---|---|---|---|
| Schematic (GHz) | 2.365 | 2.402 | 2.599 | 2.788 | 2.940 |
| Extracted (GHz) | 2.270 | 2.302 | 2.474 | 2.645 | 2.782 |
| Shift (%) | -4.00 | -4.16 | -4.80 | -5.11 | -5.37 |

The worst shift is -5.37%. The core is 17,794 um2 (150 by 103.5 um, the 20 pF MIM included) and its extraction holds 1,978 fF of capacitance, most of it between the tank nodes and vtune (118 fF a side) and to the substrate (95 fF a side) in the varactor arrays.

## Use

Two commands, from the project's root:

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, runs the whole circuit and the model at the typical corner (tuning sweep, wake-up, disabled current, model, agreement) and prints its table |
| `make test` | installs the Python packages and runs the tests of the model and the measurement code |

The sign-off is `make signoff`, which builds the core's GDS and extraction (`make gds`, `make extract`) and runs `signoff run` on signoff/acavco_core.toml (the drawn core) and signoff/acavco.toml (every row of the specification). It needs the `signoff` command, ngspice, Magic and netgen through signoff, the sky130A kit under `$PDK_ROOT` and a Python with the klayout module (`$PYTHON_EXE`, or the klayout package that `make setup` installs). .ci/run runs the two configurations at once, and in the CI run quoted above both sign-offs together took 1715 s (28.6 minutes) of wall time on 8 cores, and the whole of .ci/run 1737 s. The last line of each decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending, which CI prints. Both configurations ended SIGNOFF PASS in that run.

Outside CI, `make crossings` runs the block benches, the whole circuit, the model and the mismatch bench at the crossings of the supply, temperature and passive ranges (doc/crossings.md), `make pncheck` runs the transient phase-noise checks, and `make plots` writes the datasheet's plots from a sign-off run.

## Datasheet

Ports, operating conditions, figures at each corner, wake-up, device stress and integration notes are in doc/datasheet.md. The design review is kept in doc/design_review.rst, each failure met while designing in doc/design_notes.md, and the crossings in doc/crossings.md.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file: acavco (top, with the wire-load estimates outside the core), acavco_core (the drawn core) with acavco_pair, acavco_varactor and acavco_mirror, acavco_enable, acavco_buffer, acavco_inductor, and acavco_well (the varactor wells, for schematic-only runs) |
| layout/ | acavco_core.py, the klayout.db script that draws the core |
| benches/ | whole-circuit testbenches (tune, wake, rewake, off, mc, and pn_tran outside CI) around a shared fixture and start-up noise source, the core's own bench (core), the crossings configuration, and block benches in benches/blocks/ |
| acavco/ | the Python model (model.py) and its command benches (modelbench.py), waveform measurements (measure.py), phase noise from a transient (jitter.py), the figures of each bench (post.py), the joined-finger extraction (extracted.py), the shift bench (shift.py), the crossings tables (crossings.py) and the datasheet plots (plots.py) |
| signoff/ | the two configurations, the locked limits and the open list |
| doc/ | datasheet, design review, design notes, crossings |
| tests/ | tests of the model, the measurement code and extracted.py, with their inputs in tests/cases/, and planted faults in tests/faults/ |

## Extraction

Magic writes each of the core's 625 transistor fingers as its own instance, which makes every transient about twenty times slower than the same circuit with multi-finger devices. `make extract` therefore takes Magic's extraction from `signoff extract` and joins parallel fingers (acavco/extracted.py): the varactor fingers with m, since the kit's model gives a multi-finger pfet a different depletion capacitance, and every other device with nf. All parasitic capacitors are kept, and signoff checks the joined netlist against the schematic and against Magic's capacitance. At tt the joined netlist and the finger-by-finger one gave the same tuning curve within 0.15%. The varactor's fingers then share one mismatch draw in the mismatch run, which overstates its mismatch.

## Status

The core is drawn and extracted, every locked transistor row is met on it at all four corners, and the Python model meets the phase-noise row (with the pair's and tail's noise weighted over the cycle) and the agreement row at all four. The stretch phase-noise row (-115 dBc/Hz at tt) is not met and stays on the open list with its best figure, -112.4 dBc/Hz, after three recorded attempts (doc/design_notes.md). Python 3 with numpy, scipy, klayout and pytest is used, and matplotlib only for `make plots`.

# acavco

acavco is a 2.5 GHz differential LC VCO hard macro on sky130A for the reference PLL of a 2.5 Gb/s optical-link transceiver. It tunes over 2.40 to 2.60 GHz with vtune from 0.2 to 1.6 V at every corner, runs from 1.62 to 1.98 V and 0 to 85 C, and has an enable with a defined wake-up of 250 ns, so the link can idle its PLL between bursts.

The gain cell is the point of the design. The cross-coupled pair is one merged common-centroid device, after "A Low-Parasitic and Common-Centroid Cross-Coupled CMOS Transistor Structure for High-Frequency VCO Design" (Section II): a 72-finger nfet split into two interleaved halves with shared sources, so the gate-drain crossing stays inside the device and the capacitance between the tank nodes stays small after layout.

```
              vdd
               |  ct
        +--[acavco_inductor]--+          5 nH differential, Q 10 at 2.5 GHz
        |                     |
   tp --+----+-----------+----+-- tn
        |    |           |    |
        | [acavco_varactor]   |          pfet gates on vtune
        |                     |
        +---[acavco_pair]-----+--------> [acavco_buffer] --> outp, outn
                  | tail                       | nbias, on
   ibias, en --> [acavco_tail] ----------------+
```

## Results

The table is build/signoff/acavco/spec/table.md of the sign-off run of commit d43bede, run by .ci/run on a clean clone. Every figure comes from the schematic with estimated wire loads ("on the schematic"), since the core is not drawn yet. Rows that are not measured wait for the Python model and are on the open list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at Vtune = 0.2 V, whole circuit | at most 2.4 | 2.3352 | GHz | ss_cold | 2.2436 | 2.3352 | met on the schematic |
| frequency at Vtune = 1.6 V, whole circuit | at least 2.6 | 3.1359 | GHz | ss_cold | 3.1359 | 3.3954 | met on the schematic |
| least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | at least 10 | 760.61 | MHz/V | ss_hot | 760.61 | 828.27 | met on the schematic |
| least differential buffer output over the Vtune sweep, 30 fF per side | at least 400 | 1098 | mVpp | ff_hot | 1098 | 1318.6 | met on the schematic |
| at 1 MHz offset, worst of the model's Vtune points; an estimate from .noise (Leeson form) | at most -108 |  | dBc/Hz |  |  |  | not measured |
| enabled supply power, buffer and bias branch included | at most 14 | 6.4782 | mW | tt | 6.4782 | 6.4782 | met on the schematic |
| supply current with enable low, bench bias excluded, on transistors | at most 5 | 0.40408 | uA | ff_hot | 0.40408 | 0.40408 | met on the schematic |
| differential amplitude 250 ns after enable rises, over its final value | at least 0.9 | 0.99062 |  | ss_hot | 0.99062 | 0.99705 | met on the schematic |
| frequency error 250 ns after enable rises, against the final frequency | at most 0.5 | 0.05769 | % | ss_cold | 0.0088035 | 0.05769 | met on the schematic |
| 1 when the sample oscillates with full output after enable rises | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| duty cycle of the differential output | at least 47, at most 53 | 50.578 | % | tt sample 11 | 49.774 | 50.578 | met on the schematic |
| woken by its enable at the nominal Vtune, the whole circuit runs inside the band | at least 2.4, at most 2.6 | 2.4945 | GHz | tt | 2.4945 | 2.4945 | met on the schematic |
| woken by its enable, the whole circuit delivers its buffered clock | at least 400 | 1106.4 | mVpp | ff_hot | 1106.4 | 1406.3 | met on the schematic |
| model frequency against the transistors at five Vtune points, worst error | at most 2 |  | % |  |  |  | not measured |
| at 1 MHz offset, typical; an estimate from .noise | at most -115 |  | dBc/Hz |  |  |  | not measured (stretch) |
| tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | at least 143 | 962.79 | MHz/V | tt | 962.79 | 1014.9 | met on the schematic (stretch) |
| tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | at most 1000 | 1014.9 | MHz/V | ff_hot | 962.79 | 1014.9 | missed on the schematic (stretch) |
| differential amplitude 250 ns after enable rises again after a short idle, over its final value | at least 0.9 | 0.99072 |  | ss_hot idle=3u | 0.99072 | 0.99712 | met on the schematic |
| frequency error 250 ns after enable rises again after a short idle | at most 0.5 | 0.056301 | % | ss_cold idle=3u | 0.0085224 | 0.056301 | met on the schematic |
| 1 when the sample oscillates with full output after enable rises, at every corner | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| duty cycle of the differential output, at every corner | at least 47, at most 53 | 50.672 | % | ss_hot sample 11 | 49.736 | 50.672 | met on the schematic |

## Use

Two commands, from the project's root:

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, runs the whole circuit at the typical corner (tuning sweep, wake-up, disabled current) and prints its table |
| `make test` | installs the Python packages and runs the tests of the measurement code |

The sign-off is `signoff run signoff/acavco.toml` (or `make signoff`). It needs the `signoff` command, ngspice and the sky130A kit under `$PDK_ROOT`, and a whole run took 738 s (12.3 minutes) of wall time on 8 cores in that CI run. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending, which CI prints. The macro is not signed off yet.

## Datasheet

Ports, operating conditions, figures at each corner, wake-up, device stress and integration notes are in doc/datasheet.md. The design review of the plan is kept in doc/design_review.rst, and each failure met while designing is in doc/design_notes.md.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file: acavco (top, with wire-load estimates), acavco_pair, acavco_varactor, acavco_tail, acavco_buffer, acavco_inductor |
| benches/ | whole-circuit testbenches (tune, wake, rewake, off, mc) around a shared fixture and start-up noise source, and block benches in benches/blocks/ |
| acavco/ | waveform measurements (measure.py), the figures of each bench (post.py) and the datasheet plots (plots.py) |
| signoff/ | the configuration, the locked limits and the open list |
| doc/ | datasheet, design review, design notes |
| tests/ | tests of the measurement code, with their inputs in tests/cases/, and planted faults in tests/faults/ |

## Status

Every figure is from the schematic with estimated wire loads. The core is not drawn yet, and the Python model (phase noise and model agreement) is not built yet. Both are on the open list. Python 3 with numpy and pytest is used, and matplotlib only for `make plots`.

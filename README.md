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

RESULTS_TABLE

## Use

Two commands, from the project's root:

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, runs the whole circuit at the typical corner (tuning sweep, wake-up, disabled current) and prints its table |
| `make test` | installs the Python packages and runs the tests of the measurement code |

The sign-off is `signoff run signoff/acavco.toml` (or `make signoff`). It needs the `signoff` command, ngspice and the sky130A kit under `$PDK_ROOT`, and a whole run takes about SIGNOFF_MINUTES minutes on 8 cores. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending, which CI prints. The macro is not signed off yet.

## Datasheet

Ports, operating conditions, figures at each corner, wake-up, device stress and integration notes are in doc/datasheet.md. The design review of the plan is kept in doc/design_review.rst, and each failure met while designing is in doc/design_notes.md.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file: acavco (top, with wire-load estimates), acavco_pair, acavco_varactor, acavco_tail, acavco_buffer, acavco_inductor |
| benches/ | whole-circuit testbenches (tune, wake, rewake, off, mc) around a shared fixture, and block benches in benches/blocks/ |
| acavco/ | waveform measurements (measure.py), the figures of each bench (post.py) and the datasheet plots (plots.py) |
| signoff/ | the configuration, the locked limits and the open list |
| doc/ | datasheet, design review, design notes |
| tests/ | tests of the measurement code, with their inputs in tests/cases/, and planted faults in tests/faults/ |

## Status

Every figure is from the schematic with estimated wire loads. The core is not drawn yet, and the Python model (phase noise and model agreement) is not built yet. Both are on the open list. Python 3 with numpy and pytest is used, and matplotlib only for `make plots`.

Design review
=============

The plan was reviewed against the specification before design started (R1 to R6), again by
reading alone (N1 to N3), and the first cut was reviewed from its netlists, decks and waveforms
with short operating-point and .noise runs of the whole macro (R7 to R12). The Python model
added its own failing cases (M1 to M4), and R3, R4, R7, R9 and R10 were rerun with it. The signed-off design was then reviewed from its netlists, layout script, model and run files (R13 to R19), and so was the plan of its third revision (R20 to R24), whose coarse-tuning bank is now built. The design with the bank and the weighted noise was read again (R25 to R27, R33), and so was the plan of its fourth revision (R28 to R32), whose tail filter, freed drive runs and set-up are now built. Each finding below is
a failing case. The fix is carried by the circuit, the layout or the benches, and the last column
names what shows it. Figures of R1 to N3 were first worked on the schematic with estimated wire
loads; the benches named now run on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - While disabled, the tail channels empty. At enable they draw their gate charge from the
       20 pF filter node, which droops by tens of mV and recovers through 500 kohm over about
       10 us, so 250 ns after enable the tails run 20 to 30% low and amplitude and frequency
       miss their wake-up limits.
     - blocking
     - A switch in acavco_mirror bypasses the filter resistor while en is low and for a timed
       window after en rises (res_high_po and MIM delay into an inverter in acavco_enable), so
       the diode restores the node.
     - wake bench at every corner, from an operating point with en low (rows wake_amplitude,
       wake_frequency), printing tail_step_mv and the recovery time constant tail_tau_ns
       (31 to 58 ns); block bench tail_enable.
   * - R2
     - The pfet varactor's C-V curve turns over towards accumulation at high vtune and low
       supply, so the tuning curve peaks near vtune 1.0 V and falls again. The band top is
       hardest at ss and 1.62 V, not at ff_hot.
     - serious
     - Varactor sized from C-V runs at ss_cold, tt and ff_hot (block bench varactor_cv), with
       the band on the rising side. After the resize of R7 the band lies at vtune 0.48 to
       1.44 V over the corners, above 0.9 V at ff_hot, with no turnover inside the band.
     - tune bench at every corner (rows tune_low, tune_high, tune_monotonic), printing
       f_peak_ghz and vtune_peak_v, and `make crossings` (doc/crossings.md), which runs it at
       ss, 1.98 V, 0 C and the other crossings.
   * - R3
     - Tail flicker noise (about 59 pA/rtHz at 1 MHz for an undegenerated 2 mA tail),
       pushing of 20 to 110 MHz/mA and a noise factor near 5.6 put the worst corner near
       -106 dBc/Hz against -108.
     - blocking
     - Tail and reference degenerated with res_high_po (gm Rs about 2), a 2 um tail, tail
       noise current budget of 20 pA/rtHz at 1 MHz, and a model that carries F with the tail
       term and the pushing term at each vtune point.
     - Model bench at every corner (row phase_noise). Rerun with the model: the tail's noise
       current at 1 MHz is 13.8 to 17.7 pA/rtHz (.noise of the whole circuit), pushing at
       2.50 GHz 24 to 42 MHz/mA, and the pushing term -126.6 to -131.4 dBc/Hz there. The worst
       corner is ss_cold at -109.2 dBc/Hz, at vtune 1.25 V, where AM-to-PM leads (M4), so the
       case no longer fails, with 1.2 dB of margin. Block bench tail_dc gave 13.4 to
       16.8 pA/rtHz while designing.
   * - R4
     - A model with Cfix from the core alone, a plain time average of C-V, the differential
       amplitude on a per-side curve and one Rp for the band misses 2% on frequency.
     - blocking for model_agreement
     - Cfix from an AC run of everything on the tank less the varactor, first-harmonic
       weighting with the per-side amplitude, Rp and amplitude at each vtune point, and the
       1/(2Q^2) loss correction.
     - Agree bench at every corner (row model_agreement) and tests of the averaging in
       tests/test_model.py. Rerun with the model: the AC-based fixed capacitance still left
       the model 2.7% low (M1), so the case failed with the fix as planned. With the drive runs
       of M1 the worst error is 0.35% (ss_cold), and a sixth agreement point sits at the band
       bottom (2.40 GHz on the model's own curve).
   * - R5
     - The varactor oxide carries vdd + A/2 - vtune, about 2 V at vtune 0.2 V, beyond the
       1.95 V range of the pfet_01v8 model.
     - serious, no circuit fix within the specification
     - The tail current never goes above its budget. The benches print the peak stress, and
       the datasheet states that the overstress occurs only with vtune below the band.
     - tune bench figures varactor_vgc_peak_v, varactor_vgc_v0p2_v, pair_vgs_peak_v and
       pair_vds_peak_v at every corner (printed, no locked row).
   * - R6
     - At 85 C and the band bottom the loaded tank is about 470 ohm, so the first pair gave a
       start-up loop gain of 2.0 at ss_hot.
     - minor
     - Pair sized for a loop gain of 3 at ss_hot and 2.25 GHz (about 12.8 mS per device).
     - block bench pair_op, run while designing: 12.6 mS per half and a loop gain of 2.96 at
       ss_hot, which took 100.8 um per half. Wake and mismatch rows at ss_hot.
   * - N1
     - After a long run the delay node of the bypass window is high. A short idle (50 to
       200 ns) does not reset it, so no window opens at the next rise, the tails take their
       charge from the filter and the next wake-up misses amplitude and frequency. The wake
       bench started only from a long idle, so no row saw it.
     - serious
     - The delay capacitor is reset through its own switch whenever en is low, so every rise
       starts a full window. The case held: with that switch held off in a copy of the
       circuit, the rewake bench at tt after a 200 ns idle gave an amplitude ratio of 0.835, a
       frequency error of 0.85% and a tail-gate step of -101 mV.
     - Own rows rewake_amplitude and rewake_frequency, with idles of 50 ns, 200 ns, 1 us and
       3 us at every corner, and the planted fault no_window_reset, caught by the own row
       rewake_short_amplitude (200 ns idle).
   * - N2
     - Pair, varactor and tail drawn and extracted as separate cells would drop the wires
       between them from every extraction. 40 fF a side missing raises the frequency by about
       1.3% and overstates the band top and the schematic-to-extraction shift.
     - serious
     - The core is drawn and extracted as one cell, acavco_core, holding the three blocks and
       their wiring. The cross-coupling and tail estimates left the top cell. The estimates to
       the buffer and inductor, on the bias and control lines and on the outputs stay.
     - LVS and extraction of acavco_core in signoff/acavco_core.toml; every bench of
       signoff/acavco.toml simulates the extraction.
   * - N3
     - The locked mismatch rows run at tt alone, though the specification holds start-up and
       duty cycle at every corner. At ss_hot the tank swing is smaller, so the same offset
       moves the crossings further and start-up margin is least.
     - serious
     - The locked rows now run their 30 fixed-seed samples at all four corners, and the
       project's own rows that did so before were dropped.
     - Locked rows mismatch_start and mismatch_duty.
   * - R7
     - The kit's pfet_01v8 card has no NQS and no gate resistance, so the 0.5 um varactor's
       loss was in no simulation. Its channel Q of about 10 would bring the loaded tank Q
       from 10 to 5 to 7 in silicon, while every row still passed.
     - serious
     - Varactor of 0.18 um, 232 fingers of 4 um a side contacted at both ends, band
       re-centred at every corner. Estimated Q 42 at 0.3 V of overdrive and 27 at 0.15 V
       (doc/design_notes.md), so 40 holds only away from threshold.
     - tune bench at every corner on the extracted core (4.1% and 3.4% of margin at the band
       edges), and the model bench, which adds channel and gate resistance from the drawn
       geometry and prints the varactor's Q at each point (q_var). The Q of 40 holds only
       outside the band (M3).
   * - R8
     - The buffer tail was in triode at 1.62 V (Vds less Vdsat -92 mV at ss_hot in an
       operating point of the whole macro) and shared nbias with the core tail.
     - serious
     - Low-threshold input pair of 20/0.15 and a 10 kohm strip from nbias to the buffer tail's
       gate: +105 mV at ss_hot. The tail-gate offset at 250 ns is unchanged (-2.7 to -6.3 mV),
       so it does not come from the buffer.
     - block bench buffer_tran (tail_margin_mv, 137 mV at ss_hot) and the wake bench's
       tail_step_mv at every corner.
   * - R9
     - The tuning gain at 2.5 GHz was 963 to 1015 MHz/V for a band that needs about 150, and
       the 200 ohm at the vtune pin gives a phase-noise term as large as the tank's.
     - serious
     - Topology kept. The shorter varactor's fixed overlap and wiring lowered it to 553 to
       647 MHz/V on the extracted core. The model carries the tuning-line and supply terms,
       and the datasheet will give the loop-filter impedance and supply noise that keep them
       under the tank's.
     - tune bench figure kvco_mhz_v at every corner (stretch rows kvco_least, kvco_greatest),
       and the model bench's separate terms: the 200 ohm of the testbench gives -119.5 to
       -120.4 dBc/Hz at 2.50 GHz, and the tuning-line term equals the tank's at 477 to
       800 ohm. The datasheet gives the loop-filter impedance and the supply noise density
       (1.3 nV/rtHz at ss_cold) that keep them under the tank's.
   * - R10
     - The varactor's swing-dependent capacitance turns amplitude noise into phase noise
       (about 4.5 dB at the band bottom at ss_cold), and the model's amplitude from the
       inductor's Rp alone is 17% high.
     - serious for the model
     - The model adds an AM-to-PM term, takes the loaded Rp from block runs and puts an
       agreement point at the band bottom.
     - Model and agree benches at every corner. The model's df/d(ln A) is 37 to 67 MHz at
       2.50 GHz and up to -450 MHz at the top of vtune (M4), and the AM-to-PM term is printed
       at every point. The model's own amplitude (drive runs, M1) is within 5% of the
       transistors'.
   * - R11
     - acavco_varactor tied its well diodes and acavco_inductor its substrate capacitance to
       node 0, the well diode is no device in Magic's extraction, and resistors and mirror
       units that the comments called copies were not.
     - blocking for LVS
     - A substrate port (vss) on every drawn cell, the well diode out of the drawn schematic
       (acavco_well stands in for schematic-only runs), resistors written as the drawn strips
       of kit widths, buffer degeneration and tail fingers made copies of the reference unit.
     - LVS of acavco_core in signoff/acavco_core.toml, and its planted layout fault
       pair_drain_on_own_gates.
   * - R12
     - The rewake fault reran all 16 rewake runs, 470 s of a 973 s sign-off.
     - minor
     - The fault is aimed at the own row rewake_short_amplitude, one idle of 200 ns, four runs.
     - The faults group's time in the CI log.
   * - M1
     - The model's fixed capacitance from an AC run of the whole circuit at its operating
       point, less the varactor, left its frequency 2.7 to 2.9% low at tt even with the
       transistors' amplitude, and its amplitude from the pair's DC curve was 12% low. At the
       balanced point the pair is in saturation and the buffer has its full Miller gain, and
       the tail node makes the pair's current peak at the crossings.
     - blocking for model_agreement
     - Drive runs: the whole circuit less its inductor, with its tank nodes forced by a sine
       at 13 amplitudes, gives the pair's negative conductance and the capacitance at the
       swing (281 fF against 339 fF differential at tt).
     - Agree bench at every corner: worst error 0.35%, amplitude within 5%.
   * - M2
     - The varactor's channel loss written as w^2 C^2 R diverges in depletion, where the
       channel conductance goes to zero, and the first model found no start-up.
     - blocking for the model
     - The exact series-RC form, w^2 C^2 R / (1 + (w R C)^2).
     - Model bench at every corner (q_var at each point); tests/test_model.py.
   * - M3
     - Over the band the tank swings each varactor through threshold every cycle, so its
       swing-weighted Q is 10 to 15 (12.8 at 2.50 GHz, tt) against the 40 of R7. In
       silicon the amplitude would be about 30% below the card's, which costs about 3 dB of
       the tank term and brings the start-up loop gain at ss_hot to 2.7.
     - serious
     - None yet. Row phase_noise is met with this loss included (1.2 dB of margin at
       ss_cold). A varactor at the kit's minimum length is the next step.
     - Model bench figures q_var, amp and amp_card at every point and corner; doc/design_notes.md.
   * - M4
     - At the top of vtune the tank's troughs carry the varactor from depletion into
       inversion, so df/d(ln A) reaches -400 MHz at tt and -450 MHz at ss_cold. The AM-to-PM
       term (-111.9 dBc/Hz at tt, 1.6 V) then sets the worst point, and the stretch row's
       -115 dBc/Hz at tt is out of reach at that point (-110.2).
     - minor, stretch only
     - None within the specification: three attempts (2.5 mA tail, a 0.15 um varactor, both
       with a 50 ohm loop-filter resistor) left the worst point between -107.7 and
       -109.2 dBc/Hz. The row stays open with its best figure.
     - Model bench at tt (stretch row phase_noise_stretch, in signoff/pending), attempts in
       doc/design_notes.md.
   * - R13
     - The phase-noise margin rested on two errors of opposite sign. The tank term took the
       pair's noise at the balanced point, both halves at full gm all cycle (12.0 to
       13.4 pA/rtHz at 2.50 GHz). The tail's noise near 2 f0, which the switching pair turns
       into phase noise, reached no term, and the loss behind the wells' capacitance to the
       substrate was in no simulation.
     - serious
     - The model bench drives the whole circuit's tank differentially at the model's
       amplitude and frequency with the coil in place and the common mode free, and takes
       .noise held at 32 phases. The pair's noise is weighted by sin^2 for the tank term and
       cos^2 for AM-to-PM, the tail's noise at 2 f0 is carried through the 2 f0 component of
       its steering, and the substrate's loss is estimated from the drawn wells and the kit's
       sheet figures (0.15 mS differential). Each term is printed at every point, with the
       balanced-point figure beside it.
     - Model bench at every corner (row phase_noise): -112.4, -112.5, -111.8 and
       -111.6 dBc/Hz at tt, ss_cold, ss_hot and ff_hot, against -109.6 to -110.7 at the
       balanced point. On phase the pair gives 4.2 to 6.2 pA/rtHz, and the tail near 2 f0 is
       the largest tank term (-116.5 to -120.7 dBc/Hz at 2.50 GHz). Held at the balanced
       point the same runs give the .noise figure within 0.1% at 2.50 GHz. Known-answer
       tests in tests/test_cycle.py (stationary, crossings only, peaks only, a hard-switched
       tail, a doubled weight planted as tests/cases/cycle_weight_doubled.patch, a missing,
       garbled, short or unsettled weighting run). Transient check outside CI
       (`make pncheck`, datasheet).
   * - R14
     - Both edge units of the pair belonged to half A, and the dummy poly stood off the
       diffusion, so half A owned both edge fingers. Magic writes no stress parameters, so
       no simulation sees the offset.
     - minor
     - Units in ABBA groups on the west and BAAB groups on the east, so that each half owns
       one edge unit, with one dummy gate on the diffusion at each end (XMDA, XMDB in
       acavco_pair, gate and outer strip on vss). The 18 units of each half keep one
       centroid.
     - LVS of the redrawn core and its planted fault pair_drain_on_own_gates, still caught
       (signoff/acavco_core.toml), core_oscillates at every corner, the mismatch bench at
       every corner, and the layout plot (doc/layout.png), which marks each unit's half and
       the dummies from the GDS.
   * - R15
     - The inductor's two halves were uncoupled, so the tank's common-mode resonance sat at
       f0 and no bench saw the tail node or the tank's common mode at 2 f0.
     - serious
     - acavco_inductor couples its halves with k = 0.6, 1.5625 nH each, so the coil keeps
       5 nH differential and Q 10 at 2.5 GHz with its temperature coefficient, and its
       common-mode inductance is 0.31 nH.
     - Every bench. Block bench inductor_ac prints l_diff_nh (5.19 at 2.5 GHz with its own
       capacitance), q, l_cm_nh and f_cm_srf_ghz. The tune bench prints the tail node's and
       the tank's common-mode swing at 2 f0 (104 to 169 mV peak over the corners) and the
       model bench the same at each point. The coupling lowers the transistors' frequency by
       1.4% and the tank swing by 11% at tt (wake bench on a copy with k = 0).
   * - R16
     - The buffer's enable switch had 12 fingers for the 15 units its comment named and
       dropped 26.6 mV at ss_hot, the block benches tail_dc and tail_enable held an old
       buffer tail, and the buffer's comments gave an old input pair, load and filter.
     - minor
     - The switch is 15 fingers of the mirror's 5/0.15 unit (21.4 mV at ss_hot, as the core
       tail's switch), both block benches instance acavco_buffer itself, and the comments
       give 33 fF a tank node, a 4 pF tail gate and 11 kohm for the filter.
     - Block benches tail_dc (buffer_sw_mv, buffer_margin_mv) and tail_enable, buffer_tran
       (cin_ff 32 to 35 fF), and the whole-circuit benches at every corner.
   * - R17
     - Phase noise and start-up with mismatch were never run at the crossings.
     - serious
     - `make crossings` runs the model bench and the mismatch bench (30 samples, the
       sign-off's seeds) at the seven crossings, and doc/crossings.md records their figures
       and every miss.
     - `make crossings` outside CI (doc/crossings.md): the model's worst point is -111.7 to
       -112.3 dBc/Hz, every mismatch sample starts, and the duty cycle stays within 49.68 to
       50.40%. The least model loop gain is 2.45 (ss_hot_rc_low).
   * - R18
     - Supply pushing equals the tuning gain, because the varactor is referred to vdd, so the
       datasheet must ask for about 1 nV/rtHz on vdd at 1 MHz.
     - serious
     - None in this design. The coarse-tuning bank of the architecture's third revision cuts
       the varactor, and with it the tuning gain and the supply pushing.
     - Model bench: ksupply_centre_mhz_v (-755 to -805 MHz/V) and supply_max_centre_nv (1.1 to
       1.9 nV/rtHz), quoted in the datasheet's integration notes.
   * - R19
     - The worst phase-noise points lay above the band, so the datasheet gave no figure
       inside 2.40 to 2.60 GHz.
     - note
     - The row keeps its definition (the worst of the model's points). The model bench adds
       the points at 2.40, 2.50 and 2.60 GHz on its own curve, and the datasheet gives them
       at every corner beside the row's figure, with the terms at 2.50 GHz and the figure of
       merit with the core's power (174.3 to 178.0 dBc/Hz).
     - Model bench figures pn_low_dbc, pn_centre_dbc, pn_high_dbc and fom_centre_db at every
       corner, and the crossings page.
   * - R23
     - The drive runs force each tank node through 1 ohm, which pins the common mode that the
       coupled coil rings at 2 f0, so a weighting taken on them would use the wrong tail
       waveforms.
     - serious
     - The weighting run forces only the differential voltage, by an ideal source across the
       tank of the whole circuit with its coil, so the common mode and the tail node move as
       they do running. The drive runs, which give the model's admittance, still pin the
       common mode, and the model's frequency error against the transistors rose from 0.35%
       to 1.35% with the coupled coil.
     - Model bench at every corner (tail_2f0 and cm_2f0 at each point) and the agree bench
       (row model_agreement, 1.01 to 1.35%, limit 2%).
   * - R20
     - A varactor sized for 350 MHz/V with a 3-bit bank leaves less than a step of spare
       capacitance at ff_hot, where the vtune window holds least of the varactor's transition,
       so at some positions of the code grid no code contains the band, while an overlap row
       of one third of a step still passes.
     - blocking
     - A 4-bit bank of about 1.1% a step (acavco_bank) and a varactor cut from 232 to 145
       fingers a side, sized at ff_hot for the band, one step and margin. The selected
       code's margins at both vtune ends are own rows in place of an overlap row.
     - Band bench at every corner (rows band_margin_low and band_margin_high), tune bench at
       every corner at the selected code (rows tune_low, tune_high), and the goal row
       kvco_goal (tuning gain at 2.50 GHz, goal 350 MHz/V). `make codes` gives every code's
       curve outside CI (doc/codes_figures.md).
   * - R21
     - One parked vtune cannot select the band at every corner, since the varactor's
       transition moves 0.6 V between ss_cold and ff_hot. A code chosen by containment can
       put the ss_cold turnover within reach of the loop, and the band gain taken over the
       1.5 to 1.6 V segment can come out negative.
     - serious
     - The selection counts each candidate with vtune at 0.2 V and at 1.6 V and keeps the
       code whose smaller margin is largest, judged at 1.6 V and not at the curve's peak
       (benches/band_select.ctl, the same in every deck). The peak at ss_cold is an own row.
       The band gain and the 2.50 GHz crossing are taken on the rising side only.
     - Row band_peak_cold (tune bench at ss_cold, 2.65 GHz at least), the datasheet's
       procedure, and tests in tests/test_band.py and tests/test_measure.py (the deck's
       rule against acavco.band on synthetic records, turned-over curves).
   * - R22
     - An off bank switch with its nodes held at vdd sees vdd plus 0.82 of one side's swing
       from drain to gate, 1.91 to 2.32 V over the corners, all the time the oscillator runs.
     - serious
     - The off nodes are held through 100 kohm from the reference diode (ibias, 1.10 to
       1.24 V), by a pfet that the buffered code opens while the bit is off, and at vss
       through an nfet while the bit is on, so neither state has a path from vdd to vss. The hold is
       not gated by en: held while en is low, the nodes need no charge from the reference at
       wake-up (design notes).
     - Row bank_oxide (band bench, every corner, peak over the selection's counts) and its
       planted fault tests/faults/bank_hold_on_vdd.patch (bit 3 held from vdd), which the
       row catches.
   * - R24
     - A search over candidate codes in every run passes the 30 minute budget of CI.
     - serious
     - Each run counts two probe codes, computes the code, counts it and at most one
       neighbour: six to eight counts of 13 ns from the operating point, each over eight
       periods from 8 ns. The start-up noise
       steps every 100 ps instead of 20 ps. The core row runs at the all-on code with no
       search, and every code's curve and pushing are a make target outside CI.
     - The sign-off wall time in the CI log (README).
   * - R25
     - The mirror's gate-to-source capacitance (about 6 pF) bypasses its 140 ohm degeneration
       near 2 f0, so its channel noise reaches the pair's sources whole, and the tail's term
       leads the tank's terms at every corner (-121.2 dBc/Hz at tt against -125.8 for the pair,
       extracted core).
     - serious
     - A low-pass in acavco_mirror between the output device's drain and the pair's sources:
       25 ohm of res_high_po (eight strips) and 12.8 pF of MIM from the drain to vss, drawn
       between the pair and the mirror and east of the mirror. It was compared with a capacitor
       from the tail node to vss and with the plan's 50 ohm filter (design notes). The tail's
       term falls by 5.2 to 7.1 dB, short of the 6 dB goal at ss_cold and ss_hot.
     - Model bench at every corner (pn_tail_centre_dbc, pn_centre_dbc, goal row
       phase_noise_centre_goal), and the pncheck run with the tail's noise recorded in the
       datasheet.
   * - R26
     - The drive runs force each tank node through 1 ohm, so the coil's common-mode ring near
       2 f0 is missing from the model's frequency, and the agreement reads 1.01 to 1.35% of its
       2%.
     - serious
     - The drive runs keep the coil and force only the differential voltage, and the current of
       the rest of the tank is the source's less the coil's port currents. One harmonic routine
       (acavco.measure.harmonic) serves the tune bench and the model, and each drive run must
       agree with its five periods before to 1e-3. The runs live in acavco/modelruns.py and the
       figures in acavco/modelbench.py.
     - Agree bench at every corner (row model_agreement and goal row model_agreement_goal,
       0.5%), and tests of the harmonic routine and of the settling check.
   * - R27
     - On a clean clone with Debian's python3 first on PATH, `make test` stops at its first pip
       call, since that Python is externally managed.
     - serious
     - `make setup` makes a virtual environment in build/venv and installs requirements.txt
       into it, and .ci/run installs python3-venv.
     - `make test` and `make gds` on a clean clone with an empty HOME and /usr/bin/python3
       first on PATH (README).
   * - R33
     - The pncheck decks read the pair's halves under Magic's numbers, which changed with the
       redraw, and ngspice then runs the whole 10 us transient before the post refuses it.
     - serious
     - acavco.extracted names each joined device after the schematic instance whose terminals
       it matches (xpair_XMA, xpair_XMB, xmirror_XMtail), the decks read those names, and a
       deck quits with exit 1 before its transient when a vector it reads is missing.
     - Tests in tests/test_extracted.py, and the pncheck run recorded in the datasheet.
   * - R28
     - A 100 ohm filter leaves the mirror in triode at ss_hot, where the high resistor corner
       and 85 C raise the degeneration's drop, at the balanced point and through the cycle.
     - serious
     - Rf is 25 ohm and the degeneration is kept: cutting it by a third raised the tail's
       noise at 1 MHz past the 20 pA/rtHz of the tail_noise row. Rf's noise is taken as the
       current that reaches the tail node, in the model's held .noise runs.
     - Own row mirror_margin (model bench, 50 mV at least at every corner, at the balanced
       point and at the least vds of each point's running cycle; 93 mV at ss_hot), and row
       tail_noise.
   * - R29
     - The 5 GHz variant's tank loses far more than the 2.5 GHz one, and today's pair cannot
       start it.
     - blocking for the variant
     - Not built yet: the variant's loss budget, its 3 mA mirror and its stress are the
       architecture's next step.
     - The variant's benches, when built.
   * - R30
     - Both macros in one CI run do not fit 30 minutes.
     - blocking for the aim
     - Savings come from shorter runs that measure the same figures. The 2.5 GHz macro alone is
       held to 30 minutes; the variant is not built yet.
     - The sign-off wall time in the CI log (README).
   * - R31
     - A virtual environment for the tests alone leaves the sign-off's bare python3 and the
       layout script without their packages.
     - serious
     - The environment's bin directory comes first on PATH for every Makefile target and in
       .ci/run, and its Python draws the layout.
     - .ci/run on a clean clone (README).
   * - R32
     - The selection's low count holds vtune at 0.2 V, where the varactor's gate-to-channel peak
       passes 1.95 V, so every band selection overstresses it for the length of its counts.
     - note
     - The band bench prints the varactor's peak over the selection's counts at 0.2 V and how
       long those counts hold it there, and the datasheet's stress table gives both at every
       corner.
     - Band bench figures selection_varactor_peak_v and selection_low_ns, and the datasheet.
   * - D1
     - Counts right after a code change pick a code missing the band, and the model's pushing
       contradicts the transistors'.
     - serious
     - Counts wait 250 ns after a change, and the pushing figures are withdrawn.
     - No bench counts after a change.

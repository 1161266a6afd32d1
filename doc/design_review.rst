Design review
=============

The plan was reviewed against the specification before design started, and again later by
reading alone. Each finding below is a failing case worked through the plan. The fix is carried
by the circuit or the benches, and the last column names what shows it. "Schematic" means the
figure comes from the transistor netlist with estimated wire loads, since the core is not drawn
yet.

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
     - A switch in acavco_tail bypasses the filter resistor while en is low and for a timed
       window after en rises (res_high_po and MIM delay into an inverter), so the diode
       restores the node.
     - wake bench at every corner, from an operating point with en low (rows wake_amplitude,
       wake_frequency), printing tail_step_mv; block bench tail_enable.
   * - R2
     - The pfet varactor's C-V curve turns over towards accumulation at high vtune and low
       supply, so the tuning curve peaks near vtune 1.0 V and falls again. The band top is
       hardest at ss and 1.62 V, not at ff_hot.
     - serious
     - Varactor sized from C-V runs at ss_cold, tt and ff_hot (block bench varactor_cv), with
       the band on the rising side at vtune of 0.9 V or less.
     - tune bench at every corner (rows tune_low, tune_high, tune_monotonic), printing
       f_peak_ghz and vtune_peak_v. The crossing at ss, 1.98 V, 0 C is not run yet.
   * - R3
     - Tail flicker noise (about 59 pA/rtHz at 1 MHz for an undegenerated 2 mA tail),
       pushing of 20 to 110 MHz/mA and a noise factor near 5.6 put the worst corner near
       -106 dBc/Hz against -108.
     - blocking
     - Tail and reference degenerated with res_high_po (gm Rs about 2), a 2 um tail, tail
       noise current budget of 20 pA/rtHz at 1 MHz, and a model that carries F with the tail
       term and the pushing term at each vtune point.
     - block bench tail_dc, run while designing and not in CI: 13.4 to 16.8 pA/rtHz at 1 MHz
       over the corners. Row phase_noise waits for the model and is listed in signoff/pending.
   * - R4
     - A model with Cfix from the core alone, a plain time average of C-V, the differential
       amplitude on a per-side curve and one Rp for the band misses 2% on frequency.
     - blocking for model_agreement
     - Cfix from an AC run of everything on the tank less the varactor, first-harmonic
       weighting with the per-side amplitude, Rp and amplitude at each vtune point, and the
       1/(2Q^2) loss correction.
     - Not built yet: row model_agreement and the averaging test are listed in
       signoff/pending.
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
       3 us at every corner.
   * - N2
     - Pair, varactor and tail drawn and extracted as separate cells would drop the wires
       between them from every extraction. 40 fF a side missing raises the frequency by about
       1.3% and overstates the band top and the schematic-to-extraction shift.
     - serious
     - The core is to be drawn and extracted as one cell holding the three blocks and their
       wiring. A wire estimate leaves the top cell only when that wire is in an extracted
       layout, and the estimates to the buffer and inductor stay.
     - Not built yet: listed in signoff/pending (core_wiring_extracted).
   * - N3
     - The locked mismatch rows run at tt alone, though the specification holds start-up and
       duty cycle at every corner. At ss_hot the tank swing is smaller, so the same offset
       moves the crossings further and start-up margin is least.
     - serious
     - The locked rows stay as they are, and the project adds its own rows with the same 30
       fixed-seed samples at all four corners.
     - Own rows mismatch_start_corners and mismatch_duty_corners.

# Design notes

Each entry is a failure met while building the circuit or its benches: what failed, its cause and the fix. Each figure names the bench that showed it. Entries written before the core was drawn are from the schematic with estimated wire loads, and later ones from the extracted core.

## acavco_mirror and acavco_enable

The tail block was split into the drawn mirror (acavco_mirror) and the gates that make the bypass and window signals (acavco_enable). The entries below were met while it was one cell.

### The bypass alone does not meet the wake-up step
- Failed: with the bypass switch across the 500 kohm filter resistor and the 20 pF capacitor on nbias, the tail-gate step 250 ns after a wake-up from a long idle was 23 mV, and the tail current ratio 0.954 at tt (block bench tail_enable).
- Cause: with L = 2 um, the core tail and the buffer tail take about 3.7 pC of gate charge at enable, so nbias drooped by about 105 mV. The diode's impedance is 1/gm + Rs, about 4 kohm and not 1/gm, so recovery through it took about 160 ns instead of 30 to 45 ns.
- Fix: a pfet switch disconnects the filter capacitor (node filt) from nbias while the bypass is on. The diode then recharges only the 15 pF or so of tail gates, in about 60 ns, and the capacitor keeps its settled voltage. The step is now 0.07 to 0.40 mV over the corners.

### The filter capacitor was disturbed when en fell
- Failed: filt jumped by 80 mV when en fell.
- Cause: the isolation switch took its gate from the window inverter, so it opened about 20 ns after the tails turned off, and the tails' released charge was pumped onto filt.
- Fix: the bypass signal is a NAND with en as a direct input, so it rises one gate delay after en falls, and the pull-down of `on` is weak so that the tails turn off after it.

### The diode's excursion leaked into the filter
- Failed: filt moved by 1.3 mV during the window, which then showed as a step when the window closed.
- Cause: during the window the diode node swings about 0.3 V, and the 500 kohm resistor still joined it to filt. Opening the resistor for the whole bypass period instead left filt with no DC path, and the operating point with en low put it 300 mV off.
- Fix: a minimum-size pfet opens the resistor only while the window is open, so filt tracks the diode through any idle.

### Charge injection when the window closes
- Failed: turning the 40 um isolation switch back on stepped the joined node by 0.7 to 1.0 mV, which relaxed through 500 kohm over about 17 us.
- Fix: half-size dummy pfets with source tied to drain on both sides of the switch, driven in antiphase. The step is now 0.1 mV or less.

### A short idle left no bypass window
- Failed: with the window's delay capacitor discharged only through its 500 kohm resistor, a wake-up 200 ns after the previous burst gave an amplitude ratio of 0.835 and a frequency error of 0.85% at 250 ns, and the tail gate sat 101 mV low (rewake bench, tt, idle 200n, run on a copy with the reset switch held off).
- Cause: the delay node needs about 1 us to fall after en goes low, so it still read "expired" at the next rise, the bypass never opened, and the tails took their gate charge from the filter capacitor.
- Fix: an nfet empties the delay capacitor whenever en is low, so each rise starts a full window. The rewake rows hold it at idles of 50 ns, 200 ns, 1 us and 3 us at every corner.

### The tail gate at 250 ns misses the 1.2 mV budget (open)
- Failed: in the whole circuit, the tail gate 250 ns after a wake-up sits 1.1 to 6.8 mV below its settled value (wake and rewake benches, figure tail_step_mv), against the 1.2 mV budget of the plan. The rows it serves hold with margin: amplitude ratio 0.99 or more and frequency error 0.06% or less at every corner.
- Cause: the DC operating points with en low and en high agree to 1 uV at ss_cold. The difference appears only while the tank runs: the settled tail gate then averages about 5 mV above its DC value at ss_cold. Ripple at twice the carrier on the gate is the likely source, which we have not pinned down. During the bypass window the diode holds the gate near its DC value, and after the window closes the gate moves to the settled value through 500 kohm and 20 pF.
- Fix: none yet. The frequency drifts by up to 0.06% over about 10 us after the window closes. This is listed in the datasheet. With the extracted core and the buffer tail on its own filter the offset is -2.7 to -6.3 mV, so the buffer's gate-drain charge is ruled out as its source.

### Recovery of the tail gate at enable
The tail gate drops by about 0.5 V when en rises and recovers through the reference diode. The time for that drop to shrink by e (wake bench, figure tail_tau_ns, extracted core, `signoff sim signoff/acavco.toml wake --corner C`) is 39 ns at tt, 58 ns at ss_cold, 46 ns at ss_hot and 31 ns at ff_hot. The 250 ns limit is 4.3 of these time constants at the slowest corner.


## acavco_pair

### 45 um per half did not give a loop gain of 3
- Failed: at 1 mA per half and ss_hot, 45 um per half gave 9.4 mS, a start-up loop gain of 2.2 with the 470 ohm loaded tank (block bench pair_op).
- Cause: at L = 0.15 um velocity saturation flattens gm/Id in the kit's model, so the width that the hand estimate gave falls short.
- Fix: 100.8 um per half (36 fingers of 2.8 um), 12.6 mS and a loop gain of 2.96 at ss_hot. The pair now puts about 235 fF on each side instead of 160 fF, so the fixed capacitance is about 415 fF a side against the 350 fF budget.

## acavco_varactor

### The first varactor missed a band edge
- Failed: with 200 um2 of gate a side, ss_cold gave 2.456 GHz at vtune 0.2 V, above the 2.40 GHz limit, while ff_hot reached only 2.584 GHz at 0.9 V (block bench tank_osc).
- Cause: the C-V transition moves by about 0.6 V of vtune between ss_cold and ff_hot (0.36 V of supply and the threshold spread), and the 1.1 V swing at ss_cold already depletes the varactor at the tank's troughs. The ratio f(ff_hot, 0.9 V) / f(ss_cold, 0.2 V) is therefore 1.05 to 1.07 for any area, length or fixed MIM, against the 1.083 needed.
- Fix: 210 um2 a side, which holds the locked row at ss_cold. At ff_hot the band lies at vtune 0.84 to 1.04 V instead of 0.9 V or less, still on the rising side, with no turnover up to 1.6 V.

### A fixed MIM across the tank made it worse
- Failed: 50 fF of MIM with 190 um2 of varactor put ss_cold at 2.415 GHz at vtune 0.2 V.
- Cause: a fixed capacitor lowers the tuning gain by shrinking the same capacitance ratio that the band edges need.
- Fix: no MIM. The tuning gain at 2.5 GHz is 960 to 1020 MHz/V, just over the 1000 MHz/V stretch bound at ff_hot.

### The varactor's loss was in no simulation
- Failed: the kit's pfet_01v8 card runs without NQS and gate resistance, so neither the channel nor the gate of the 0.5 um varactor lost anything in any bench. With both channel ends on the tank, its channel Q is 12 mu Vov / (omega L^2), about 10 at 2.5 GHz and 0.3 V of overdrive.
- Fix: 0.18 um gates, fingers of 4 um contacted at both ends, 232 fingers a side. The channel Q then comes to 78 at 0.3 V of overdrive (39 at 0.15 V, 130 at 0.5 V), with the hole mobility at which the formula gives 10 for the old varactor. The gate, 48.2 ohm a square contacted at both ends, gives W Rs / (12 L) = 89 ohm a finger against about 8 fF, a Q of 89. Together they give 42 at 0.3 V and 27 at 0.15 V of overdrive, so the 40 is met only away from threshold. Wider than 4 um, the gate term falls as the square of the finger width. The vtune join between the two arrays (two met3 straps and the met2 rails, about 0.9 ohm) adds a Q of about 140. These are hand estimates; the swing-weighted Q across the band waits for the Python model, which takes both resistances from the drawn geometry.

### The shortened varactor's wiring took the tuning range
- Failed: the first drawn array, 297 fingers a side (1188 um), extracted 181 fF from each tank node to vtune and 102 fF to vss (well and rings). Added to the schematic's tank, that put f(1.6 V) at ff_hot at about 2.60 GHz, on the limit (estimate from the schematic tune runs).
- Cause: at 0.18 um the contact strips sit close beside every gate, and the 2.9 um met2 tank stripes lay over the gates.
- Fix: 1.5 um tank stripes and vtune stripes no wider than the gate bars cut the coupling to 118 fF a side at 240 fingers. With 240 fingers the extracted tune bench gave 2.270 GHz at 0.2 V (ss_cold) and 2.660 GHz at 1.6 V (ff_hot), 2.3% inside the top edge, and 232 fingers gave 2.301 and 2.688 GHz, with 4.1% and 3.4% of margin. The band now lies at vtune 0.48 to 0.86 V at ss_cold and 1.11 to 1.44 V at ff_hot, on the rising side at every corner.

### Joined fingers changed the varactor's capacitance
- Failed: Magic writes each of the core's 625 fingers as its own instance, so a tune run took about 10 minutes instead of 30 seconds. Joining the fingers of each device with nf moved the top of the tuning curve: at ss_cold and 1.6 V, 2.927 GHz against 2.752 GHz finger by finger (240 fingers a side).
- Cause: the kit's model gives a multi-finger pfet (nf) less capacitance in depletion than the same fingers taken one at a time. Joining the pair and the mirror with nf changed nothing (AC resonance of the whole tank at vtune 1.0 and 1.4 V, to the 5 MHz grid).
- Fix: acavco.extracted joins varactor fingers with m, so that ngspice evaluates one finger and multiplies it, and every other device with nf. Against the finger-by-finger netlist the tune bench at tt agreed within 0.15% at every point. The varactor schematic is written with m as well. With m, the fingers of one array share one mismatch draw, which overstates the varactor's mismatch in the mc bench.


## acavco_bank and the band selection

### Off switches held at vdd pass the oxide rating
- Failed: with an off switch's nodes held at vdd, each node follows its tank node through the MIM at about 0.84 of the swing, so the switch's drain-to-gate voltage reaches vdd plus 0.84 of one side's swing, 2.4 V at tt on the schematic (band bench, on a copy with bit 3's hold taken from vdd; the planted fault tests/faults/bank_hold_on_vdd.patch).
- Fix: the off nodes are held through 100 kohm from the reference diode (ibias, 1.10 V at ff_hot to 1.24 V at ss_hot), so they swing about it and neither pass 1.95 V nor take a junction below vss. The reference carries none of the bank's current, so neither state has a path from vdd to vss.
- Departure: the hold is not gated by en. Gating it would leave the switch nodes floating while en is low, and at each wake-up they would recharge through 100 kohm from the reference, up to 80 uA out of its 100 uA while the bypass window sets the tail gate. Held throughout, they draw nothing at wake-up.

### The off state's capacitance
- AC runs of one unit at ss_hot (4.5 um MIM a side) gave 37.8 fF a side with the switch on, and an on-state Q of 26 with a 9 um switch, 41 with 12 um and 50 with 18 um. The 16 um switch lies between the last two, and leaves about 5 fF in series with the MIM with the switch off.
- The drawn bank adds about 2.6 fF a unit straight across each switch, because the switch's two node strips run side by side in li1 and met1, and about 2 fF a unit from the tank to the bottom plate. Both shrink a unit's step by roughly 15 to 20% against the schematic. Halving the met1 on each strip would remove most of it at about 20% more switch resistance. We left it as drawn, because the selection measures the steps it uses.

### The bank could not sit between the pair and the varactors
- The switches must straddle the pair's axis, and the pair already spans the axis over the arrays' full width, while the shorter arrays became narrower, not lower. Putting only the MIMs between pair and varactors would have added 20 to 40 um of bottom-plate wire in series with each bit. The bank therefore sits west of the pair, its switch row on the axis and each bit's MIM column above and below its switch, the tn half a mirror image of the tp half.

### Counts that did not start from their operating point
- Failed: with the code and vtune changed by alter between counts, to save the reload that a reset costs, a count's transient started from the previous count's running state (vtune at 1.52 V instead of 1.6 V at its start) and its switch nodes from the previous code's levels. A switch node then relaxes through 100 kohm and up to 320 fF (32 ns), longer than the count, and the stress read 2.03 V instead of 1.61 V on one count.
- Fix: every count sets its code and vtune by alterparam and a reset, so it starts from its own operating point. The reload costs under a second a count.

### Counts took most of a run's time
- Failed: the first selection took 29 s a run at tt on the schematic core, and with the bank's drive the whole sign-off took 1,978 s on 8 cores (spec 1,658 s), over the 30 minutes that CI aims at.
- Cause: the start-up noise source's 20 ps steps are breakpoints, so they set most of a short transient's time points (7,600 points in 19 ns). The bank's drive added 28 static transistors that every time step evaluates, a third of a step's cost. The rewake and wake references ran 360 and 305 ns, and the rewake runs step at 4 ps through idles of up to 3 us.
- Fix: the start-up noise steps every 100 ps in every deck but the pncheck decks, whose noise must be white well past the carrier. Its density within 2.8 GHz is within 1.2 dB of flat, and it is sized from .noise as before. A count measures eight periods from 8 ns, where the frequency agrees with that of a 40 ns run within 0.01% at all four corners and both vtune ends (extracted core, code 4). The hold of each bit is one pfet instead of a transmission gate (24 transistors in the drive). The references run 100 ns, whose last 20 ns agree with those of the 360 ns runs within 1 ppm in frequency and 0.01% in swing at every corner.
- Still open: .ci/run on clean clones took 1601 s (ed822b5), 1734 s (9f1e31e) and 1936 s (160f63b) on this machine with the same figures, so the 30 minute aim is met with little to spare or passed. The largest costs are the mismatch bench (120 runs, each with its own selection), the rewake runs, which step at 4 ps through idles of up to 3 us, and the 40 static transistors of the bank's drive (24) and the enable gates (16) that every step evaluates.

### The stress figure took the start-up transient
- Failed: the switches' peak drain-to-gate voltage over a whole count read up to 2.03 V where the steady swing gave 1.61 V.
- Fix: the figure is taken over the counted span only, from 8 ns.

### The disabled-current deck had no start-up noise
- Failed: the off bench's selection stopped at its .noise ("noise simulation(s) aborted").
- Cause: the off deck did not include the start-up noise source, because it never needed one.
- Fix: it includes benches/noise.inc. The source is differential and draws nothing from vdd.

### A stair's count that started on its own crossing
- Failed: `make codes` refused tt at code 4, because its deck read 0 Hz at vtune 0.8 V.
- Cause: the stair's first rising crossing fell on the start of its measured span (198.01 ns), where meas interpolates it to a time a hair before the start, and the deck accepted only a crossing after the start, to tell a fresh meas from a stale one.
- Fix: a crossing within 1 ps of the start is accepted. A stale result is still caught, since each is preset to -1.

### Width buys little loop gain (open)
- Failed: the model bench's small-signal start-up loop gain at ss_hot with every unit on is 2.77 on the extracted core (row loop_gain_all_on, sign-off run named in the README), against the 3 that the pair is sized for.
- Cause: with every unit on the tank runs at 2.05 GHz at vtune 0.2 V, where the coil's parallel resistance is 24% below its value at the selected code's bottom (2.34 GHz). At 1 mA a half the pair is near weak inversion, so gm grows only as about W^0.3.
- Attempts, each the model's least loop gain over its five vtune points at code 15 at ss_hot on the schematic core: 100.8 um a half gave 2.63, 144 um gave 2.95, 151 um gave 2.98 and 158 um gave 3.01. The pair is 158.4 um a half (fingers of 4.4 um), and on the extracted core the row's figure (vtune 0.2 V, with the loss at the all-on frequency) rose from 2.64 to 2.77. At the selected code the loop gain at ss_hot is 3.48, and every transistor bench starts at every corner, the core's own row at code 15 included.
- Not fixed: more width gains about 1% of loop gain for 10% of width and adds its capacitance to the tank, and the tail current is fixed by design. The row stays on the open list with its best figure.

### The window fault was no longer caught
- Failed: the planted fault that keeps the bypass window open (tests/faults/window_never_closes.patch) raised the tail's noise at 1 MHz from 13.8 to 17.8 pA/rtHz to 51 to 62 pA/rtHz, but the phase-noise row stayed met at -108.7 to -110.3 dBc/Hz.
- Cause: with the smaller varactor the pushing at 2.50 GHz fell to 1.3 to 32.8 MHz/mA, so the tail's low-frequency noise no longer carries the phase noise past its limit.
- Fix: an own row, tail_noise, holds the tail's noise current at 1 MHz to the 20 pA/rtHz that the pushing term was budgeted on, and the fault is aimed at it. The circuit is unchanged.

### The tail's noise near 2 f0 led the tank's terms
- Failed: with the noise weighted over the cycle, the tail's term at 2.50 GHz was the largest of the tank's terms at every corner (model bench on the schematic core at the last sign-off's commit: -117.8 dBc/Hz at tt, -116.7 at ss_hot, -115.8 at ff_hot, against -124.9, -121.3 and -121.8 for the pair).
- Cause: the output device's gate-to-source capacitance, about 6 pF, bypasses its 140 ohm degeneration near 2 f0, so about 33 pA/rtHz of its channel noise reaches the pair's sources.
- Compared, each by the model bench on the schematic core (a development configuration without the drawn core, since the filter was not drawn yet), figures at 2.50 GHz and then the worst of the model's points:

| Option | tt | ss_cold | ss_hot | ff_hot | Tail at 1 MHz, tt |
|---|---|---|---|---|---|
| Unfiltered | -115.5 / -112.7 | not run | -113.5 / -113.4 | -113.5 / -112.7 | 15.8 pA/rtHz |
| 8 pF from the tail node to vss | -119.3 / -116.7 | -120.0 / -116.1 | -116.7 / -115.7 | -117.5 / -115.3 | 15.8 pA/rtHz |
| 50 ohm and 8 pF, degeneration cut to 94 ohm | -119.0 / -117.5 | not run | -116.0 / -115.8 | not run | 21.0 pA/rtHz |
| 25 ohm and 12 pF, degeneration kept | -119.3 / -117.1 | -120.1 / -117.9 | -116.2 / -116.1 | -117.3 / -115.5 | 15.8 pA/rtHz |

- The capacitor at the tail node removes the tail's term (-140 dBc/Hz at tt), but the half in triode then loads the tank at the peaks: the pair's term rises by 2 to 2.5 dB, the swing by 15 to 25%, and the worst point is 0.3 to 1.8 dB worse than with the low-pass.
- The plan's 50 ohm low-pass paid for its drop by cutting the degeneration by a third, which raised the tail's noise at 1 MHz to 21.0 pA/rtHz at tt and 18.2 at ss_hot, past the 20 pA/rtHz of the tail_noise row at tt. The buffer's tail shares nbias, so its strips had to be cut too to keep its 1.49 mA.
- Near 2 f0 the drain is held by the capacitor, so Rf's own noise current is what reaches the tail node, shared with the tail node's own 76 ohm. A smaller Rf puts less of it there (about 8 pA/rtHz at 25 ohm against 10 at 50 ohm), and its 50 mV drop needs no cut in the degeneration.
- Fix: 25 ohm (eight res_high_po strips of 200 ohm) from the mirror's drain to the pair's sources, and 12.8 pF of MIM (four 40 um units) from the drain to vss, whose pole with Rf is at 490 MHz. The tail's term falls by 9.7 to 10.5 dB, and the tail's noise at 1 MHz is unchanged. At ss_hot the tail sits at 0.771 V at the balanced point, and the block bench tail_dc gives the mirror a saturation margin of 72 mV with its drain pin at 0.75 V.
- On the extracted core, with the drive runs' common mode free in both, the tail's term at 2.50 GHz fell by 6.2 dB at tt, 5.2 dB at ss_cold, 5.2 dB at ss_hot and 7.0 dB at ff_hot (model bench at the commit that drew the filter, against the same bench on the circuit before it). Against the CI run of 9f1e31e the drops are 6.5, 5.5, 5.2 and 7.1 dB, so the goal of 6 dB at every corner is missed at the two slow corners. The mirror's least saturation margin is 93 mV, at ss_hot at the balanced point.
- Attempt at the slow corners: twelve strips (17 ohm) in place of eight, the extraction's strips added by hand. The tail's term at ss_hot fell by another 0.75 dB (-125.7 dBc/Hz) and at ss_cold by 1.0 dB, but the pair's term rose by 0.5 dB, so phase noise at 2.50 GHz was 0.09 dB worse at ss_hot (-115.9 dBc/Hz) and the worst point 0.2 dB worse. The tail's term scales about as Rf while the half in triode loads the tank more as Rf falls, so the eight strips stay.

## acavco_buffer

### The enable switch cost tail current
- Failed: the buffer drew 1.36 mA instead of 1.5 mA (block bench buffer_tran, tt).
- Cause: the first switch (30 um) dropped 35 mV in series with the degeneration.
- Fix: the switch was doubled to 60 um (18 mV drop, 1.42 mA at tt).

### Load mismatch took half the duty-cycle budget
- Failed: with 2.85 um wide loads, the duty-cycle sigma over 30 mismatch samples was 0.33%, so 3 sigma sat on the 1% budget.
- Cause: load mismatch near 1.5% added to the input pair's offset.
- Fix: 5.73 um wide loads, which gave a sigma of 0.27%. The input pair now dominates, and it cannot grow without passing the 20 fF input budget.

### The buffer tail was in triode at 1.62 V
- Failed: at the tank's zero crossing the buffer tail's Vds less Vdsat was -92 mV at ss_hot and -28 mV at ss_cold (operating points of the whole macro with the tank at its DC level). It shared nbias with the core tail, so its gate-drain charge reached the core tail's gate.
- Cause: the input pair's gates sit at vdd, and its Vgs of 1.08 V at ss_hot (body effect included) left about 0.53 V for the tail, its 0.33 V of degeneration and its switch.
- Fix: a low-threshold input pair of twice the width (20/0.15), which takes 0.89 V at ss_hot, and a 10 kohm strip from nbias to the buffer tail's gate, with the gate itself as the filter capacitor. The margin is now +105 mV at ss_hot, +165 mV at ss_cold, +409 mV at tt and +642 mV at ff_hot, and the block bench buffer_tran gives 137 mV at ss_hot with its own reference. The input load rose from about 16 to 33 fF a side.
- Left open: the tail-gate offset 250 ns after a wake-up is unchanged, -4.0 mV at tt, -6.2 at ss_cold, -6.3 at ss_hot and -2.7 at ff_hot (wake bench, extracted core). It therefore does not come from the buffer's gate-drain charge.


## Python model

The model (acavco/model.py) and its benches (acavco/modelbench.py) are described in the datasheet. The entries below were met while building it. Figures are from `signoff sim signoff/acavco.toml model` and `... agree` at each corner on the extracted core.

### The small-signal fixed capacitance left the model 2.7% low
- Failed: with the fixed capacitance from an AC run of the whole circuit at its operating point, less the varactor's small-signal capacitance, the model was 2.7% low at vtune 0.2 V and 2.9% low at 0.9 V at tt, even with the amplitude forced to the transistors' 1.12 V.
- Cause: at the balanced operating point both halves of the pair are in saturation and the buffer's input pair has its full Miller gain. Over a cycle each half spends half its time off and the buffer limits, so everything but the varactor loads the tank with about 281 fF at the swing against 339 fF in the AC run (differential, tt).
- Fix: the model takes the fixed capacitance and the pair's current from drive runs. The whole circuit less its inductor has its tank nodes forced by a sine through 1 ohm, at 13 amplitudes from 0.05 to 2.4 V, and the fundamental admittance at the nodes gives the pair's negative conductance and the capacitance at each amplitude. The varactor's own first-harmonic capacitance is taken out of it, and added back at each vtune. The AC figure is still printed (cfix_small).

### The amplitude from the pair's DC curve was 12% low
- Failed: (2/pi) I Rp with the inductor's own Rp (767 ohm at 2.47 GHz) gives 0.98 V of amplitude at tt and vtune 0.9 V, against 1.11 V on transistors, which alone moves the frequency by about 1% at the band bottom. The describing function of the pair's DC current against the tank voltage cannot give more, since the pair's DC current saturates at 1.0 mA a side beyond 0.5 V.
- Cause: the tail node and the pair's capacitance make the pair's current peak at the crossings, so its fundamental is larger than the (2/pi) I of a square wave. A DC sweep cannot see it.
- Fix: the drive runs above. The model's amplitude is within 5% of the transistors' and its frequency within 0.35% at every corner and point (agree bench).

### The varactor's channel loss diverged in depletion
- Failed: the first model gave no start-up at any vtune, with a tank loss of 11.8 mS.
- Cause: the channel loss was written as w^2 C^2 R, which holds only while w R C is small. In depletion the channel conductance goes to zero and R to infinity, while the transcapacitance of the channel does not vanish as fast.
- Fix: the exact form of a series RC, w^2 C^2 R / (1 + (w R C)^2), which falls to 1/R.

### The varactor's Q across the band is 10 to 15, not 40 (open)
- Failed: the model's swing-weighted varactor Q is 36 to 59 with vtune in strong inversion or depletion, but 10 to 15 over the band (12.8 at 2.50 GHz at tt), against the 40 sought for the resize of the varactor.
- Cause: over the band the tank swings each varactor through its threshold every cycle. In weak inversion the channel's Q no longer rises with overdrive. It settles at about 12 mu n kT/q / (w L^2), about 6 for 0.18 um gates (hole mobility of about 80 cm2/Vs from the kit's model at 2.5 GHz), whatever the width.
- Effect: the model's amplitude with the varactor's resistance is about 30% below the amplitude on the kit's card, which has no such resistance (0.80 V against 1.15 V at tt and 2.50 GHz), so the tank term loses about 3 dB. The start-up loop gain at ss_hot falls from about 3 to 2.7. Frequency above mid-band rises by up to 3.3% (ss_cold, 0.9 V), because the smaller swing reaches less of the varactor's inversion capacitance. The transistor rows do not see it, since the card has no such resistance.
- Fix: none yet. The phase-noise row is met with 1.2 dB of margin (ss_cold). A varactor at the kit's minimum length (0.15 um) would raise the weak-inversion Q by 1.44, and is the first thing to try when the band is re-centred again.

### The pair's noise at the balanced point stood for the whole cycle
- Failed: the tank term took the pair's noise from .noise at the balanced operating point, 12.3 pA/rtHz at tt and 2.50 GHz, with both halves at full gm for the whole cycle (design review R13).
- Cause: running, the tail node's capacitance carries most of the tail current while the tank crosses zero. Held at the crossing (tank at its sampled voltages, tail at its own), each half of the pair draws 60 uA and its gm is 1.4 mS, against 1 mA and about 12 mS at the balanced point. At the peaks the half that conducts is in triode. The pair's noise weighted by the tank's phase sensitivity is 4.5 pA/rtHz (model bench at tt, 2.50 GHz).
- Fix: the model bench drives the whole circuit's tank differentially at the model's amplitude and frequency, with the coupled coil in place and the common mode free, and takes .noise held at 32 phases of the cycle. The phase part feeds the tank term and the amplitude part AM-to-PM. Held at the balanced point, the same runs give the balanced .noise figure to within 1%, which the bench prints beside it.

### The tail's noise near 2 f0 reached no term
- Failed: at the balanced point the tail's noise is common mode and gives no differential current, so the model carried it only through pushing. The switching pair steers the tail current into one side or the other each half cycle, and the steering's 2 f0 component turns tail noise near 2 f0 into phase noise.
- Cause: the mirror's output device is not degenerated at 5 GHz (its source capacitance bypasses the resistors), so its noise near 2 f0 is about 30 pA/rtHz (held runs at tt), twice its 1 MHz figure.
- Fix: the held runs take the tail's steering into the tank at 2 f0 by AC and its noise at 2 f0 by .noise, and the model carries the term as c2^2 S, with c2 the 2 f0 component of the steering times the phase sensitivity. At tt and 2.50 GHz it is the largest of the tank's terms. A tail filter resonant at 2 f0 (a large capacitor on the mirror's drain and an inductor to the pair's sources) is the usual cure, and it is not in the architecture.

### The coupled coil moved the transistors and not the model
- Failed: with the coil's halves coupled (k = 0.6), the model's worst frequency error against the transistors rose from 0.35% to 1.01 to 1.35% (agree bench, sign-off run).
- Cause: the coil's common-mode inductance is 0.31 nH, so the tank's common mode rings near 2 f0 with the pair's second harmonic (104 to 169 mV peak at 2 f0, tune bench). At tt the transistors' frequency falls by 1.4% and the tank swing by 11% (wake bench, 2.464 GHz and 2.00 Vpp, against 2.498 GHz and 2.24 Vpp on a copy with the coupling removed). The model's drive runs force each tank node through 1 ohm and pin the common mode, so the model does not see the shift.
- Fix: none yet. The row (2% at most) is met. Drive runs that force only the differential voltage, as the weighting runs do, are the next step.

### The loop gain falls under 3 at the hot, low-supply crossings
- Failed: with the substrate's loss added to the varactor's, the model's least small-signal loop gain is 2.44 at ss_hot (2.60 GHz point) and 2.45 at the crossing ss_hot_rc_low, against the 3 that the pair was sized for.
- Cause: the substrate adds 0.15 mS to a tank of about 1.7 to 2.4 mS.
- Fix: none in this design. Every transistor bench starts at every corner and crossing, all 30 mismatch samples included. The pair is widened for a loop gain of 3 at ss_hot when the coarse-tuning bank is added.

### The phase-noise stretch row was out of reach until the tail filter
The stretch row asks -115 dBc/Hz at tt, at the worst of the model's points. At tt the model gives -113.8 dBc/Hz at 2.50 GHz and -110.2 at vtune 1.6 V, where the varactor's AM-to-PM term (-111.9) is largest. Three attempts were made, each on a copy of the project at tt with the model bench.
1. Tail current raised from 2.0 to 2.5 mA (125 uA into ibias, extracted core). The point at 2.50 GHz improved to -115.2, but the worst point fell to -109.2 at 1.6 V, because the larger swing raises df/d(ln A) there. It would also raise the varactor's oxide stress (design review R5), which the architecture does not allow.
2. Varactor at the kit's minimum length, 0.15 um, with 278 fingers a side for the same gate area (schematic core, against a schematic baseline). At 2.50 GHz -115.8 against -115.7, and the worst point -108.2 against -105.2. The weak-inversion loss is not the limit at the worst point.
3. Attempt 2 with the 2.5 mA tail and a 50 ohm loop-filter resistor (schematic core). At 2.50 GHz -117.5, but the worst point is still -107.7, at 1.6 V, set by AM-to-PM.

Analysis: at the top of vtune the tank's troughs carry the varactor from depletion into inversion, so its capacitance depends steeply on the swing (df/d(ln A) of -400 MHz at tt and 1.6 V). Amplitude noise becomes phase noise at (K / f_sigma)^2 = (400/230)^2, 3 times the tank's own term. The inversion-mode varactor referred to vdd, its gate on vtune and the vtune range are fixed by the specification, and a larger swing makes it worse. The row stays open with its best figure, -110.2 dBc/Hz at tt, in signoff/pending.

With the pair's and tail's noise weighted over the cycle, the coupled coil and the substrate's loss (model bench in the sign-off run named in the README), the row reads -112.4 dBc/Hz at tt, still at vtune 1.6 V, where AM-to-PM gives -114.8 with df/d(ln A) of -355 MHz and f_sigma of 216 MHz. At 2.50 GHz the model gives -114.1. The analysis above stands, and the row stays open with -112.4 dBc/Hz. The coarse-tuning bank, which cuts the varactor and its swing dependence, is the next attempt.

4. The bank (sign-off run named in the README): with 145 varactor fingers a side, the 4-bit bank and the code that the run selects, the row reads -113.2 dBc/Hz at tt, at vtune 1.6 V above the band, where AM-to-PM gives -115.5 and the tail near 2 f0 -121.3. At 2.50 GHz the model gives -117.4. The bank gained 0.8 dB at the worst point and 3.3 dB at 2.50 GHz, and the row stays open with -113.2 dBc/Hz.
5. The tail filter, with the model's drive runs freed of the pinned common mode (local sign-off run of commit 66eca58, the figures of the CI run named in the README): the row reads -117.6 dBc/Hz at tt, at vtune 1.25 V, and -118.7 at 2.50 GHz. The stretch row is met, and its line on the open list is gone. Of the 4.4 dB gained at the worst point, the drive runs' common mode gave about 1.7 dB (agree and model benches on the circuit before the filter) and the filter the rest.


### The drive runs pinned the common mode
- Failed: the model's frequency ran 0.08 to 0.94% above the transistors' at every corner and point (agree bench, worst 0.71% at tt, 0.94% at ss_hot, 0.79% at ff_hot and 0.67% at ss_cold). This is the shift that the coupled coil made in the transistors and not in the model.
- Cause: the drive runs took out the coil and forced each tank node from a sine through 1 ohm, so the common mode was held at every frequency. Its ring near 2 f0 reached neither the capacitance nor the pair's current that the model takes from these runs. At 1 V and tt the drive sees 878 fF with the common mode held and 888 fF with it free.
- Fix: the drive runs force only the tank's differential voltage, by an ideal source across the whole circuit's tank with the coil in place, as the weighting runs do. The coil's own current is taken off the source's, read from zero-volt sources in series with the coil's two ports (acavco/modelruns.py). The worst error is now 0.32% at tt, 0.38% at ss_hot, 0.37% at ff_hot and 0.56% at ss_cold. At tt the worst phase noise moved from -113.2 to -114.9 dBc/Hz (1.6 V), where df/d(ln A) fell from -348 to -277 MHz.
- Left open: two errors of about 0.3 to 0.6% remain.
  - The drive runs at 2.5 GHz, and with the common mode free their capacitance depends on the frequency at which the ring is driven (886, 891 and 896 fF at 2.34, 2.50 and 2.65 GHz, 1.05 V, tt). This alone puts the model 0.29% low at vtune 0.2 V and tt, where it reads -0.30%. At 0.2 V it is -0.27 to -0.38% at every corner.
  - At 1.25 and 1.6 V the model's amplitude is 0.9 to 5.3% above the transistors', while at 0.2 V, where the drive runs, it is within 0.6% at every corner but ss_hot (2.1% low). With the amplitude held at the transistors' (the card's state solved again from the agree bench's own runs), the worst point (ss_cold, 1.6 V, -0.56%) reads +0.05%, because df/d(ln A) is steep there. The model adds the varactor back at each vtune with a purely differential swing, while running the ring swings it too, which is the likely cause.
  - Drive runs at each point's own vtune and frequency would remove both, at the cost of a set of drive runs for every point.

## Benches

### Timestep too small at the en edge
- Failed: the rewake runs with a 3 us idle stopped with "timestep too small" at the en edge, at every corner.
- Cause: the edge fell exactly on a breakpoint of the 20 ps random noise source, and floating-point rounding left two breakpoints 5e-24 s apart.
- Fix: every source edge in the whole-circuit benches sits 10 ps off the 20 ps grid.

### Tests of small densities passed whatever the value
- Failed: a deliberate factor of 2 in the cycle weighting still passed its first known-answer test.
- Cause: pytest.approx and numpy.isclose keep an absolute tolerance (1e-12 and 1e-8) unless told otherwise, far above any noise density in A^2/Hz, so every comparison of a density passed. 42 comparisons in tests/test_model.py had the same fault.
- Fix: every comparison of a small quantity sets its absolute tolerance to zero. The doubled weight is kept as a planted patch (tests/cases/cycle_weight_doubled.patch) that a test applies to a copy of the model and must catch. All 42 older comparisons still pass with the tolerance removed.

### The first held runs wrote no device noise
- Failed: the held .noise runs stopped at "no such plot" and then wrote only the total density.
- Cause: ngspice's noise analysis needs an input source with an AC value, and writes each device's part only when the points-per-summary argument is given.
- Fix: the tail's unit AC current source is the noise input, and the sweep ends in 1.

### Meas results counted as figures
- Failed: every intermediate `meas` of the buffer bench was printed as `name = value` and read by signoff as a figure.
- Fix: the block bench takes swing, mean current and duty from vectors in the control section, and the whole-circuit benches write waveforms that acavco.post measures.

### The sign-off passed 30 minutes
- Failed: with the weighting runs in the model bench, .ci/run took 2063 s on a clean clone of 23b00aa (sign-off 2044 s), over the 30 minutes allowed on 8 cores.
- Cause: .ci/run ran the two configurations one after the other, so the core's four finger-by-finger runs (about 700 s, 150 ns each) followed the macro's 1337 s on four idle cores.
- Fix: the two configurations run at once, and the core bench stops at 80 ns, since start-up takes under 10 ns and the post measures the last 20 ns. The CI run of 8813628 took 1737 s.

### A seeded current source froze beside seeded voltage sources
- Failed: the first cycle-weighted transients of `make pncheck` showed the stationary part of the tank noise missing, and their records ended with a repeated time point that acavco.jitter refuses.
- Cause: ngspice holds a trrandom current source at one value when trrandom voltage sources are in the same deck, and its breakpoints at the last point repeat that point.
- Fix: the stationary part comes from a seeded voltage source through a behavioural current, and the record is written without its closing cluster of points.

### The drive runs' tail current took a part period
- Failed: the new check of the drive runs, that the admittance and tail current of the last five periods agree with those of the five before to 1e-3, failed at 1 V (tt) with the tail current moving by 3e-3.
- Cause: the mean was the trapezoid over the samples inside the span, divided by their own length. The first and last samples sit up to one 4 ps step inside the span's ends, so up to 1% of a period at each end was left out of a current that swings by several mA at 2 f0 about its 2 mA mean. One period's mean wandered by up to 1.5%, and the five-period means of the earlier drive runs by 0.1%.
- Fix: acavco.measure.mean and acavco.measure.harmonic integrate the linear interpolant of the samples exactly, from the span's own ends. Between the two spans the drive runs now move by at most 5e-5 in admittance and 1.5e-4 in tail current (tt and ss_hot).

### The drive runs did not settle with the filter
- Failed: with the tail filter in the core, the model bench stopped at tt because the drive run at 0.4 V had not settled in 20 periods: its tail current moved by 1.7e-3 between the last two spans of five periods.
- Cause: the filter's 12.8 pF holds the mirror's drain, whose level follows the tail's mean as the swing grows, and it settles over some nanoseconds.
- Fix: each drive run lasts 36 periods. Every drive run at every corner then settles to the check's 1e-3.

### make setup stopped at an externally managed Python
- Failed: on a machine whose first python3 is Debian's 3.13, `make test` stopped at the first pip call, which PEP 668 refuses there.
- Cause: `make setup` installed requirements.txt into whatever python3 came first on PATH.
- Fix: `make setup` makes a virtual environment in build/venv from that python3 and installs requirements.txt into it, matplotlib included, with a stamp so that a second call does nothing. The Makefile puts its bin first on PATH for every target, so the bare python3 of the posts and command benches and the layout script's Python are that one, and .ci/run does the same before the sign-off. On a clean clone with an empty HOME and /usr/bin/python3 first, `make test` and `make gds` pass.

### The pair decks read the halves under Magic's numbers
- Failed: pn_tran_pair and pn_tran_tail read the halves' .noise vectors as x10 and x27, which the redrawn pair no longer has (it extracts as X9 and X16), so the tank sizing could not read them.
- Cause: Magic numbers its devices afresh whenever the layout changes.
- Fix: acavco.extracted names each joined transistor after the schematic instance with the same model, drain and source, gate and bulk (xpair_XMA, xmirror_XMtail). A device that matches no instance or several, such as the pair's two dummies, keeps Magic's name. The decks read xpair_XMA and xpair_XMB.

### A missing vector let a pncheck deck run its whole transient
- Failed: with a wrong vector name the deck went on through its sweep and its 10 us transient, and the run was refused only at the end.
- Cause: ngspice goes on after a failed `let` and drops a saved node that does not exist without a word.
- Fix: every vector that the decks read by name is tested after the analysis that makes it, and the transient's nodes in an operating point, and a missing one quits with an error and exit 1. With a wrong half name, pn_tran_tail stopped after 56 s at tt.

### The pair decks stopped at the band selection
- Failed: pn_tran_pair and pn_tran_tail stopped at their first analysis with "cannot open file pair_noise.table".
- Cause: the band selection, sourced first, runs analyses before the deck writes the flat table that the table devices load.
- Fix: the flat table is written before the band selection is sourced.

### Timestep too small at the end of a band count
- Failed: with the tail noise sources added, one of the band selection's 13 ns counts in pn_tran_tail stopped at its last point with "timestep too small", a different count for each change of the netlist.
- Cause: 13 ns is a whole number of the seeds' 20 ps steps, so a seed's breakpoint could land a rounding error away from the end of the run, as at the en edge above. 25 ps failed in the same way, 19 and 21 ps did not.
- Fix: the pncheck decks step their seeds every 21 ps, which falls on neither the 13 ns counts nor the 10.2 us record.

### The tail copy and the half copy were of older circuits
- Failed: the tail copy in noise_tail.inc gave the core 11 nodes, where it now has 19 ports, and the half copy in noise_pair.inc was 100.8 um wide, where each half of the pair is 158.4 um.
- Fix: the tail copy has its bank switches off and their holds on the reference diode, as the bank drive sets a bit that is off, and the half copy is half A as drawn. pair_transfer then reads 0.2500 at tt, as a half's noise reaching the tank halved predicts.

### The tail noise carried no pushing
- Failed: the seeded tail source was white at the mirror's density near 2 f0 and high-passed at 100 MHz, so the run had no tail noise near the carrier's offsets, where the mirror's flicker pushes the frequency.
- Fix: two seeded sources, one white at the tail copy's density at 1 MHz (15.5 pA/rtHz at tt) and low-passed at 200 MHz, and one band-passed around 2 f0 that makes up the density there (30.0 pA/rtHz at tt). An FFT of the two sources alone over 20 us gave 15.5 pA/rtHz from 1 to 20 MHz and 29.7 pA/rtHz from 4.9 to 5.1 GHz. ngspice's numparam has no pi, so the filter values use a parameter of their own. The injection node and the copy's hold are two lines in one place (TAP NODE in noise_tail.inc). With the filter drawn they stay at the pair's sources, where the copy's short-circuit current is the mirror's noise through its low-pass together with the filter resistor's own.

### The rewake idle was stepped at 4 ps
- Failed: the rewake runs held the whole idle to 4 ps steps, though nothing in the circuit moves fast while en is low. A 3 us idle took 400 to 430 s, and the bench took about 3400 core-seconds of the sign-off run of 9f1e31e.
- Fix: the wake run pauses (`stop when time`) 20 ns after en falls, once the tank has died away, holds the noise source at zero with `alter @inoise[pwl]`, frees the step with `set nostepsizelimit` and resumes. ngspice reads that variable again on resume, and only when the tran line gives no maximum step. 20 ns before en rises the run pauses again, and the noise source and the 4 ps bound are restored. The idle now takes a few hundred time points. At tt the wake run took 69 to 80 s at every idle on a shared machine, against 66, 83, 164 and 402 s for 50 ns, 200 ns, 1 us and 3 us in the sign-off run. The 50 ns idle gains nothing, since it has only 10 ns to step over.
- Against the sign-off run, at all four corners and idles, amp_ratio moved by 3e-4 at most, the frequencies by 39 ppm at most (f_err_pct by 0.004), vout_mvpp by 2e-5, tail_step_mv by 0.30 mV (ss_cold, 200 ns) and tail_tau_ns by 0.5%. The reference's figures and the selection's did not move. At tt a change of seed alone moves tail_step_mv by 0.14 mV and the frequency at the wake instant by 11 ppm, since the start-up follows the noise.
- The free steps leave nbias 23 uV off its value at the end of a 200 ns idle (tt). The diode holds nbias through the 300 ns that are measured.

### The noise source did not survive a pause
We tried three ways of carrying the noise source across the idle before the one above.
- Left running through the idle, it stopped stepping 6 ns after the first resume. On resume ngspice takes its least breakpoint spacing as 5e-5 of the new maximum step (0.5 ps for 9.6 ns) and drops a breakpoint that a step falls just short of. `.option minbreak` did not change this, and `option reltol` set between pauses had no effect either.
- Altered back to trrandom, the source stepped again only from a breakpoint on its own grid that a step was forced onto. A pause 2 ps before the grid point vanished at 1 us, because `$&` writes a time to six digits. The deck now restores the source 20 ps before a grid point and pauses on that point, and checks both times as written.
- A second trrandom current source with a delay never stepped at all in ngspice 45.

### The noise source stopped at the en edge
- Failed: in the sign-off run of 9f1e31e the noise source of every rewake run with a 1 us idle stopped stepping at 1060.3 ns, just after en rose, at all four corners. Those wake-ups started from the value it froze at. The tune runs stop in the same way after the stair edge at 261.01 ns.
- Cause: trrandom sets its next breakpoint only from one that a step was forced onto. After an edge 10 ps off its grid, ngspice steps 0.4, 0.8, 1.6 and 3.2 ps and then 4 ps, which reaches the next grid point exactly, and rounding decides whether that step counts as forced.
- Fix: the rewake edges sit 15 ps off the grid. The wake post refuses a record in which, after en rises, a grid point is missing or is not followed by a cut step, or a step is wider than 4 ps. The wake and mismatch records of that run pass.

### The tail run stops with a timestep too small (open)
- Failed: on the filtered core the pncheck tail run (pn_tran_tail at tt) stopped with "timestep too small" at 1.39 us (seeds every 21 ps), 2.44 us (19 ps) and, with the tail's seeds moved half a step after the pair's, 7.62 us (23 ps). With 21 ps and the moved seeds it was still running when the bench's 90 minutes ran out. ngspice names the en driver's branch each time, whose current is nil.
- Cause: not found. Moving the tail's seeds off the pair's grid made the stop come later, which points at two sources' breakpoints that drift together by rounding, but did not cure it.
- Not fixed: the datasheet gives the 7.62 us record's figure at 2 MHz carried to 1 MHz, evaluated by hand. A whole 10.2 us record takes about 95 minutes at this deck's pace on a loaded machine, past the bench's limit.

### Edges 10 ps off the noise grid in tune, wake and mc (open)
- Found: the tune runs' noise source stops stepping after the stair edge at 261.01 ns at every corner, by the cause above. wake and mc put their en edges 10 ps off the grid too. In the sign-off run of 9f1e31e every wake and mc record still had its source stepping; the wake post now refuses a record whose source stopped, and the mc post does not check it.
- Not changed: a stopped source after start-up moves none of tune's figures, which are taken on a running oscillator, and moving the other edges changes every wake and mc figure slightly. The edges stay until they can be moved with a full run of both benches beside.

### The mismatch run cannot be shortened
- Tried: ending the 155 ns mc run earlier, since start-up takes under 10 ns.
- Found: the output swing is still settling at 155 ns. Between the 20 ns windows that end at 135 ns and at 155 ns, the swing moves by 2.8% (tt) to 4.4% (ss_cold) and the frequency by 37 to 2200 ppm (three samples a corner of the sign-off run). Dropped.

### The counts cannot start earlier
- Tried: counting before 8 ns from the operating point, which would shorten every band selection.
- Found: at tt, for code 3 at 0.2 V and code 12 at 1.6 V, counts that start at 5, 6 and 7 ns read 500 to 640, 146 to 190 and 52 to 66 ppm above the 8 ns count, which is itself 24 to 26 ppm above a count at 20 ns. The tank reaches full swing by 5 ns, but the frequency settles more slowly. Dropped, since the counted frequencies must hold to 0.01%.

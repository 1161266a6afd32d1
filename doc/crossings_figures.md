<!-- Written by `python3 -m acavco.crossings build/crossings`; do not edit by hand. -->

## Rows at the crossings

| Corner | Row | Value | Status |
|---|---|---|---|
| ff_low_hot | frequency at Vtune = 0.2 V, whole circuit | 2.3429 GHz (limit at most 2.4) | met on the schematic |
| ff_low_hot | frequency at Vtune = 1.6 V, whole circuit | 2.6646 GHz (limit at least 2.6) | met on the schematic |
| ff_low_hot | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 229.87 MHz/V (limit at least 10) | met on the schematic |
| ff_low_hot | least differential buffer output over the Vtune sweep, 30 fF per side | 1126.5 mVpp (limit at least 400) | met on the schematic |
| ff_low_hot | at 1 MHz offset, worst of the model's Vtune points; an estimate from .noise (Leeson form) | -113.7 dBc/Hz (limit at most -108) | met on the schematic |
| ff_low_hot | enabled supply power, buffer and bias branch included | 5.8304 mW (limit at most 14) | met on the schematic |
| ff_low_hot | supply current with enable low, bench bias excluded, on transistors | 0.4345 uA (limit at most 5) | met on the schematic |
| ff_low_hot | differential amplitude 250 ns after enable rises, over its final value | 0.99215  (limit at least 0.9) | met on the schematic |
| ff_low_hot | frequency error 250 ns after enable rises, against the final frequency | 0.038441 % (limit at most 0.5) | met on the schematic |
| ff_low_hot | 1 when the sample oscillates with full output after enable rises, at every corner | 1  (limit at least 1) | met on the schematic |
| ff_low_hot | duty cycle of the differential output, at every corner | 50.43 % (limit at least 47, at most 53) | met on the schematic |
| ff_low_hot | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.4854 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| ff_low_hot | woken by its enable, the whole circuit delivers its buffered clock | 1147.4 mVpp (limit at least 400) | met on the schematic |
| ff_low_hot | at 1 MHz offset, typical; an estimate from .noise | -113.7 dBc/Hz (limit at most -115) | missed on the schematic (stretch) |
| ff_low_hot | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 369.37 MHz/V (limit at least 143) | met on the schematic (stretch) |
| ff_low_hot | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 369.37 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| ff_low_hot | selected code: 2.40 GHz less the counted frequency at Vtune = 0.2 V | 57.1 MHz (limit at least 0) | met on the schematic |
| ff_low_hot | selected code: the counted frequency at Vtune = 1.6 V less 2.60 GHz | 64.75 MHz (limit at least 0) | met on the schematic |
| ff_low_hot | selected code: peak of the tuning curve at the cold slow corner | 2.6646 GHz (limit at least 2.65) | met on the schematic |
| ff_low_hot | peak drain-to-gate voltage of the off bank switches over the band selection's counts | 1.5095 V (limit at most 1.95) | met on the schematic |
| ff_low_hot | tail noise current at 1 MHz, flicker included, at the model's 2.50 GHz point; from .noise | 17.345 pA/rtHz (limit at most 20) | met on the schematic |
| ff_low_hot | model's small-signal start-up loop gain at the hot slow corner with every bank unit on, vtune 0.2 V | 2.9544  (limit at least 3) | missed on the schematic |
| ff_low_hot | goal: tuning gain at the 2.50 GHz crossing at the selected code | 369.37 MHz/V (limit at most 350) | missed on the schematic (stretch) |
| ff_low_hot | goal: at 1 MHz offset, worst of the model's Vtune points at the selected code; an estimate from .noise | -113.7 dBc/Hz (limit at most -113) | met on the schematic (stretch) |
| ff_low_hot | goal: supply noise density at 1 MHz for a supply term 6 dB under the tank's at 2.50 GHz | 2.5384 nV/rtHz (limit at least 2.5) | met on the schematic (stretch) |
| ss_high_cold | frequency at Vtune = 0.2 V, whole circuit | 2.3605 GHz (limit at most 2.4) | met on the schematic |
| ss_high_cold | frequency at Vtune = 1.6 V, whole circuit | 2.6662 GHz (limit at least 2.6) | met on the schematic |
| ss_high_cold | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 177.04 MHz/V (limit at least 10) | met on the schematic |
| ss_high_cold | least differential buffer output over the Vtune sweep, 30 fF per side | 1423.2 mVpp (limit at least 400) | met on the schematic |
| ss_high_cold | at 1 MHz offset, worst of the model's Vtune points; an estimate from .noise (Leeson form) | -113.98 dBc/Hz (limit at most -108) | met on the schematic |
| ss_high_cold | enabled supply power, buffer and bias branch included | 7.1578 mW (limit at most 14) | met on the schematic |
| ss_high_cold | supply current with enable low, bench bias excluded, on transistors | 0.00013375 uA (limit at most 5) | met on the schematic |
| ss_high_cold | differential amplitude 250 ns after enable rises, over its final value | 0.99135  (limit at least 0.9) | met on the schematic |
| ss_high_cold | frequency error 250 ns after enable rises, against the final frequency | 0.035642 % (limit at most 0.5) | met on the schematic |
| ss_high_cold | 1 when the sample oscillates with full output after enable rises, at every corner | 1  (limit at least 1) | met on the schematic |
| ss_high_cold | duty cycle of the differential output, at every corner | 50.312 % (limit at least 47, at most 53) | met on the schematic |
| ss_high_cold | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.4716 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| ss_high_cold | woken by its enable, the whole circuit delivers its buffered clock | 1441.5 mVpp (limit at least 400) | met on the schematic |
| ss_high_cold | at 1 MHz offset, typical; an estimate from .noise | -113.98 dBc/Hz (limit at most -115) | missed on the schematic (stretch) |
| ss_high_cold | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 353.56 MHz/V (limit at least 143) | met on the schematic (stretch) |
| ss_high_cold | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 353.56 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| ss_high_cold | selected code: 2.40 GHz less the counted frequency at Vtune = 0.2 V | 39.44 MHz (limit at least 0) | met on the schematic |
| ss_high_cold | selected code: the counted frequency at Vtune = 1.6 V less 2.60 GHz | 66.4 MHz (limit at least 0) | met on the schematic |
| ss_high_cold | selected code: peak of the tuning curve at the cold slow corner | 2.6662 GHz (limit at least 2.65) | met on the schematic |
| ss_high_cold | peak drain-to-gate voltage of the off bank switches over the band selection's counts | 1.7624 V (limit at most 1.95) | met on the schematic |
| ss_high_cold | tail noise current at 1 MHz, flicker included, at the model's 2.50 GHz point; from .noise | 14.481 pA/rtHz (limit at most 20) | met on the schematic |
| ss_high_cold | model's small-signal start-up loop gain at the hot slow corner with every bank unit on, vtune 0.2 V | 4.2451  (limit at least 3) | met on the schematic |
| ss_high_cold | goal: tuning gain at the 2.50 GHz crossing at the selected code | 353.56 MHz/V (limit at most 350) | missed on the schematic (stretch) |
| ss_high_cold | goal: at 1 MHz offset, worst of the model's Vtune points at the selected code; an estimate from .noise | -113.98 dBc/Hz (limit at most -113) | met on the schematic (stretch) |
| ss_high_cold | goal: supply noise density at 1 MHz for a supply term 6 dB under the tank's at 2.50 GHz | 1.6359 nV/rtHz (limit at least 2.5) | missed on the schematic (stretch) |
| sf | frequency at Vtune = 0.2 V, whole circuit | 2.3482 GHz (limit at most 2.4) | met on the schematic |
| sf | frequency at Vtune = 1.6 V, whole circuit | 2.6678 GHz (limit at least 2.6) | met on the schematic |
| sf | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 264 MHz/V (limit at least 10) | met on the schematic |
| sf | least differential buffer output over the Vtune sweep, 30 fF per side | 1250.6 mVpp (limit at least 400) | met on the schematic |
| sf | at 1 MHz offset, worst of the model's Vtune points; an estimate from .noise (Leeson form) | -112.86 dBc/Hz (limit at most -108) | met on the schematic |
| sf | enabled supply power, buffer and bias branch included | 6.4802 mW (limit at most 14) | met on the schematic |
| sf | supply current with enable low, bench bias excluded, on transistors | 0.00078508 uA (limit at most 5) | met on the schematic |
| sf | differential amplitude 250 ns after enable rises, over its final value | 0.99131  (limit at least 0.9) | met on the schematic |
| sf | frequency error 250 ns after enable rises, against the final frequency | 0.057296 % (limit at most 0.5) | met on the schematic |
| sf | 1 when the sample oscillates with full output after enable rises, at every corner | 1  (limit at least 1) | met on the schematic |
| sf | duty cycle of the differential output, at every corner | 50.359 % (limit at least 47, at most 53) | met on the schematic |
| sf | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.5073 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| sf | woken by its enable, the whole circuit delivers its buffered clock | 1262.9 mVpp (limit at least 400) | met on the schematic |
| sf | at 1 MHz offset, typical; an estimate from .noise | -112.86 dBc/Hz (limit at most -115) | missed on the schematic (stretch) |
| sf | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 356.31 MHz/V (limit at least 143) | met on the schematic (stretch) |
| sf | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 356.31 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| sf | selected code: 2.40 GHz less the counted frequency at Vtune = 0.2 V | 51.77 MHz (limit at least 0) | met on the schematic |
| sf | selected code: the counted frequency at Vtune = 1.6 V less 2.60 GHz | 67.87 MHz (limit at least 0) | met on the schematic |
| sf | selected code: peak of the tuning curve at the cold slow corner | 2.6678 GHz (limit at least 2.65) | met on the schematic |
| sf | peak drain-to-gate voltage of the off bank switches over the band selection's counts | 1.6134 V (limit at most 1.95) | met on the schematic |
| sf | tail noise current at 1 MHz, flicker included, at the model's 2.50 GHz point; from .noise | 16.487 pA/rtHz (limit at most 20) | met on the schematic |
| sf | model's small-signal start-up loop gain at the hot slow corner with every bank unit on, vtune 0.2 V | 3.8266  (limit at least 3) | met on the schematic |
| sf | goal: tuning gain at the 2.50 GHz crossing at the selected code | 356.31 MHz/V (limit at most 350) | missed on the schematic (stretch) |
| sf | goal: at 1 MHz offset, worst of the model's Vtune points at the selected code; an estimate from .noise | -112.86 dBc/Hz (limit at most -113) | missed on the schematic (stretch) |
| sf | goal: supply noise density at 1 MHz for a supply term 6 dB under the tank's at 2.50 GHz | 1.9287 nV/rtHz (limit at least 2.5) | missed on the schematic (stretch) |
| fs | frequency at Vtune = 0.2 V, whole circuit | 2.3473 GHz (limit at most 2.4) | met on the schematic |
| fs | frequency at Vtune = 1.6 V, whole circuit | 2.6549 GHz (limit at least 2.6) | met on the schematic |
| fs | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 233.47 MHz/V (limit at least 10) | met on the schematic |
| fs | least differential buffer output over the Vtune sweep, 30 fF per side | 1303.2 mVpp (limit at least 400) | met on the schematic |
| fs | at 1 MHz offset, worst of the model's Vtune points; an estimate from .noise (Leeson form) | -113.31 dBc/Hz (limit at most -108) | met on the schematic |
| fs | enabled supply power, buffer and bias branch included | 6.5471 mW (limit at most 14) | met on the schematic |
| fs | supply current with enable low, bench bias excluded, on transistors | 0.014234 uA (limit at most 5) | met on the schematic |
| fs | differential amplitude 250 ns after enable rises, over its final value | 0.99213  (limit at least 0.9) | met on the schematic |
| fs | frequency error 250 ns after enable rises, against the final frequency | 0.035087 % (limit at most 0.5) | met on the schematic |
| fs | 1 when the sample oscillates with full output after enable rises, at every corner | 1  (limit at least 1) | met on the schematic |
| fs | duty cycle of the differential output, at every corner | 50.35 % (limit at least 47, at most 53) | met on the schematic |
| fs | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.4571 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| fs | woken by its enable, the whole circuit delivers its buffered clock | 1337.2 mVpp (limit at least 400) | met on the schematic |
| fs | at 1 MHz offset, typical; an estimate from .noise | -113.31 dBc/Hz (limit at most -115) | missed on the schematic (stretch) |
| fs | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 357.53 MHz/V (limit at least 143) | met on the schematic (stretch) |
| fs | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 357.53 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| fs | selected code: 2.40 GHz less the counted frequency at Vtune = 0.2 V | 52.65 MHz (limit at least 0) | met on the schematic |
| fs | selected code: the counted frequency at Vtune = 1.6 V less 2.60 GHz | 55.15 MHz (limit at least 0) | met on the schematic |
| fs | selected code: peak of the tuning curve at the cold slow corner | 2.6549 GHz (limit at least 2.65) | met on the schematic |
| fs | peak drain-to-gate voltage of the off bank switches over the band selection's counts | 1.6747 V (limit at most 1.95) | met on the schematic |
| fs | tail noise current at 1 MHz, flicker included, at the model's 2.50 GHz point; from .noise | 15.348 pA/rtHz (limit at most 20) | met on the schematic |
| fs | model's small-signal start-up loop gain at the hot slow corner with every bank unit on, vtune 0.2 V | 3.8157  (limit at least 3) | met on the schematic |
| fs | goal: tuning gain at the 2.50 GHz crossing at the selected code | 357.53 MHz/V (limit at most 350) | missed on the schematic (stretch) |
| fs | goal: at 1 MHz offset, worst of the model's Vtune points at the selected code; an estimate from .noise | -113.31 dBc/Hz (limit at most -113) | met on the schematic (stretch) |
| fs | goal: supply noise density at 1 MHz for a supply term 6 dB under the tank's at 2.50 GHz | 1.7832 nV/rtHz (limit at least 2.5) | missed on the schematic (stretch) |
| tt_low_hot | frequency at Vtune = 0.2 V, whole circuit | 2.3424 GHz (limit at most 2.4) | met on the schematic |
| tt_low_hot | frequency at Vtune = 1.6 V, whole circuit | 2.6688 GHz (limit at least 2.6) | met on the schematic |
| tt_low_hot | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 258.17 MHz/V (limit at least 10) | met on the schematic |
| tt_low_hot | least differential buffer output over the Vtune sweep, 30 fF per side | 1287.2 mVpp (limit at least 400) | met on the schematic |
| tt_low_hot | at 1 MHz offset, worst of the model's Vtune points; an estimate from .noise (Leeson form) | -113.37 dBc/Hz (limit at most -108) | met on the schematic |
| tt_low_hot | enabled supply power, buffer and bias branch included | 5.8339 mW (limit at most 14) | met on the schematic |
| tt_low_hot | supply current with enable low, bench bias excluded, on transistors | 0.060509 uA (limit at most 5) | met on the schematic |
| tt_low_hot | differential amplitude 250 ns after enable rises, over its final value | 0.99072  (limit at least 0.9) | met on the schematic |
| tt_low_hot | frequency error 250 ns after enable rises, against the final frequency | 0.042368 % (limit at most 0.5) | met on the schematic |
| tt_low_hot | 1 when the sample oscillates with full output after enable rises, at every corner | 1  (limit at least 1) | met on the schematic |
| tt_low_hot | duty cycle of the differential output, at every corner | 50.434 % (limit at least 47, at most 53) | met on the schematic |
| tt_low_hot | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.5004 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| tt_low_hot | woken by its enable, the whole circuit delivers its buffered clock | 1307.2 mVpp (limit at least 400) | met on the schematic |
| tt_low_hot | at 1 MHz offset, typical; an estimate from .noise | -113.37 dBc/Hz (limit at most -115) | missed on the schematic (stretch) |
| tt_low_hot | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 378.07 MHz/V (limit at least 143) | met on the schematic (stretch) |
| tt_low_hot | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 378.07 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| tt_low_hot | selected code: 2.40 GHz less the counted frequency at Vtune = 0.2 V | 57.58 MHz (limit at least 0) | met on the schematic |
| tt_low_hot | selected code: the counted frequency at Vtune = 1.6 V less 2.60 GHz | 68.87 MHz (limit at least 0) | met on the schematic |
| tt_low_hot | selected code: peak of the tuning curve at the cold slow corner | 2.6688 GHz (limit at least 2.65) | met on the schematic |
| tt_low_hot | peak drain-to-gate voltage of the off bank switches over the band selection's counts | 1.5897 V (limit at most 1.95) | met on the schematic |
| tt_low_hot | tail noise current at 1 MHz, flicker included, at the model's 2.50 GHz point; from .noise | 15.666 pA/rtHz (limit at most 20) | met on the schematic |
| tt_low_hot | model's small-signal start-up loop gain at the hot slow corner with every bank unit on, vtune 0.2 V | 2.8462  (limit at least 3) | missed on the schematic |
| tt_low_hot | goal: tuning gain at the 2.50 GHz crossing at the selected code | 378.07 MHz/V (limit at most 350) | missed on the schematic (stretch) |
| tt_low_hot | goal: at 1 MHz offset, worst of the model's Vtune points at the selected code; an estimate from .noise | -113.37 dBc/Hz (limit at most -113) | met on the schematic (stretch) |
| tt_low_hot | goal: supply noise density at 1 MHz for a supply term 6 dB under the tank's at 2.50 GHz | 2.4205 nV/rtHz (limit at least 2.5) | missed on the schematic (stretch) |
| ss_hot_rc_low | frequency at Vtune = 0.2 V, whole circuit | 2.3359 GHz (limit at most 2.4) | met on the schematic |
| ss_hot_rc_low | frequency at Vtune = 1.6 V, whole circuit | 2.6627 GHz (limit at least 2.6) | met on the schematic |
| ss_hot_rc_low | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 264.33 MHz/V (limit at least 10) | met on the schematic |
| ss_hot_rc_low | least differential buffer output over the Vtune sweep, 30 fF per side | 1181.6 mVpp (limit at least 400) | met on the schematic |
| ss_hot_rc_low | at 1 MHz offset, worst of the model's Vtune points; an estimate from .noise (Leeson form) | -114.25 dBc/Hz (limit at most -108) | met on the schematic |
| ss_hot_rc_low | enabled supply power, buffer and bias branch included | 5.8625 mW (limit at most 14) | met on the schematic |
| ss_hot_rc_low | supply current with enable low, bench bias excluded, on transistors | 0.0083039 uA (limit at most 5) | met on the schematic |
| ss_hot_rc_low | differential amplitude 250 ns after enable rises, over its final value | 0.98999  (limit at least 0.9) | met on the schematic |
| ss_hot_rc_low | frequency error 250 ns after enable rises, against the final frequency | 0.039075 % (limit at most 0.5) | met on the schematic |
| ss_hot_rc_low | 1 when the sample oscillates with full output after enable rises, at every corner | 1  (limit at least 1) | met on the schematic |
| ss_hot_rc_low | duty cycle of the differential output, at every corner | 50.43 % (limit at least 47, at most 53) | met on the schematic |
| ss_hot_rc_low | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.5071 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| ss_hot_rc_low | woken by its enable, the whole circuit delivers its buffered clock | 1221.4 mVpp (limit at least 400) | met on the schematic |
| ss_hot_rc_low | at 1 MHz offset, typical; an estimate from .noise | -114.25 dBc/Hz (limit at most -115) | missed on the schematic (stretch) |
| ss_hot_rc_low | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 379.75 MHz/V (limit at least 143) | met on the schematic (stretch) |
| ss_hot_rc_low | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 379.75 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| ss_hot_rc_low | selected code: 2.40 GHz less the counted frequency at Vtune = 0.2 V | 64.16 MHz (limit at least 0) | met on the schematic |
| ss_hot_rc_low | selected code: the counted frequency at Vtune = 1.6 V less 2.60 GHz | 62.84 MHz (limit at least 0) | met on the schematic |
| ss_hot_rc_low | selected code: peak of the tuning curve at the cold slow corner | 2.6627 GHz (limit at least 2.65) | met on the schematic |
| ss_hot_rc_low | peak drain-to-gate voltage of the off bank switches over the band selection's counts | 1.5474 V (limit at most 1.95) | met on the schematic |
| ss_hot_rc_low | tail noise current at 1 MHz, flicker included, at the model's 2.50 GHz point; from .noise | 17.674 pA/rtHz (limit at most 20) | met on the schematic |
| ss_hot_rc_low | model's small-signal start-up loop gain at the hot slow corner with every bank unit on, vtune 0.2 V | 3.0081  (limit at least 3) | met on the schematic |
| ss_hot_rc_low | goal: tuning gain at the 2.50 GHz crossing at the selected code | 379.75 MHz/V (limit at most 350) | missed on the schematic (stretch) |
| ss_hot_rc_low | goal: at 1 MHz offset, worst of the model's Vtune points at the selected code; an estimate from .noise | -114.25 dBc/Hz (limit at most -113) | met on the schematic (stretch) |
| ss_hot_rc_low | goal: supply noise density at 1 MHz for a supply term 6 dB under the tank's at 2.50 GHz | 2.3065 nV/rtHz (limit at least 2.5) | missed on the schematic (stretch) |
| ff_cold_rc_high | frequency at Vtune = 0.2 V, whole circuit | 2.3539 GHz (limit at most 2.4) | met on the schematic |
| ff_cold_rc_high | frequency at Vtune = 1.6 V, whole circuit | 2.6338 GHz (limit at least 2.6) | met on the schematic |
| ff_cold_rc_high | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 243.03 MHz/V (limit at least 10) | met on the schematic |
| ff_cold_rc_high | least differential buffer output over the Vtune sweep, 30 fF per side | 1394.7 mVpp (limit at least 400) | met on the schematic |
| ff_cold_rc_high | at 1 MHz offset, worst of the model's Vtune points; an estimate from .noise (Leeson form) | -112.34 dBc/Hz (limit at most -108) | met on the schematic |
| ff_cold_rc_high | enabled supply power, buffer and bias branch included | 7.2016 mW (limit at most 14) | met on the schematic |
| ff_cold_rc_high | supply current with enable low, bench bias excluded, on transistors | 0.015287 uA (limit at most 5) | met on the schematic |
| ff_cold_rc_high | differential amplitude 250 ns after enable rises, over its final value | 0.99311  (limit at least 0.9) | met on the schematic |
| ff_cold_rc_high | frequency error 250 ns after enable rises, against the final frequency | 0.037631 % (limit at most 0.5) | met on the schematic |
| ff_cold_rc_high | 1 when the sample oscillates with full output after enable rises, at every corner | 1  (limit at least 1) | met on the schematic |
| ff_cold_rc_high | duty cycle of the differential output, at every corner | 50.324 % (limit at least 47, at most 53) | met on the schematic |
| ff_cold_rc_high | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.4363 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| ff_cold_rc_high | woken by its enable, the whole circuit delivers its buffered clock | 1399.7 mVpp (limit at least 400) | met on the schematic |
| ff_cold_rc_high | at 1 MHz offset, typical; an estimate from .noise | -112.34 dBc/Hz (limit at most -115) | missed on the schematic (stretch) |
| ff_cold_rc_high | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 340.5 MHz/V (limit at least 143) | met on the schematic (stretch) |
| ff_cold_rc_high | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 340.5 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| ff_cold_rc_high | selected code: 2.40 GHz less the counted frequency at Vtune = 0.2 V | 46.06 MHz (limit at least 0) | met on the schematic |
| ff_cold_rc_high | selected code: the counted frequency at Vtune = 1.6 V less 2.60 GHz | 34.15 MHz (limit at least 0) | met on the schematic |
| ff_cold_rc_high | selected code: peak of the tuning curve at the cold slow corner | 2.6338 GHz (limit at least 2.65) | missed on the schematic |
| ff_cold_rc_high | peak drain-to-gate voltage of the off bank switches over the band selection's counts | 1.7167 V (limit at most 1.95) | met on the schematic |
| ff_cold_rc_high | tail noise current at 1 MHz, flicker included, at the model's 2.50 GHz point; from .noise | 14.055 pA/rtHz (limit at most 20) | met on the schematic |
| ff_cold_rc_high | model's small-signal start-up loop gain at the hot slow corner with every bank unit on, vtune 0.2 V | 4.5754  (limit at least 3) | met on the schematic |
| ff_cold_rc_high | goal: tuning gain at the 2.50 GHz crossing at the selected code | 340.5 MHz/V (limit at most 350) | met on the schematic (stretch) |
| ff_cold_rc_high | goal: at 1 MHz offset, worst of the model's Vtune points at the selected code; an estimate from .noise | -112.34 dBc/Hz (limit at most -113) | missed on the schematic (stretch) |
| ff_cold_rc_high | goal: supply noise density at 1 MHz for a supply term 6 dB under the tank's at 2.50 GHz | 1.8265 nV/rtHz (limit at least 2.5) | missed on the schematic (stretch) |

## Band selection

The band bench selects the code from the circuit's own counts at 0.2 and 1.6 V of vtune. The margins are 2.40 GHz less the count at 0.2 V and the count at 1.6 V less 2.60 GHz. The tune, wake and off benches select again before their own runs, and must reach the same code.

| Crossing | Code | f at 0.2 V (GHz) | f at 1.6 V (GHz) | Margin at 0.2 V (MHz) | Margin at 1.6 V (MHz) | Counts | Bank switch peak Vdg (V) | Code in tune | Code in wake | Code in off |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_low_hot | 6 | 2.3429 | 2.66475 | 57.1 | 64.75 | 6 | 1.50955 | 6 | 6 | 6 |
| ss_high_cold | 3 | 2.36056 | 2.6664 | 39.44 | 66.4 | 6 | 1.76235 | 3 | 3 | 3 |
| sf | 5 | 2.34823 | 2.66787 | 51.77 | 67.87 | 6 | 1.61339 | 5 | 5 | 5 |
| fs | 4 | 2.34735 | 2.65515 | 52.65 | 55.15 | 6 | 1.6747 | 4 | 4 | 4 |
| tt_low_hot | 5 | 2.34242 | 2.66887 | 57.58 | 68.87 | 6 | 1.58969 | 5 | 5 | 5 |
| ss_hot_rc_low | 7 | 2.33584 | 2.66284 | 64.16 | 62.84 | 6 | 1.5474 | 7 | 7 | 7 |
| ff_cold_rc_high | 3 | 2.35394 | 2.63415 | 46.06 | 34.15 | 6 | 1.71666 | 3 | 3 | 3 |

## Bench varactor_cv

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| c_v00_pf | 0.915551 | 0.917461 | 0.91524 | 0.918703 | 0.910783 | 0.906117 | 0.925339 |
| q_v00 | 418.043 | 412.731 | 417.739 | 415.479 | 414.245 | 411.117 | 421.503 |
| c_v02_pf | 0.908692 | 0.913431 | 0.909178 | 0.914363 | 0.902918 | 0.897136 | 0.921912 |
| q_v02 | 423.149 | 415.468 | 422.082 | 418.519 | 420.053 | 417.706 | 423.912 |
| c_v05_pf | 0.883003 | 0.903053 | 0.885637 | 0.901997 | 0.872039 | 0.860413 | 0.91386 |
| q_v05 | 444.576 | 422.878 | 440.948 | 427.753 | 445.937 | 448.724 | 429.785 |
| c_v09_pf | 0.725375 | 0.825772 | 0.694417 | 0.810588 | 0.68891 | 0.652725 | 0.864719 |
| q_v09 | 653.051 | 494.443 | 705.052 | 518.789 | 708.818 | 774.536 | 473.255 |
| c_v12_pf | 0.5077 | 0.559238 | 0.451689 | 0.559694 | 0.476875 | 0.450968 | 0.654144 |
| q_v12 | 1357.13 | 1083.11 | 1558.7 | 1108.21 | 1469.17 | 1561.57 | 825.511 |
| c_v16_pf | 0.423466 | 0.390244 | 0.411027 | 0.404512 | 0.415743 | 0.409543 | 0.413114 |
| q_v16 | 1396.44 | 1524.66 | 1373.53 | 1489.02 | 1394.16 | 1390.51 | 1514.12 |
| c_v18_pf | 0.437203 | 0.403617 | 0.434593 | 0.414863 | 0.434347 | 0.432629 | 0.414633 |
| q_v18 | 1256.45 | 1372.52 | 1240.23 | 1340.1 | 1247.83 | 1237.19 | 1369.03 |

## Bench pair_op

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| gm_ms | 1.4941390432e+01 | 1.7348563926e+01 | 1.6605657453e+01 | 1.6617484756e+01 | 1.4666596919e+01 | 1.4706220302e+01 | 1.9241298796e+01 |
| gm_b_ms | 1.4941390432e+01 | 1.7348563926e+01 | 1.6605657453e+01 | 1.6617484756e+01 | 1.4666596919e+01 | 1.4706220302e+01 | 1.9241298796e+01 |
| gds_ms | 1.1723123760e+00 | 7.8561752890e-01 | 9.7924561076e-01 | 9.3082948426e-01 | 8.5050361996e-01 | 6.1869880096e-01 | 1.3574746782e+00 |
| id_ma | 1.0000001589e+00 | 1.0000000231e+00 | 1.0000000405e+00 | 1.0000000262e+00 | 1.0000000669e+00 | 1.0000002027e+00 | 1.0000003279e+00 |
| vgs_v | 7.5203902749e-01 | 9.0933038035e-01 | 8.0689570755e-01 | 8.7169900105e-01 | 8.0382043003e-01 | 8.4553669176e-01 | 7.9726628522e-01 |
| cgg_ff | 9.9144554209e+01 | 1.0832610664e+02 | 1.0466383459e+02 | 1.0436166506e+02 | 1.0320347346e+02 | 1.0600154055e+02 | 9.9217619085e+01 |
| pair_c_ff | 3.5904476014e+02 | 3.6599806716e+02 | 3.5595027466e+02 | 3.7115341511e+02 | 3.6358642309e+02 | 3.6619538558e+02 | 3.5654338490e+02 |
| pair_g_ms | 1.3656667617e+01 | 1.6413348974e+01 | 1.5492024551e+01 | 1.5545759330e+01 | 1.3704871989e+01 | 1.3972897028e+01 | 1.7708544335e+01 |

## Bench inductor_ac

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| l_diff_nh | 5.1891684994e+00 | 5.1904683252e+00 | 5.1900951883e+00 | 5.1900951883e+00 | 5.1891684994e+00 | 5.1891684994e+00 | 5.1904683252e+00 |
| q | 8.0004248013e+00 | 1.0631510396e+01 | 9.6261662058e+00 | 9.6261662058e+00 | 8.0004248013e+00 | 8.0004248013e+00 | 1.0631510396e+01 |
| rp_ohm | 6.6231313906e+02 | 8.7447383654e+02 | 7.9325032680e+02 | 7.9325032680e+02 | 6.6231313906e+02 | 6.6231313906e+02 | 8.7447383654e+02 |
| r_diff_ohm | 1.0188367519e+01 | 7.6688713791e+00 | 8.4691893773e+00 | 8.4691893773e+00 | 1.0188367519e+01 | 1.0188367519e+01 | 7.6688713791e+00 |
| c_sub_ff | 6.0000000000e+01 | 6.0000000000e+01 | 6.0000000000e+01 | 6.0000000000e+01 | 6.0000000000e+01 | 6.0000000000e+01 | 6.0000000000e+01 |
| l_cm_nh | 3.1473003257e-01 | 3.1502843426e-01 | 3.1494277306e-01 | 3.1494277306e-01 | 3.1473003257e-01 | 3.1473003257e-01 | 3.1502843426e-01 |
| f_cm_srf_ghz | 2.596157e+01 | 2.597341e+01 | 2.597003e+01 | 2.597003e+01 | 2.596157e+01 | 2.596157e+01 | 2.597341e+01 |

## Bench tail_dc

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| i_tail_ma | 1.9859116813e+00 | 1.9871874167e+00 | 1.9862705107e+00 | 1.9876394898e+00 | 1.9848829412e+00 | 1.9869122022e+00 | 1.9865158130e+00 |
| v_nbias | 1.1071153428e+00 | 1.2274028624e+00 | 1.1388041980e+00 | 1.1950105739e+00 | 1.1714832438e+00 | 1.1358270263e+00 | 1.1964921588e+00 |
| margin_mv | 2.1370875762e+02 | 2.0863432297e+02 | 2.2481863224e+02 | 2.2235322098e+02 | 1.7206287854e+02 | 2.1423300860e+02 | 2.0988407080e+02 |
| v_src_mv | 2.7278897546e+02 | 3.3083281568e+02 | 2.9846503534e+02 | 2.9979378863e+02 | 3.1207615102e+02 | 2.6946295685e+02 | 3.3198813682e+02 |
| v_sw_mv | 2.1039864998e+01 | 1.4189595508e+01 | 1.4693549290e+01 | 1.5826721337e+01 | 1.9726776288e+01 | 2.1459683553e+01 | 1.0509366110e+01 |
| i_buffer_ma | 1.4926731523e+00 | 1.4982890990e+00 | 1.4965394022e+00 | 1.4951782194e+00 | 1.4899448576e+00 | 1.4893186790e+00 | 1.4998525852e+00 |
| buffer_margin_mv | 2.9616046304e+02 | 5.0886567366e+02 | 4.5929173683e+02 | 3.6197496345e+02 | 1.9914174829e+02 | 1.9628700654e+02 | 6.1480389785e+02 |
| buffer_sw_mv | 2.1085299985e+01 | 1.4266061807e+01 | 1.4760628601e+01 | 1.5875807219e+01 | 1.9744052955e+01 | 2.1448014395e+01 | 1.0579622772e+01 |
| i_tail_055_ma | 1.9563477076e+00 | 1.9599967174e+00 | 1.9623194864e+00 | 1.9630174056e+00 | 1.9392829611e+00 | 1.9572982850e+00 | 1.9598194822e+00 |
| i_off_ua | 1.9665424100e-01 | 4.0038429000e-05 | 3.2753001000e-04 | 6.1312544000e-03 | 2.7243211800e-02 | 3.6207888000e-03 | 6.7367012600e-03 |
| i_drain_off_na | 2.1160410000e+00 | 3.8226290000e-03 | 7.7619310000e-02 | 1.5191400000e-02 | 9.8732180000e-01 | 5.5368480000e-01 | 1.8495260000e-02 |
| f_check_hz | 1.0000000000e+06 | 1.0000000000e+06 | 1.0000000000e+06 | 1.0000000000e+06 | 1.0000000000e+06 | 1.0000000000e+06 | 1.0000000000e+06 |
| in_1mhz_pa | 1.7378962496e+01 | 1.4253985030e+01 | 1.6346681647e+01 | 1.5265012729e+01 | 1.5690426421e+01 | 1.7857845497e+01 | 1.3781469443e+01 |

## Bench buffer_tran

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| tail_vds_v | 0.580624 | 0.732935 | 0.700191 | 0.605582 | 0.484965 | 0.484565 | 0.832286 |
| tail_margin_mv | 324.378 | 527.392 | 478.682 | 382.882 | 225.221 | 225.188 | 628.653 |
| i_off_na | 1.86394 | 0.0127126 | 0.0801676 | 0.023187 | 0.921348 | 0.497438 | 0.0280159 |
| cin_ff | 32.1918 | 34.403 | 33.4918 | 33.5688 | 32.8695 | 31.4477 | 35.0424 |
| vout_mvpp_lo | 1072.98 | 1392.04 | 1209.5 | 1281.36 | 1226.03 | 1129.08 | 1340.16 |
| duty_pct_lo | 49.9988 | 49.9988 | 49.9988 | 49.9988 | 49.9988 | 49.9988 | 49.9988 |
| i_vdd_ma_lo | 1.4194 | 1.45426 | 1.44697 | 1.44413 | 1.42799 | 1.41721 | 1.46585 |
| vout_mvpp_hi | 1091.91 | 1403.76 | 1223.71 | 1297.6 | 1252.72 | 1159.48 | 1363.52 |
| duty_pct_hi | 49.9988 | 49.9988 | 49.9988 | 49.9988 | 49.9988 | 49.9988 | 49.9988 |
| i_vdd_ma_hi | 1.42279 | 1.45726 | 1.44963 | 1.448 | 1.43126 | 1.42189 | 1.46791 |

## Bench tune

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| tank_noise_pa | 1.4748125234e+01 | 1.3946821243e+01 | 1.4183502675e+01 | 1.4097353482e+01 | 1.5067611461e+01 | 1.5619168471e+01 | 1.3693597413e+01 |
| band_code | 6 | 3 | 5 | 4 | 5 | 7 | 3 |
| band_f_lo_ghz | 2.3429 | 2.36056 | 2.34823 | 2.34735 | 2.34242 | 2.33584 | 2.35394 |
| band_f_hi_ghz | 2.66475 | 2.6664 | 2.66787 | 2.65515 | 2.66887 | 2.66284 | 2.63415 |
| band_margin_lo_mhz | 57.1 | 39.44 | 51.77 | 52.65 | 57.58 | 64.16 | 46.06 |
| band_margin_hi_mhz | 64.75 | 66.4 | 67.87 | 55.15 | 68.87 | 62.84 | 34.15 |
| band_counts | 6 | 6 | 6 | 6 | 6 | 6 | 6 |
| bank_vdg_peak_v | 1.50955 | 1.76235 | 1.61339 | 1.6747 | 1.58969 | 1.5474 | 1.71666 |
| f_v0p2_ghz | 2.34286 | 2.3605 | 2.34816 | 2.34729 | 2.34241 | 2.33587 | 2.35386 |
| vout_v0p2_mvpp | 1136.01 | 1427.68 | 1258.58 | 1319.3 | 1297.98 | 1202.22 | 1394.73 |
| tank_v0p2_vpp | 1.73667 | 2.34562 | 2.05623 | 2.15121 | 1.78232 | 1.81258 | 2.20672 |
| f_v0p3_ghz | 2.34783 | 2.36324 | 2.35375 | 2.35019 | 2.34844 | 2.34304 | 2.35565 |
| vout_v0p3_mvpp | 1136.79 | 1427.84 | 1259.39 | 1319.59 | 1299.17 | 1204.26 | 1394.66 |
| tank_v0p3_vpp | 1.74548 | 2.3516 | 2.06698 | 2.15694 | 1.79271 | 1.82494 | 2.21041 |
| f_v0p4_ghz | 2.3554 | 2.36761 | 2.36284 | 2.35473 | 2.35763 | 2.35391 | 2.35832 |
| vout_v0p4_mvpp | 1138.37 | 1429.12 | 1261.28 | 1320.88 | 1301.39 | 1207.86 | 1395.1 |
| tank_v0p4_vpp | 1.75846 | 2.3612 | 2.08292 | 2.16586 | 1.80737 | 1.84163 | 2.21656 |
| f_v0p5_ghz | 2.36687 | 2.37495 | 2.37705 | 2.36205 | 2.37136 | 2.36984 | 2.36263 |
| vout_v0p5_mvpp | 1140.83 | 1431.74 | 1264.16 | 1323.38 | 1304.65 | 1213 | 1396.03 |
| tank_v0p5_vpp | 1.77619 | 2.37611 | 2.10347 | 2.17937 | 1.82626 | 1.86186 | 2.22652 |
| f_v0p6_ghz | 2.38361 | 2.38683 | 2.39755 | 2.37365 | 2.39084 | 2.39183 | 2.36991 |
| vout_v0p6_mvpp | 1144.18 | 1435.99 | 1267.68 | 1327.39 | 1308.68 | 1219.14 | 1397.83 |
| tank_v0p6_vpp | 1.79843 | 2.39607 | 2.12536 | 2.19705 | 1.84761 | 1.88253 | 2.24304 |
| f_v0p7_ghz | 2.4066 | 2.40453 | 2.42441 | 2.39082 | 2.41666 | 2.42004 | 2.3819 |
| vout_v0p7_mvpp | 1148.02 | 1441.52 | 1271.04 | 1332.72 | 1312.82 | 1225.1 | 1400.74 |
| tank_v0p7_vpp | 1.82254 | 2.41604 | 2.14495 | 2.21594 | 1.869 | 1.90171 | 2.26619 |
| f_v0p8_ghz | 2.43577 | 2.42837 | 2.45658 | 2.41416 | 2.44834 | 2.45374 | 2.39992 |
| vout_v0p8_mvpp | 1151.54 | 1447.21 | 1273.38 | 1338.47 | 1316.08 | 1229.31 | 1404.59 |
| tank_v0p8_vpp | 1.84705 | 2.4297 | 2.16241 | 2.2307 | 1.88976 | 1.92177 | 2.29223 |
| f_v0p9_ghz | 2.46994 | 2.45781 | 2.49188 | 2.4433 | 2.48437 | 2.49099 | 2.42422 |
| vout_v0p9_mvpp | 1153.73 | 1451.61 | 1274.17 | 1343.18 | 1317.59 | 1230.42 | 1408.59 |
| tank_v0p9_vpp | 1.87331 | 2.43477 | 2.18464 | 2.23992 | 1.91466 | 1.94847 | 2.31515 |
| f_v1p0_ghz | 2.50687 | 2.49152 | 2.52751 | 2.47693 | 2.52217 | 2.52896 | 2.45392 |
| vout_v1p0_mvpp | 1153.73 | 1453.65 | 1273.36 | 1345.26 | 1316.85 | 1227.76 | 1411.72 |
| tank_v1p0_vpp | 1.90568 | 2.438 | 2.21854 | 2.24903 | 1.94886 | 1.98763 | 2.33276 |
| f_v1p1_ghz | 2.54368 | 2.52687 | 2.56079 | 2.51269 | 2.55871 | 2.56464 | 2.48702 |
| vout_v1p1_mvpp | 1151.23 | 1452.84 | 1271.24 | 1343.5 | 1313.89 | 1221.61 | 1413.33 |
| tank_v1p1_vpp | 1.94721 | 2.45308 | 2.26579 | 2.26892 | 1.99434 | 2.0387 | 2.35142 |
| f_v1p2_ghz | 2.57797 | 2.56114 | 2.59069 | 2.54776 | 2.59183 | 2.5962 | 2.52107 |
| vout_v1p2_mvpp | 1146.72 | 1449.33 | 1268.23 | 1337.76 | 1309.24 | 1213.07 | 1413.44 |
| tank_v1p2_vpp | 1.99473 | 2.48917 | 2.3186 | 2.3067 | 2.04549 | 2.09354 | 2.3787 |
| f_v1p3_ghz | 2.60817 | 2.59205 | 2.61709 | 2.57982 | 2.62027 | 2.62263 | 2.55347 |
| vout_v1p3_mvpp | 1141.24 | 1443.88 | 1264.6 | 1329.38 | 1303.65 | 1203.66 | 1412.54 |
| tank_v1p3_vpp | 2.04117 | 2.54578 | 2.36642 | 2.36069 | 2.09342 | 2.1423 | 2.42038 |
| f_v1p4_ghz | 2.6334 | 2.61919 | 2.6399 | 2.60818 | 2.64329 | 2.64324 | 2.58286 |
| vout_v1p4_mvpp | 1135.71 | 1437.43 | 1260.33 | 1320.22 | 1297.79 | 1194.76 | 1411.03 |
| tank_v1p4_vpp | 2.0782 | 2.6108 | 2.39899 | 2.41993 | 2.12964 | 2.17688 | 2.47262 |
| f_v1p5_ghz | 2.65263 | 2.6436 | 2.65766 | 2.63324 | 2.65983 | 2.65692 | 2.60938 |
| vout_v1p5_mvpp | 1130.7 | 1430.61 | 1255.44 | 1311.34 | 1292.19 | 1187.29 | 1409.03 |
| tank_v1p5_vpp | 2.10053 | 2.6687 | 2.41111 | 2.47088 | 2.14948 | 2.19423 | 2.5247 |
| f_v1p6_ghz | 2.66463 | 2.66615 | 2.66777 | 2.65492 | 2.66877 | 2.66272 | 2.63384 |
| vout_v1p6_mvpp | 1126.54 | 1423.25 | 1250.59 | 1303.22 | 1287.24 | 1181.62 | 1405.78 |
| tank_v1p6_vpp | 2.10793 | 2.70585 | 2.40546 | 2.50301 | 2.15496 | 2.1963 | 2.56429 |
| f_lo_ghz | 2.34286 | 2.3605 | 2.34816 | 2.34729 | 2.34241 | 2.33587 | 2.35386 |
| f_hi_ghz | 2.66463 | 2.66615 | 2.66777 | 2.65492 | 2.66877 | 2.66272 | 2.63384 |
| f_peak_ghz | 2.66463 | 2.66615 | 2.66777 | 2.65492 | 2.66877 | 2.66272 | 2.63384 |
| vtune_peak_v | 1.6 | 1.6 | 1.6 | 1.6 | 1.6 | 1.6 | 1.6 |
| kvco_band_least_mhz_v | 229.872 | 177.043 | 264.003 | 233.465 | 258.168 | 264.33 | 243.025 |
| kvco_mhz_v | 369.366 | 353.565 | 356.314 | 357.53 | 378.068 | 379.753 | 340.5 |
| vout_least_mvpp | 1126.54 | 1423.25 | 1250.59 | 1303.22 | 1287.24 | 1181.62 | 1394.66 |
| vtune_band_lo_v | 0.671291 | 0.67439 | 0.609119 | 0.739332 | 0.635484 | 0.628955 | 0.800321 |
| vtune_band_hi_v | 1.27295 | 1.3293 | 1.23525 | 1.37115 | 1.22872 | 1.21437 | 1.46463 |
| vtune_2f0_v | 1 | 1 | 0.9 | 1.1 | 0.9 | 0.9 | 1.1 |
| tail_2f0_mv | 112.191 | 129.283 | 122.17 | 124.8 | 119.839 | 122.466 | 109.015 |
| cm_2f0_mv | 67.9254 | 100.157 | 82.0408 | 95.0256 | 72.013 | 76.6833 | 85.5874 |
| varactor_vgc_peak_v | 1.86163 | 2.38256 | 2.13084 | 2.15057 | 1.8735 | 1.88118 | 2.34588 |
| varactor_vgc_v0p2_v | 1.86163 | 2.38256 | 2.13084 | 2.15057 | 1.8735 | 1.88118 | 2.34588 |
| pair_vgs_peak_v | 1.08733 | 1.37348 | 1.22598 | 1.27651 | 1.11364 | 1.14089 | 1.29754 |
| pair_vds_peak_v | 1.08733 | 1.37348 | 1.22598 | 1.27651 | 1.11364 | 1.14089 | 1.29754 |
| varactor_rated_from_v | 0.2 | 0.7 | 0.4 | 0.5 | 0.2 | 0.2 | 0.7 |

## Bench wake

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| tank_noise_pa | 1.4745788510e+01 | 1.3944960936e+01 | 1.4180988667e+01 | 1.4095343903e+01 | 1.5065140194e+01 | 1.5616594018e+01 | 1.3691987622e+01 |
| band_code | 6 | 3 | 5 | 4 | 5 | 7 | 3 |
| band_f_lo_ghz | 2.3429 | 2.36056 | 2.34823 | 2.34735 | 2.34242 | 2.33584 | 2.35394 |
| band_f_hi_ghz | 2.66475 | 2.6664 | 2.66787 | 2.65515 | 2.66887 | 2.66284 | 2.63415 |
| band_margin_lo_mhz | 57.1 | 39.44 | 51.77 | 52.65 | 57.58 | 64.16 | 46.06 |
| band_margin_hi_mhz | 64.75 | 66.4 | 67.87 | 55.15 | 68.87 | 62.84 | 34.15 |
| band_counts | 6 | 6 | 6 | 6 | 6 | 6 | 6 |
| bank_vdg_peak_v | 1.50955 | 1.76235 | 1.61339 | 1.6747 | 1.58969 | 1.5474 | 1.71666 |
| amp_ratio | 0.992145 | 0.991347 | 0.991309 | 0.992127 | 0.99072 | 0.989986 | 0.993109 |
| f_err_pct | 0.0384405 | 0.0356419 | 0.0572964 | 0.0350871 | 0.0423683 | 0.0390751 | 0.0376307 |
| f_ghz | 2.48537 | 2.47162 | 2.50732 | 2.4571 | 2.50037 | 2.50707 | 2.43632 |
| vout_mvpp | 1147.37 | 1441.54 | 1262.94 | 1337.17 | 1307.21 | 1221.39 | 1399.74 |
| f_ref_ghz | 2.48456 | 2.47091 | 2.5063 | 2.45636 | 2.4995 | 2.50627 | 2.43558 |
| tank_vpp | 1.88534 | 2.43586 | 2.1965 | 2.24297 | 1.92687 | 1.96274 | 2.3226 |
| tail_step_mv | -4.71255 | -6.38689 | -6.25713 | -5.36801 | -6.55134 | -6.41448 | -5.24532 |
| tail_tau_ns | 36.864 | 31.416 | 33.396 | 34.714 | 39.7792 | 49.66 | 25.36 |
| i_supply_ma | 3.49898 | 3.51495 | 3.50002 | 3.53721 | 3.50115 | 3.51878 | 3.53707 |
| p_mw | 5.83044 | 7.15776 | 6.48015 | 6.54709 | 5.83393 | 5.8625 | 7.20155 |

## Bench off

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| i_ua | 4.3450090000e-01 | 1.3375130000e-04 | 7.8507550000e-04 | 1.4233870000e-02 | 6.0509340000e-02 | 8.3039070000e-03 | 1.5287000000e-02 |
| band_code | 6 | 3 | 5 | 4 | 5 | 7 | 3 |
| band_f_lo_ghz | 2.3429 | 2.36056 | 2.34823 | 2.34735 | 2.34242 | 2.33584 | 2.35394 |
| band_f_hi_ghz | 2.66475 | 2.6664 | 2.66787 | 2.65515 | 2.66887 | 2.66284 | 2.63415 |
| band_margin_lo_mhz | 57.1 | 39.44 | 51.77 | 52.65 | 57.58 | 64.16 | 46.06 |
| band_margin_hi_mhz | 64.75 | 66.4 | 67.87 | 55.15 | 68.87 | 62.84 | 34.15 |
| band_counts | 6 | 6 | 6 | 6 | 6 | 6 | 6 |
| bank_vdg_peak_v | 1.50955 | 1.76235 | 1.61339 | 1.6747 | 1.58969 | 1.5474 | 1.71666 |

## Model

Phase noise at 1 MHz offset is the worst of the model's vtune points (an estimate from .noise).
The loop gain is the model's small-signal loop gain at each vtune point and the least of them.

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| pn_dbc | -113.697 | -113.98 | -112.863 | -113.314 | -113.366 | -114.245 | -112.337 |
| pn_worst_vtune_v | 1.25 | 1.6 | 1.6 | 1.6 | 1.25 | 1.25 | 1.6 |
| pn_balanced_dbc | -111.755 | -110.72 | -109.895 | -110.334 | -110.817 | -111.307 | -109.396 |
| pn_low_dbc | -116.033 | -118.821 | -118.413 | -119.603 | -116.477 | -116.603 | -119.127 |
| pn_centre_dbc | -114.902 | -119.452 | -116.998 | -117.979 | -115.269 | -115.348 | -118.212 |
| pn_high_dbc | -114.521 | -117.196 | -115.14 | -117.023 | -114.972 | -115.148 | -116.674 |
| vtune_centre_v | 0.904 | 0.896 | 0.796 | 0.947 | 0.848 | 0.826 | 0.997 |
| loop_gain_all_on | 2.95443 | 4.24515 | 3.82658 | 3.81573 | 2.84624 | 3.00809 | 4.57539 |
| loop_gain_v0p2 | 3.44123 | 5.36516 | 4.58658 | 4.62917 | 3.43679 | 3.47765 | 5.76114 |
| loop_gain_v0p55 | 3.46056 | 5.33295 | 4.55905 | 4.61552 | 3.45425 | 3.48966 | 5.74765 |
| loop_gain_v0p9 | 3.37581 | 5.03034 | 4.39261 | 4.40527 | 3.34357 | 3.37197 | 5.52868 |
| loop_gain_v1p25 | 3.61471 | 5.34049 | 4.93147 | 4.63233 | 3.69075 | 3.81684 | 5.58515 |
| loop_gain_v1p6 | 4.27691 | 6.18947 | 5.76964 | 5.40577 | 4.36191 | 4.49227 | 6.40751 |
| loop_gain_low | 3.46259 | 5.3517 | 4.57342 | 4.60886 | 3.45415 | 3.48817 | 5.74239 |
| loop_gain_centre | 3.37408 | 5.03252 | 4.39077 | 4.37978 | 3.3615 | 3.38173 | 5.43392 |
| loop_gain_high | 3.42697 | 5.12052 | 4.53086 | 4.49005 | 3.43117 | 3.50684 | 5.53981 |
| loop_gain_least | 2.954 | 4.245 | 3.827 | 3.816 | 2.846 | 3.008 | 4.575 |

## Mismatch

30 samples at each crossing, with the sign-off's seeds (sample n has seed n).

| Crossing | Samples with figures | Started | Band code | Output (mVpp) | Frequency (GHz) | Duty cycle (%) |
|---|---|---|---|---|---|---|
| ff_low_hot | 30 of 30 | 30 | 6 to 6 | 1077.9 to 1092.2 | 2.4833 to 2.4923 | 49.668 to 50.43 |
| ss_high_cold | 30 of 30 | 30 | 3 to 3 | 1346.3 to 1367.5 | 2.4703 to 2.4784 | 49.739 to 50.312 |
| sf | 30 of 30 | 30 | 5 to 5 | 1160.1 to 1181 | 2.5084 to 2.5172 | 49.726 to 50.359 |
| fs | 30 of 30 | 30 | 4 to 4 | 1270 to 1284.8 | 2.4551 to 2.4632 | 49.715 to 50.35 |
| tt_low_hot | 30 of 30 | 30 | 5 to 5 | 1210.8 to 1227.6 | 2.4984 to 2.5077 | 49.671 to 50.434 |
| ss_hot_rc_low | 30 of 30 | 30 | 7 to 7 | 1135.8 to 1152.2 | 2.5052 to 2.5148 | 49.676 to 50.43 |
| ff_cold_rc_high | 30 of 30 | 30 | 3 to 3 | 1302.1 to 1327.7 | 2.4354 to 2.4422 | 49.726 to 50.324 |

## Misses

- ff_low_hot: at 1 MHz offset, typical; an estimate from .noise: -113.7 dBc/Hz (limit at most -115), missed on the schematic (stretch)
- ff_low_hot: model's small-signal start-up loop gain at the hot slow corner with every bank unit on, vtune 0.2 V: 2.9544  (limit at least 3), missed on the schematic
- ff_low_hot: goal: tuning gain at the 2.50 GHz crossing at the selected code: 369.37 MHz/V (limit at most 350), missed on the schematic (stretch)
- ss_high_cold: at 1 MHz offset, typical; an estimate from .noise: -113.98 dBc/Hz (limit at most -115), missed on the schematic (stretch)
- ss_high_cold: goal: tuning gain at the 2.50 GHz crossing at the selected code: 353.56 MHz/V (limit at most 350), missed on the schematic (stretch)
- ss_high_cold: goal: supply noise density at 1 MHz for a supply term 6 dB under the tank's at 2.50 GHz: 1.6359 nV/rtHz (limit at least 2.5), missed on the schematic (stretch)
- sf: at 1 MHz offset, typical; an estimate from .noise: -112.86 dBc/Hz (limit at most -115), missed on the schematic (stretch)
- sf: goal: tuning gain at the 2.50 GHz crossing at the selected code: 356.31 MHz/V (limit at most 350), missed on the schematic (stretch)
- sf: goal: at 1 MHz offset, worst of the model's Vtune points at the selected code; an estimate from .noise: -112.86 dBc/Hz (limit at most -113), missed on the schematic (stretch)
- sf: goal: supply noise density at 1 MHz for a supply term 6 dB under the tank's at 2.50 GHz: 1.9287 nV/rtHz (limit at least 2.5), missed on the schematic (stretch)
- fs: at 1 MHz offset, typical; an estimate from .noise: -113.31 dBc/Hz (limit at most -115), missed on the schematic (stretch)
- fs: goal: tuning gain at the 2.50 GHz crossing at the selected code: 357.53 MHz/V (limit at most 350), missed on the schematic (stretch)
- fs: goal: supply noise density at 1 MHz for a supply term 6 dB under the tank's at 2.50 GHz: 1.7832 nV/rtHz (limit at least 2.5), missed on the schematic (stretch)
- tt_low_hot: at 1 MHz offset, typical; an estimate from .noise: -113.37 dBc/Hz (limit at most -115), missed on the schematic (stretch)
- tt_low_hot: model's small-signal start-up loop gain at the hot slow corner with every bank unit on, vtune 0.2 V: 2.8462  (limit at least 3), missed on the schematic
- tt_low_hot: goal: tuning gain at the 2.50 GHz crossing at the selected code: 378.07 MHz/V (limit at most 350), missed on the schematic (stretch)
- tt_low_hot: goal: supply noise density at 1 MHz for a supply term 6 dB under the tank's at 2.50 GHz: 2.4205 nV/rtHz (limit at least 2.5), missed on the schematic (stretch)
- ss_hot_rc_low: at 1 MHz offset, typical; an estimate from .noise: -114.25 dBc/Hz (limit at most -115), missed on the schematic (stretch)
- ss_hot_rc_low: goal: tuning gain at the 2.50 GHz crossing at the selected code: 379.75 MHz/V (limit at most 350), missed on the schematic (stretch)
- ss_hot_rc_low: goal: supply noise density at 1 MHz for a supply term 6 dB under the tank's at 2.50 GHz: 2.3065 nV/rtHz (limit at least 2.5), missed on the schematic (stretch)
- ff_cold_rc_high: at 1 MHz offset, typical; an estimate from .noise: -112.34 dBc/Hz (limit at most -115), missed on the schematic (stretch)
- ff_cold_rc_high: selected code: peak of the tuning curve at the cold slow corner: 2.6338 GHz (limit at least 2.65), missed on the schematic
- ff_cold_rc_high: goal: at 1 MHz offset, worst of the model's Vtune points at the selected code; an estimate from .noise: -112.34 dBc/Hz (limit at most -113), missed on the schematic (stretch)
- ff_cold_rc_high: goal: supply noise density at 1 MHz for a supply term 6 dB under the tank's at 2.50 GHz: 1.8265 nV/rtHz (limit at least 2.5), missed on the schematic (stretch)

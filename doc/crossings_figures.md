<!-- Written by `python3 -m acavco.crossings build/crossings`; do not edit by hand. -->

## Rows at the crossings

| Corner | Row | Value | Status |
|---|---|---|---|
| ff_low_hot | frequency at Vtune = 0.2 V, whole circuit | 2.2557 GHz (limit at most 2.4) | met on the schematic |
| ff_low_hot | frequency at Vtune = 1.6 V, whole circuit | 2.7763 GHz (limit at least 2.6) | met on the schematic |
| ff_low_hot | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 549.55 MHz/V (limit at least 10) | met on the schematic |
| ff_low_hot | least differential buffer output over the Vtune sweep, 30 fF per side | 1125.7 mVpp (limit at least 400) | met on the schematic |
| ff_low_hot | at 1 MHz offset, worst of the model's Vtune points; an estimate from .noise (Leeson form) | -111.68 dBc/Hz (limit at most -108) | met on the schematic |
| ff_low_hot | enabled supply power, buffer and bias branch included | 5.8401 mW (limit at most 14) | met on the schematic |
| ff_low_hot | supply current with enable low, bench bias excluded, on transistors | 0.19949 uA (limit at most 5) | met on the schematic |
| ff_low_hot | differential amplitude 250 ns after enable rises, over its final value | 0.99297  (limit at least 0.9) | met on the schematic |
| ff_low_hot | frequency error 250 ns after enable rises, against the final frequency | 0.022523 % (limit at most 0.5) | met on the schematic |
| ff_low_hot | 1 when the sample oscillates with full output after enable rises, at every corner | 1  (limit at least 1) | met on the schematic |
| ff_low_hot | duty cycle of the differential output, at every corner | 50.399 % (limit at least 47, at most 53) | met on the schematic |
| ff_low_hot | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.4759 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| ff_low_hot | woken by its enable, the whole circuit delivers its buffered clock | 1165.3 mVpp (limit at least 400) | met on the schematic |
| ff_low_hot | at 1 MHz offset, typical; an estimate from .noise | -111.68 dBc/Hz (limit at most -115) | missed on the schematic (stretch) |
| ff_low_hot | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 619.67 MHz/V (limit at least 143) | met on the schematic (stretch) |
| ff_low_hot | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 619.67 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| ss_high_cold | frequency at Vtune = 0.2 V, whole circuit | 2.2592 GHz (limit at most 2.4) | met on the schematic |
| ss_high_cold | frequency at Vtune = 1.6 V, whole circuit | 2.7348 GHz (limit at least 2.6) | met on the schematic |
| ss_high_cold | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 531.59 MHz/V (limit at least 10) | met on the schematic |
| ss_high_cold | least differential buffer output over the Vtune sweep, 30 fF per side | 1433 mVpp (limit at least 400) | met on the schematic |
| ss_high_cold | at 1 MHz offset, worst of the model's Vtune points; an estimate from .noise (Leeson form) | -112.34 dBc/Hz (limit at most -108) | met on the schematic |
| ss_high_cold | enabled supply power, buffer and bias branch included | 7.1353 mW (limit at most 14) | met on the schematic |
| ss_high_cold | supply current with enable low, bench bias excluded, on transistors | 8.0142e-05 uA (limit at most 5) | met on the schematic |
| ss_high_cold | differential amplitude 250 ns after enable rises, over its final value | 0.99347  (limit at least 0.9) | met on the schematic |
| ss_high_cold | frequency error 250 ns after enable rises, against the final frequency | 0.0041142 % (limit at most 0.5) | met on the schematic |
| ss_high_cold | 1 when the sample oscillates with full output after enable rises, at every corner | 1  (limit at least 1) | met on the schematic |
| ss_high_cold | duty cycle of the differential output, at every corner | 50.362 % (limit at least 47, at most 53) | met on the schematic |
| ss_high_cold | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.4184 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| ss_high_cold | woken by its enable, the whole circuit delivers its buffered clock | 1468.8 mVpp (limit at least 400) | met on the schematic |
| ss_high_cold | at 1 MHz offset, typical; an estimate from .noise | -112.34 dBc/Hz (limit at most -115) | missed on the schematic (stretch) |
| ss_high_cold | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 619.66 MHz/V (limit at least 143) | met on the schematic (stretch) |
| ss_high_cold | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 619.66 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| sf | frequency at Vtune = 0.2 V, whole circuit | 2.2672 GHz (limit at most 2.4) | met on the schematic |
| sf | frequency at Vtune = 1.6 V, whole circuit | 2.7909 GHz (limit at least 2.6) | met on the schematic |
| sf | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 510.76 MHz/V (limit at least 10) | met on the schematic |
| sf | least differential buffer output over the Vtune sweep, 30 fF per side | 1255 mVpp (limit at least 400) | met on the schematic |
| sf | at 1 MHz offset, worst of the model's Vtune points; an estimate from .noise (Leeson form) | -111.91 dBc/Hz (limit at most -108) | met on the schematic |
| sf | enabled supply power, buffer and bias branch included | 6.4556 mW (limit at most 14) | met on the schematic |
| sf | supply current with enable low, bench bias excluded, on transistors | 0.00046077 uA (limit at most 5) | met on the schematic |
| sf | differential amplitude 250 ns after enable rises, over its final value | 0.99214  (limit at least 0.9) | met on the schematic |
| sf | frequency error 250 ns after enable rises, against the final frequency | 0.027817 % (limit at most 0.5) | met on the schematic |
| sf | 1 when the sample oscillates with full output after enable rises, at every corner | 1  (limit at least 1) | met on the schematic |
| sf | duty cycle of the differential output, at every corner | 50.328 % (limit at least 47, at most 53) | met on the schematic |
| sf | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.5186 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| sf | woken by its enable, the whole circuit delivers its buffered clock | 1282.5 mVpp (limit at least 400) | met on the schematic |
| sf | at 1 MHz offset, typical; an estimate from .noise | -111.91 dBc/Hz (limit at most -115) | missed on the schematic (stretch) |
| sf | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 646.78 MHz/V (limit at least 143) | met on the schematic (stretch) |
| sf | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 646.78 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| fs | frequency at Vtune = 0.2 V, whole circuit | 2.2537 GHz (limit at most 2.4) | met on the schematic |
| fs | frequency at Vtune = 1.6 V, whole circuit | 2.7378 GHz (limit at least 2.6) | met on the schematic |
| fs | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 535.72 MHz/V (limit at least 10) | met on the schematic |
| fs | least differential buffer output over the Vtune sweep, 30 fF per side | 1305.9 mVpp (limit at least 400) | met on the schematic |
| fs | at 1 MHz offset, worst of the model's Vtune points; an estimate from .noise (Leeson form) | -112.12 dBc/Hz (limit at most -108) | met on the schematic |
| fs | enabled supply power, buffer and bias branch included | 6.5385 mW (limit at most 14) | met on the schematic |
| fs | supply current with enable low, bench bias excluded, on transistors | 0.0061848 uA (limit at most 5) | met on the schematic |
| fs | differential amplitude 250 ns after enable rises, over its final value | 0.99342  (limit at least 0.9) | met on the schematic |
| fs | frequency error 250 ns after enable rises, against the final frequency | 0.010564 % (limit at most 0.5) | met on the schematic |
| fs | 1 when the sample oscillates with full output after enable rises, at every corner | 1  (limit at least 1) | met on the schematic |
| fs | duty cycle of the differential output, at every corner | 50.38 % (limit at least 47, at most 53) | met on the schematic |
| fs | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.4148 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| fs | woken by its enable, the whole circuit delivers its buffered clock | 1368.7 mVpp (limit at least 400) | met on the schematic |
| fs | at 1 MHz offset, typical; an estimate from .noise | -112.12 dBc/Hz (limit at most -115) | missed on the schematic (stretch) |
| fs | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 617.76 MHz/V (limit at least 143) | met on the schematic (stretch) |
| fs | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 617.76 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| tt_low_hot | frequency at Vtune = 0.2 V, whole circuit | 2.2608 GHz (limit at most 2.4) | met on the schematic |
| tt_low_hot | frequency at Vtune = 1.6 V, whole circuit | 2.7978 GHz (limit at least 2.6) | met on the schematic |
| tt_low_hot | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 502.13 MHz/V (limit at least 10) | met on the schematic |
| tt_low_hot | least differential buffer output over the Vtune sweep, 30 fF per side | 1285.2 mVpp (limit at least 400) | met on the schematic |
| tt_low_hot | at 1 MHz offset, worst of the model's Vtune points; an estimate from .noise (Leeson form) | -111.74 dBc/Hz (limit at most -108) | met on the schematic |
| tt_low_hot | enabled supply power, buffer and bias branch included | 5.8297 mW (limit at most 14) | met on the schematic |
| tt_low_hot | supply current with enable low, bench bias excluded, on transistors | 0.028791 uA (limit at most 5) | met on the schematic |
| tt_low_hot | differential amplitude 250 ns after enable rises, over its final value | 0.99228  (limit at least 0.9) | met on the schematic |
| tt_low_hot | frequency error 250 ns after enable rises, against the final frequency | 0.025472 % (limit at most 0.5) | met on the schematic |
| tt_low_hot | 1 when the sample oscillates with full output after enable rises, at every corner | 1  (limit at least 1) | met on the schematic |
| tt_low_hot | duty cycle of the differential output, at every corner | 50.395 % (limit at least 47, at most 53) | met on the schematic |
| tt_low_hot | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.5088 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| tt_low_hot | woken by its enable, the whole circuit delivers its buffered clock | 1324.1 mVpp (limit at least 400) | met on the schematic |
| tt_low_hot | at 1 MHz offset, typical; an estimate from .noise | -111.74 dBc/Hz (limit at most -115) | missed on the schematic (stretch) |
| tt_low_hot | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 652.59 MHz/V (limit at least 143) | met on the schematic (stretch) |
| tt_low_hot | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 652.59 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| ss_hot_rc_low | frequency at Vtune = 0.2 V, whole circuit | 2.2674 GHz (limit at most 2.4) | met on the schematic |
| ss_hot_rc_low | frequency at Vtune = 1.6 V, whole circuit | 2.817 GHz (limit at least 2.6) | met on the schematic |
| ss_hot_rc_low | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 547.5 MHz/V (limit at least 10) | met on the schematic |
| ss_hot_rc_low | least differential buffer output over the Vtune sweep, 30 fF per side | 1165.3 mVpp (limit at least 400) | met on the schematic |
| ss_hot_rc_low | at 1 MHz offset, worst of the model's Vtune points; an estimate from .noise (Leeson form) | -111.7 dBc/Hz (limit at most -108) | met on the schematic |
| ss_hot_rc_low | enabled supply power, buffer and bias branch included | 5.8417 mW (limit at most 14) | met on the schematic |
| ss_hot_rc_low | supply current with enable low, bench bias excluded, on transistors | 0.0045468 uA (limit at most 5) | met on the schematic |
| ss_hot_rc_low | differential amplitude 250 ns after enable rises, over its final value | 0.99126  (limit at least 0.9) | met on the schematic |
| ss_hot_rc_low | frequency error 250 ns after enable rises, against the final frequency | 0.023999 % (limit at most 0.5) | met on the schematic |
| ss_hot_rc_low | 1 when the sample oscillates with full output after enable rises, at every corner | 1  (limit at least 1) | met on the schematic |
| ss_hot_rc_low | duty cycle of the differential output, at every corner | 50.381 % (limit at least 47, at most 53) | met on the schematic |
| ss_hot_rc_low | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.5425 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| ss_hot_rc_low | woken by its enable, the whole circuit delivers its buffered clock | 1241.7 mVpp (limit at least 400) | met on the schematic |
| ss_hot_rc_low | at 1 MHz offset, typical; an estimate from .noise | -111.7 dBc/Hz (limit at most -115) | missed on the schematic (stretch) |
| ss_hot_rc_low | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 634.52 MHz/V (limit at least 143) | met on the schematic (stretch) |
| ss_hot_rc_low | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 634.52 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| ff_cold_rc_high | frequency at Vtune = 0.2 V, whole circuit | 2.2484 GHz (limit at most 2.4) | met on the schematic |
| ff_cold_rc_high | frequency at Vtune = 1.6 V, whole circuit | 2.6859 GHz (limit at least 2.6) | met on the schematic |
| ff_cold_rc_high | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 504.1 MHz/V (limit at least 10) | met on the schematic |
| ff_cold_rc_high | least differential buffer output over the Vtune sweep, 30 fF per side | 1397.4 mVpp (limit at least 400) | met on the schematic |
| ff_cold_rc_high | at 1 MHz offset, worst of the model's Vtune points; an estimate from .noise (Leeson form) | -112.3 dBc/Hz (limit at most -108) | met on the schematic |
| ff_cold_rc_high | enabled supply power, buffer and bias branch included | 7.0964 mW (limit at most 14) | met on the schematic |
| ff_cold_rc_high | supply current with enable low, bench bias excluded, on transistors | 0.0068 uA (limit at most 5) | met on the schematic |
| ff_cold_rc_high | differential amplitude 250 ns after enable rises, over its final value | 0.99478  (limit at least 0.9) | met on the schematic |
| ff_cold_rc_high | frequency error 250 ns after enable rises, against the final frequency | 0.014676 % (limit at most 0.5) | met on the schematic |
| ff_cold_rc_high | 1 when the sample oscillates with full output after enable rises, at every corner | 1  (limit at least 1) | met on the schematic |
| ff_cold_rc_high | duty cycle of the differential output, at every corner | 50.365 % (limit at least 47, at most 53) | met on the schematic |
| ff_cold_rc_high | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.3665 GHz (limit at least 2.4, at most 2.6) | missed on the schematic |
| ff_cold_rc_high | woken by its enable, the whole circuit delivers its buffered clock | 1412.6 mVpp (limit at least 400) | met on the schematic |
| ff_cold_rc_high | at 1 MHz offset, typical; an estimate from .noise | -112.3 dBc/Hz (limit at most -115) | missed on the schematic (stretch) |
| ff_cold_rc_high | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 603.94 MHz/V (limit at least 143) | met on the schematic (stretch) |
| ff_cold_rc_high | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 603.94 MHz/V (limit at most 1000) | met on the schematic (stretch) |

## Bench varactor_cv

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| c_v00_pf | 1.46488 | 1.46794 | 1.46438 | 1.46993 | 1.45725 | 1.44979 | 1.48054 |
| q_v00 | 418.043 | 412.731 | 417.739 | 415.479 | 414.245 | 411.117 | 421.503 |
| c_v02_pf | 1.45391 | 1.46149 | 1.45469 | 1.46298 | 1.44467 | 1.43542 | 1.47506 |
| q_v02 | 423.149 | 415.468 | 422.082 | 418.519 | 420.053 | 417.706 | 423.912 |
| c_v05_pf | 1.4128 | 1.44489 | 1.41702 | 1.44319 | 1.39526 | 1.37666 | 1.46218 |
| q_v05 | 444.576 | 422.878 | 440.948 | 427.753 | 445.937 | 448.724 | 429.785 |
| c_v09_pf | 1.1606 | 1.32124 | 1.11107 | 1.29694 | 1.10226 | 1.04436 | 1.38355 |
| q_v09 | 653.051 | 494.443 | 705.052 | 518.789 | 708.818 | 774.536 | 473.255 |
| c_v12_pf | 0.812319 | 0.894781 | 0.722702 | 0.895511 | 0.762999 | 0.721549 | 1.04663 |
| q_v12 | 1357.13 | 1083.11 | 1558.62 | 1108.21 | 1470.04 | 1561.57 | 825.511 |
| c_v16_pf | 0.677546 | 0.62439 | 0.657643 | 0.647219 | 0.665189 | 0.655269 | 0.660982 |
| q_v16 | 1396.44 | 1524.38 | 1373.53 | 1489.02 | 1394.16 | 1390.75 | 1514.12 |
| c_v18_pf | 0.699525 | 0.645788 | 0.695349 | 0.66378 | 0.694955 | 0.692207 | 0.663412 |
| q_v18 | 1256.36 | 1372.52 | 1240.23 | 1340.18 | 1247.83 | 1237.12 | 1369.03 |

## Bench pair_op

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| gm_ms | 1.3111751285e+01 | 1.4544413805e+01 | 1.4267028261e+01 | 1.4262168790e+01 | 1.2882561725e+01 | 1.2595830982e+01 | 1.5530098571e+01 |
| gm_b_ms | 1.3111751285e+01 | 1.4544413805e+01 | 1.4267028261e+01 | 1.4262168790e+01 | 1.2882561725e+01 | 1.2595830982e+01 | 1.5530098571e+01 |
| gds_ms | 9.0807621332e-01 | 8.1256659209e-01 | 8.9308727776e-01 | 8.4922213965e-01 | 7.7343312752e-01 | 6.6274352753e-01 | 1.0939150103e+00 |
| id_ma | 1.0000000755e+00 | 1.0000000023e+00 | 1.0000000044e+00 | 1.0000000021e+00 | 1.0000000342e+00 | 1.0000000463e+00 | 1.0000000041e+00 |
| vgs_v | 7.9706481045e-01 | 9.3412511988e-01 | 8.3700732291e-01 | 9.0307524250e-01 | 8.3569656790e-01 | 8.7109168271e-01 | 8.4671355944e-01 |
| cgg_ff | 6.7739700084e+01 | 7.0525526405e+01 | 6.9277236452e+01 | 6.9116174952e+01 | 6.8157006225e+01 | 6.8755482169e+01 | 6.9384318131e+01 |
| pair_c_ff | 2.3499437713e+02 | 2.3551191311e+02 | 2.3039992970e+02 | 2.4021130327e+02 | 2.3511646871e+02 | 2.3531168507e+02 | 2.3542542767e+02 |
| pair_g_ms | 1.2072389616e+01 | 1.3570292720e+01 | 1.3220011499e+01 | 1.3256360809e+01 | 1.1980114028e+01 | 1.1807440474e+01 | 1.4257401193e+01 |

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
| tank_noise_pa | 1.4028312740e+01 | 1.2634621448e+01 | 1.3155861061e+01 | 1.3121757701e+01 | 1.4269287199e+01 | 1.4440299286e+01 | 1.2443413464e+01 |
| f_v0p2_ghz | 2.25574 | 2.25922 | 2.26718 | 2.25373 | 2.26076 | 2.26742 | 2.24844 |
| vout_v0p2_mvpp | 1135.5 | 1433.02 | 1260.91 | 1324.47 | 1295.2 | 1197.81 | 1397.39 |
| tank_v0p2_vpp | 1.61054 | 2.21991 | 1.96123 | 2.02119 | 1.63853 | 1.67035 | 2.1122 |
| f_v0p3_ghz | 2.26274 | 2.26273 | 2.27508 | 2.25761 | 2.26933 | 2.27785 | 2.25075 |
| vout_v0p3_mvpp | 1136.91 | 1433.44 | 1262.37 | 1325.08 | 1297.23 | 1201.02 | 1397.53 |
| tank_v0p3_vpp | 1.6261 | 2.23044 | 1.97911 | 2.0324 | 1.65674 | 1.69205 | 2.11934 |
| f_v0p4_ghz | 2.27375 | 2.26871 | 2.28838 | 2.26397 | 2.28281 | 2.29409 | 2.25447 |
| vout_v0p4_mvpp | 1139.41 | 1435.24 | 1265.36 | 1327.01 | 1300.71 | 1206.53 | 1398.15 |
| tank_v0p4_vpp | 1.64616 | 2.244 | 2.00178 | 2.04626 | 1.68024 | 1.71879 | 2.12774 |
| f_v0p5_ghz | 2.29066 | 2.27878 | 2.30946 | 2.27432 | 2.30329 | 2.31834 | 2.26049 |
| vout_v0p5_mvpp | 1143.42 | 1438.93 | 1270.04 | 1330.82 | 1305.96 | 1214.71 | 1399.49 |
| tank_v0p5_vpp | 1.67292 | 2.26402 | 2.02583 | 2.06625 | 1.70935 | 1.74848 | 2.1413 |
| f_v0p6_ghz | 2.31579 | 2.29541 | 2.3402 | 2.29096 | 2.33288 | 2.35233 | 2.27072 |
| vout_v0p6_mvpp | 1149.13 | 1445.25 | 1275.99 | 1337.35 | 1312.74 | 1224.99 | 1401.99 |
| tank_v0p6_vpp | 1.70318 | 2.28631 | 2.03763 | 2.08969 | 1.73751 | 1.77173 | 2.16214 |
| f_v0p7_ghz | 2.35078 | 2.3205 | 2.38115 | 2.31596 | 2.37274 | 2.39679 | 2.28777 |
| vout_v0p7_mvpp | 1156.14 | 1454.03 | 1282.06 | 1346.89 | 1320.02 | 1235.56 | 1406.07 |
| tank_v0p7_vpp | 1.72909 | 2.29505 | 2.02563 | 2.10497 | 1.75589 | 1.78146 | 2.18749 |
| f_v0p8_ghz | 2.39612 | 2.35464 | 2.43222 | 2.35026 | 2.42295 | 2.45154 | 2.31374 |
| vout_v0p8_mvpp | 1163.3 | 1463.82 | 1287.03 | 1358.42 | 1326.35 | 1244.03 | 1411.48 |
| tank_v0p8_vpp | 1.74548 | 2.27175 | 1.99631 | 2.09719 | 1.76437 | 1.7846 | 2.20373 |
| f_v0p9_ghz | 2.45108 | 2.3981 | 2.49226 | 2.39416 | 2.48243 | 2.51499 | 2.34924 |
| vout_v0p9_mvpp | 1168.96 | 1472.71 | 1289.94 | 1369.67 | 1330.39 | 1248.23 | 1416.94 |
| tank_v0p9_vpp | 1.75946 | 2.21334 | 1.97699 | 2.06328 | 1.77735 | 1.80121 | 2.1941 |
| f_v1p0_ghz | 2.51304 | 2.45126 | 2.55693 | 2.44773 | 2.54769 | 2.58256 | 2.39423 |
| vout_v1p0_mvpp | 1171.34 | 1479.1 | 1290.05 | 1377.74 | 1331.13 | 1246.64 | 1420.91 |
| tank_v1p0_vpp | 1.78899 | 2.14187 | 2.00239 | 2.02201 | 1.81627 | 1.85365 | 2.15697 |
| f_v1p1_ghz | 2.57659 | 2.51322 | 2.61778 | 2.50951 | 2.61216 | 2.64671 | 2.44824 |
| vout_v1p1_mvpp | 1169.03 | 1481.63 | 1287.27 | 1379.94 | 1327.93 | 1238.23 | 1422.54 |
| tank_v1p1_vpp | 1.85138 | 2.09914 | 2.09253 | 2.00837 | 1.89533 | 1.95135 | 2.11389 |
| f_v1p2_ghz | 2.63462 | 2.579 | 2.66668 | 2.57412 | 2.66847 | 2.70026 | 2.50863 |
| vout_v1p2_mvpp | 1161.55 | 1479.22 | 1282.67 | 1374.31 | 1321.05 | 1223.35 | 1422.31 |
| tank_v1p2_vpp | 1.9499 | 2.12739 | 2.23918 | 2.05419 | 2.01119 | 2.08398 | 2.10356 |
| f_v1p3_ghz | 2.68253 | 2.63835 | 2.70322 | 2.63233 | 2.71322 | 2.74148 | 2.56853 |
| vout_v1p3_mvpp | 1150.83 | 1471.46 | 1277.74 | 1359.86 | 1312.22 | 1205.11 | 1421.57 |
| tank_v1p3_vpp | 2.0701 | 2.24294 | 2.40785 | 2.16921 | 2.14269 | 2.22456 | 2.15987 |
| f_v1p4_ghz | 2.72081 | 2.68171 | 2.73358 | 2.67684 | 2.74848 | 2.77383 | 2.61894 |
| vout_v1p4_mvpp | 1140.86 | 1459.43 | 1272.76 | 1338.97 | 1303.25 | 1188.1 | 1421.11 |
| tank_v1p4_vpp | 2.18548 | 2.43015 | 2.55372 | 2.33513 | 2.25944 | 2.33997 | 2.28877 |
| f_v1p5_ghz | 2.75206 | 2.71046 | 2.76338 | 2.70946 | 2.77706 | 2.79987 | 2.65644 |
| vout_v1p5_mvpp | 1132.74 | 1446.64 | 1265.69 | 1320.32 | 1294.38 | 1174.91 | 1420.97 |
| tank_v1p5_vpp | 2.26908 | 2.64265 | 2.63558 | 2.51084 | 2.33456 | 2.40437 | 2.46259 |
| f_v1p6_ghz | 2.77631 | 2.73478 | 2.79094 | 2.73784 | 2.79782 | 2.81704 | 2.6859 |
| vout_v1p6_mvpp | 1125.69 | 1435.38 | 1255.02 | 1305.89 | 1285.2 | 1165.33 | 1420.63 |
| tank_v1p6_vpp | 2.30479 | 2.82192 | 2.63077 | 2.64965 | 2.35666 | 2.41118 | 2.63504 |
| f_lo_ghz | 2.25574 | 2.25922 | 2.26718 | 2.25373 | 2.26076 | 2.26742 | 2.24844 |
| f_hi_ghz | 2.77631 | 2.73478 | 2.79094 | 2.73784 | 2.79782 | 2.81704 | 2.6859 |
| f_peak_ghz | 2.77631 | 2.73478 | 2.79094 | 2.73784 | 2.79782 | 2.81704 | 2.6859 |
| vtune_peak_v | 1.6 | 1.6 | 1.6 | 1.6 | 1.6 | 1.6 | 1.6 |
| kvco_band_least_mhz_v | 549.547 | 531.589 | 510.759 | 535.723 | 502.131 | 547.499 | 504.098 |
| kvco_mhz_v | 619.667 | 619.664 | 646.78 | 617.756 | 652.593 | 634.517 | 603.943 |
| vout_least_mvpp | 1125.69 | 1433.02 | 1255.02 | 1305.89 | 1285.2 | 1165.33 | 1397.39 |
| vtune_band_lo_v | 0.807054 | 0.903577 | 0.736914 | 0.910904 | 0.754294 | 0.705864 | 1.01069 |
| vtune_band_hi_v | 1.14035 | 1.23539 | 1.07078 | 1.24446 | 1.08114 | 1.02719 | 1.36242 |
| vtune_2f0_v | 1 | 1.1 | 0.9 | 1.1 | 0.9 | 0.9 | 1.2 |
| tail_2f0_mv | 138.716 | 181.155 | 171.684 | 161.054 | 134.018 | 132.852 | 180.855 |
| cm_2f0_mv | 108.544 | 166.226 | 138.631 | 146.052 | 105.271 | 112.463 | 158.289 |
| varactor_vgc_peak_v | 1.82868 | 2.35317 | 2.1077 | 2.11777 | 1.83511 | 1.84322 | 2.32519 |
| varactor_vgc_v0p2_v | 1.82868 | 2.35317 | 2.1077 | 2.11777 | 1.83511 | 1.84322 | 2.32519 |
| pair_vgs_peak_v | 1.19018 | 1.44798 | 1.34604 | 1.36413 | 1.2192 | 1.25301 | 1.35074 |
| pair_vds_peak_v | 1.19018 | 1.44798 | 1.34604 | 1.36413 | 1.2192 | 1.25301 | 1.35074 |
| varactor_rated_from_v | 0.2 | 0.7 | 0.4 | 0.4 | 0.2 | 0.2 | 0.7 |

## Bench wake

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| tank_noise_pa | 1.4024382034e+01 | 1.2631335704e+01 | 1.3151524229e+01 | 1.3118303318e+01 | 1.4265111829e+01 | 1.4435843621e+01 | 1.2440578901e+01 |
| amp_ratio | 0.992971 | 0.993466 | 0.992142 | 0.993424 | 0.992285 | 0.99126 | 0.994783 |
| f_err_pct | 0.0225234 | 0.00411421 | 0.0278166 | 0.0105636 | 0.0254725 | 0.0239986 | 0.0146757 |
| f_ghz | 2.47588 | 2.41842 | 2.51859 | 2.41482 | 2.50881 | 2.5425 | 2.36652 |
| vout_mvpp | 1165.29 | 1468.79 | 1282.47 | 1368.71 | 1324.07 | 1241.67 | 1412.64 |
| f_ref_ghz | 2.47535 | 2.41827 | 2.51805 | 2.41452 | 2.50822 | 2.54198 | 2.36616 |
| tank_vpp | 1.76823 | 2.18385 | 1.98004 | 2.04565 | 1.78868 | 1.81697 | 2.18166 |
| tail_step_mv | -3.58209 | -4.49442 | -4.84501 | -3.93231 | -4.49432 | -4.821 | -3.31645 |
| tail_tau_ns | 37.476 | 33.596 | 34.524 | 36.212 | 41.468 | 49.86 | 27.544 |
| i_supply_ma | 3.50496 | 3.50359 | 3.4864 | 3.53241 | 3.49857 | 3.50595 | 3.48395 |
| p_mw | 5.84011 | 7.13526 | 6.45564 | 6.53845 | 5.82975 | 5.84172 | 7.09637 |

## Bench off

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| i_ua | 1.9949310000e-01 | 8.0142490000e-05 | 4.6076800000e-04 | 6.1847580000e-03 | 2.8791210000e-02 | 4.5467670000e-03 | 6.8000320000e-03 |

## Model

Phase noise at 1 MHz offset is the worst of the model's vtune points (an estimate from .noise).
The loop gain is the model's small-signal loop gain at each vtune point and the least of them.

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| pn_dbc | -111.678 | -112.344 | -111.907 | -112.121 | -111.737 | -111.7 | -112.296 |
| pn_worst_vtune_v | 1.057 | 1.6 | 1.25 | 1.6 | 1.01 | 0.962 | 1.6 |
| pn_balanced_dbc | -110.74 | -109.539 | -109.762 | -109.359 | -110.556 | -109.879 | -110.118 |
| pn_low_dbc | -113.777 | -116.592 | -115.438 | -115.469 | -114.019 | -114.033 | -116.547 |
| pn_centre_dbc | -112.479 | -114.901 | -113.949 | -114.288 | -112.613 | -112.762 | -114.941 |
| pn_high_dbc | -111.678 | -114.508 | -113.362 | -113.777 | -111.737 | -111.7 | -114.57 |
| vtune_centre_v | 0.938 | 0.999 | 0.846 | 1.007 | 0.887 | 0.821 | 1.087 |
| loop_gain_v0p2 | 2.70799 | 3.87217 | 3.48027 | 3.48092 | 2.68539 | 2.65199 | 4.06429 |
| loop_gain_v0p55 | 2.73293 | 3.85213 | 3.47053 | 3.47298 | 2.71034 | 2.67256 | 4.05563 |
| loop_gain_v0p9 | 2.64278 | 3.55541 | 3.16899 | 3.27631 | 2.56488 | 2.47734 | 3.90563 |
| loop_gain_v1p25 | 2.79912 | 3.6128 | 3.73907 | 3.28781 | 2.88531 | 2.95909 | 3.69702 |
| loop_gain_v1p6 | 3.73865 | 4.72516 | 4.88045 | 4.33967 | 3.83133 | 3.8861 | 4.68035 |
| loop_gain_low | 2.72725 | 3.61766 | 3.40241 | 3.31157 | 2.69832 | 2.65615 | 3.83366 |
| loop_gain_centre | 2.61133 | 3.42833 | 3.20868 | 3.15121 | 2.57613 | 2.54558 | 3.6597 |
| loop_gain_high | 2.54366 | 3.40991 | 3.17146 | 3.12041 | 2.50301 | 2.44972 | 3.66685 |
| loop_gain_least | 2.544 | 3.41 | 3.169 | 3.12 | 2.503 | 2.45 | 3.66 |

## Mismatch

30 samples at each crossing, with the sign-off's seeds (sample n has seed n).

| Crossing | Samples with figures | Started | Output (mVpp) | Frequency (GHz) | Duty cycle (%) |
|---|---|---|---|---|---|
| ff_low_hot | 30 of 30 | 30 | 1097.3 to 1118.8 | 2.4682 to 2.4838 | 49.688 to 50.399 |
| ss_high_cold | 30 of 30 | 30 | 1382.9 to 1410.2 | 2.4109 to 2.424 | 49.697 to 50.362 |
| sf | 30 of 30 | 30 | 1193.8 to 1220.8 | 2.5122 to 2.5288 | 49.731 to 50.328 |
| fs | 30 of 30 | 30 | 1302.8 to 1326 | 2.4073 to 2.4206 | 49.685 to 50.38 |
| tt_low_hot | 30 of 30 | 30 | 1229.3 to 1254.1 | 2.5011 to 2.5177 | 49.684 to 50.395 |
| ss_hot_rc_low | 30 of 30 | 30 | 1153.2 to 1178.3 | 2.5349 to 2.5524 | 49.687 to 50.381 |
| ff_cold_rc_high | 30 of 30 | 30 | 1322.5 to 1352.9 | 2.3609 to 2.3717 | 49.689 to 50.365 |

## Misses

- ff_low_hot: at 1 MHz offset, typical; an estimate from .noise: -111.68 dBc/Hz (limit at most -115), missed on the schematic (stretch)
- ss_high_cold: at 1 MHz offset, typical; an estimate from .noise: -112.34 dBc/Hz (limit at most -115), missed on the schematic (stretch)
- sf: at 1 MHz offset, typical; an estimate from .noise: -111.91 dBc/Hz (limit at most -115), missed on the schematic (stretch)
- fs: at 1 MHz offset, typical; an estimate from .noise: -112.12 dBc/Hz (limit at most -115), missed on the schematic (stretch)
- tt_low_hot: at 1 MHz offset, typical; an estimate from .noise: -111.74 dBc/Hz (limit at most -115), missed on the schematic (stretch)
- ss_hot_rc_low: at 1 MHz offset, typical; an estimate from .noise: -111.7 dBc/Hz (limit at most -115), missed on the schematic (stretch)
- ff_cold_rc_high: woken by its enable at the nominal Vtune, the whole circuit runs inside the band: 2.3665 GHz (limit at least 2.4, at most 2.6), missed on the schematic
- ff_cold_rc_high: at 1 MHz offset, typical; an estimate from .noise: -112.3 dBc/Hz (limit at most -115), missed on the schematic (stretch)

<!-- Written by `python3 -m acavco.crossings build/crossings`; do not edit by hand. -->

## Rows at the crossings

| Corner | Row | Value | Status |
|---|---|---|---|
| ff_low_hot | frequency at Vtune = 0.2 V, whole circuit | 2.2627 GHz (limit at most 2.4) | met on the schematic |
| ff_low_hot | frequency at Vtune = 1.6 V, whole circuit | 2.792 GHz (limit at least 2.6) | met on the schematic |
| ff_low_hot | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 521.88 MHz/V (limit at least 10) | met on the schematic |
| ff_low_hot | least differential buffer output over the Vtune sweep, 30 fF per side | 1087.6 mVpp (limit at least 400) | met on the schematic |
| ff_low_hot | enabled supply power, buffer and bias branch included | 5.8061 mW (limit at most 14) | met on the schematic |
| ff_low_hot | supply current with enable low, bench bias excluded, on transistors | 0.19895 uA (limit at most 5) | met on the schematic |
| ff_low_hot | differential amplitude 250 ns after enable rises, over its final value | 0.99372  (limit at least 0.9) | met on the schematic |
| ff_low_hot | frequency error 250 ns after enable rises, against the final frequency | 0.020216 % (limit at most 0.5) | met on the schematic |
| ff_low_hot | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.5065 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| ff_low_hot | woken by its enable, the whole circuit delivers its buffered clock | 1083 mVpp (limit at least 400) | met on the schematic |
| ff_low_hot | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 631.68 MHz/V (limit at least 143) | met on the schematic (stretch) |
| ff_low_hot | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 631.68 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| ss_high_cold | frequency at Vtune = 0.2 V, whole circuit | 2.271 GHz (limit at most 2.4) | met on the schematic |
| ss_high_cold | frequency at Vtune = 1.6 V, whole circuit | 2.7614 GHz (limit at least 2.6) | met on the schematic |
| ss_high_cold | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 504.36 MHz/V (limit at least 10) | met on the schematic |
| ss_high_cold | least differential buffer output over the Vtune sweep, 30 fF per side | 1373.1 mVpp (limit at least 400) | met on the schematic |
| ss_high_cold | enabled supply power, buffer and bias branch included | 7.1282 mW (limit at most 14) | met on the schematic |
| ss_high_cold | supply current with enable low, bench bias excluded, on transistors | 7.8138e-05 uA (limit at most 5) | met on the schematic |
| ss_high_cold | differential amplitude 250 ns after enable rises, over its final value | 0.99479  (limit at least 0.9) | met on the schematic |
| ss_high_cold | frequency error 250 ns after enable rises, against the final frequency | 0.018153 % (limit at most 0.5) | met on the schematic |
| ss_high_cold | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.4564 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| ss_high_cold | woken by its enable, the whole circuit delivers its buffered clock | 1375.8 mVpp (limit at least 400) | met on the schematic |
| ss_high_cold | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 564.1 MHz/V (limit at least 143) | met on the schematic (stretch) |
| ss_high_cold | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 564.1 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| sf | frequency at Vtune = 0.2 V, whole circuit | 2.2751 GHz (limit at most 2.4) | met on the schematic |
| sf | frequency at Vtune = 1.6 V, whole circuit | 2.7924 GHz (limit at least 2.6) | met on the schematic |
| sf | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 476.1 MHz/V (limit at least 10) | met on the schematic |
| sf | least differential buffer output over the Vtune sweep, 30 fF per side | 1223.3 mVpp (limit at least 400) | met on the schematic |
| sf | enabled supply power, buffer and bias branch included | 6.4741 mW (limit at most 14) | met on the schematic |
| sf | supply current with enable low, bench bias excluded, on transistors | 0.00043818 uA (limit at most 5) | met on the schematic |
| sf | differential amplitude 250 ns after enable rises, over its final value | 0.99387  (limit at least 0.9) | met on the schematic |
| sf | frequency error 250 ns after enable rises, against the final frequency | 0.046475 % (limit at most 0.5) | met on the schematic |
| sf | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.5447 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| sf | woken by its enable, the whole circuit delivers its buffered clock | 1214 mVpp (limit at least 400) | met on the schematic |
| sf | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 595.88 MHz/V (limit at least 143) | met on the schematic (stretch) |
| sf | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 595.88 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| fs | frequency at Vtune = 0.2 V, whole circuit | 2.2661 GHz (limit at most 2.4) | met on the schematic |
| fs | frequency at Vtune = 1.6 V, whole circuit | 2.7657 GHz (limit at least 2.6) | met on the schematic |
| fs | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 513.8 MHz/V (limit at least 10) | met on the schematic |
| fs | least differential buffer output over the Vtune sweep, 30 fF per side | 1251.4 mVpp (limit at least 400) | met on the schematic |
| fs | enabled supply power, buffer and bias branch included | 6.4831 mW (limit at most 14) | met on the schematic |
| fs | supply current with enable low, bench bias excluded, on transistors | 0.0061798 uA (limit at most 5) | met on the schematic |
| fs | differential amplitude 250 ns after enable rises, over its final value | 0.9945  (limit at least 0.9) | met on the schematic |
| fs | frequency error 250 ns after enable rises, against the final frequency | 0.014606 % (limit at most 0.5) | met on the schematic |
| fs | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.4535 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| fs | woken by its enable, the whole circuit delivers its buffered clock | 1258.7 mVpp (limit at least 400) | met on the schematic |
| fs | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 585.27 MHz/V (limit at least 143) | met on the schematic (stretch) |
| fs | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 585.27 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| tt_low_hot | frequency at Vtune = 0.2 V, whole circuit | 2.2699 GHz (limit at most 2.4) | met on the schematic |
| tt_low_hot | frequency at Vtune = 1.6 V, whole circuit | 2.8124 GHz (limit at least 2.6) | met on the schematic |
| tt_low_hot | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 577.19 MHz/V (limit at least 10) | met on the schematic |
| tt_low_hot | least differential buffer output over the Vtune sweep, 30 fF per side | 1244 mVpp (limit at least 400) | met on the schematic |
| tt_low_hot | enabled supply power, buffer and bias branch included | 5.8087 mW (limit at most 14) | met on the schematic |
| tt_low_hot | supply current with enable low, bench bias excluded, on transistors | 0.028568 uA (limit at most 5) | met on the schematic |
| tt_low_hot | differential amplitude 250 ns after enable rises, over its final value | 0.99327  (limit at least 0.9) | met on the schematic |
| tt_low_hot | frequency error 250 ns after enable rises, against the final frequency | 0.028394 % (limit at most 0.5) | met on the schematic |
| tt_low_hot | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.5457 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| tt_low_hot | woken by its enable, the whole circuit delivers its buffered clock | 1236 mVpp (limit at least 400) | met on the schematic |
| tt_low_hot | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 633.61 MHz/V (limit at least 143) | met on the schematic (stretch) |
| tt_low_hot | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 633.61 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| ss_hot_rc_low | frequency at Vtune = 0.2 V, whole circuit | 2.2779 GHz (limit at most 2.4) | met on the schematic |
| ss_hot_rc_low | frequency at Vtune = 1.6 V, whole circuit | 2.8287 GHz (limit at least 2.6) | met on the schematic |
| ss_hot_rc_low | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 533.92 MHz/V (limit at least 10) | met on the schematic |
| ss_hot_rc_low | least differential buffer output over the Vtune sweep, 30 fF per side | 1127 mVpp (limit at least 400) | met on the schematic |
| ss_hot_rc_low | enabled supply power, buffer and bias branch included | 5.811 mW (limit at most 14) | met on the schematic |
| ss_hot_rc_low | supply current with enable low, bench bias excluded, on transistors | 0.0044507 uA (limit at most 5) | met on the schematic |
| ss_hot_rc_low | differential amplitude 250 ns after enable rises, over its final value | 0.9927  (limit at least 0.9) | met on the schematic |
| ss_hot_rc_low | frequency error 250 ns after enable rises, against the final frequency | 0.036557 % (limit at most 0.5) | met on the schematic |
| ss_hot_rc_low | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.583 GHz (limit at least 2.4, at most 2.6) | met on the schematic |
| ss_hot_rc_low | woken by its enable, the whole circuit delivers its buffered clock | 1120.7 mVpp (limit at least 400) | met on the schematic |
| ss_hot_rc_low | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 651.64 MHz/V (limit at least 143) | met on the schematic (stretch) |
| ss_hot_rc_low | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 651.64 MHz/V (limit at most 1000) | met on the schematic (stretch) |
| ff_cold_rc_high | frequency at Vtune = 0.2 V, whole circuit | 2.2569 GHz (limit at most 2.4) | met on the schematic |
| ff_cold_rc_high | frequency at Vtune = 1.6 V, whole circuit | 2.7086 GHz (limit at least 2.6) | met on the schematic |
| ff_cold_rc_high | least tuning gain between sweep points across 2.40 to 2.60 GHz: the band is covered continuously | 486.14 MHz/V (limit at least 10) | met on the schematic |
| ff_cold_rc_high | least differential buffer output over the Vtune sweep, 30 fF per side | 1369.8 mVpp (limit at least 400) | met on the schematic |
| ff_cold_rc_high | enabled supply power, buffer and bias branch included | 7.1425 mW (limit at most 14) | met on the schematic |
| ff_cold_rc_high | supply current with enable low, bench bias excluded, on transistors | 0.0067934 uA (limit at most 5) | met on the schematic |
| ff_cold_rc_high | differential amplitude 250 ns after enable rises, over its final value | 0.9952  (limit at least 0.9) | met on the schematic |
| ff_cold_rc_high | frequency error 250 ns after enable rises, against the final frequency | 0.011624 % (limit at most 0.5) | met on the schematic |
| ff_cold_rc_high | woken by its enable at the nominal Vtune, the whole circuit runs inside the band | 2.3896 GHz (limit at least 2.4, at most 2.6) | missed on the schematic |
| ff_cold_rc_high | woken by its enable, the whole circuit delivers its buffered clock | 1363.8 mVpp (limit at least 400) | met on the schematic |
| ff_cold_rc_high | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 552.88 MHz/V (limit at least 143) | met on the schematic (stretch) |
| ff_cold_rc_high | tuning gain at the 2.50 GHz crossing; its spread over corners is the goal kvco_spread, stretch target 1.3 | 552.88 MHz/V (limit at most 1000) | met on the schematic (stretch) |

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
| gm_ms | 1.3111750698e+01 | 1.4544413794e+01 | 1.4267028227e+01 | 1.4262168779e+01 | 1.2882561552e+01 | 1.2595831032e+01 | 1.5530098552e+01 |
| gm_b_ms | 1.3111750698e+01 | 1.4544413794e+01 | 1.4267028227e+01 | 1.4262168779e+01 | 1.2882561552e+01 | 1.2595831032e+01 | 1.5530098552e+01 |
| gds_ms | 9.0807617232e-01 | 8.1256659144e-01 | 8.9308727551e-01 | 8.4922213892e-01 | 7.7343311700e-01 | 6.6274353020e-01 | 1.0939150089e+00 |
| id_ma | 1.0000000159e+00 | 1.0000000012e+00 | 1.0000000011e+00 | 1.0000000010e+00 | 1.0000000158e+00 | 1.0000000518e+00 | 1.0000000024e+00 |
| vgs_v | 7.9706480643e-01 | 9.3412511981e-01 | 8.3700732270e-01 | 9.0307524243e-01 | 8.3569656665e-01 | 8.7109168308e-01 | 8.4671355934e-01 |
| cgg_ff | 6.7739699771e+01 | 7.0525526399e+01 | 6.9277236434e+01 | 6.9116174946e+01 | 6.8157006127e+01 | 6.8755482199e+01 | 6.9384318121e+01 |
| pair_c_ff | 2.3499430267e+02 | 2.3551178639e+02 | 2.3039984925e+02 | 2.4021117136e+02 | 2.3511636922e+02 | 2.3531156228e+02 | 2.3542534811e+02 |
| pair_g_ms | 1.2072389222e+01 | 1.3570292862e+01 | 1.3220011625e+01 | 1.3256360940e+01 | 1.1980114031e+01 | 1.1807440683e+01 | 1.4257401300e+01 |

## Bench inductor_ac

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| l_diff_nh | 5.1891684994e+00 | 5.1904683252e+00 | 5.1900951883e+00 | 5.1900951883e+00 | 5.1891684994e+00 | 5.1891684994e+00 | 5.1904683252e+00 |
| q | 8.0004248013e+00 | 1.0631510396e+01 | 9.6261662058e+00 | 9.6261662058e+00 | 8.0004248013e+00 | 8.0004248013e+00 | 1.0631510396e+01 |
| rp_ohm | 6.6231313906e+02 | 8.7447383654e+02 | 7.9325032680e+02 | 7.9325032680e+02 | 6.6231313906e+02 | 6.6231313906e+02 | 8.7447383654e+02 |
| r_diff_ohm | 1.0188367519e+01 | 7.6688713791e+00 | 8.4691893773e+00 | 8.4691893773e+00 | 1.0188367519e+01 | 1.0188367519e+01 | 7.6688713791e+00 |
| c_sub_ff | 6.0000000000e+01 | 6.0000000000e+01 | 6.0000000000e+01 | 6.0000000000e+01 | 6.0000000000e+01 | 6.0000000000e+01 | 6.0000000000e+01 |

## Bench tail_dc

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| i_tail_ma | 1.9859116812e+00 | 1.9871874167e+00 | 1.9862705106e+00 | 1.9876394896e+00 | 1.9848829410e+00 | 1.9869122021e+00 | 1.9865158132e+00 |
| v_nbias | 1.1071153428e+00 | 1.2274028624e+00 | 1.1388041980e+00 | 1.1950105738e+00 | 1.1714832438e+00 | 1.1358270263e+00 | 1.1964921589e+00 |
| margin_mv | 2.1370875764e+02 | 2.0863432298e+02 | 2.2481863226e+02 | 2.2235322102e+02 | 1.7206287858e+02 | 2.1423300861e+02 | 2.0988407075e+02 |
| v_src_mv | 2.7278897545e+02 | 3.3083281568e+02 | 2.9846503533e+02 | 2.9979378859e+02 | 3.1207615099e+02 | 2.6946295684e+02 | 3.3198813686e+02 |
| v_sw_mv | 2.1039864997e+01 | 1.4189595508e+01 | 1.4693549290e+01 | 1.5826721335e+01 | 1.9726776286e+01 | 2.1459683552e+01 | 1.0509366111e+01 |
| i_buffer_ma | 1.4313007507e+00 | 1.4257781915e+00 | 1.4275005131e+00 | 1.4250102402e+00 | 1.4114428696e+00 | 1.3893945692e+00 | 1.4449645242e+00 |
| i_tail_055_ma | 1.9563477075e+00 | 1.9599967173e+00 | 1.9623194863e+00 | 1.9630174053e+00 | 1.9392829609e+00 | 1.9572982850e+00 | 1.9598194824e+00 |
| i_off_ua | 1.9665424100e-01 | 4.0039123000e-05 | 3.2752926000e-04 | 6.1312545600e-03 | 2.7243211700e-02 | 3.6207890000e-03 | 6.7367007300e-03 |
| i_drain_off_na | 2.1160410000e+00 | 3.8230930000e-03 | 7.7618560000e-02 | 1.5191560000e-02 | 9.8732170000e-01 | 5.5368500000e-01 | 1.8494730000e-02 |
| f_check_hz | 1.0000000000e+06 | 1.0000000000e+06 | 1.0000000000e+06 | 1.0000000000e+06 | 1.0000000000e+06 | 1.0000000000e+06 | 1.0000000000e+06 |
| in_1mhz_pa | 1.7360904632e+01 | 1.4255595844e+01 | 1.6343334345e+01 | 1.5256606050e+01 | 1.5665434954e+01 | 1.7814974168e+01 | 1.3786903618e+01 |

## Bench buffer_tran

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| tail_vds_v | 0.580714 | 0.733076 | 0.700321 | 0.605692 | 0.485059 | 0.484623 | 0.832417 |
| tail_margin_mv | 325.967 | 528.286 | 479.701 | 383.953 | 226.615 | 226.808 | 629.336 |
| i_off_na | 1.53181 | 0.0124036 | 0.0668622 | 0.0207464 | 0.766927 | 0.42417 | 0.0248378 |
| cin_ff | 32.1463 | 34.3734 | 33.4605 | 33.534 | 32.8305 | 31.4026 | 35.0215 |
| vout_mvpp_lo | 1063.7 | 1385.1 | 1201.99 | 1274.18 | 1217.29 | 1119.86 | 1334.38 |
| duty_pct_lo | 49.9988 | 49.9988 | 49.9988 | 49.9988 | 49.9988 | 49.9988 | 49.9988 |
| i_vdd_ma_lo | 1.4007 | 1.44247 | 1.43405 | 1.43027 | 1.412 | 1.39804 | 1.45708 |
| vout_mvpp_hi | 1082.1 | 1396.32 | 1215.47 | 1290.29 | 1242.87 | 1150.2 | 1356.97 |
| duty_pct_hi | 49.9988 | 49.9988 | 49.9988 | 49.9963 | 49.9988 | 49.9988 | 49.9988 |
| i_vdd_ma_hi | 1.40411 | 1.4455 | 1.43674 | 1.43416 | 1.4153 | 1.40271 | 1.45917 |

## Bench tune

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| tank_noise_pa | 1.4028313306e+01 | 1.2634621958e+01 | 1.3155861857e+01 | 1.3121758146e+01 | 1.4269288399e+01 | 1.4440298924e+01 | 1.2443414660e+01 |
| f_v0p2_ghz | 2.26274 | 2.27103 | 2.27506 | 2.26613 | 2.26993 | 2.27788 | 2.25693 |
| vout_v0p2_mvpp | 1101.13 | 1402.31 | 1233.64 | 1291.24 | 1256.42 | 1156.4 | 1375.19 |
| tank_v0p2_vpp | 1.5493 | 2.14153 | 1.88984 | 1.94644 | 1.57949 | 1.61586 | 2.03832 |
| f_v0p3_ghz | 2.27005 | 2.27472 | 2.28328 | 2.27022 | 2.27896 | 2.28904 | 2.25929 |
| vout_v0p3_mvpp | 1100.65 | 1401.46 | 1233.04 | 1290.24 | 1255.88 | 1154.94 | 1374.9 |
| tank_v0p3_vpp | 1.56401 | 2.15133 | 1.90746 | 1.95756 | 1.59805 | 1.63895 | 2.04487 |
| f_v0p4_ghz | 2.2816 | 2.28102 | 2.29748 | 2.27697 | 2.29344 | 2.30696 | 2.26307 |
| vout_v0p4_mvpp | 1100 | 1400.78 | 1232.43 | 1289.1 | 1255.18 | 1152.76 | 1374.74 |
| tank_v0p4_vpp | 1.58446 | 2.16469 | 1.93389 | 1.97186 | 1.6247 | 1.67334 | 2.05193 |
| f_v0p5_ghz | 2.29986 | 2.29198 | 2.32106 | 2.28827 | 2.3163 | 2.33498 | 2.26925 |
| vout_v0p5_mvpp | 1099 | 1399.8 | 1231.52 | 1287.32 | 1254.11 | 1149.36 | 1374.61 |
| tank_v0p5_vpp | 1.61649 | 2.18787 | 1.97536 | 1.99562 | 1.66646 | 1.72618 | 2.06365 |
| f_v0p6_ghz | 2.32804 | 2.31115 | 2.35687 | 2.30731 | 2.3508 | 2.37595 | 2.28 |
| vout_v0p6_mvpp | 1097.47 | 1398.1 | 1230.12 | 1284.41 | 1252.49 | 1144.59 | 1374.36 |
| tank_v0p6_vpp | 1.66443 | 2.22626 | 2.03148 | 2.03401 | 1.72672 | 1.79876 | 2.08394 |
| f_v0p7_ghz | 2.36853 | 2.34178 | 2.40448 | 2.33743 | 2.39817 | 2.42935 | 2.29875 |
| vout_v0p7_mvpp | 1095.35 | 1395.33 | 1228.21 | 1280.08 | 1250.26 | 1139.06 | 1373.89 |
| tank_v0p7_vpp | 1.72837 | 2.28002 | 2.09507 | 2.08847 | 1.80165 | 1.88206 | 2.11771 |
| f_v0p8_ghz | 2.42072 | 2.38387 | 2.46029 | 2.37946 | 2.45589 | 2.49112 | 2.32874 |
| vout_v0p8_mvpp | 1092.82 | 1391.39 | 1226.11 | 1274.44 | 1247.7 | 1133.76 | 1373.06 |
| tank_v0p8_vpp | 1.80147 | 2.34041 | 2.15991 | 2.15224 | 1.88069 | 1.96409 | 2.1659 |
| f_v0p9_ghz | 2.48086 | 2.4343 | 2.51987 | 2.43084 | 2.51925 | 2.55629 | 2.37015 |
| vout_v0p9_mvpp | 1090.31 | 1386.6 | 1224.3 | 1268.04 | 1245.38 | 1129.55 | 1371.99 |
| tank_v0p9_vpp | 1.87547 | 2.40012 | 2.22441 | 2.2164 | 1.95644 | 2.04015 | 2.22234 |
| f_v1p0_ghz | 2.54403 | 2.4894 | 2.57913 | 2.4877 | 2.58338 | 2.62028 | 2.41999 |
| vout_v1p0_mvpp | 1088.4 | 1381.53 | 1223.35 | 1261.66 | 1243.97 | 1127.13 | 1370.9 |
| tank_v1p0_vpp | 1.94669 | 2.45831 | 2.2894 | 2.27813 | 2.0275 | 2.11074 | 2.28081 |
| f_v1p1_ghz | 2.60554 | 2.54581 | 2.63466 | 2.54623 | 2.64404 | 2.67931 | 2.47435 |
| vout_v1p1_mvpp | 1087.63 | 1377.01 | 1223.78 | 1256.2 | 1244.04 | 1127.03 | 1370.04 |
| tank_v1p1_vpp | 2.01482 | 2.51649 | 2.35529 | 2.3385 | 2.09455 | 2.17706 | 2.34005 |
| f_v1p2_ghz | 2.66164 | 2.60061 | 2.68387 | 2.60305 | 2.69793 | 2.73049 | 2.52964 |
| vout_v1p2_mvpp | 1088.38 | 1373.9 | 1225.95 | 1252.51 | 1245.9 | 1129.5 | 1369.77 |
| tank_v1p2_vpp | 2.07966 | 2.57601 | 2.42145 | 2.39905 | 2.15774 | 2.23926 | 2.40103 |
| f_v1p3_ghz | 2.70962 | 2.65129 | 2.72513 | 2.65528 | 2.74276 | 2.7719 | 2.58281 |
| vout_v1p3_mvpp | 1090.78 | 1373.12 | 1229.92 | 1251.39 | 1249.53 | 1134.44 | 1370.56 |
| tank_v1p3_vpp | 2.14034 | 2.63754 | 2.4861 | 2.46055 | 2.21623 | 2.29611 | 2.46445 |
| f_v1p4_ghz | 2.74784 | 2.69586 | 2.75739 | 2.7007 | 2.77718 | 2.80238 | 2.63142 |
| vout_v1p4_mvpp | 1094.59 | 1375.35 | 1235.25 | 1253.3 | 1254.52 | 1141.25 | 1372.97 |
| tank_v1p4_vpp | 2.19506 | 2.70093 | 2.54636 | 2.52236 | 2.26769 | 2.34551 | 2.53027 |
| f_v1p5_ghz | 2.77541 | 2.73287 | 2.78 | 2.73781 | 2.80047 | 2.82136 | 2.67372 |
| vout_v1p5_mvpp | 1099.28 | 1380.75 | 1241.1 | 1258.21 | 1260.12 | 1149.04 | 1377.16 |
| tank_v1p5_vpp | 2.24119 | 2.76482 | 2.59837 | 2.58268 | 2.31017 | 2.38467 | 2.59709 |
| f_v1p6_ghz | 2.79198 | 2.76145 | 2.79238 | 2.76573 | 2.81236 | 2.82865 | 2.70859 |
| vout_v1p6_mvpp | 1104.17 | 1388.67 | 1246.55 | 1265.4 | 1265.6 | 1156.87 | 1382.82 |
| tank_v1p6_vpp | 2.27612 | 2.82638 | 2.63844 | 2.63858 | 2.34042 | 2.41075 | 2.66265 |
| f_lo_ghz | 2.26274 | 2.27103 | 2.27506 | 2.26613 | 2.26993 | 2.27788 | 2.25693 |
| f_hi_ghz | 2.79198 | 2.76145 | 2.79238 | 2.76573 | 2.81236 | 2.82865 | 2.70859 |
| f_peak_ghz | 2.79198 | 2.76145 | 2.79238 | 2.76573 | 2.81236 | 2.82865 | 2.70859 |
| vtune_peak_v | 1.6 | 1.6 | 1.6 | 1.6 | 1.6 | 1.6 | 1.6 |
| kvco_band_least_mhz_v | 521.884 | 504.355 | 476.098 | 513.798 | 577.187 | 533.92 | 486.137 |
| kvco_mhz_v | 631.685 | 564.104 | 595.88 | 585.274 | 633.61 | 651.64 | 552.883 |
| vout_least_mvpp | 1087.63 | 1373.12 | 1223.35 | 1251.39 | 1243.97 | 1127.03 | 1369.77 |
| vtune_band_lo_v | 0.760304 | 0.831983 | 0.690582 | 0.839983 | 0.703175 | 0.645035 | 0.959887 |
| vtune_band_hi_v | 1.09099 | 1.19888 | 1.03758 | 1.19462 | 1.0274 | 0.968305 | 1.33536 |
| varactor_vgc_peak_v | 1.79048 | 2.2975 | 2.05436 | 2.06841 | 1.79696 | 1.80492 | 2.27508 |
| varactor_vgc_v0p2_v | 1.79048 | 2.2975 | 2.05436 | 2.06841 | 1.79696 | 1.80492 | 2.27508 |
| pair_vgs_peak_v | 1.16979 | 1.43375 | 1.3411 | 1.34284 | 1.20542 | 1.24425 | 1.3494 |
| pair_vds_peak_v | 1.16979 | 1.43375 | 1.3411 | 1.34284 | 1.20542 | 1.24425 | 1.3494 |
| varactor_rated_from_v | 0.2 | 0.6 | 0.4 | 0.4 | 0.2 | 0.2 | 0.6 |

## Bench wake

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| tank_noise_pa | 1.4024382575e+01 | 1.2631336187e+01 | 1.3151524983e+01 | 1.3118303744e+01 | 1.4265113028e+01 | 1.4435843255e+01 | 1.2440580132e+01 |
| amp_ratio | 0.993715 | 0.994786 | 0.993871 | 0.994498 | 0.99327 | 0.992701 | 0.995198 |
| f_err_pct | 0.0202159 | 0.0181532 | 0.0464748 | 0.014606 | 0.0283943 | 0.0365571 | 0.0116239 |
| f_ghz | 2.50652 | 2.45638 | 2.5447 | 2.45352 | 2.54568 | 2.58303 | 2.38958 |
| vout_mvpp | 1083.02 | 1375.85 | 1214.04 | 1258.71 | 1236.01 | 1120.66 | 1363.8 |
| f_ref_ghz | 2.50612 | 2.45606 | 2.5439 | 2.45323 | 2.54515 | 2.58234 | 2.38937 |
| tank_vpp | 1.90445 | 2.4236 | 2.2504 | 2.24144 | 1.9855 | 2.069 | 2.24575 |
| tail_step_mv | -3.73693 | -4.33444 | -4.78075 | -3.85179 | -4.67738 | -5.08787 | -3.3217 |
| tail_tau_ns | 38.7 | 35.816 | 36.996 | 37.512 | 42.584 | 50.908 | 29.004 |
| i_supply_ma | 3.48395 | 3.50003 | 3.49666 | 3.50166 | 3.48558 | 3.48698 | 3.50723 |
| p_mw | 5.80608 | 7.12821 | 6.47411 | 6.4831 | 5.8087 | 5.81098 | 7.14246 |

## Bench off

| Figure | ff_low_hot | ss_high_cold | sf | fs | tt_low_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| i_ua | 1.9895330000e-01 | 7.8137700000e-05 | 4.3818410000e-04 | 6.1798050000e-03 | 2.8568350000e-02 | 4.4507450000e-03 | 6.7933560000e-03 |

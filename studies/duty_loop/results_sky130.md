# Duty loop study, SKY130

## 1 Scope

The runs of the duty loop study (the converter study, section 9) on the
schematic, with signoff 1.6c on the work tree of this revision. The chosen
converter is the build's (`build/sky130/netlist/converter.spice`), and the
other converters and decks are the files that `studies/duty_loop/variants.py`
writes. The figures below were copied from the runs' post logs. The run
folders are not kept. The scratch runs of the design trail (section 9.3 of
the study) are not kept either and are not listed here.

## 2 Commands

```
signoff sim signoff/interpolator_sky130.toml converter --schematic --samples 20 -j 5 --out build/signoff/dl_final
signoff sim signoff/interpolator_sky130.toml sweep --schematic --corner ff_cold,tt,ss_cold -j 3 --out build/signoff/dl_sweepz
signoff sim signoff/interpolator_sky130.toml sweep --schematic --corner ss_hot,nfast_pslow_hot,nslow_pfast_cold -j 3 --out build/signoff/dl_sweepz3
signoff sim signoff/interpolator_sky130.toml converter --schematic --corner tt --at offset=0.005,-0.005 -j 1 --out build/signoff/dl_offset_loop
signoff sim studies/duty_loop/sky130.toml inner no_loop --schematic --corner tt --at offset=0.005,-0.005,0 -j 2 --out build/signoff/dl_offset_inner
signoff sim studies/duty_loop/sky130.toml op startup_low startup_high ramp --schematic --corner tt,ss_cold,ff_cold -j 3 --out build/signoff/dl_startup
signoff sim studies/duty_loop/sky130.toml startup_low --schematic --corner ss_cold,ff_cold,tt --at offset=0.005 -j 3 --out build/signoff/dl_startup_offset
signoff sim studies/duty_loop/sky130.toml copy_amp half_pump --schematic --corner tt,ss_cold,ff_cold -j 2 --out build/signoff/dl_candidates
signoff sim signoff/interpolator_sky130.toml converter --schematic --corner tt --samples 20 -j 4 --out build/signoff/dl_mc192
signoff sim signoff/interpolator_sky130.toml converter --schematic --at input_duty=0.49,0.51 -j 6 --out build/signoff/dl_input_duty
make crossings KIT=sky130 JOBS=2
```

The runs `dl_final` and `dl_offset_loop` were made with the converter
bench's earlier warm-up of 96 periods and hold of 48 (864 periods), and
the start-up decks of `dl_startup` and `dl_startup_offset` echoed a
warm-up of 96 periods. The bench and the decks now give 192, which moves
no figure of the start-up decks.

## 3 Chosen converter at the locked corners

From `dl_final` (warm-up 96 periods, hold 48). Duty and out_mean are
ranges over the 16 codes, in %.

| Corner | Duty | Mean of out | Spread (ps) | Step (ps) | Supply (uA) |
|---|---|---|---|---|---|
| tt | 50.01 to 50.02 | 49.92 to 49.93 | 4.78 | 2.62 | 650.7 |
| ss_cold | 50.23 to 50.24 | 49.88 to 49.89 | 4.69 | 3.02 | 646.6 |
| ss_hot | 49.94 to 49.96 | 49.87 to 49.89 | 6.53 | 3.23 | 617.7 |
| ff_cold | 50.00 to 50.01 | 49.95 | 4.27 | 2.27 | 682.1 |
| nfast_pslow_hot | 49.90 to 49.95 | 49.85 to 49.90 | 5.56 | 3.04 | 601.3 |
| nslow_pfast_cold | 50.03 | 49.93 | 4.32 | 2.66 | 704.9 |

## 4 Interpolator sweep with the chosen converter

From `dl_sweepz` (ff_cold, tt, ss_cold) and `dl_sweepz3` (the other
three), sweep warm-up 64 periods.

| Corner | INL (LSB) | DNL (LSB) |
|---|---|---|
| tt | 0 to 0.1838 | -0.0703 to 0.0531 |
| ss_cold | 0 to 0.2168 | -0.0794 to 0.0716 |
| ss_hot | -0.0063 to 0.0555 | -0.0353 to 0.0221 |
| ff_cold | 0 to 0.3043 | -0.092 to 0.1007 |
| nfast_pslow_hot | 0 to 0.1426 | -0.0432 to 0.0408 |
| nslow_pfast_cold | 0 to 0.2623 | -0.0835 to 0.0877 |

## 5 Offset runs at tt

Mean duty over the 16 codes in %, from `dl_offset_inner` and
`dl_offset_loop` (0 mV with both loops from `dl_final`).

| Converter | +5 mV | 0 mV | -5 mV |
|---|---|---|---|
| converter_no_loop | 45.999 | 49.674 | 53.350 |
| converter_inner | 48.454 | 49.676 | 50.898 |
| converter (both loops) | 49.872 | 50.015 | 50.156 |

## 6 Operating point

From `dl_startup`, bench op.

| Figure | tt | ss_cold | ff_cold |
|---|---|---|---|
| duty_pair_gm_us | 35.399 | 40.081 | 46.765 |
| duty_pair_gds_us | 0.2726 | 0.30367 | 0.34016 |
| duty_tail_ua | 3.0409 | 2.8785 | 3.4998 |
| duty_load_v | 1.3144 | 1.1282 | 1.5011 |
| trim_gm_us | 6.3248 | 6.9524 | 8.6295 |
| trim_tail_ua | 0.57267 | 0.52193 | 0.68553 |
| offset_gm_us | 138.26 | 163.76 | 175.31 |
| gain0_gm_us | 679.87 | 766.29 | 859.26 |
| gain3_tail_ua | 99.526 | 103.34 | 103.67 |
| gain3_common_v | 1.5898 | 1.3821 | 1.7947 |

## 7 Start-up

From `dl_startup` and `dl_startup_offset`: periods after the start (or
the ramp's end) from which every cycle of out is within 45 to 55 %, and
the decay time constant between the 1 % and 0.1 % bands, in periods.

| Deck | ss_cold | tt | ff_cold |
|---|---|---|---|
| startup_low | 7.85, 9.12 | 1.85, 11.29 | 1.78, 11.73 |
| startup_high | 1.91, 8.25 | 1.85, 6.95 | 1.79, 8.25 |
| ramp | 0.30, 9.55 | 0.23, 10.42 | 0.18, 9.12 |
| startup_low, +5 mV | 1.90, 8.69 | 1.85, 13.90 | 1.79, 7.82 |

## 8 Candidates

From `dl_candidates`. Duty over the 16 codes in %.

| Candidate | ss_cold | tt | ff_cold | Supply at tt (uA) | Spread at tt (ps) |
|---|---|---|---|---|---|
| copy_amp | 50.486 to 50.501 | 50.237 to 50.253 | 50.023 to 50.031 | 655.38 | 4.701 |
| half_pump | 39.134 to 39.806 | 44.598 to 45.049 | 44.860 to 45.138 | 647.84 | 10.491 |

## 9 Mismatch samples at tt

From `dl_mc192` (warm-up 192 periods, hold 48). Every sample settled.

| Sample | Duty | Spread (ps) | Step (ps) | Supply (uA) |
|---|---|---|---|---|
| 1 | 49.43 to 49.44 | 4.94 | 3.88 | 663.0 |
| 2 | 49.92 to 49.93 | 4.89 | 2.44 | 636.0 |
| 3 | 49.84 to 49.87 | 4.62 | 3.69 | 652.0 |
| 4 | 50.23 to 50.23 | 4.80 | 2.49 | 659.7 |
| 5 | 49.76 to 49.77 | 4.74 | 4.24 | 659.1 |
| 6 | 50.79 to 50.82 | 4.70 | 2.48 | 660.6 |
| 7 | 50.85 to 50.88 | 4.82 | 3.07 | 656.5 |
| 8 | 50.01 to 50.04 | 4.58 | 2.12 | 648.4 |
| 9 | 49.98 to 50.00 | 4.73 | 3.04 | 626.9 |
| 10 | 50.47 to 50.49 | 4.62 | 3.59 | 716.7 |
| 11 | 49.77 to 49.77 | 4.74 | 3.51 | 684.2 |
| 12 | 50.62 to 50.65 | 4.55 | 2.62 | 653.8 |
| 13 | 49.99 to 50.01 | 4.63 | 3.23 | 668.2 |
| 14 | 50.39 to 50.43 | 4.76 | 2.40 | 636.4 |
| 15 | 49.94 to 49.97 | 5.00 | 4.10 | 655.3 |
| 16 | 50.02 to 50.04 | 4.68 | 2.86 | 627.7 |
| 17 | 49.88 to 49.89 | 4.91 | 3.24 | 643.2 |
| 18 | 50.05 to 50.06 | 4.78 | 2.68 | 659.8 |
| 19 | 50.44 to 50.45 | 4.79 | 2.54 | 662.7 |
| 20 | 48.88 to 48.90 | 5.07 | 3.03 | 640.3 |

## 10 Crossing corners

From `make crossings KIT=sky130 JOBS=2` (run folder
`build/signoff/crossings_sky130`), converter bench, duty over the 16 codes
in %.

| Crossing | Duty | Spread (ps) | Step (ps) | Supply (uA) |
|---|---|---|---|---|
| ss_cold_lowres | 50.127 to 50.152 | 3.611 | 1.85 | 649.33 |
| ff_cold_highres | 50.028 to 50.035 | 4.029 | 2.962 | 678.84 |
| ff_hot_lowsupply | 49.998 to 50.007 | 8.324 | 4.065 | 611.72 |
| nfast_pslow_cold | 49.999 to 50.011 | 4.359 | 2.531 | 670.24 |
| nslow_pfast_hot | 49.974 to 49.982 | 6.148 | 2.972 | 624.97 |

The tail bench at the same crossings gave a unit deviation sigma of 0.448
to 0.682 % over 40 samples.

## 11 Input duty error

From `dl_input_duty`, converter bench with the input clocks at 49 % and
51 % duty. Duty over the 16 codes in %.

| Corner | 49 % input | 51 % input | Spread at 49 % (ps) | Spread at 51 % (ps) |
|---|---|---|---|---|
| tt | 50.186 to 50.204 | 49.823 to 49.840 | 10.541 | 4.570 |
| ss_cold | 50.395 to 50.406 | 50.054 to 50.065 | 11.759 | 4.221 |
| ss_hot | 50.243 to 50.288 | 49.625 to 49.650 | 13.384 | 6.346 |
| ff_cold | 50.121 to 50.130 | 49.880 to 49.888 | 8.659 | 4.650 |
| nfast_pslow_hot | 50.122 to 50.198 | 49.666 to 49.696 | 11.075 | 5.852 |
| nslow_pfast_cold | 50.171 to 50.182 | 49.877 to 49.888 | 10.061 | 3.980 |

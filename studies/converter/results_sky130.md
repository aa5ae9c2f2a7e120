# Converter structure study, SKY130

## 1 Scope

This study compares the CML-to-CMOS converter structures of the nagphasecells architecture (section 1) on the core's own waveform, on the schematics. Every figure below comes from a committed deck and the signoff command printed above its table, run from the project's root with signoff 1.6c (`signoff --version`). The run folders under build/signoff/ are not kept, and the commands make them again. The converter benches print per-code delays and duties as well, and the tables give their range.

## 2 Decks

The study's files are listed in the following table.

| File | Content |
|---|---|
| studies/converter/sky130.toml | Study configuration, with the interpolator's corners from its limits, the cells and the benches |
| studies/converter/converter_a.spice | Candidate A, hand-written: preamplifier, AC coupling, self-biased inverters |
| studies/converter/converter_c.spice | Candidate C, hand-written: two resistor-loaded gain stages, AC coupling, one mirror-loaded stage, squaring inverters |
| studies/converter/converter_c2.spice | Candidate C2, hand-written: as candidate C, with a stage of three mirrors in place of the mirror-loaded stage |
| studies/converter/converter_short.spice | Chosen converter with its coupling resistors 12.5 um long in place of 160 um, a time constant of about one period, generated |
| studies/converter/converter_one.spice, converter_three.spice, converter_no_loop.spice, converter_three_tail10.spice, converter_four_small.spice, converter_four_tail85.spice | Variants rendered from the project's converter template with size overrides (section 5), generated |
| studies/converter/bench_a.sp, bench_c.sp, bench_c2.sp, bench_short.sp | Main converter bench with the cell changed, generated |
| studies/converter/bench_one.sp, bench_three.sp, bench_no_loop.sp, bench_three_tail10.sp, bench_four_small.sp, bench_four_tail85.sp | Main converter bench with the cell changed to a variant, generated |
| studies/converter/benches.py | Writes the generated files, and with `--check` compares them |
| studies/converter/op.sp | Operating point, stage levels, offset loop bias and 400 MHz gain of the chosen converter, for one to seven gain stages |

The chosen converter is the build's rendered netlist, and its reference runs use the main converter bench unchanged. That netlist has four gain stages with 8.5 um tails and 7.8 um loads, a 10 x 10 um coupling capacitor with 160 um bias resistors, a 16 um replica source resistor and an offset loop. The loop filters the last gain stage's outputs through 320 um res_high_po resistors, 0.35 um wide, into 5 x 5 um NMOS gate capacitors. The filtered levels steer a pair of 2 / 1 um NMOS with a 40 uA tail on the first stage's loads. The size table gives the filter as 300 kOhm into 25 um2, about 60 ns or 24 periods, which lies within the 25 periods that the settling test assumes.

Two earlier versions of the chosen converter are kept for comparison. The following table names them with the chosen converter, and the rest of this report uses these names.

| Version | Offset loop | Netlist SHA-256, first 16 digits | Sections |
|---|---|---|---|
| chosen converter | 5 x 5 um filter capacitors | a73dd60f4e712c96 | 3.1, 3.5, 4 |
| 7 x 7 um filter | 7 x 7 um filter capacitors, about 120 ns | 8663b133b03a0636 | 3.1, 3.5 |
| without offset loop | none | c672e2c62fa2b014 | 3.1, 3.5, 4, 5.3 |

The settling test assumes 25 periods for the 7 x 7 um filter version as well, whose filter is about 48 periods. The netlist without the offset loop is the one that benches.py renders for variant no_loop before renaming it. The variants of the lever trail have no offset loop either, and variants one and no_loop have their figures in section 5.4. The candidates have no latch, so their decks write no latch stage columns and print no set-to-reset difference. Every generated deck keeps the main bench's setup line, so the settling test assumes a slowest time constant of 25 periods for every structure.

The main bench gained an input_duty parameter, set to 0.5, after the runs without the offset loop in section 3.1 had read it, and after the decks run in sections 3.2 to 3.4 and in section 3.5 without the loop had been written from it. The committed bench decks were then written again from the new version, so each differs from the deck that those runs read by that parameter line and by its two clock pulse lines, which give the same pulse width. The main bench's comments changed again after the runs with 7 x 7 um filter capacitors had started and before the runs of the chosen converter, and its other lines did not.

The runs and benches.py read the following files from outside the study, which were not committed at the time (checkout at 8c82147). The first 16 hexadecimal digits of their SHA-256 sums identify the versions read. Where a file has more than one row, each row names the runs that read that version. Each version was the same before the first run that read it and after the last, except the main bench's version 01101695a4b1a377, which is the one read at the start of the runs with 7 x 7 um filter capacitors. benches.py first wrote the variants from version 7e0f56ad599d93f1 of the size table, and `benches.py --check` passes with the versions that the table gives for benches.py.

| File | Read by | SHA-256, first 16 digits |
|---|---|---|
| benches/sky130/converter.sp | runs of section 3.1 without the offset loop, and the decks run in sections 3.2 to 3.4 and in section 3.5 without the loop | 391c78ca540052f3 |
| benches/sky130/converter.sp | runs of section 3.1 with 7 x 7 um filter capacitors, and the deck run in section 3.5 with them | 01101695a4b1a377 |
| benches/sky130/converter.sp | runs of the chosen converter in section 3.1, and benches.py, for the committed bench decks | d1e691eadc4707d7 |
| build/sky130/netlist/converter.spice | runs of sections 3.1 and 4 without the offset loop | c672e2c62fa2b014 |
| build/sky130/netlist/converter.spice | runs of section 3.1 with 7 x 7 um filter capacitors, and benches.py, for the converter_short run with them | 8663b133b03a0636 |
| build/sky130/netlist/converter.spice | runs of the chosen converter in sections 3.1 and 4, and benches.py, for the committed converter_short | a73dd60f4e712c96 |
| build/sky130/netlist/resistor_pair.spice | every run | f4aa56d23f915fd6 |
| signoff/interpolator_sky130.limits.toml | every run, for the corners | e989bf23d79313fe |
| nagphasecells/waveforms/__init__.py | post script | 4e76694519248aec |
| nagphasecells/waveforms/converter.py | post script | 73308bb3ea8c3920 |
| nagphasecells/waveforms/crossings.py | post script | 28d8311ffcbc5c12 |
| nagphasecells/__main__.py | post script | 86a5e27fbf607082 |
| templates/sky130/converter.spice.j2 | benches.py, for the variants | a588f2900e2bb93d |
| sizes/sky130.toml | benches.py, for the variants | 97335d4e5b405a70 |
| nagphasecells/blocks/converter.py | benches.py, for the variants | 88e81f9e319f07ff |
| nagphasecells/netlist.py | benches.py, for the variants | 2395995918b0ec96 |
| nagphasecells/sizes.py | benches.py, for the variants | 14ff142b23598946 |
| nagphasecells/kits.py | benches.py, for the variants | 05fdbd02d1cf7d40 |
| kits/sky130.toml | benches.py, for the variants | cfdc3e48a0ffab50 |

## 3 Converter benches

Each converter bench feeds the structure the core's waveform for all 16 codes and drives the fan-out-of-four load. Its post script, `.venv/bin/python -m nagphasecells post-converter`, gives the following figures. The delay runs from the stimulus's rising zero crossing to the rising mid-supply crossing of out, and the table gives its range over the codes. The spread is the largest minus the smallest delay, and the largest step is taken between adjacent codes, code 15 back to code 0 included. The current is the largest mean supply current over the codes. The converter's stretch rows hold the duty to 47 to 53 %, the spread to 5.9 ps and the step to 3.1 ps.

### 3.1 Chosen converter

The chosen converter's figures on the main bench, for reference, were made at all six corners with the following command.

```
signoff sim studies/converter/sky130.toml converter --schematic -j 2 --out build/signoff/study_converter_loop
```

| Corner | Delay (ps) | Spread (ps) | Largest step (ps, codes) | Duty (%) | Current (uA) | Set minus reset (ps) |
|---|---|---|---|---|---|---|
| tt | 517.35 to 522.06 | 4.713 | 2.623 (0 to 1) | 49.671 to 49.680 | 634.4 | 7.98 to 8.21 |
| ss_cold | 659.92 to 664.50 | 4.589 | 2.640 (0 to 1) | 49.418 to 49.426 | 632.7 | 14.35 to 14.52 |
| ss_hot | 693.93 to 700.86 | 6.933, missed by 1.033 | 3.140 (0 to 1), missed by 0.040 | 49.591 to 49.594 | 604.6 | 10.11 to 10.23 |
| ff_cold | 385.30 to 389.05 | 3.745 | 2.062 (0 to 1) | 49.777 to 49.787 | 662.1 | 5.31 to 5.55 |
| nfast_pslow_hot | 598.56 to 604.50 | 5.949, missed by 0.049 | 2.931 (0 to 1) | 49.612 to 49.615 | 586.7 | 9.63 to 9.69 |
| nslow_pfast_cold | 450.25 to 454.30 | 4.043 | 2.525 (0 to 1) | 49.715 to 49.725 | 687.0 | 6.86 to 7.12 |

The same command, run on the converter with 7 x 7 um filter capacitors (section 2), gave the following figures.

| Corner | Delay (ps) | Spread (ps) | Largest step (ps, codes) | Duty (%) | Current (uA) | Set minus reset (ps) |
|---|---|---|---|---|---|---|
| tt | 520.76 to 525.47 | 4.708 | 2.223 (0 to 1) | 49.669 to 49.683 | 634.4 | 8.06 to 8.21 |
| ss_cold | 663.79 to 668.30 | 4.518 | 2.536 (0 to 1) | 49.417 to 49.429 | 632.7 | 14.36 to 14.51 |
| ss_hot | 696.80 to 703.61 | 6.806, missed by 0.906 | 2.930 (15 to 0) | 49.590 to 49.602 | 604.6 | 10.08 to 10.21 |
| ff_cold | 389.09 to 392.73 | 3.641 | 1.720 (1 to 2) | 49.777 to 49.792 | 662.1 | 5.32 to 5.54 |
| nfast_pslow_hot | 601.13 to 607.01 | 5.876 | 2.760 (0 to 1) | 49.611 to 49.616 | 586.7 | 9.63 to 9.70 |
| nslow_pfast_cold | 454.39 to 458.20 | 3.806 | 2.362 (0 to 1) | 49.713 to 49.725 | 687.0 | 6.86 to 7.10 |

The converter without the offset loop gave the following figures, made on the main bench before its input_duty parameter (section 2) with the following command.

```
signoff sim studies/converter/sky130.toml converter --schematic -j 3 --out build/signoff/study_converter
```

| Corner | Delay (ps) | Spread (ps) | Largest step (ps, codes) | Duty (%) | Current (uA) | Set minus reset (ps) |
|---|---|---|---|---|---|---|
| tt | 504.57 to 508.34 | 3.769 | 1.948 (0 to 1) | 49.671 to 49.680 | 592.7 | 7.99 to 8.21 |
| ss_cold | 641.18 to 645.01 | 3.828 | 2.184 (0 to 1) | 49.420 to 49.428 | 591.5 | 14.28 to 14.48 |
| ss_hot | 669.41 to 675.05 | 5.638 | 2.528 (15 to 0) | 49.591 to 49.602 | 564.6 | 10.06 to 10.18 |
| ff_cold | 380.83 to 383.72 | 2.896 | 1.417 (1 to 2) | 49.774 to 49.786 | 619.5 | 5.34 to 5.63 |
| nfast_pslow_hot | 582.14 to 586.85 | 4.711 | 2.284 (0 to 1) | 49.611 to 49.617 | 547.2 | 9.64 to 9.69 |
| nslow_pfast_cold | 440.37 to 443.57 | 3.197 | 1.896 (0 to 1) | 49.715 to 49.725 | 643.3 | 6.87 to 7.11 |

### 3.2 Candidate A

Candidate A's figures were made with the following command.

```
signoff sim studies/converter/sky130.toml bench_a --schematic --corner ss_cold,tt,ff_cold -j 3 --out build/signoff/study_bench_a
```

| Corner | Delay (ps) | Spread (ps) | Largest step (ps, codes) | Duty (%) | Current (uA) | Set minus reset (ps) |
|---|---|---|---|---|---|---|
| ss_cold | refused, message below | | | | | |
| tt | 498.38 to 536.24 | 37.854 | 11.286 (15 to 0) | 50.471 to 50.566 | 353.4 | no latch |
| ff_cold | 325.13 to 340.41 | 15.277 | 4.982 (1 to 2) | 49.138 to 49.343 | 461.0 | no latch |

At ss_cold the post script refused the run and exited with 1. Its whole message is given below.

```
post-converter: code 0: the delay has not settled: it moved -0.526 ps over the last 4 periods, extrapolated residual 0.848 ps (limit 0.50 ps)
post-converter: code 1: the delay has not settled: it moved +1.480 ps over the last 4 periods, extrapolated residual 1.946 ps (limit 0.50 ps)
post-converter: code 2: the output has no edge between the stimulus edges at 274.8003 ns and 277.3003 ns (next output edge at 1186.3010 ns)
post-converter: code 3: the output has no edge between the stimulus edges at 354.8412 ns and 357.3412 ns (next output edge at 1186.3010 ns)
post-converter: code 4: the output has no edge between the stimulus edges at 434.8817 ns and 437.3817 ns (next output edge at 1186.3010 ns)
post-converter: code 5: the output has no edge between the stimulus edges at 514.9219 ns and 517.4219 ns (next output edge at 1186.3010 ns)
post-converter: code 6: the output has no edge between the stimulus edges at 594.9618 ns and 597.4618 ns (next output edge at 1186.3010 ns)
post-converter: code 7: the output has no edge between the stimulus edges at 675.0013 ns and 677.5013 ns (next output edge at 1186.3010 ns)
post-converter: code 8: the output has no edge between the stimulus edges at 755.0405 ns and 757.5405 ns (next output edge at 1186.3010 ns)
post-converter: code 9: the output has no edge between the stimulus edges at 835.0793 ns and 837.5793 ns (next output edge at 1186.3010 ns)
post-converter: code 10: the output has no edge between the stimulus edges at 915.1178 ns and 917.6178 ns (next output edge at 1186.3010 ns)
post-converter: code 11: the output has no edge between the stimulus edges at 995.1560 ns and 997.6560 ns (next output edge at 1186.3010 ns)
post-converter: code 12: the output has no edge between the stimulus edges at 1075.1939 ns and 1077.6939 ns (next output edge at 1186.3010 ns)
post-converter: code 13: the output has no edge between the stimulus edges at 1155.2314 ns and 1157.7314 ns (next output edge at 1186.3010 ns)
post-converter: code 14: the output has no edge between the stimulus edges at 1235.2687 ns and 1237.7687 ns (next output edge at 1263.7939 ns)
post-converter: code 15: the delay has not settled: it moved -1.355 ps over the last 4 periods, extrapolated residual 2.082 ps (limit 0.50 ps)
```

### 3.3 Candidate C

Candidate C's figures were made with the following command.

```
signoff sim studies/converter/sky130.toml bench_c --schematic --corner ss_cold,tt,ff_cold,nfast_pslow_hot,nslow_pfast_cold -j 3 --out build/signoff/study_bench_c
```

| Corner | Delay (ps) | Spread (ps) | Largest step (ps, codes) | Duty (%) | Current (uA) | Set minus reset (ps) |
|---|---|---|---|---|---|---|
| ss_cold | 428.58 to 438.59 | 10.016 | 5.585 (15 to 0) | 52.484 to 52.947 | 334.3 | no latch |
| tt | 428.62 to 441.25 | 12.620 | 7.321 (15 to 0) | 46.908 to 47.210 | 337.4 | no latch |
| ff_cold | 360.73 to 369.11 | 8.387 | 6.050 (15 to 0) | 43.980 to 44.338 | 356.2 | no latch |
| nfast_pslow_hot | 541.19 to 566.94 | 25.744 | 13.027 (15 to 0) | 42.739 to 43.588 | 310.6 | no latch |
| nslow_pfast_cold | 357.75 to 366.02 | 8.268 | 4.930 (15 to 0) | 48.220 to 48.393 | 367.9 | no latch |

### 3.4 Candidate C2

Candidate C2's figures were made with the following command.

```
signoff sim studies/converter/sky130.toml bench_c2 --schematic --corner ss_cold,tt,ff_cold,nfast_pslow_hot,nslow_pfast_cold -j 3 --out build/signoff/study_bench_c2
```

| Corner | Delay (ps) | Spread (ps) | Largest step (ps, codes) | Duty (%) | Current (uA) | Set minus reset (ps) |
|---|---|---|---|---|---|---|
| ss_cold | 559.19 to 580.00 | 20.812 | 10.397 (15 to 0) | 46.739 to 47.150 | 356.1 | no latch |
| tt | 403.01 to 415.29 | 12.282 | 4.666 (0 to 1) | 51.206 to 51.462 | 366.0 | no latch |
| ff_cold | 257.26 to 269.24 | 11.985 | 5.574 (0 to 1) | 53.165 to 53.540 | 395.1 | no latch |
| nfast_pslow_hot | 481.10 to 497.25 | 16.145 | 5.650 (15 to 0) | 50.657 to 50.890 | 337.3 | no latch |
| nslow_pfast_cold | 332.70 to 343.25 | 10.543 | 4.935 (0 to 1) | 51.838 to 52.115 | 400.2 | no latch |

### 3.5 One-period coupling

The chosen converter with one-period coupling, 12.5 um bias resistors on the 10 x 10 um capacitor, gave the following figures, made with the following command.

```
signoff sim studies/converter/sky130.toml converter_short --schematic --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/signoff/study_short_loop
```

| Corner | Delay (ps) | Spread (ps) | Largest step (ps, codes) | Duty (%) | Current (uA) | Set minus reset (ps) |
|---|---|---|---|---|---|---|
| tt | 486.07 to 490.56 | 4.483 | 2.732 (0 to 1) | 49.670 to 49.680 | 635.3 | 8.00 to 8.23 |
| ss_cold | 635.88 to 640.00 | 4.117 | 2.740 (0 to 1) | 49.417 to 49.424 | 635.3 | 14.38 to 14.57 |
| ss_hot | 662.01 to 667.62 | 5.609 | 2.962 (0 to 1) | 49.589 to 49.594 | 606.0 | 10.13 to 10.26 |
| ff_cold | 353.72 to 358.81 | 5.089 | 3.154 (0 to 1), missed by 0.054 | 49.776 to 49.786 | 662.6 | 5.33 to 5.58 |

The same command, run with 7 x 7 um filter capacitors, gave the following figures.

| Corner | Delay (ps) | Spread (ps) | Largest step (ps, codes) | Duty (%) | Current (uA) | Set minus reset (ps) |
|---|---|---|---|---|---|---|
| tt | 489.02 to 493.32 | 4.298 | 2.801 (0 to 1) | 49.668 to 49.679 | 635.3 | 8.00 to 8.24 |
| ss_cold | 639.08 to 643.09 | 4.013 | 2.567 (0 to 1) | 49.415 to 49.428 | 635.3 | 14.37 to 14.57 |
| ss_hot | 664.23 to 669.92 | 5.690 | 2.813 (0 to 1) | 49.588 to 49.601 | 606.0 | 10.16 to 10.25 |
| ff_cold | 356.89 to 361.67 | 4.781 | 2.887 (0 to 1) | 49.777 to 49.793 | 662.7 | 5.32 to 5.53 |

Without the offset loop, one-period coupling gave the following figures, made with the following command.

```
signoff sim studies/converter/sky130.toml converter_short --schematic --corner tt,ss_cold,ss_hot,ff_cold -j 3 --out build/signoff/study_short
```

| Corner | Delay (ps) | Spread (ps) | Largest step (ps, codes) | Duty (%) | Current (uA) | Set minus reset (ps) |
|---|---|---|---|---|---|---|
| tt | 475.21 to 478.88 | 3.675 | 2.414 (0 to 1) | 49.669 to 49.680 | 593.7 | 8.00 to 8.27 |
| ss_cold | 620.33 to 623.82 | 3.490 | 2.326 (0 to 1) | 49.419 to 49.427 | 594.4 | 14.34 to 14.53 |
| ss_hot | 641.44 to 646.09 | 4.651 | 2.560 (0 to 1) | 49.590 to 49.594 | 566.1 | 10.14 to 10.24 |
| ff_cold | 349.84 to 354.01 | 4.174 | 2.686 (0 to 1) | 49.778 to 49.786 | 620.0 | 5.34 to 5.55 |

Its tt run was repeated on the bench deck that carries the input_duty parameter (section 2), with the following command. Every figure that it printed equals the tt row above.

```
signoff sim studies/converter/sky130.toml converter_short --schematic --corner tt -j 1 --out build/signoff/study_short_tt
```

## 4 Operating point

The operating-point bench drives the chosen converter from the same core replica, with the clocks held at their mean. The tail currents, the filter nodes' common level and difference, the stage_bias and coupled input levels and each gain stage's output common mode come from that operating point. The offset tail current is that of Xoffset_tail, and the filter difference is filter_p minus filter_n. The gains are the magnitudes at 400 MHz of each gain stage's differential output, and of the coupled inputs, over a differential source in series with the core nodes. The set and reset stage output levels are the least and greatest values over the last of eight periods of code 0 (largest swing), and over the last of eight more periods of code 8 (smallest swing), with the clocks running.

The deck finds the gain stages itself. Each of the outputs gain0_p to gain7_p has a 1 TOhm probe to -1 V, so a stage that the converter lacks reads -1 V, and the stages are counted up to the first such output and printed as gain_stages. A converter with no stage, or with a stage on the last probe, prints an error line, which fails the run. A stage that is present gives its probe less than 3 pA. A converter without the offset loop has no offset tail and no filter nodes, and the error lines that ngspice prints for them fail the run, as a run of the deck with the loop's seven lines taken out of the converter showed at tt. The figures at all six corners were made with the following command.

```
signoff sim studies/converter/sky130.toml op --schematic -j 2 --out build/signoff/study_op_loop
```

| Figure | tt | ss_cold | ss_hot | ff_cold | nfast_pslow_hot | nslow_pfast_cold |
|---|---|---|---|---|---|---|
| op.gain_stages | 4 | 4 | 4 | 4 | 4 | 4 |
| op.gain0_tail_ua | 99.9 | 104.2 | 95.4 | 104.1 | 91.0 | 109.6 |
| op.gain1_tail_ua | 98.6 | 101.6 | 93.3 | 102.9 | 89.7 | 108.0 |
| op.gain2_tail_ua | 99.5 | 103.4 | 94.9 | 103.7 | 90.7 | 109.0 |
| op.gain3_tail_ua | 99.5 | 103.3 | 94.9 | 103.7 | 90.7 | 109.0 |
| op.stage_set_tail_ua | 40.1 | 40.9 | 40.3 | 39.7 | 38.6 | 41.7 |
| op.stage_reset_tail_ua | 40.1 | 40.9 | 40.3 | 39.7 | 38.6 | 41.7 |
| op.replica_ua | 18.3 | 16.4 | 17.6 | 18.9 | 17.8 | 18.7 |
| op.offset_tail_ua | 42.5 | 42.5 | 41.3 | 43.4 | 40.5 | 44.6 |
| op.filter_common_v | 1.591 | 1.383 | 1.385 | 1.796 | 1.419 | 1.757 |
| op.filter_difference_mv | -2.7e-5 | -2.0e-5 | -3.2e-5 | -2.3e-5 | -3.2e-5 | -2.2e-5 |
| op.stage_bias_v | 1.119 | 1.173 | 1.154 | 1.071 | 1.041 | 1.198 |
| op.couple_p_v | 1.119 | 1.173 | 1.154 | 1.071 | 1.041 | 1.198 |
| op.couple_n_v | 1.119 | 1.173 | 1.154 | 1.071 | 1.041 | 1.198 |
| op.gain0_common_v | 1.501 | 1.284 | 1.281 | 1.718 | 1.329 | 1.665 |
| op.gain1_common_v | 1.593 | 1.387 | 1.388 | 1.797 | 1.421 | 1.759 |
| op.gain2_common_v | 1.591 | 1.383 | 1.385 | 1.796 | 1.419 | 1.757 |
| op.gain3_common_v | 1.591 | 1.383 | 1.385 | 1.796 | 1.419 | 1.757 |
| op.gain0_ac_gain | 2.41 | 3.06 | 2.45 | 2.44 | 2.06 | 2.76 |
| op.gain1_ac_gain | 5.88 | 9.13 | 5.90 | 6.28 | 4.27 | 7.75 |
| op.gain2_ac_gain | 14.22 | 27.16 | 14.29 | 15.80 | 8.83 | 21.41 |
| op.gain3_ac_gain | 32.57 | 76.21 | 32.07 | 38.17 | 17.24 | 56.23 |
| op.couple_ac_gain | 30.44 | 71.43 | 30.08 | 35.45 | 16.12 | 52.43 |
| op.stage_set_low_code0_v | 0.181 | 0.107 | 0.188 | 0.180 | 0.208 | 0.154 |
| op.stage_set_high_code0_v | 1.801 | 1.625 | 1.620 | 1.982 | 1.617 | 1.985 |
| op.stage_reset_low_code0_v | 0.181 | 0.107 | 0.187 | 0.179 | 0.208 | 0.153 |
| op.stage_reset_high_code0_v | 1.801 | 1.625 | 1.620 | 1.982 | 1.617 | 1.985 |
| op.stage_set_low_code8_v | 0.183 | 0.107 | 0.198 | 0.179 | 0.232 | 0.153 |
| op.stage_set_high_code8_v | 1.801 | 1.625 | 1.620 | 1.982 | 1.612 | 1.985 |
| op.stage_reset_low_code8_v | 0.183 | 0.107 | 0.198 | 0.179 | 0.232 | 0.154 |
| op.stage_reset_high_code8_v | 1.801 | 1.625 | 1.620 | 1.982 | 1.612 | 1.985 |

The following table compares the figures that the offset loop moves most with those of the converter without it. The latter come from the same deck before its offset loop lines were added, made with `signoff sim studies/converter/sky130.toml op --schematic -j 3 --out build/signoff/study_op`.

| Figure | Version | tt | ss_cold | ss_hot | ff_cold | nfast_pslow_hot | nslow_pfast_cold |
|---|---|---|---|---|---|---|---|
| op.gain0_common_v | chosen converter | 1.501 | 1.284 | 1.281 | 1.718 | 1.329 | 1.665 |
| op.gain0_common_v | without offset loop | 1.590 | 1.381 | 1.383 | 1.795 | 1.418 | 1.756 |
| op.gain1_tail_ua | chosen converter | 98.6 | 101.6 | 93.3 | 102.9 | 89.7 | 108.0 |
| op.gain1_tail_ua | without offset loop | 99.5 | 103.3 | 94.8 | 103.7 | 90.7 | 109.0 |
| op.gain0_ac_gain | chosen converter | 2.41 | 3.06 | 2.45 | 2.44 | 2.06 | 2.76 |
| op.gain0_ac_gain | without offset loop | 2.41 | 2.98 | 2.44 | 2.48 | 2.07 | 2.74 |
| op.couple_ac_gain | chosen converter | 30.44 | 71.43 | 30.08 | 35.45 | 16.12 | 52.43 |
| op.couple_ac_gain | without offset loop | 30.88 | 71.17 | 31.02 | 35.75 | 16.56 | 52.38 |
| op.stage_set_low_code8_v | chosen converter | 0.183 | 0.107 | 0.198 | 0.179 | 0.232 | 0.153 |
| op.stage_set_low_code8_v | without offset loop | 0.175 | 0.094 | 0.188 | 0.174 | 0.229 | 0.145 |

## 5 Lever trail

The lever trail leads from the previous three-stage converter to the chosen one, on the project's own converter template. For each variant, benches.py renders templates/sky130/converter.spice.j2 with the size table's [converter] groups, leaves out the offset loop group, sets the overrides of the following table and renames the subcircuit to converter_NAME. Each variant's netlist lists its overrides below its banner, and every size not listed is the chosen converter's.

| Variant | Gain stages | Tail width (um) | Load length (um) | Coupling capacitor (um) | Bias resistors (um) | Replica resistor (um) |
|---|---|---|---|---|---|---|
| three | 3 | 7.0 | 9.5 | 7 x 7 | 320 | 12 |
| three_tail10 | 3 | 10.0 | 6.5 | 7 x 7 | 320 | 12 |
| four_small | 4 | 7.0 | 9.5 | 7 x 7 | 320 | 12 |
| four_tail85 | 4 | 8.5 | 7.8 | 7 x 7 | 320 | 12 |
| chosen converter | 4 | 8.5 | 7.8 | 10 x 10 | 160 | 16 |

The chosen converter also carries the offset loop of section 2, which no variant has.

### 5.1 Previous converter

Variant three is the previous chosen converter. Its figures at all six corners were made with the following command.

```
signoff sim studies/converter/sky130.toml converter_three --schematic -j 3 --out build/signoff/study_three
```

| Corner | Delay (ps) | Spread (ps) | Largest step (ps, codes) | Duty (%) | Current (uA) | Set minus reset (ps) |
|---|---|---|---|---|---|---|
| tt | 527.54 to 533.47 | 5.931 | 2.423 (0 to 1) | 49.668 to 49.678 | 437.6 | 8.01 to 8.24 |
| ss_cold | 679.85 to 686.19 | 6.343 | 3.636 (15 to 0) | 49.373 to 49.386 | 426.9 | 15.32 to 15.52 |
| ss_hot | 711.38 to 720.75 | 9.366 | 4.886 (15 to 0) | 49.576 to 49.587 | 416.3 | 10.45 to 10.57 |
| ff_cold | 382.92 to 387.87 | 4.947 | 2.276 (1 to 2) | 49.791 to 49.800 | 459.1 | 4.98 to 5.21 |
| nfast_pslow_hot | 602.61 to 610.09 | 7.482 | 3.278 (0 to 1) | 49.615 to 49.622 | 406.5 | 9.44 to 9.54 |
| nslow_pfast_cold | 458.76 to 463.73 | 4.967 | 2.351 (0 to 1) | 49.711 to 49.727 | 471.8 | 6.81 to 7.16 |

At ss_cold, tt, ff_cold, nfast_pslow_hot and nslow_pfast_cold, the corners at which the previous revision of this report ran the three-stage converter on its build netlist (SHA-256 e1bd658d9025c830), variant three gives the same figures to every printed digit.

### 5.2 Variants at the hot corners

The other variants' figures at the two hot corners were made with the following command.

```
signoff sim studies/converter/sky130.toml converter_three_tail10 converter_four_small converter_four_tail85 --schematic --corner ss_hot,nfast_pslow_hot -j 3 --out build/signoff/study_levers
```

| Variant | Corner | Delay (ps) | Spread (ps) | Largest step (ps, codes) | Duty (%) | Current (uA) | Set minus reset (ps) |
|---|---|---|---|---|---|---|---|
| three_tail10 | ss_hot | 673.63 to 680.16 | 6.526 | 4.270 (15 to 0) | 49.572 to 49.586 | 518.3 | 10.48 to 10.64 |
| three_tail10 | nfast_pslow_hot | 566.44 to 572.25 | 5.811 | 2.728 (0 to 1) | 49.619 to 49.627 | 502.3 | 9.35 to 9.44 |
| four_small | ss_hot | 716.14 to 723.62 | 7.486 | 3.190 (15 to 0) | 49.588 to 49.596 | 492.0 | 10.17 to 10.28 |
| four_small | nfast_pslow_hot | 620.08 to 626.66 | 6.586 | 3.028 (0 to 1) | 49.609 to 49.617 | 479.2 | 9.63 to 9.74 |
| four_tail85 | ss_hot | 685.92 to 691.92 | 5.993 | 2.650 (15 to 0) | 49.587 to 49.598 | 559.6 | 10.16 to 10.29 |
| four_tail85 | nfast_pslow_hot | 594.16 to 599.45 | 5.283 | 2.554 (0 to 1) | 49.610 to 49.616 | 543.0 | 9.65 to 9.72 |

### 5.3 Spread and step along the trail

The following table gathers the spread and step at the two hot corners along the trail, with the figures of section 3.1 for the converter without the offset loop and for the chosen converter. A figure over its row's limit, 5.9 ps for the spread and 3.1 ps for the step, is given with the amount by which it misses.

| Converter | ss_hot spread (ps) | ss_hot step (ps) | nfast_pslow_hot spread (ps) | nfast_pslow_hot step (ps) | ss_hot current (uA) |
|---|---|---|---|---|---|
| three | 9.366, missed by 3.466 | 4.886, missed by 1.786 | 7.482, missed by 1.582 | 3.278, missed by 0.178 | 416.3 |
| three_tail10 | 6.526, missed by 0.626 | 4.270, missed by 1.170 | 5.811 | 2.728 | 518.3 |
| four_small | 7.486, missed by 1.586 | 3.190, missed by 0.090 | 6.586, missed by 0.686 | 3.028 | 492.0 |
| four_tail85 | 5.993, missed by 0.093 | 2.650 | 5.283 | 2.554 | 559.6 |
| without offset loop | 5.638 | 2.528 | 4.711 | 2.284 | 564.6 |
| 7 x 7 um filter | 6.806, missed by 0.906 | 2.930 | 5.876 | 2.760 | 604.6 |
| chosen converter | 6.933, missed by 1.033 | 3.140, missed by 0.040 | 5.949, missed by 0.049 | 2.931 | 604.6 |

### 5.4 Named structure, input duty error, mismatch and crossings

These runs were made after the sections above, on the same committed decks, sizes and netlists as the chosen converter of section 3.1 (5 x 5 um filter capacitors). Variant one is the plan's named latch structure, one preamplifier of 160 uA with 6 kOhm loads (gain.stages 1, gain.tail_w_um 16.0, gain.load_l_um 11.6 over the previous converter's sizes). Variant no_loop is the chosen sizes without the offset loop.

```
signoff sim studies/converter/sky130.toml converter_one --schematic --corner ss_cold,tt,ff_cold -j 2 --out build/signoff/study_one
```

| Corner | Delay (ps) | Spread (ps) | Largest step (ps, codes) | Duty (%) | Current (uA) | Set minus reset (ps) |
|---|---|---|---|---|---|---|
| ss_cold | 792.23 to 834.22 | 41.997 | 19.439 (15 to 0) | 49.436 to 49.446 | 374.6 | 13.79 to 14.05 |
| tt | 501.57 to 510.34 | 8.768 | 3.445 (15 to 0) | 49.673 to 49.688 | 382.6 | 7.96 to 8.18 |
| ff_cold | 283.57 to 298.79 | 15.217 | 8.333 (0 to 1) | 49.749 to 49.768 | 406.4 | 6.04 to 6.27 |

Variant one misses the spread row at all three corners, at ss_cold by 36.097 ps, and the step row at all three.

The input duty error runs step the main bench's input_duty parameter:

```
signoff sim studies/converter/sky130.toml converter_no_loop --schematic --corner tt -j 2 --at input_duty=0.49,0.51 --out build/signoff/study_no_loop
signoff sim signoff/interpolator_sky130.toml converter --schematic -j 3 --at input_duty=0.49,0.51 --out build/signoff/final_duty
```

| Converter | Corner | Duty at 49 % input (%) | Duty at 51 % input (%) |
|---|---|---|---|
| no_loop | tt | 54.242 to 54.577 | 44.773 to 45.109 |
| chosen | tt | 51.157 to 51.317 | 48.030 to 48.194 |
| chosen | ss_cold | 51.163 to 51.242 | 47.600 to 47.681 |
| chosen | ss_hot | 51.085 to 51.357 | 47.828 to 48.101 |
| chosen | ff_cold | 51.355 to 51.441 | 48.127 to 48.214 |
| chosen | nfast_pslow_hot | 50.547 to 50.961 | 48.267 to 48.679 |
| chosen | nslow_pfast_cold | 51.346 to 51.415 | 48.022 to 48.087 |

Every run settled. At an input duty error the stimulus is no longer symmetric, and the spread and step, which these runs also print (4.4 to 12.4 ps and 3.3 to 11.6 ps), are not judged there. A run of the same command on the 7 x 7 um filter version, whose folder the run above replaced, was refused by the post script at every corner and input duty because a code had not settled.

The mismatch run takes 20 fixed-seed samples of the chosen converter at tt:

```
signoff sim signoff/interpolator_sky130.toml converter --schematic -j 3 --corner tt --samples 20 --out build/signoff/final_mc
```

Over the 20 samples and 16 codes the duty spans 45.176 to 56.049 % (sigma 2.64 %), the spread 3.923 to 11.548 ps, the step 1.979 to 7.06 ps and the supply current 616.37 to 696.85 uA. Every sample settled. The same command was run again after the settling check was extended to the delay and duty of every period of the last spacing, with v(vdd) added to the wave table, and gave the same ranges and sigmas, with every sample settled under the extended check.

The crossing corners of signoff/crossings_sky130.toml were run with `make crossings KIT=sky130 JOBS=3` (the tail and converter benches, on the schematic, into build/signoff/crossings_sky130):

| Crossing | Spread (ps) | Step (ps) | Duty (%) | Current (uA) |
|---|---|---|---|---|
| ss_cold_lowres | 3.486 | 1.748 | 49.379 to 49.391 | 632.8 |
| ff_cold_highres | 3.747 | 2.957 | 49.780 to 49.787 | 661.8 |
| ff_hot_lowsupply | 7.709 | 3.840 | 50.072 to 50.080 | 596.1 |
| nfast_pslow_cold | 3.892 | 2.714 | 49.419 to 49.433 | 651.6 |
| nslow_pfast_hot | 6.256 | 2.786 | 49.980 to 49.984 | 611.2 |

The spread row is missed at ff_hot_lowsupply by 1.809 ps and at nslow_pfast_hot by 0.356 ps, and the step row at ff_hot_lowsupply by 0.740 ps.

## 6 Findings

The chosen converter holds its duty within 49.42 to 49.79 % at all six corners, and the one-period variant within 49.42 to 49.79 % at its four, as both did without the offset loop. For every code at every corner of the chosen converter's runs in sections 3.1 and 3.5, the duty's shortfall from 50 %, taken as a time over the 2.5 ns period, equals the set-minus-reset difference to within 0.07 ps. The set and reset stages therefore rise half a period apart to within 0.07 ps, and the remaining shortfall of 0.21 to 0.58 % arises in the latch paths after them, outside the loop. The benches of sections 3.1 and 3.5 drive an input duty of 0.5 into schematics without mismatch, so they show what the loop costs. Section 5.4 shows what it corrects: at tt it takes the duty at 51 % input from 44.77 to 45.11 % without the loop to 48.03 to 48.19 % with it, and over mismatch it leaves 45.18 to 56.05 %. Every variant of the lever trail stays within 49.37 to 49.80 %. Candidate C's duty moves from 52.95 % at ss_cold to 42.74 % at nfast_pslow_hot, and misses 47 % at tt, ff_cold and nfast_pslow_hot. Candidate C2 stays within 46.74 to 53.54 %, and misses the row at ss_cold and ff_cold. Candidate A's output stops toggling at ss_cold, and its spread is 37.9 ps at tt.

The chosen converter misses the spread row at ss_hot by 1.033 ps (6.933 ps) and at nfast_pslow_hot by 0.049 ps (5.949 ps), and the step row at ss_hot by 0.040 ps (3.140 ps). At the other four corners it meets both rows, with a spread of 3.75 to 4.71 ps and a step of 2.06 to 2.64 ps. Against the converter without the offset loop, the loop raises the spread by 0.76 to 1.30 ps and the step by 0.46 to 0.68 ps at every corner, lengthens the least delay by 4.5 to 24.5 ps, and adds 39.5 to 43.7 uA to the largest supply current. Without the loop the converter met both rows at all six corners. With 7 x 7 um filter capacitors, it misses the spread row at ss_hot by 0.906 ps (6.806 ps) and meets every other row, with the ss_hot step at 2.930 ps and the nfast_pslow_hot spread at 5.876 ps.

Against variant three, the previous converter, the chosen converter's least delay is 4.1 to 19.9 ps shorter at five corners and 2.4 ps longer at ff_cold, and its largest supply current is 586.7 to 687.0 uA in place of 406.5 to 471.8 uA. Variant three misses the spread row at ss_hot by 3.466 ps, at nfast_pslow_hot by 1.582 ps, at ss_cold by 0.443 ps and at tt by 0.031 ps, and the step row at ss_hot by 1.786 ps, at ss_cold by 0.536 ps and at nfast_pslow_hot by 0.178 ps.

With the offset loop, one-period coupling shortens the least delay by 24.0 to 31.9 ps and meets the spread row at its four corners, at ss_hot with 5.609 ps. It misses the step row at ff_cold by 0.054 ps (3.154 ps) and meets it at the other three. It lowers the spread at tt, ss_cold and ss_hot, at ss_hot from 6.93 to 5.61 ps, and raises it at ff_cold from 3.75 to 5.09 ps. It raises the step at tt, ss_cold and ff_cold, at ff_cold from 2.06 to 3.15 ps, and lowers it at ss_hot from 3.14 to 2.96 ps. With 7 x 7 um filter capacitors, and without the loop, one-period coupling met both rows at its four corners.

Along the lever trail, neither the fourth stage alone nor the wider tails with shorter loads alone meet the rows at ss_hot. The fourth stage (four_small) brings the ss_hot step from 4.886 to 3.190 ps, and the wider tails (three_tail10) bring the ss_hot spread from 9.366 to 6.526 ps. Both together (four_tail85) meet every row at the hot corners but the ss_hot spread, which they miss by 0.093 ps. The 10 x 10 um capacitor with 160 um resistors and the 16 um replica resistor, which the converter without the offset loop adds to four_tail85, lower the spread to 5.638 ps at ss_hot and to 4.711 ps at nfast_pslow_hot. No variant separates those two changes, so the study does not show which of them lowers the spread. The offset loop then raises the ss_hot spread past its limit again, to 6.933 ps with 5 x 5 um filter capacitors and to 6.806 ps with 7 x 7 um ones.

At the operating point the gain tails carry 89.7 to 109.6 uA, the stage tails 38.6 to 41.7 uA and the offset tail 40.5 to 44.6 uA. The offset pair's current lowers the first stage's output common mode by 0.077 to 0.102 V against the converter without the loop, and the next stage's tail, whose drain follows that level down, carries 0.8 to 1.7 uA less. The filter nodes sit at the last stage's common mode, 1.383 to 1.796 V, and differ by less than 0.1 uV at every corner. The coupled inputs sit at stage_bias, 1.041 to 1.198 V, at every corner. The gain from the core nodes to the coupled inputs at 400 MHz is 16.1 at nfast_pslow_hot to 71.4 at ss_cold, within 0.94 of its value without the loop. The stage outputs swing from 0.107 to 0.232 V up to within 9 mV of the supply at both codes.

# cdc datasheet

The capacitance-to-digital converter is built one cell at a time. This sheet gives what has been measured on the cells drawn so far. The rows of the specification that no cell meets yet stand in `signoff/pending`.

## Capacitive DAC

The differential DAC with its element drivers and attenuation capacitors, after "Low Power Versatile All-Dynamic Sensor Interfaces", section 4.2.5. `doc/cdac.md` describes it and gives the extracted capacitance of every element.

| quantity | value | run |
|---|---|---|
| area | 29,993 um2, 331.6 x 90.5 um | `signoff run signoff/cdc.toml`, lvs |
| half-scale step at 4x to a quarter LSB, slow_hot | 4.89 ns, 237.5 LSB | `tests/test_cdac.py`, `benches/review/dac_settling.sp` |
| the same by hand, one pole of the sized time constant | 3.96 ns | `tests/test_cdac.py` |

### Linearity

The linearity bench reads the weight of every element of the extracted cell at 4x, and the post script builds DNL, INL against the end points and the folded CDS INL from them (`doc/cdac.md`, Linearity). Each figure is the largest magnitude over the codes. The tt column is the worst of the 30 mismatch samples that the specification's rows judge, and the extremes are nominal, as our own rows judge them.

Runs: `make linearity` for tt, and `signoff sim signoff/cdc.toml linearity --corner C --samples 30` for the extremes, which runs the nominal cell beside the samples, all on the sources of 2b7a8d9.

| figure | limit | tt, worst of 30 samples | slow_hot | fast_cold |
|---|---|---|---|---|
| DNL | 0.5 LSB | 0.3207 LSB, sample 14 | 0.0381 LSB, code 139 | 0.1949 LSB, code 119 |
| INL | 1 LSB | 0.2983 LSB, sample 28 | 0.0509 LSB, code 124 | 0.1925 LSB, code 1016 |
| folded CDS INL | 1 LSB | 0.1782 LSB, sample 10 | 0.0380 LSB, code 125 | 0.1474 LSB, code 7 |
| LSB on the top plates | | 544.4 uV nominal | 489.2 uV | 599.9 uV |

Without mismatch, tt gives a DNL of 0.0855 LSB at code 247, an INL of 0.0812 LSB and a CDS INL of 0.0538 LSB. The samples at the extremes come from the same runs, outside CI:

| figure | slow_hot, worst of 30 | fast_cold, worst of 30 |
|---|---|---|
| DNL | 0.2579 LSB, sample 6 | 0.4415 LSB, sample 14 |
| INL | 0.2994 LSB, sample 28 | 0.3718 LSB, sample 28 |
| folded CDS INL | 0.1544 LSB, sample 4 | 0.2697 LSB, sample 10 |

At the 14 crossings of the ranges that the Crossings table of the comparator lists, all at 1.08 V, the nominal cell gives the same figures at every process and temperature of one MIM corner: a DNL of 0.0383 LSB, an INL of 0.0515 LSB and a CDS INL of 0.0386 LSB at most with wcs, and 0.1950, 0.1926 and 0.1475 LSB with bcs. Every element's falling step repeated its rising one within the post script's 0.01 LSB, so the slots settled, and the figures follow the MIM corner alone. Run: `signoff sim` with the linearity bench added to a copy of `signoff/crossings.toml`, without samples, on the sources of 2b7a8d9.

The plots below are the worst tt samples of the `make linearity` run on 2b7a8d9, with the limits dashed. In the DNL, the unit columns' ends show at every code 8k - 1, B6 against the bits below it at the codes 128k + 63, and the mismatch of the thermometer elements at the codes 128k - 1, where sample 14 has its worst, -0.3207 LSB at code 255.

![DNL of tt sample 14](linearity_dnl.png)

![INL of tt sample 28](linearity_inl.png)

![Folded CDS INL of tt sample 10](linearity_cds_inl.png)

## Comparator

The comparator of the SAR converter, after "Low Power Versatile All-Dynamic Sensor Interfaces", section 4.2.5: an integrating preamplifier with a PMOS input pair and a current-limited tail, and a latch with a ready output. `doc/comparator.md` describes it and its benches.

### Noise

The noise is the probit sigma of the decisions within the 18 ns window on the extracted comparator at the lowest 4x common mode, in LSB of 2 VDD / 4096, with the inputs from ideal sources (`doc/comparator.md`, Noise bench). Each figure has its batch-means error across transients beside it, and the binomial error of the fit after it.

| corner | full form, 2016 decisions | CI, short form | predicted | fitted mean, full form | noiseless offset |
|---|---|---|---|---|---|
| tt | 0.0948 +- 0.0030 (0.0030) LSB | 0.0899 +- 0.0081 (0.0081) LSB, 252 decisions | 0.1040 LSB | -0.140 LSB | -0.142 LSB |
| slow_hot | 0.1381 +- 0.0043 (0.0045) LSB, and 0.1231 +- 0.0037 LSB in a second run | 0.1330 +- 0.0093 (0.0098) LSB, 378 decisions | 0.1335 LSB | -0.174 LSB | -0.176 LSB |
| fast_cold | 0.0676 +- 0.0021 (0.0021) LSB | 0.0713 +- 0.0059 (0.0062) LSB, 252 decisions | 0.0864 LSB | -0.148 LSB | -0.144 LSB |

Runs. Full form: `make noise` on d7eaee5, 336 transients of six decisions at each corner, 36 to 37 minutes a corner, and a second `signoff sim signoff/noise.toml noise --corner slow_hot` on the same tree. CI: `bash .ci/run` of d7eaee5 on two cores (`doc/ci.md`). The predicted sigma, from which the deck places its levels, and the noiseless offset are the bench's own. The two full forms at slow_hot differ by 2.6 times their errors combined, and pooled they give 0.1306 +- 0.0028 LSB.

The bench keeps the low-frequency noise that CDS passes through the length of its transients, by the constant part that ngspice's 1/f generator gives each transient, and adds no shift of its own (`doc/comparator.md`, Low frequency).

Short form outside CI. Run: `signoff sim signoff/cdc.toml noise --corner NAME` on d7eaee5, 20 runs at tt and 10 at slow_hot, up to eight side by side. The ratios are to the full form of `make noise`.

| run | tt | ratio to the full form | slow_hot | ratio to the full form |
|---|---|---|---|---|
| 1 | 0.0919 +- 0.0087 (0.0083) | 0.97 | 0.1313 +- 0.0109 (0.0097) | 0.95 |
| 2 | 0.1096 +- 0.0097 (0.0101) | 1.16 | 0.1052 +- 0.0074 (0.0075) | 0.76 |
| 3 | 0.0938 +- 0.0081 (0.0083) | 0.99 | 0.1074 +- 0.0074 (0.0076) | 0.78 |
| 4 | 0.0883 +- 0.0077 (0.0077) | 0.93 | 0.1228 +- 0.0094 (0.0089) | 0.89 |
| 5 | 0.0906 +- 0.0075 (0.0082) | 0.96 | 0.1179 +- 0.0077 (0.0085) | 0.85 |
| 6 | 0.0939 +- 0.0082 (0.0083) | 0.99 | 0.1271 +- 0.0092 (0.0092) | 0.92 |
| 7 | 0.0891 +- 0.0069 (0.0078) | 0.94 | 0.1510 +- 0.0103 (0.0117) | 1.09 |
| 8 | 0.0927 +- 0.0093 (0.0085) | 0.98 | 0.1329 +- 0.0079 (0.0099) | 0.96 |
| 9 | 0.0905 +- 0.0079 (0.0079) | 0.95 | 0.1283 +- 0.0102 (0.0093) | 0.93 |
| 10 | 0.0930 +- 0.0074 (0.0082) | 0.98 | 0.1204 +- 0.0084 (0.0086) | 0.87 |
| 11 | 0.1005 +- 0.0094 (0.0090) | 1.06 |  |  |
| 12 | 0.1034 +- 0.0110 (0.0095) | 1.09 |  |  |
| 13 | 0.0861 +- 0.0062 (0.0076) | 0.91 |  |  |
| 14 | 0.1038 +- 0.0080 (0.0095) | 1.09 |  |  |
| 15 | 0.0778 +- 0.0073 (0.0068) | 0.82 |  |  |
| 16 | 0.1020 +- 0.0087 (0.0092) | 1.08 |  |  |
| 17 | 0.1024 +- 0.0090 (0.0092) | 1.08 |  |  |
| 18 | 0.0931 +- 0.0062 (0.0082) | 0.98 |  |  |
| 19 | 0.0943 +- 0.0084 (0.0083) | 0.99 |  |  |
| 20 | 0.1018 +- 0.0108 (0.0092) | 1.07 |  |  |

At tt the 20 runs give 0.0949 LSB on average, 0.0075 LSB rms about it, and all lie within 0.82 to 1.16 of the full form. Their median batch-means error, 0.0082 LSB, matches that spread. At slow_hot the 10 runs give 0.1244 LSB on average, 0.0132 LSB rms about it, against a median batch-means error of 0.0088 LSB. Two of them, 0.1052 and 0.1074 LSB, lie 24 and 22 % below the first full form, and against the pooled full forms all ten lie within 0.81 to 1.16. At slow_hot separate runs thus spread about 1.5 times what each run's errors allow, as the two full forms do, and we have not found why (`signoff/pending`, weak:noise:short_form). Fourteen runs with the 1/f part off spread 0.0103 LSB rms about 0.1141 LSB, 1.3 times their median error of 0.0082 LSB (`signoff sim` of a copy of the deck with `flicker_scale` at 0, d7eaee5).

The specification's noise row is 0.3 LSB rms. The bench drives the preamplifier's noise only. With the sizing's latch noise of 33.7 uV at slow_hot added in quadrature, the first full form's 0.1381 LSB becomes 0.152 LSB. The pair's gate resistance, which no bench simulates, would add about 5 % more (`doc/comparator.md`, Gate resistance). The largest figure above, 0.151 LSB in short-form run 7 at slow_hot, keeps 0.149 LSB to the row.

The starved_tail fault of `signoff/cdc.toml` fails the row at every corner with the fixed 1 LSB. In the CI of d7eaee5 its offset search found no balance at tt and slow_hot, and at fast_cold its first 12 decisions all missed the window.

The resolve times and energies of a decision come from the offset bench below, on the DAC's top plates.

### Offset

Run: `signoff run signoff/cdc.toml` in the CI run of 2b7a8d9, bench `offset` (`benches/offset.sp`) on the extracted comparator and cdac, step cap 25 ps. The bench bisects for the balance point with the inputs sampled onto the top plates of the extracted cdac, HOLD falling before CLK rises as in a conversion (`doc/comparator.md`, Offset bench). Offsets are in LSB of 2 VDD / 4096 at the corner's supply, on both loads, and our own rows hold them within -1 and +1 LSB. The resolve time is the slower of two noiseless decisions 0.1 LSB either side of the offset, and our own rows hold it within 9 ns, half the window. The energy is the larger VDDA energy of the two, from the CLK edge to the end of the 6 ns reset that follows.

| corner | load | common mode | offset | resolve time | energy a decision |
|---|---|---|---|---|---|
| tt | 4x | lowest 4x, 0.140 V | -0.129 LSB | 1.88 ns | 2.19 pJ |
| tt | 4x | highest 1x, 0.535 V | -0.090 LSB | 2.65 ns | 1.98 pJ |
| tt | 1x | lowest 4x, 0.140 V | -0.137 LSB | 1.90 ns | 2.18 pJ |
| tt | 1x | highest 1x, 0.535 V | -0.090 LSB | 2.75 ns | 1.94 pJ |
| slow_hot | 4x | lowest 4x, 0.126 V | -0.145 LSB | 3.14 ns | 1.91 pJ |
| slow_hot | 4x | highest 1x, 0.481 V | -0.113 LSB | 4.42 ns | 1.70 pJ |
| slow_hot | 1x | lowest 4x, 0.126 V | -0.152 LSB | 3.15 ns | 1.90 pJ |
| slow_hot | 1x | highest 1x, 0.481 V | -0.113 LSB | 4.56 ns | 1.68 pJ |
| slow_hot at -40 C | 4x | lowest 4x, 0.126 V | -0.090 LSB | 3.41 ns | 2.24 pJ |
| slow_hot at -40 C | 4x | highest 1x, 0.481 V | -0.051 LSB | 6.49 ns | 1.69 pJ |
| slow_hot at -40 C | 1x | lowest 4x, 0.126 V | -0.098 LSB | 3.45 ns | 2.23 pJ |
| slow_hot at -40 C | 1x | highest 1x, 0.481 V | -0.051 LSB | 7.22 ns | 1.62 pJ |
| fast_cold | 4x | lowest 4x, 0.154 V | -0.121 LSB | 1.18 ns | 2.50 pJ |
| fast_cold | 4x | highest 1x, 0.588 V | -0.082 LSB | 1.60 ns | 2.31 pJ |
| fast_cold | 1x | lowest 4x, 0.154 V | -0.129 LSB | 1.19 ns | 2.49 pJ |
| fast_cold | 1x | highest 1x, 0.588 V | -0.082 LSB | 1.65 ns | 2.27 pJ |

The bisection ends within 0.004 LSB, so the figures come in steps of 0.0078 LSB. The 1x load balances within 0.008 LSB of the 4x load at each corner and common mode.

Notes. With the pair in 56 fingers and the latch drive in five, in the CI run of 896e481 on the deck that held CLK high for three windows, the offsets were 0 to 0.024 LSB less negative, the resolve times 5 to 7 % longer (7.75 ns at the slow-cold crossing) and the energies about 4 % larger (2.28, 1.98 and 2.60 pJ at tt, slow_hot and fast_cold, 4x, lowest 4x common mode). The energies of the two decks differ by under 0.4 % on one drawing (`doc/comparator.md`, Offset bench).

Halving the step cap to 12.5 ps left every offset to the last digit, the resolve times within 0.45 % and the energies within 0.6 % (`signoff sim` of a copy of the deck on 98d2a84, at tt, slow_hot, slow_hot at -40 C and fast_cold, one run each).

Before the tail was sized for the crossing, in the CI run of 845d785, the same bench gave -0.035 to -0.121 LSB, resolve times of 3.19 to 4.93 ns at fast_cold, 5.26 to 8.54 ns at tt and 8.96 to 14.54 ns at slow_hot, and 1.26 to 1.72 pJ a decision. At slow_hot at -40 C, on 1a51905, it took 9.27 ns at the lowest 4x common mode and 23.4 ns at the highest 1x common mode on the 1x load (`signoff sim`, one run).

The greedy channel, in `signoff sim` runs of the bench on 8968fd6, which has the layout of 131ca7b, balanced 2.5 to 12.6 LSB from zero, with the 1x load 4.5 to 5.3 LSB below the 4x load (finding P1 and P2 in `doc/design_review.rst`).

### Crossings

<!-- crossings: generated by make crossings on 2b7a8d9; do not edit -->

The extracted comparator on the extracted cdac (offset bench) and the extracted cdac alone (settling bench), once at each crossing at 1.08 V, from `make crossings` on 2b7a8d9. Resolve times are the slower of two decisions 0.1 LSB either side of the balance, the first after HOLD, against 9 ns. Settling is a half-scale step at 4x to a quarter LSB, against 6 ns. Offsets are in LSB of the 4x setting.

| MOS | passives | temperature (C) | resolve 4x low (ns) | resolve 4x high (ns) | resolve 1x low (ns) | resolve 1x high (ns) | largest offset (LSB) | energy 4x low (pJ) | settling (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ss | wcs | -40 | 3.41 | 6.49 | 3.45 | 7.22 | -0.098 | 2.24 | 4.10 |
| ss | wcs | 125 | 3.14 | 4.42 | 3.15 | 4.56 | -0.152 | 1.91 | 4.89 |
| ss | bcs | -40 | 3.20 | 5.91 | 3.25 | 6.69 | -0.105 | 2.06 | 3.39 |
| ss | bcs | 125 | 2.93 | 4.07 | 2.95 | 4.22 | -0.160 | 1.78 | 4.04 |
| sf | wcs | -40 | 2.54 | 3.81 | 2.56 | 4.00 | -0.121 | 2.16 | 3.50 |
| sf | wcs | 125 | 2.43 | 3.10 | 2.43 | 3.16 | -0.176 | 1.92 | 4.20 |
| sf | bcs | -40 | 2.38 | 3.49 | 2.40 | 3.70 | -0.129 | 2.01 | 2.89 |
| sf | bcs | 125 | 2.27 | 2.87 | 2.27 | 2.94 | -0.199 | 1.81 | 3.47 |
| fs | wcs | -40 | 2.59 | 4.51 | 2.62 | 4.86 | -0.113 | 1.97 | 3.68 |
| fs | wcs | 125 | 2.47 | 3.34 | 2.48 | 3.42 | -0.184 | 1.73 | 4.43 |
| fs | bcs | -40 | 2.42 | 4.11 | 2.45 | 4.48 | -0.121 | 1.84 | 3.05 |
| fs | bcs | 125 | 2.31 | 3.09 | 2.32 | 3.17 | -0.191 | 1.63 | 3.66 |
| ff | wcs | -40 | 2.00 | 2.89 | 2.01 | 3.01 | -0.129 | 1.94 | 3.14 |
| ff | wcs | 125 | 1.93 | 2.43 | 1.94 | 2.47 | -0.207 | 1.78 | 3.84 |

The slowest decision is 7.22 ns (1x high) at ss, wcs, -40 C. Every resolve time is within 9 ns.

<!-- end of crossings -->

### Hold

Run: `tests/test_hold.py`, on the schematic of 896e481 and again of 4b3b3de with the pair in 18 fingers, which gave the same figures (its pair_current read by hand), HOLD high and CLK low, with the tail node held at VSS. The pair current is leakage only, under the test's limit of 0.1 % of the tail current, 467 nA.

| corner | common mode | pair current |
|---|---|---|
| tt | lowest 4x, 0.140 V | 26 pA |
| tt | highest 1x, 0.535 V | 73 pA |
| slow_hot | lowest 4x, 0.126 V | 34 nA |
| slow_hot | highest 1x, 0.481 V | 34 nA |

### On the schematic

Run: `make review` on 98d2a84, resolve deck, 0.1 LSB input. `doc/comparator.md` gives the lowest common modes as well, and the figures of 896e481 with the pair in 56 fingers.

| corner | setting and common mode | resolve time | charge a decision |
|---|---|---|---|
| tt | 4x, highest, 0.458 V | 1.90 ns | 1.40 pC |
| tt | 1x, highest, 0.535 V | 2.13 ns | 1.30 pC |
| slow_hot | 4x, highest, 0.412 V | 3.07 ns | 1.32 pC |
| slow_hot | 1x, highest, 0.481 V | 3.47 ns | 1.23 pC |
| fast_cold | 4x, highest, 0.504 V | 1.16 ns | 1.48 pC |
| fast_cold | 1x, highest, 0.588 V | 1.29 ns | 1.38 pC |

### Noise equation

Run: `mobile-bridge check specs/cdc.toml --step noise` on the sources of d7eaee5, on the schematic at slow_hot with the 1/f part off, 378 decisions a point at the 24 ps step cap, with the levels placed for each capacitance, one run each.

| integration capacitance a side | noise equation | bench, white only | bench over equation |
|---|---|---|---|
| 494 fF, as sized | 99.9 uV | 63.7 uV | 0.64 |
| 247 fF | 141.3 uV | 84.0 uV | 0.59 |

The bench gives 36 to 41 % less than the equation, so the sizing errs on the safe side. Halving the capacitance raises the bench's sigma 1.32 times against the 1.41 of the equation, within the check's 15 %.

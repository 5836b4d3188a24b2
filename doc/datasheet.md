# cdc datasheet

The capacitance-to-digital converter is built one cell at a time. This sheet gives what has been measured on the cells drawn so far. The rows of the specification that no cell meets yet stand in `signoff/pending`.

## Capacitive DAC

The differential DAC with its element drivers and attenuation capacitors, after "Low Power Versatile All-Dynamic Sensor Interfaces", section 4.2.5. `doc/cdac.md` describes it and gives the extracted capacitance of every element.

| quantity | value | run |
|---|---|---|
| area | 29,871 um2, 330.2 x 90.5 um | `signoff run signoff/cdc.toml`, lvs |
| half-scale step at 4x to a quarter LSB, slow_hot | 4.89 ns, 237.5 LSB | `tests/test_cdac.py`, `benches/review/dac_settling.sp` |
| the same by hand, one pole of the sized time constant | 3.96 ns | `tests/test_cdac.py` |

DNL, INL and the folded CDS INL come with the linearity bench (issue 5) and stand in `signoff/pending` until then.

## Comparator

The comparator of the SAR converter, after "Low Power Versatile All-Dynamic Sensor Interfaces", section 4.2.5: an integrating preamplifier with a PMOS input pair and a current-limited tail, and a latch with a ready output. `doc/comparator.md` describes it and its benches.

### Noise, resolve time and energy

Run: `signoff run signoff/cdc.toml` in the CI run of 845d785 at slow_hot, and `signoff sim signoff/cdc.toml comparator_noise` of the same commit at tt and fast_cold, on the extracted comparator, bench `comparator_noise` (`benches/noise.sp`), at the lowest 4x common mode of each corner. The noise is the probit sigma of 2000 decisions within the 18 ns window, in LSB of 2 VDD / 4096 at the corner's supply. The resolve time is the slower of two noiseless decisions 0.1 LSB either side of the offset. The energy is VDDA times the charge from the CLK edge to the end of the reset that follows, the larger of the same two decisions. The offset is the noiseless balance point. The inputs come from ideal sources, and the Offset section below gives the offsets on the DAC's top plates.

| corner | noise | resolve time | energy a decision | offset |
|---|---|---|---|---|
| tt | stopped after 1470 decisions | 5.18 ns | 1.51 pJ | -0.050 LSB |
| slow_hot | 0.175 LSB | 8.81 ns | 1.31 pJ | -0.060 LSB |
| fast_cold | 0.110 LSB | 3.11 ns | 1.69 pJ | -0.050 LSB |

The specification's noise row is 0.3 LSB rms. The bench drives the preamplifier's noise only. With the latch's own noise of 47 uV at slow_hot from `latch_noise.sp` added in quadrature, the slow_hot figure becomes 0.197 LSB. ngspice draws trnoise from a pool that a deck cannot seed, so each run gives a different figure.

signoff judges the bench at slow_hot only, since ngspice stops it with a timestep too small in some runs at fast_cold and tt (`doc/comparator.md`, section Where ngspice stops). In the tt run it stopped 2.03 us into the eighth transient, with the timestep too small on CLKB, after the noiseless decisions had gone through. The fast_cold run went through. On the greedy channel of 131ca7b the bench gave 0.162 to 0.224 LSB at slow_hot over nine runs, 0.115 and 0.142 LSB in two runs at tt and 0.131 and 0.142 LSB in two at fast_cold, with offsets of 11 to 13 LSB and resolve times of 8.95 ns at slow_hot, 5.26 ns at tt and 3.16 ns at fast_cold.

The energy on the schematic, from `make review` on f5dfe04 (resolve, 40 ns clock period), is 0.99 pC or 1.07 pJ at slow_hot. The extracted comparator takes 1.31 pJ at slow_hot, 22 % more, the same as on the greedy channel although its wiring has grown from 175 to 271 fF.

### Offset

Run: `signoff run signoff/cdc.toml` in the CI run of 845d785, bench `offset` (`benches/offset.sp`) on the extracted comparator and cdac, step cap 25 ps. Runs of `signoff sim` by hand on the same layout gave the same figures. The bench bisects for the balance point with the inputs sampled onto the top plates of the extracted cdac, HOLD falling before CLK rises as in a conversion (`doc/comparator.md`, Offset bench). Offsets are in LSB of 2 VDD / 4096 at the corner's supply, on both loads, and our own rows hold them within -1 and +1 LSB. The resolve time is the slower of two noiseless decisions 0.1 LSB either side of the offset, and the energy the larger VDDA energy of the two, from the CLK edge to the end of the 6 ns reset that follows.

| corner | load | common mode | offset | resolve time | energy a decision |
|---|---|---|---|---|---|
| tt | 4x | lowest 4x, 0.140 V | -0.043 LSB | 5.26 ns | 1.524 pJ |
| tt | 4x | highest 1x, 0.535 V | -0.043 LSB | 8.45 ns | 1.460 pJ |
| tt | 1x | lowest 4x, 0.140 V | -0.098 LSB | 5.27 ns | 1.524 pJ |
| tt | 1x | highest 1x, 0.535 V | -0.113 LSB | 8.54 ns | 1.459 pJ |
| slow_hot | 4x | lowest 4x, 0.126 V | -0.051 LSB | 8.96 ns | 1.328 pJ |
| slow_hot | 4x | highest 1x, 0.481 V | -0.051 LSB | 14.40 ns | 1.264 pJ |
| slow_hot | 1x | lowest 4x, 0.126 V | -0.098 LSB | 8.98 ns | 1.328 pJ |
| slow_hot | 1x | highest 1x, 0.481 V | -0.121 LSB | 14.54 ns | 1.261 pJ |
| fast_cold | 4x | lowest 4x, 0.154 V | -0.035 LSB | 3.19 ns | 1.721 pJ |
| fast_cold | 4x | highest 1x, 0.588 V | -0.043 LSB | 4.88 ns | 1.669 pJ |
| fast_cold | 1x | lowest 4x, 0.154 V | -0.090 LSB | 3.19 ns | 1.720 pJ |
| fast_cold | 1x | highest 1x, 0.588 V | -0.113 LSB | 4.93 ns | 1.666 pJ |

The bisection ends within 0.004 LSB, so the figures come in steps of 0.0078 LSB. The 1x load balances 0.05 to 0.07 LSB below the 4x load. If that is coupling onto one top plate more than the other, which goes as one over the top plate's capacitance, it is about 0.09 LSB on the 1x load and a quarter of that on the 4x load (an estimate from the two loads, not a separate run).

At slow_hot a decision 0.1 LSB from the offset at the highest 1x common mode takes 14.4 to 14.5 ns of the 18 ns window, which `signoff/pending` lists. At the lowest 4x common mode it takes 8.96 ns on the 4x load, against the 8.81 ns of the noise bench's ideal sources.

The greedy channel, in `signoff sim` runs of the bench on 8968fd6, which has the layout of 131ca7b, balanced 2.5 to 12.6 LSB from zero, with the 1x load 4.5 to 5.3 LSB below the 4x load (finding P1 and P2 in `doc/design_review.rst`).

### Crossings

<!-- crossings: generated by make crossings on (not run yet); do not edit -->
<!-- end of crossings -->

### Hold

Run: `tests/test_hold.py`, on the schematic of f5dfe04 (its pair_current read by hand), HOLD high and CLK low, with the tail node held at VSS. The pair current is leakage only.

| corner | common mode | pair current |
|---|---|---|
| tt | lowest 4x, 0.140 V | 5.8 pA |
| tt | highest 1x, 0.535 V | 16 pA |
| slow_hot | lowest 4x, 0.126 V | 7.6 nA |
| slow_hot | highest 1x, 0.481 V | 7.6 nA |

### On the schematic

Run: `make review` on f5dfe04, resolve deck, 0.1 LSB input. These common modes lie outside the noise bench.

| corner | setting and common mode | resolve time | charge a decision |
|---|---|---|---|
| tt | 4x, highest, 0.458 V | 6.3 ns | 0.98 pC |
| tt | 1x, highest, 0.535 V | 7.2 ns | 0.94 pC |
| slow_hot | 4x, highest, 0.412 V | 10.5 ns | 0.95 pC |
| slow_hot | 1x, highest, 0.481 V | 12.2 ns | 0.90 pC |
| fast_cold | 4x, highest, 0.504 V | 3.7 ns | 1.01 pC |
| fast_cold | 1x, highest, 0.588 V | 4.1 ns | 0.96 pC |

At slow_hot both highest common modes take more than half of the 18 ns window. `signoff/pending` lists this as a weakness.

### Noise equation

Run: `make check` on 131ca7b, on the schematic at slow_hot with the 1/f part off. It has not been run on the netlist with the split NANDs, whose preamplifier is unchanged.

| integration capacitance a side | noise equation | bench, white only | bench over equation |
|---|---|---|---|
| 603 fF, as sized | 94.3 uV | 72.2 uV | 0.77 |
| 301 fF | 133.3 uV | 93.3 uV | 0.70 |

The equation overstates the bench by 23 to 30 %, so the sizing errs on the safe side. Halving the capacitance raises the bench's sigma 1.29 times against the 1.41 of the equation. Part of the difference should be the capacitance of the drive gates and the pair drains on DP and DN, which does not halve with the MIM. We have not separated it from the spread of two runs of 2000 decisions.

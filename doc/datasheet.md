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

Run: `signoff run signoff/cdc.toml` on the extracted comparator, bench `comparator_noise` (`benches/noise.sp`), at the lowest 4x common mode of each corner. The noise is the probit sigma of 2000 decisions within the 18 ns window, in LSB of 2 VDD / 4096 at the corner's supply. The resolve time is the slower of two noiseless decisions 0.1 LSB either side of the offset. The energy is VDDA times the charge from the CLK edge to the end of the reset that follows, the larger of the same two decisions. The offset is the noiseless balance point.

| corner | noise | resolve time | energy a decision | offset |
|---|---|---|---|---|
| tt | 0.115 and 0.142 LSB, two earlier runs | 5.26 ns | 1.50 pJ | 11.3 LSB |
| slow_hot | 0.205 LSB | 8.95 ns | 1.31 pJ | 12.9 LSB |
| fast_cold | 0.131 and 0.142 LSB, runs by hand | 3.16 ns | 1.67 pJ | 11.2 LSB |

The specification's noise row is 0.3 LSB rms. The bench drives the preamplifier's noise only. With the latch's own noise of 47 uV at slow_hot from `latch_noise.sp` added in quadrature, the slow_hot figure becomes 0.224 LSB. ngspice draws trnoise from a pool that a deck cannot seed, so each run gives a different figure. Earlier runs at slow_hot, of versions of the bench that differed in integration options and in splitting the decisions, gave 0.162 to 0.169 LSB.

signoff judges the bench at slow_hot only, since ngspice stops it with a timestep too small in most runs at fast_cold and in some at tt (`doc/comparator.md`, section Where ngspice stops). The slow_hot row is from a local run of the committed deck. The two CI runs of the same deck gave 0.204 and 0.178 LSB, and the two CI runs of the cdac commits 0.185 and 0.224 LSB (0.241 LSB with the latch term). The resolve time, energy and offset at tt are from the same run, whose noiseless decisions went through before its noisy ones stopped. The tt noise comes from two earlier signoff runs, one with the decisions in a single transient and one with 1 Gohm shunts; they differ more than two runs should, and we have not found why. The fast_cold figures are from an earlier signoff run (resolve, energy, offset) and from runs of the deck by hand on the signoff netlist, one with Gear and one with the shunts.

The energy on the schematic, from `make review` (resolve, 40 ns clock period), was 0.98 pC or 1.06 pJ at slow_hot. The extracted comparator takes 24 % more at slow_hot; its wiring adds 175 fF.

### Offset

The extracted comparator balances 11 to 13 LSB away from zero at the lowest 4x common mode (table above), against -0.11 LSB on the schematic. The latch nodes and the outputs carry unequal wiring, so it comes from the layout. CDS cancels it, at the cost of that much input range.

On the top plates of the extracted cdac, with HOLD falling before CLK rises as in a conversion, the balance moves with the load. Run: `signoff sim signoff/cdc.toml offset` at each corner on the extracted comparator and cdac of 8968fd6, step cap 25 ps, one corner at a time on one core. Offsets are in LSB of 2 VDD / 4096 at the corner's supply, and the rows hold them within -1 and +1 LSB.

| corner | load | common mode | offset | resolve time | energy a decision |
|---|---|---|---|---|---|
| tt | 4x | lowest 4x, 0.140 V | 10.176 LSB | 5.34 ns | 1.514 pJ |
| tt | 4x | highest 1x, 0.535 V | 8.207 LSB | 8.55 ns | 1.455 pJ |
| tt | 1x | lowest 4x, 0.140 V | 5.293 LSB | 5.35 ns | 1.516 pJ |
| tt | 1x | highest 1x, 0.535 V | 3.301 LSB | 8.64 ns | 1.455 pJ |
| slow_hot | 4x | lowest 4x, 0.126 V | 12.566 LSB | 9.12 ns | 1.321 pJ |
| slow_hot | 4x | highest 1x, 0.481 V | 11.254 LSB | 14.61 ns | 1.264 pJ |
| slow_hot | 1x | lowest 4x, 0.126 V | 8.051 LSB | 9.13 ns | 1.320 pJ |
| slow_hot | 1x | highest 1x, 0.481 V | 6.746 LSB | 14.74 ns | 1.263 pJ |
| fast_cold | 4x | lowest 4x, 0.154 V | 9.949 LSB | 3.23 ns | 1.716 pJ |
| fast_cold | 4x | highest 1x, 0.588 V | 7.816 LSB | 4.93 ns | 1.668 pJ |
| fast_cold | 1x | lowest 4x, 0.154 V | 4.637 LSB | 3.23 ns | 1.715 pJ |
| fast_cold | 1x | highest 1x, 0.588 V | 2.473 LSB | 4.97 ns | 1.665 pJ |

Every row fails on this layout. The 1x load moves the balance by -4.5 to -5.3 LSB against the 4x load at the same corner and common mode. If that is coupling onto one top plate, which goes as one over its capacitance, it is about -6 to -7 LSB at 1x and -1.5 to -1.8 LSB at 4x, and the comparator itself accounts for 9.6 to 14.1 LSB (an estimate from the two loads, not a separate run). The highest common mode lowers the offset by 1.3 to 2.2 LSB. At slow_hot a decision 0.1 LSB from the offset at the highest 1x common mode takes 14.6 to 14.7 ns of the 18 ns window.

### Hold

Run: `tests/test_hold.py`, on the schematic, HOLD high and CLK low, with the tail node held at VSS. The pair current is leakage only.

| corner | common mode | pair current |
|---|---|---|
| tt | lowest 4x, 0.140 V | 5.8 pA |
| tt | highest 1x, 0.535 V | 16 pA |
| slow_hot | lowest 4x, 0.126 V | 7.6 nA |
| slow_hot | highest 1x, 0.481 V | 7.6 nA |

### On the schematic

Run: `make review`, resolve deck, 0.1 LSB input. These common modes lie outside the noise bench.

| corner | setting and common mode | resolve time | charge a decision |
|---|---|---|---|
| tt | 4x, highest, 0.458 V | 6.3 ns | 0.98 pC |
| tt | 1x, highest, 0.535 V | 7.2 ns | 0.94 pC |
| slow_hot | 4x, highest, 0.412 V | 10.5 ns | 0.94 pC |
| slow_hot | 1x, highest, 0.481 V | 12.2 ns | 0.90 pC |
| fast_cold | 4x, highest, 0.504 V | 3.7 ns | 1.00 pC |
| fast_cold | 1x, highest, 0.588 V | 4.1 ns | 0.96 pC |

At slow_hot both highest common modes take more than half of the 18 ns window. `signoff/pending` lists this as a weakness.

### Noise equation

Run: `make check`, on the schematic at slow_hot with the 1/f part off.

| integration capacitance a side | noise equation | bench, white only | bench over equation |
|---|---|---|---|
| 603 fF, as sized | 94.3 uV | 72.2 uV | 0.77 |
| 301 fF | 133.3 uV | 93.3 uV | 0.70 |

The equation overstates the bench by 23 to 30 %, so the sizing errs on the safe side. Halving the capacitance raises the bench's sigma 1.29 times against the 1.41 of the equation. Part of the difference should be the capacitance of the drive gates and the pair drains on DP and DN, which does not halve with the MIM. We have not separated it from the spread of two runs of 2000 decisions.

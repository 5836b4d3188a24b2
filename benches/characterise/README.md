# Characterisation decks

The comparator sizing takes its device and latch facts from these decks, the DAC sizing its driver resistance and the SAR logic sizing the delays of its delay element. Most decks measure one fact at slow_hot, with the kit's `mos_ss` models at 125 C and 1.08 V, and print it as `name = value` lines. The decks that simulate the whole comparator also use `cap_wcs` for the MIM, as the slow_hot corner of the review benches does. `crossing.sp` runs at the slow-cold crossing instead, ss at 1.08 V and -40 C. `tail.sp` gives a table rather than a fact.

## Running them

We run all the decks and compare them with the constants in the sizing with

```
python3 -m mobile_bridge.check.characterise run
```

It copies each deck, `comparator.spice` and the kit's `.spiceinit` (with `set num_threads=1` added) into a temporary folder, or into the folder given with `--scratch`, and runs `ngspice -b` there, one deck at a time. Names of decks after `run` limit it to those. It fails when a figure is missing or is not a number, when `comparator.spice` no longer matches the sizing, and when the latch scale written into the latch deck differs from the sizing's or the deck's impulse responses miss the reading gain by more than 5 %. The widths written into `pair.sp`, `pair_noise.sp` and `tail.sp` are not checked against the sizing. It exits with status 1 when a constant or a table entry is more than 5 % away from its figure, and with status 2 when a deck cannot run.

### The tail table

`mobile_bridge/sizing/tail.toml` holds the tail's current per um of its width against the input common mode, from 0 to 0.65 V in steps of 25 mV, at four points: tt (1.2 V, 27 C), slow_hot (ss, 1.08 V, 125 C), fast_cold (ff, 1.32 V, -40 C) and the slow-cold crossing (ss, 1.08 V, -40 C). The sizing reads the tail's current at slow_hot and at the crossing from it, and its report gives the current and the pair's density at every point. We write it with

```
python3 -m mobile_bridge.check.characterise table
```

which runs `tail.sp` once at each point, with the point's models, temperature and supply in a `corner.spice` beside it, and writes the file. `run tail.sp` runs the deck again and compares every entry with the committed table.

By hand, with `PDK=ihp-sg13g2` and `PDK_ROOT` set, copy the kit's `.spiceinit` beside the deck, add `set num_threads=1` to it and run `ngspice -b pair.sp`. The latch deck is the slowest, at about five minutes for the three-unit latch, so the helper allows each deck 10 minutes before it gives up.

`comparator.spice` is committed. `python3 -m mobile_bridge.check.characterise netlist` writes it from the default specification. It holds `comparator_probe`, the comparator of the netlist generator with two changes that leave the circuit as it is while DPG is tied to DP. The gate of `drive_p` is a port of its own, DPG, so that a source between DP and DPG sits in series with it, and DP, DN, XP, XN, QP and QN are ports. It also holds a lone copy of each latch device for the noise runs.

## Decks

| deck | what it measures |
|---|---|
| `pair.sp` | one side of the input pair (37.1 um, 14 fingers, L 0.13 um), body 0.45 V above the source, drain at 0.3 V, swept in gate voltage |
| `pair_noise.sp` | drain current noise of the same device at 1.41 uA/um, as gamma = S / (4 kT gm) |
| `tail.sp` | current of the tail (17.3 um, L 0.5 um, gate at VSS) feeding both halves of the pair (160 um each, drains at 0.2 V), per um of tail, swept over the common mode |
| `takeover.sp` | offset referral gain from the comparator input to the latch input, and DP and DN at take-over and at the end of the window |
| `crossing.sp` | DP and DN at take-over at the slow-cold crossing and the highest 1x common mode, with a 0.1 LSB input |
| `latch_noise.sp` | the latch's own noise referred to its input, and the effective capacitance a latch unit |
| `driver.sp` | on-resistance of a 1 um NMOS and PMOS at L 0.13 um, gate fully on from 1.08 V, 50 mV across the channel |
| `delay.sp` | rising delay of the SAR logic's delay element with a 4 um starving NMOS and a gate capacitor 3 um long, 2 and 8 um wide, run at the four points of the tail table |

## Results

These are the values of our last run, `python3 -m mobile_bridge.check.characterise run pair.sp pair_noise.sp takeover.sp crossing.sp driver.sp tail.sp`, on the comparator of the default specification with the tail sized for the slow-cold crossing. It took 28 s. The delay row comes from a later run of `run delay.sp` alone, whose eight delays matched the table exactly. The latch deck was left out, since it no longer finishes on this netlist (`signoff/pending`), so its row comes from the run on the netlist of 131ca7b, whose latch had three units.

| deck | figure | value | sizing constant | constant value | change |
|---|---|---|---|---|---|
| `pair.sp` | `pair_gm_id` at 1.41 uA/um | 16.13 | PAIR_GM_ID | 16.1 | +0.2 % |
| `pair.sp` | `pair_density_at_gm_id_16` | 1.460 uA/um | PAIR_CURRENT_DENSITY | 1.41 uA/um | +3.5 % |
| `pair.sp` | `pair_vsg` at 1.41 uA/um | 0.510 V | PAIR_VSG | 0.51 V | 0.0 % |
| `pair_noise.sp` | `pair_gamma` | 1.240 | PAIR_GAMMA | 1.24 | 0.0 % |
| `takeover.sp` | `takeover_gain` | 5.526 | TAKEOVER_GAIN | 5.53 | -0.1 % |
| `takeover.sp` | `takeover_level` | 0.470 V | TAKEOVER_LEVEL | 0.47 V | 0.0 % |
| `takeover.sp` | `end_level` | 0.743 V | END_LEVEL | 0.748 V | -0.7 % |
| `crossing.sp` | `crossing_takeover_level` | 0.547 V | CROSSING_TAKEOVER_LEVEL | 0.54 V | +1.4 % |
| `driver.sp` | `driver_n_ohm_um` | 1137 ohm um | DRIVER_N_OHM_UM | 1137 ohm um | 0.0 % |
| `driver.sp` | `driver_p_ohm_um` | 2914 ohm um | DRIVER_P_OHM_UM | 2914 ohm um | 0.0 % |
| `delay.sp` | `delay_small_cap` and `delay_large_cap` at the four points | 3.205 to 29.09 ns | DELAY_NS | the same | 0.0 % |
| `latch_noise.sp` | `latch_unit_capacitance`, 131ca7b | 31.7 fF | LATCH_UNIT_CAPACITANCE | 31.7 fF | +0.1 % |

Every entry of the tail table came back within 0.01 %. The take-over facts moved when the tail grew for the crossing. On the comparator with the tail of 104 uA, sized for slow_hot alone, the same deck gave a gain of 5.085, take-over at 0.392 V and an end level of 0.554 V. A faster preamplifier carries DP and DN further before the latch answers, which raises the gain, and the sizing was repeated once with the new values, after which they held within 1 %.

The other figures of the run are these.

| deck | figure | value |
|---|---|---|
| `pair_noise.sp` | `pair_drain_current` | 52.3 uA |
| `pair_noise.sp` | `pair_gamma_at_10mhz`, `pair_gamma_at_100mhz` | 1.964, 1.312 |
| `pair_noise.sp` | `pair_flicker_corner` | 5.8 MHz |
| `takeover.sp` | `takeover_input_offset` | 0.07 uV |
| `takeover.sp` | `takeover_delay` from the CLK edge | 2.09 ns |
| `takeover.sp` | `takeover_dp`, `takeover_dn` | 0.4701 V, 0.4704 V |
| `takeover.sp` | `end_dp`, `end_dn` | 0.7426 V, 0.7426 V |
| `crossing.sp` | `crossing_takeover_delay` from the CLK edge | 4.76 ns |
| `crossing.sp` | `crossing_resolve`, READY at half the supply | 5.66 ns |

From the run on 131ca7b, with a three-unit latch:

| deck | figure | value |
|---|---|---|
| `latch_noise.sp` | `latch_balance_offset` | 294 uV |
| `latch_noise.sp` | `latch_read_gain` at `latch_read_time` | -100 at 8.39 ns |
| `latch_noise.sp` | `latch_referral_check` | 1.002 |
| `latch_noise.sp` | `latch_sigma` | 240 uV |
| `latch_noise.sp` | `latch_capacitance` at scale 3 | 95.2 fF |

The unit capacitance depends on the latch scale. Earlier runs of the same deck on sizings with four and five latch units gave 28.3 fF and 26.4 fF a unit, so the sizing constant holds only at three units. The latch is now drawn at five units for speed at the crossing. If 26.4 fF still holds there, the latch's noise is 1.10 times the sizing's 33.7 uV, 36.9 uV, and the comparator's 0.200 LSB at slow_hot becomes 0.202 LSB.

## Notes on the methods

### Pair and tail

- The density per um of the pair device does not change between 2.7 um and 3 um fingers. gm/ID at 1.41 uA/um falls from 16.5 to 15.8 as the drain goes from 0.1 V to 0.4 V, and gamma rises from 1.20 to 1.29.
- The 1/f corner of the pair device is near 6 MHz, so the noise at 10 MHz and at 100 MHz is still above the white level. `pair_noise.sp` fits S = white + flicker / f through those two points and reports gamma of the white part.
- The tail table is read with the pair in place, since at the highest common modes the pair's source-gate voltage sets the tail's drain-source voltage. The deck's pair is 9.25 times the tail's width, as in the default sizing. A sizing whose pair is another multiple of its tail would move the pair's source-gate voltage a little, and the table does not follow it.

### Take-over

The offset search bisects the input that balances the decision for +1 mV and for -1 mV in series with the drive_p gate. The gain is 2 mV over the difference of the two balances. Both signs are needed, since the comparator has its own input offset of -58 uV. It comes from the stacked NMOS devices of READY and of the tail enable, whose gates load QP and QN differently. On the earlier five-unit latch the offset was -31 uV, and +35 uV with QP and QN swapped on those stacks. Offsets of 0.25 mV and 4 mV give the same gain as 1 mV within 0.01 %.

Take-over is taken where the mean of QP and QN has fallen 0.1 V below VDDA. The level depends on that choice, as runs on the earlier five-unit latch show.

| fall of QP and QN below VDDA | DP at take-over |
|---|---|
| 0 V | 0.347 V |
| 0.05 V | 0.373 V |
| 0.1 V | 0.387 V |
| 0.2 V | 0.407 V |

The end level is DP and DN at the end of the window with a 0.1 LSB input (LSB = 2 x 1.08 V / 4096). DP and DN stop there once the decided latch releases the tail. At slow_hot they stop near 0.554 V, close to the 0.55 V peak of DP at this corner in the comparator note, section Results on the schematic.

### Latch noise

`latch_noise.sp` does not use transient noise. It linearises the comparator about its balanced decision and adds up the kit's own drain noise of the six latch devices over the decision.

- The latch is balanced by the offset source, 294 uV, against the comparator's own offset.
- The reading is QP - QN at the time an offset at the latch input has grown a hundredfold (-100 at 8.39 ns).
- For each latch device and each of 27 times from the CLK edge to the reading, a current kick of 10 aC across the device gives the response of the reading to charge at that time.
- A lone copy of the device, biased where the device is at that time, gives its white drain noise density from `.noise` at 1 GHz.
- The reading variance is the sum over devices of the integral of response squared times half the one-sided density. Divided by the reading gain squared it gives the variance referred to the latch input, 240 uV rms, and kT over that is 95.2 fF, 31.7 fF for each of the three latch units.
- As a check, the same responses times the drive transconductance add up to the reading gain within 0.3 % (`latch_referral_check`).

On the earlier five-unit latch, about nine tenths of the variance came from the drive devices, most of it within a nanosecond either side of take-over, and most of the rest from the cross-coupled PMOS once they turn on. Reading at a gain of 30 instead of 100 gave 25.1 fF a unit against 26.4 fF.

The difference from a transient-noise run is in the noise sources. ngspice has no device noise in transient analysis, so such a run draws noise from behavioural sources, commonly 2qI of the sensed device current. In this latch the sensed current of a drive device during integration is mostly displacement current from the rising DP. On the earlier five-unit latch, 1.3 ns after the CLK edge, drive_p carried 0.34 uA at its terminals while its channel carried 4.6 nA at the same bias. Shot noise of the terminal current would count noise that is not there. The linearised sum uses the channel noise of the kit's model at each bias, including its gamma, has no seeds and no sampling error, and takes about five minutes for the three-unit latch. It leaves out 1/f noise of the latch devices and the noise of devices outside the latch. It holds while the latch answers the noise linearly. On the earlier five-unit latch the noise at the reading was 20 mV rms on QP - QN, and kicks ten times smaller gave the same response within 1 %; we have not repeated that test on the three-unit latch.

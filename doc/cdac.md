# Capacitive DAC

The cdac cell is the differential DAC of the SAR converter, after "Low Power Versatile All-Dynamic Sensor Interfaces", section 4.2.5 and Fig. 4.9: conventional switching with VDDA as the reference, the top plates sampled and the bottom plates switched, and attenuation capacitors that set the 2x, 3x and 4x sensitivities. Each side holds 1024 units as 7 thermometer elements of 128 units, binary bits of 64 down to 1 unit and a dummy unit. The sizing writes the netlist and the layout from one `CdacSizing`, and signoff holds the cell clean in DRC, LVS and PEX.

## Ports

| port | direction | function |
|---|---|---|
| TOPP, TOPN | analog | top plates of the P and N sides, on TopMetal1 |
| T1_P to T7_P, T1_N to T7_N | input | thermometer elements of 128 units |
| B6_P to B0_P, B6_N to B0_N | input | binary bits of 64 down to 1 unit |
| SENS_SEL0 | input | high connects Ccore to VSS on both sides |
| SENS_SEL1 | input | high connects 2 Ccore to VSS on both sides |
| VDDA, VSS | supply | driver supply and reference, ground |

Each element input drives one inverter from VDDA to VSS, so an element's bottom plate sits at VDDA while its input is low. The dummy's bottom plate is tied to VSS. The sensitivity follows the selects as below.

| SENS_SEL1 | SENS_SEL0 | capacitance on each top plate | sensitivity |
|---|---|---|---|
| 0 | 0 | Ccore | 1x |
| 0 | 1 | 2 Ccore | 2x |
| 1 | 0 | 3 Ccore | 3x |
| 1 | 1 | 4 Ccore | 4x |

## Sizing

The unit is the largest of three area bounds (kT/C at 4x, the mismatch that keeps the DNL sigma at 0.125 LSB, and the kit's smallest legal MIM). For the default specification the kit's minimum binds, 1.15 um square, as `doc/sizing.md` gives.

Weights of 8 units and more are built from octets. A unit tile carries wiring beside its MIM that an octet carries only in part, mostly TopMetal1 over the Metal5 sheet around the MIM, so the octet is not eight units of the MIM model. `mobile-bridge check` draws the whole DAC with a trial octet, extracts it with Magic, and fits the wiring of each element against its number of tiles. The slope is the wiring a tile adds and the intercept what the two ends of a column add. It moves the octet's length on the grid until one octet tile equals eight unit tiles within 0.1 %, and writes the result to `mobile_bridge/sizing/octet.toml`, which the sizing reads. A unit that the table does not hold gets the model's octet, and the sizing report says so.

| quantity | value |
|---|---|
| octet MIM | 3.35 x 3.67 um |
| unit tile | 2.4022 fF |
| octet tile | 19.2249 fF, +0.040 % of eight unit tiles |
| ends of a unit column | 0.0673 fF |
| ends of an octet column | 0.0667 fF |

Run: `mobile-bridge check specs/cdc.toml --step octet` on the sources of 2b7a8d9, two extractions of about 2 s each (step 1 was the model's 3.35 um square octet at -8.5 %).

The first octet of each octet column is 15 nm shorter, which takes its ends out of the column, so an octet column holds its weight in unit tiles. The unit is the kit's smallest MIM and can't be shortened, so each unit column keeps its ends, 0.028 of a unit.

The drivers and the attenuation switches are sized from their on-resistance at slow_hot (`benches/characterise/driver.sp`, 1137 ohm um for the NMOS and 2914 ohm um for the PMOS) for a time constant of 0.525 ns against their load. That settles half the full scale to a quarter LSB in 4 ns alone, two thirds of the 6 ns that the DAC may take of a bit.

## Layout

Each side is drawn once and mirrored about the centre line, the P side to the left. From the centre outward a side holds the two attenuation capacitors, a VSS column, the seven thermometer columns, the binary columns from B6 down, the dummy and another VSS column.

- Every element is one column of tiles on a Metal5 sheet of 4.55 um, the width an octet needs, so that every column has the same outline. Sheets, and the fillers above them, stand 0.24 um apart (M5.e, for lines wider than 0.39 um), and 0.6 um (M5.f) beside a sheet wider than 10 um, such as an attenuation capacitor's, also across the centre line. A TopMetal1 strap of 1.64 um (TM1.a) runs over the column's MIMs, with one column of TopVia1 a MIM, and goes on up to the TopMetal1 bus of its side.
- Above each element's sheet a VSS Metal5 filler continues the column to a common bar under the bus. Every strap therefore runs over Metal5 along its whole length, and every column sees the same neighbours. The bar comes down to the VSS rail beyond the last column.
- A strap over a VSS sheet at each end of the elements gives the first and the last element the same neighbours as the others.
- Each column's sheet comes down on Metal5 to a via stack above its driver. No bottom-plate wiring runs under the strap of another element; `tests/test_cdac.py` holds that.
- The drivers sit in one row under the columns, NMOS on the VSS rail and PMOS under the VDDA rail. Inputs leave each driver on Metal3 to the bottom edge, where they are labelled. SENS_SEL0 and SENS_SEL1 join the switches of both sides on Metal4 below the VSS rail.
- The attenuation capacitors are each one MIM as tall as the thermometer columns, with a row of TopVia1 along the top under a TopMetal1 strip to the bus.

`doc/datasheet.md` gives the area of the cell. The 270 element MIMs hold 3,143 um2 of dielectric and the four attenuation MIMs 10,633 um2.

## Verification

Run: `signoff run signoff/cdc.toml`. DRC, LVS, PEX and LEF pass on cdac. The LVS and PEX extraction of the cell takes about 2 s in Magic.

The kit's KLayout deck, which signoff runs, checks M5.e and M5.f with one separation check of the metal against its own wide part, and that check reports no pair in which both lines are wide, such as two sheets side by side. `mobile_bridge.check.spacing` checks M1.e, M1.f and Mn.e, Mn.f for Metal2 to Metal5 with wide against wide as a space check of its own. `tests/test_spacing.py` runs it on the three cells of the default specification, and `tests/test_range.py` on every range case. Both passed in the CI of 2b7a8d9.

### Element capacitances

Run: `signoff extract signoff/cdc.toml cdac`, read by `tests/test_cdac.py` as the MIM model of each element's MIMs plus the extracted wiring between its bottom plate and its top plate. The test holds each element within 1 % of the sizing. The figures are of the extraction of 2b7a8d9. The last column is the element against the unit tile, in units.

| element | weight | sizing (fF) | P side (fF) | N side (fF) | P against sizing | P in unit tiles, less the weight |
|---|---|---|---|---|---|---|
| T1 to T6 | 128 | 307.589 | 307.591 | 307.591 | +0.001 % | +0.048 |
| T7 | 128 | 307.589 | 307.593 | 307.593 | +0.001 % | +0.049 |
| B6 | 64 | 153.790 | 153.790 | 153.790 | 0.000 % | +0.022 |
| B5 | 32 | 76.890 | 76.892 | 76.892 | +0.003 % | +0.010 |
| B4 | 16 | 38.440 | 38.443 | 38.443 | +0.008 % | +0.004 |
| B3 | 8 | 19.215 | 19.215 | 19.215 | -0.002 % | -0.001 |
| B2 | 4 | 9.676 | 9.676 | 9.676 | -0.001 % | +0.028 |
| B1 | 2 | 4.872 | 4.872 | 4.872 | +0.008 % | +0.028 |
| B0 | 1 | 2.469 | 2.469 | 2.469 | -0.011 % | +0.028 |

The sizing takes its tile and end values from the same kind of extraction, so agreement says that the drawn cell has the geometry of the table, not that Magic's wiring model is right. The thermometer elements carry 0.048 units more than 128, about the octet match of +0.040 %. The unit columns carry their ends. Both sides agree to 1 aF.

### Settling

`benches/review/dac_settling.sp`, run by `tests/test_cdac.py` on the extracted cell at slow_hot with both attenuators on, switches T1 to T4 of the P side at once and times TOPP to within a quarter LSB of its final value. The test holds it within the 6 ns that the DAC may take, and within a factor of two of a single pole of the sized time constant with the MIMs 10 % up at the slow corner. `doc/datasheet.md` gives the result. Before the margin of 1.5 the same bench gave 7.26 ns. Runs by hand of it on that extracted cell, with widths changed in the netlist, showed that the attenuation switches set most of it: switches half as wide again gave 5.35 ns, drivers half as wide again 6.35 ns.

### Linearity

`benches/linearity.sp` switches each element of the extracted cell alone at 4x, the 14 elements of the P side first and then those of the N side, and reads TOPP less TOPN before each edge. The post script, `mobile_bridge.measure.linearity`, takes the differential weight of each element as its P step less its N step. From these it builds the transition level of every code as the SAR meets it, with the lower bits cleared, and gives DNL, INL against the end points and the folded CDS INL, (INL(k) - INL(1024 - k)) / 2. It refuses a run in which an element's falling step differs from its rising one by more than 0.01 LSB, since that slot did not settle.

signoff runs the bench on the 30 mismatch samples at tt for the specification's dnl, inl and cds_inl rows, and nominal at slow_hot and fast_cold for our rows dnl_extremes, inl_extremes and cds_inl_extremes. `doc/datasheet.md` gives the results and the plots of the worst samples.

A sample's seeds are fixed, but the extracted netlist of 2b7a8d9, whose sheets stand 0.03 um further apart, lists its MIMs in another order than that of df10c6b, and its samples came out as other draws from the same model: the worst tt sample's DNL went from 0.3021 LSB on 72ca927 to 0.3207 LSB and fast_cold's from 0.4233 to 0.4415 LSB, while no nominal figure moved by more than 0.001 LSB.

We checked the bench by hand at tt. T1 alone lifts TOPP by 1.2 V x 307.6 fF / 10.59 pF = 34.86 mV, where 10.59 pF is what the P top plate holds at 4x: 2.461 pF of elements, 0.136 pF of wiring and 7.992 pF of attenuation capacitors. The bench reads 34.837 mV, 0.06 % less (`make linearity` on 2b7a8d9). A run with reltol at 1e-6 in place of 1e-5 moved no step by more than 0.1 uV and no figure by more than 0.0002 LSB, nominal at tt (`signoff sim` of a copy of the deck, on the sources of 1385974). Halving the transient's step and its cap to 50 and 100 ps moved no step by more than 0.3 uV and no figure by more than 0.0001 LSB, nominal at tt and fast_cold (`signoff sim` of a copy of the deck, on the sources of 061d798).

Without mismatch the DNL comes from the unit columns. Each carries its ends, so where B2, B1 and B0 hand over to B3, at every code 8k - 1, the step is short by about three ends. At tt that is -0.086 LSB. The kit's MIM corners scale only the area term of cap_cmim, by 0.9 at bcs and 1.1 at wcs, and leave its edge term and the wiring as they are. B0, one unit tile with its column's ends, holds 0.49 fF of such fixed capacitance, a fifth of the whole, and an eighth of an octet tile 0.10 fF. The same handover therefore gives -0.195 LSB at fast_cold and +0.005 LSB at slow_hot, where the worst code is 139, B2 taking over from B1 and B0, at -0.038 LSB. By hand from the sizing's tile values, B0 stands 1.30, 2.76 and 4.53 % over an eighth of an octet at wcs, tt and bcs, and the bench's steps give 1.3, 2.8 and 4.5 % (nominal runs of `make linearity` and `signoff sim` on 2b7a8d9). The mismatch of the thermometer elements sets the worst sample.

The fault `undersized_msb` draws T4 one octet short on both sides, in netlist and layout. Its code 511 then closes, a DNL of 8.13 LSB on the nominal cell at tt (`signoff sim` on a patched copy of 2b7a8d9), and 7.95 to 8.29 LSB over the 30 samples in the CI of 2b7a8d9. The patched cell still passes DRC and LVS (`signoff run --only drc,lvs` on the same copy, with its built netlists as the schematics).

## Weaknesses

- The unit columns keep their ends, 0.028 units each. At the carries where three unit columns hand over to an octet column, that gives -0.086 LSB of DNL at tt before any mismatch.
- The octet is matched to eight units at tt. A unit holds more capacitance that the MIM corner does not scale, edge and wiring, than an eighth of an octet, so the nominal DNL grows to -0.195 LSB at fast_cold, past the plan's budget of 0.1 LSB of systematic DNL at the x0111 codes.
- signoff judges the mismatch samples at tt only, and CI runs the extremes nominal. The 30 samples at fast_cold, run outside CI, come within 0.059 LSB of the DNL limit.
- The linearity bench runs at 4x only. The weights at 1x and 2x, where the attenuators load the top plates differently, are not read.
- The octet match and the trim rest on Magic's wiring model. TopMetal1 over Metal5 is about 10 % of a unit tile and 1 % of an octet tile, so an error in that model moves unit against octet.
- Ccore of the attenuation capacitors is the sizing's 1024 units with a 20 % allowance for the top plate, 2.664 pF. The extracted DAC gives 2.461 pF of elements with the dummy, and 0.136 pF of wiring from each top plate to VSS, most of it the straps over the VSS fillers and the bus over the bar. The comparator and the sampling switches are not counted yet, so the 2x, 3x and 4x ratios are not measured.
- Settling is simulated at slow_hot only, for one step.
- CI signs off the default specification only. The range cases of `tests/cases/range` build every view in `make test`, but their layouts go through no DRC or LVS there, only our wide-line spacing check. By hand, signoff's drc, lvs, pex and lef passed on the cdac of thermometer_all, bits_fewest, sensitivity_one and sensitivity_four_alone built from the sources of 2b7a8d9 (`doc/specifications.md`).

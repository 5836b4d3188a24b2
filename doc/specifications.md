# Specifications the tool accepts

`mobile-bridge` builds every view of the built cells for any specification it accepts. It refuses the rest before anything is drawn, with exit status 2 and a message that names the key or bound and both figures. Today the built cell is the comparator, so "every view" means the sizing report and the comparator's netlist, GDS and LEF.

## Ranges of the schema

`spec.py` checks each key on its own and against the others. Where a range is narrower than the physics alone would allow, the reason is in the message.

| key | accepted | reason |
|---|---|---|
| `adc.bits` | 1 to 16 | the sizing's area bound refuses the top of this range |
| `adc.thermometer_bits` | 0 to bits - 1 | |
| `adc.sensitivities` | any of 1, 2, 3, 4, each once | |
| `supply.vdd_min` | at least 1.08 V | the sizing's device facts were read off the kit at 1.08 V |
| `supply.vdd_max` | at most 1.32 V | the kit's 1.2 V devices with 10 % over |
| `temperature.min_c` | at least -40 C | the coldest corner the design is simulated at |
| `temperature.max_c` | at most 125 C | the sizing's device facts were read off the kit at 125 C |
| `bridge.cr_max_pf` | a whole number of steps, at most 7 | CR_SEL has three bits |

## Bounds of the sizing

These need the kit or the sizing, so `size_block` checks them after the schema and before any drawing.

| bound | refused when |
|---|---|
| comparator window | the conversion budget leaves no time after 12 ns of logic and settling a bit |
| reference step | `bridge.cr_step_pf` is below the kit's smallest MIM, 2.168 fF (1.15 um square) |
| area | the MIMs alone exceed `limits.area_um2_max` |

MIMs can't overlap, so their dielectric area is a floor under the block's. Smaller MIMs would need a little less dielectric for their fringe but more Metal5 around it (MIM.c), so the floor takes the largest legal MIMs, unrounded, for the Cr banks that no cell draws yet. The sizing adds to them the MIMs of the DAC of both sides as the cdac cell draws them, attenuation capacitors included, and the comparator's integration capacitors. The message gives each part and the DAC unit with its binding bound, since a unit bound by mismatch is the usual reason.

## What the sizing does at the ends

- A device narrower than the kit's narrowest finger, 0.3 um (Act.a, Cnt.a and Cnt.c), is drawn at that width. The report lists every such clamp. At one bit the tail is clamped and then runs at many times its sized current. The pair is sized from the clamped tail's current and needs no clamp.
- No finger is wider than 10 um. A taller device would push the short devices of its row farther than LU.a or LU.b from the row's tie.
- An integration capacitor larger than MIM.g (5625 um2, 75 um square) is drawn as equal MIMs in parallel, each its own instance in netlist and layout.
- The latch scale comes from a closed form, so a very tight noise budget reaches the area bound instead of counting for ever.

## Cases

Each case in `tests/cases/range/` holds only the tables it changes from `specs/cdc.toml`. `tests/test_range.py` builds each one through the command line and finds its views, or checks its refusal by name.

| case | changes | result |
|---|---|---|
| bits_fewest | 1 bit, no thermometer bits | builds, tail clamped |
| bits_most | 14 bits, 13 thermometer bits, 1x only, Cr 2.5 pF, sampling noise 0.2 LSB | builds, two MIMs a side of 55.99 um |
| bits_past_area | the same at 15 bits | refused, 138,630 um2 of MIMs |
| thermometer_none | 10 bits, binary DAC | refused, 76,349 um2 of MIMs with a 6.554 um2 unit bound by mismatch |
| thermometer_none_six_bits | 6 bits, binary DAC | builds |
| thermometer_all | 10 bits, 9 thermometer bits | builds |
| sensitivity_one | 1x only | builds |
| sensitivity_four_alone | 4x only | builds |
| sensitivity_all_eleven_bits | 11 bits, 4 thermometer bits, all four sensitivities | builds |
| supply_lowest, supply_highest | every supply and corner at 1.08 V, or at 1.32 V | build |
| supply_below, supply_above | 1.07 V, 1.33 V | refused by the schema |
| temperature_coldest, temperature_hottest | -40 to -39 C, 124 to 125 C | build |
| temperature_below, temperature_above | -41 C, 126 C | refused by the schema |
| cr_smallest | one step of 2.2 fF | builds |
| cr_below_mim | one step of 2 fF | refused, below the smallest MIM |
| cr_largest | 7 steps of 9.75 pF | builds |
| cr_largest_past_area | 7 steps of 9.8 pF | refused, 60,096 um2 of MIMs |
| cr_eight_steps | 8 steps of 2.5 pF | refused by the schema |
| conversion_shortest | 121 ns for ten bits | builds, with a window of 0.1 ns |
| conversion_no_window | 120 ns for ten bits | refused, no comparator window |

## Sign-off of the extremes

We ran `signoff run signoff/cdc.toml --only drc,lvs` once, outside CI, on a copy of the project built from each of the smallest and the largest built case, with the built netlist and LEF copied into `views/`.

| case | drc | lvs | comparator area |
|---|---|---|---|
| bits_fewest | pass, 16 s | pass, 2 s | 698 um2 |
| bits_most | pass, 20 s | pass, 8 s | 44,483 um2 |

Neither run covered pex, lef or the spec rows. Both ran on the comparator with the tail of 104 uA, before the tail was sized for the slow-cold crossing. The comparators of the same cases now have bounding boxes of 1,587 um2 and 81,572 um2 (`mobile-bridge build`), and have not been run through signoff.

For the cdac cell we ran `signoff run --only drc,lvs,pex,lef` outside CI, with a configuration that lists cdac alone, on four cases built from the sources of 2b7a8d9. All four passed.

| case | drc | lvs and pex | cdac area |
|---|---|---|---|
| bits_fewest | 7 s | under 1 s | 1,093 um2 |
| sensitivity_one | 7 s | 4 s | 14,743 um2 |
| sensitivity_four_alone | 8 s | 1 s | 29,993 um2 |
| thermometer_all | 37 s | 127 s | 167,843 um2 |

The cdac of bits_most, 16,384 elements a side, builds but was not run through signoff.

## Weaknesses

These stand in `signoff/pending` as the project's own rows.

- The window bound only asks for a positive window. At 121 ns for ten bits the sizing gives a 0.1 ns window, 84 mA of tail current and a comparator 10,470 um wide. The crossing's share of the window was read on the default specification's extracted cell, and no other specification's crossing is simulated.
- The area bound counts MIMs only. bits_most passes it with 57,538 um2 of MIMs, while the bounding box of its comparator alone is 81,572 um2 and its cdac, with one column and one driver for each element, 1,148,370 um2.
- The clear, hold and logic devices keep their default sizes. In bits_most the clear devices reset 10.2 pF a side through a 1 um NMOS, and nothing checks that reset time.
- The latch unit capacitance of 31.7 fF was read at a latch scale of 3. The default specification draws five units, and bits_most sizes a latch of scale 33 with it.

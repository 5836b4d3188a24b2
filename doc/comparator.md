# Comparator

The comparator of the cdc is a two-stage dynamic comparator after "Low Power Versatile All-Dynamic Sensor Interfaces", section 4.2.5: an integrating preamplifier with a PMOS input pair, and an NMOS-input latch with a ready output. `mobile-bridge build` writes its netlist (`views/comparator.spice`), GDS and LEF from one sizing object, and `doc/sizing.md` gives the sizes and the bounds that set them.

## Operation

While CLK is low the comparator resets. CLK must stay low for at least 12 ns between decisions, the logic and settling share of a bit. XP and XN have no reset device and recover only through the cross-coupled NMOS. With a reset as short as the DAC's 6 ns, a decision half an LSB from balance that follows a large decision goes the previous decision's way at ss, 1.08 V and -40 C. With 12 ns, one a quarter LSB from balance still does. CLKB clears the integration capacitors DP and DN to VSS, the latch nodes QP and QN are precharged to VDDA, and the tail is off. While the DAC top plates are sampled, HOLD is high and holds the tail node at VSS, so the PMOS pair is off, draws no current and cannot couple TOPP to TOPN.

When CLK rises the current-limited tail turns on and the pair charges DP and DN, the side with the lower input faster. Once DP and DN reach about an NMOS threshold the latch drive devices pull QP or QN down and the latch regenerates. READY rises when either latch node has fallen, and a NAND of CLK, QP and QN turns the tail off, so DP and DN stop charging once the decision is made. The NMOS stack of each NAND is drawn twice, once with QP on top and once with QN on top, so that the two latch nodes carry the same gates, drains and inner nodes.

HOLD and CLK are never high together, since that would turn on both the tail and the hold device.

| port | direction | function |
|---|---|---|
| INP, INN | input | top plates of the DAC |
| CLK | input | high evaluates, low resets, at least 12 ns between decisions |
| HOLD | input | high holds the tail node at VSS during sampling |
| OUTP, OUTN | output | OUTP high when INP is above INN |
| READY | output | high once the latch has resolved |
| VDDA, VSS | supply | |

## Sizing

The noise equation is solved at slow_hot and the lowest common mode of the 4x setting, where the pair has the least gm / ID headroom. The sizing counts the latch's noise as kT on an effective latch capacitance, referred to the input through the gain of 5.53 from the comparator input to the latch input at take-over (second review, case 2). It scales the latch until the latch takes a quarter of the noise power, draws it at five units at least, and sizes the integration capacitors from the rest. The device facts it uses come from the decks in `benches/characterise/`.

At the default specification this gives 494 fF a side for 0.200 LSB at slow_hot, a latch of five units where the noise needs three, a tail 17.98 um wide and 0.5 um long, and a pair of 165.8 um a side in 18 fingers of 9.21 um. The tail carries 467 uA at slow_hot and the lowest 4x common mode.

### Tail and the slow-cold crossing

The tail's gate sits at VSS while the comparator integrates, so the tail is a switch whose current follows the headroom that the pair leaves it, VDDA less the common mode and the pair's source-gate voltage. The headroom is least at the highest 1x common mode (0.481 V) with ss devices at 1.08 V and -40 C, where the cold pair's source-gate voltage leaves the tail in triode. A tail sized for slow_hot alone drew 44 uA there against 104 uA sized, and the extracted comparator took 23.4 ns to resolve 0.1 LSB on the 1x top plates, past the 18 ns window (offset bench, `signoff sim` on 1a51905 at ss, wcs, 1.08 V, -40 C).

The sizing now asks two points for a tail and draws the wider.

| point | common mode | take-over level | time to reach it | tail current asked |
|---|---|---|---|---|
| slow_hot | lowest 4x, 0.126 V | 0.47 V | a quarter of the window, 4.5 ns | 103 uA |
| slow-cold crossing | highest 1x, 0.481 V | 0.54 V | 0.16 of the window, 2.9 ns | 185 uA |

The tail table (`mobile_bridge/sizing/tail.toml`, from `benches/characterise/tail.sp`) gives the tail's current per um at each point, with the pair in place. The crossing sets the tail, at 17.98 um. The pair is then widened with the tail, so that the current the tail carries at slow_hot and the lowest 4x common mode keeps its density of 1.41 uA/um. gm / ID stays at 16.1 there, and the noise sizing holds as before. `doc/sizing.md` gives the tail current and the pair's density at both common modes at each corner and at the crossing.

The crossing's share of the window is set by the cell, not by the MIM alone. By the MIM, 2.9 ns takes both sides to 0.54 V. On the schematic `crossing.sp` finds take-over 4.8 ns after CLK, since the tail node charges first, the pair's drains load DP and DN and the tail current falls as DP and DN rise. The latch was raised from three units to five for the same reason. On the extracted cell on the 1x top plates at the crossing READY followed DP's 0.5 V by 2.7 ns with three units and by 2.2 ns with five (a probe deck on the extracted cells, not committed).

We chose this remedy from the candidates of design review P9 by probes on the schematic at the crossing (decks in a scratch folder, not committed).

- A wider tail alone would carry three to four times its current at the lowest 4x common mode and push the pair towards strong inversion, with about a fifth more noise (review estimate).
- A pair in its own n-well tied to its sources recovers only 6 to 26 mV, since at the highest common mode the sources already sit within 0.1 V of VDDA.
- A tail gate biased to keep the tail in saturation needs a drain-source voltage of about four thermal voltages, 80 mV when cold, where the crossing leaves 90 mV, and a bias generator of its own.
- A lower sampled common mode needs the DAC and the logic to shift both top plates after sampling, which the sar_logic and adc cells do not have yet.
- Widening the pair with the tail keeps the pair's density at the noise point and costs only area, input capacitance and charge. Scaling both by 1, 2, 3 and 4 on the schematic at the crossing gave 20.1, 11.9, 9.3 and 8.1 ns with ideal input sources.
- A 0.5 um tail carries the same current as a 1 um tail twice as wide with a quarter of the gate area, so the tail enable drives it without a larger NAND. On the schematic at the crossing it resolved in 7.2 ns against 8.1 ns for the 1 um tail.

The cost is charge and load. The wider pair puts 166 um of gate on each top plate, and when the pair turns on it lifts the common mode of the 1x top plates by 25 mV, which the offset bench includes. The tail carries 1.43 mA at fast_cold and the lowest 4x common mode. A decision takes 1.98 pJ at slow_hot, 2.28 pJ at tt and 2.60 pJ at fast_cold on the 4x top plates at the lowest 4x common mode, against 1.33, 1.52 and 1.72 pJ before (offset bench, `doc/datasheet.md`). DP and DN now run on to 0.74 V before the released tail stops them, against 0.55 V, since the preamplifier is faster while the latch is not.

At other specifications the sizing clamps devices at the kit's narrowest finger, splits wide devices into fingers of at most 10 um and draws an integration capacitor past MIM.g as equal MIMs in parallel. `doc/specifications.md` gives the accepted ranges, the bounds and the cases at their ends.

## Layout

The cell has three rows: the integration MIMs at the bottom, the NMOS devices above the VSS rail, and the PMOS devices under the VDDA rail. A channel of Metal4 tracks runs between the two rows of devices. NMOS terminals rise to it on Metal3 and PMOS terminals come down to it on Metal5, so every vertical crosses the tracks that lie between its device and its own track.

An offset comes from any net that couples more to one side of the comparator than to the other. The layout is therefore drawn as a mirror image about a vertical axis, the P side to the left, and the channel follows the circuit's mirror pairs of nets. The netlist declares them in nests, from the bottom of the channel up.

| nest | pairs | drawn as |
|---|---|---|
| integration nodes | DP/DN | neighbouring rows, lowest, next to the MIMs |
| inner nodes | XP/XN, RDYMP/RDYMN, ENM2P/ENM2N | one row, each left net the mirror image of its partner |
| latch | QP/QN inside OUTP/OUTN | OUTP, QP, QN, OUTN with a free row between tracks |
| inputs | INP/INN | neighbouring rows, highest, so that the gate verticals of the pair are short |

The placer in `mobile_bridge/layout/cell.py` draws any circuit's nests by the same rules.

- Each nest lies between two VSS shield tracks. The shields span the cell and come down on Metal3 to the VSS rail beyond the last device on each side. No net without a partner runs beside a mirror net, and a VSS shield runs on each side of the input pair.
- The two tracks of a pair share one span, symmetric about the axis, so that every vertical that crosses one of them also crosses the other. A nest whose left nets lie left of the axis is drawn on one row instead, each left net the mirror image of its partner.
- The nets without a partner (HOLD, CLK, READY, TAILG, ENM1, TAIL and CLKB) lie between the integration nodes and the other nests. They and the latch nest run two pitches apart, since at the least space two long Metal4 tracks couple about 0.27 fF a micrometre. In a trial of this channel with every track at the least space, QP carried 46 fF of wiring and the resolve decisions of the noise bench took 9.39 ns at slow_hot, past the row of 9 ns then. With the tracks apart QP carried 33 fF and they took 8.81 ns. A lone pair keeps its tracks on neighbouring rows.
- Every vertical of a lone pair (DP/DN and INP/INN) runs on past its own via to the farther of the two tracks, so that both nets' verticals have one length and each crosses the other's track once. Without this the lower input's gate verticals were one pitch longer than the upper one's. With the pair in halves of 9 fingers the source column sits next to the gate column, and that pitch of Metal5 gave INP 2.063 fF to TAIL against 1.907 fF on INN. TAIL rises by most of the supply as CLK rises, so the difference moved the 1x offsets. With the longer verticals both inputs carry 2.052 fF.
- Devices with a partner sit at mirror positions. The clock inverter, the tail enable and the hold device have none, so each is drawn as two fingers, one either side of the axis. Only the tail stays whole, on the axis.
- In the PMOS row the latch, output, READY and enable devices sit next to the axis, and the halves of the input pair outside them. With the pair's halves next to the axis the cross-coupled PMOS sat beyond them, 35 um out, which gave QP 40 fF of wiring. With the latch devices inside, QP carries 32 fF and DP 63 fF, since the pair's drains lie at the ends of the row.
- The input pair is split in halves, and each side holds one half of each input device, with the P halves the mirror image of the N halves. Each input then sees the same neighbours, but the two centroids lie 3.07 um either side of the axis. They lay 7.92 um out with the pair in 56 fingers of 2.97 um and 2.56 um out before the pair grew. A common centroid, as in the earlier order of halves P, N, N, P, would cancel a linear gradient across the pair. In this channel it gave DP 0.27 fF and DN 0.59 fF to CLK, because the outer halves lie beside the latch devices and the inner ones beside the clock inverter, which fails the 0.3 fF of the symmetry test.

`tests/test_symmetry.py` reads signoff's extracted netlist and holds each pair's coupling to every third net equal within 10 % or 0.3 fF, whichever is larger, with a third net that has a partner compared with its partner. On the default specification the largest differences are these (`signoff extract signoff/cdc.toml comparator`).

| pair | largest difference | third net |
|---|---|---|
| DP/DN | 0.008 fF | TAILG, 0.094 fF against 0.087 fF |
| XP/XN | 0.032 fF | HOLD |
| RDYMP/RDYMN | 0.035 fF | CLK |
| ENM2P/ENM2N | 0.036 fF | READY |
| QP/QN | 0.179 fF | VSS, 4.60 fF against 4.78 fF |
| OUTP/OUTN | 0.165 fF | CLK, 0.47 fF against 0.30 fF |
| INP/INN | 0.029 fF | OUTN/OUTP, 0.048 fF against 0.019 fF |

The couplings that the probe of the greedy channel named, on the same extraction:

| net | to P side | to N side | greedy channel of 131ca7b |
|---|---|---|---|
| TAILG | QP 0.887 fF | QN 0.780 fF | QP 10.3 fF, QN 0.8 fF |
| TAIL | QP 0.244 fF, INP 2.052 fF | QN 0.244 fF, INN 2.052 fF | QP 0.1 fF, QN 5.3 fF |
| CLK | INP 0.102 fF | INN 0.103 fF | INP 8.6 fF, INN under 0.1 fF |
| CLKB | INP 0.034 fF | INN 0.035 fF | INP under 0.1 fF, INN 6.3 fF |
| HOLD | INP 0 | INN 0 | INP 5.7 fF, INN under 0.1 fF |
| READY | INP 0.034 fF, QP 1.088 fF | INN 0.035 fF, QN 1.013 fF | unequal in the order first tried |

## Results on the schematic

`make review` runs `benches/review/resolve.sp` on the generated netlist at each corner with a 0.1 LSB input. The charge is taken from VDDA over one whole clock period of 40 ns, reset included. Run: `make review` on 98d2a84.

| corner | setting and common mode | resolve time | peak of DP | charge a decision |
|---|---|---|---|---|
| tt | 4x, lowest, 0.140 V | 1.50 ns | 0.79 V | 1.52 pC |
| tt | 4x, highest, 0.458 V | 1.90 ns | 0.78 V | 1.40 pC |
| tt | 1x, highest, 0.535 V | 2.13 ns | 0.74 V | 1.30 pC |
| slow_hot | 4x, lowest, 0.126 V | 2.42 ns | 0.72 V | 1.45 pC |
| slow_hot | 4x, highest, 0.412 V | 3.07 ns | 0.70 V | 1.32 pC |
| slow_hot | 1x, highest, 0.481 V | 3.47 ns | 0.67 V | 1.23 pC |
| fast_cold | 4x, lowest, 0.154 V | 0.95 ns | 0.84 V | 1.60 pC |
| fast_cold | 4x, highest, 0.504 V | 1.16 ns | 0.85 V | 1.48 pC |
| fast_cold | 1x, highest, 0.588 V | 1.29 ns | 0.81 V | 1.38 pC |

The input is 0.1 LSB of the setting, and the common modes follow eq. 4.5 at each corner's supply. With the pair in 56 fingers and the drive in five (`make review` on 896e481) every resolve time was 2 to 4 % longer and every charge 1.3 to 2.4 % larger. The comparator with the tail of 104 uA (f5dfe04) took 7.5 ns at slow_hot and the lowest 4x common mode and 12.2 ns at the highest 1x common mode, for 0.90 to 1.04 pC. The crossings, where the tail now binds, are in `doc/datasheet.md`.

## Hand checks

The sizing expects DP to reach the take-over level of 0.47 V 4.5 ns after CLK rises at slow_hot and the lowest 4x common mode with the 103 uA that this point asks for. The tail drawn for the crossing carries 467 uA there, 234 uA a side, which charges 494 fF to 0.47 V in 0.99 ns. `takeover.sp` in `benches/characterise`, which takes take-over where the latch nodes have fallen 0.1 V, gives 2.09 ns. DP is at 38 mV 1 ns after CLK (`make review`, resolve, slow_hot, `dp_at_3ns_v`), while the tail node, which holds the sources of both 166 um pair devices, charges. The sizing leaves that delay out.

At the crossing the sizing asks for 185 uA, 92.6 uA a side, to charge 494 fF to 0.54 V in 2.88 ns. The tail table gives the drawn 17.98 um 10.31 uA/um there, 185.3 uA. `crossing.sp` puts take-over 4.76 ns after CLK, 1.9 ns later, and the crossing's share of the window is chosen with that delay in hand (Sizing).

The sizing report estimates 0.80 pJ a decision at slow_hot from the integration capacitors alone, charged to 0.748 V. The simulation gives 1.45 pC at 1.08 V, or 1.56 pJ. The rest is the latch precharge and the logic, which the estimate leaves out.

## Fingers and decision cost

Each finger of a drawn device is a device of the extracted netlist, and ngspice spends nearly all of a decision evaluating devices (`doc/ci.md`). The sizing therefore draws every wide device in as few fingers as the 10 um of MAX_FINGER allow. The pair takes 18 fingers of 9.21 um a side, an even count so that it still splits into halves either side of the axis, and the latch drive one finger of 10 um. Before, the pair had 56 fingers of 2.97 um and the drive five of 2 um.

| quantity | 3512ebf | 98d2a84 | run |
|---|---|---|---|
| pair, a side | 166.32 um, 56 fingers | 165.78 um, 18 fingers | `mobile-bridge build` |
| latch drive, a side | 10 um, 5 fingers | 10 um, 1 finger | `mobile-bridge build` |
| MOSFETs of the extracted netlist | 158 | 74 | `signoff extract` |
| cell | 96.3 x 53.8 um, 5181 um2 | 57.5 x 59.0 um, 3396 um2 | `signoff run`, lvs |
| wiring | 442 fF | 341 fF | `signoff run`, pex |
| noise bench at slow_hot, 378 decisions | 916 s, 0.1458 +- 0.0071 LSB | 457 s, 0.1395 +- 0.0172 LSB | `signoff sim`, side by side, one core each |
| resolve at the slow-cold crossing, 1x, highest 1x common mode | 7.75 ns | 7.22 ns | offset bench |
| energy a decision at tt, 4x, lowest 4x common mode | 2.28 pJ | 2.19 pJ | offset bench |

A decision of the noise bench thus costs about 1.2 s where it cost 2.4 s. The resolve times and energies of both columns come from CI runs, of 896e481 before (the drawing of 3512ebf) and of 98d2a84 after, and `doc/datasheet.md` gives every corner. The cell is narrower, since the halves of the pair are 5.5 um wide against 15.2 um, and 5 um taller, since the drive's finger sets the height of the NMOS row.

We took the two steps apart in `signoff sim` runs of the old offset deck at slow_hot, which runs the bench three times, on 3512ebf and on two trees of scratch changes, all side by side. The old drawing took 1177 CPU-seconds and repeated the datasheet's figures to the printed digit. The pair in 18 fingers, with the drive still in five, took 794 CPU-seconds and resolved the slow-cold decision in 7.62 ns. The drive in one finger then took 763 CPU-seconds and 7.22 ns, with 2 % less energy a decision. The single finger is faster and cheaper in charge, at a cost in area, 3396 against 3108 um2.

The pair's centroids moved in from 7.92 to 3.07 um either side of the axis, and DP's wiring fell from 83 to 63 fF. The offsets moved by 0 to -0.024 LSB, at most three steps of the bisection, on both loads alike.

### Gate resistance

The kit's PMOS model has no gate resistance at rfmode=0, and Magic's extraction gives none, so no bench simulates it. We estimate it from the kit's sheet resistance of GatPoly, 7 ohm a square, and of a Cont, 15 ohm (the kit's parasitic technology file). Each finger is fed from one end by the poly strap, and the strap of a half is fed from one end by the half's single gate contact. A line fed from one end with its load spread along it counts a third of its end-to-end resistance.

| part of one half | 28 fingers of 2.97 um | 9 fingers of 9.21 um |
|---|---|---|
| one finger, a third of 22.8 or 70.8 squares | 53 ohm | 165 ohm |
| the half's fingers in parallel | 1.9 ohm | 18.4 ohm |
| strap, a third of 14.7 or 5.0 um at 0.3 um wide | 114 ohm | 39 ohm |
| gate contact | 15 ohm | 15 ohm |
| each input, its two halves in parallel | 66 ohm | 36 ohm |

The longer fingers therefore halve the gate resistance, since the strap that 28 narrow fingers needed carried most of it. With the pair's gate load of about 0.18 pF while CLK is high (a probe on 3512ebf put 223 fF on each top plate, 46 fF of it wiring), the input time constant is about 6.5 ps, against 12 ps before. That is under 1 % of the integration to take-over, 2.09 ns at slow_hot (`takeover.sp`), so the gate follows the top plate's charge without a delay that a decision could see.

Its thermal noise is the larger effect. 4 kT R on each input gives 1.6e-18 V^2/Hz across the pair at 125 C, 11 % of the white density of 1.40e-17 V^2/Hz that the noise bench finds at slow_hot (`signoff sim` on 98d2a84). It would raise sigma by about 5 %, where the 66 ohm before would have raised it by about 10 %. The bench leaves it out (`signoff/pending`, weak:comparator:gate_resistance).

## Noise bench

`benches/noise.sp` measures the noise row on the extracted comparator at the lowest 4x common mode. signoff runs it as the bench `noise`, so the specification's noise row judges it at tt, slow_hot and fast_cold, and `mobile_bridge/measure/noise.py` turns each run into `noise.input_lsb`.

1. `.noise` at the integration operating point. Resistors hold DP and DN at 0.195 V, half the take-over level, and the tail gate at VSS, with CLK high. The output is the difference of the two currents into DP and DN, so the input-referred density is that of the differential input. It is fitted as white + K / f through 100 kHz and 100 MHz. The sum of the two currents is the pair current.
2. A predicted sigma from the density and the pair current (Predicted sigma).
3. A noiseless bisection of 12 decisions over +-20 mV finds the offset to under 0.02 LSB, with CLK high for two windows so that a slow comparator still decides. A comparator that decides nothing in that time ends at the top of the search, and the run stops there.
4. The decisions, 18 ns of evaluation and 6 ns of reset each, at six levels 0.8, 1.2 and 1.6 predicted sigmas either side of the offset, one decision at each level in a transient of six, with the step capped at 24 ps (Where ngspice stops). Transient b takes the levels in the order +1.6, -0.8, +1.2, -1.6, +0.8, -1.2 from place b mod 6 on, so that each level comes first in one transient of six. Each input carries an independent trnoise source with half the density, sampled every 0.5 ns, with ngspice's 1/f generator for the K / f part.
5. Each decision is read at the end of its window. One that has not raised READY by then counts as wrong, that is high for a negative input and low for the rest. The post script fits P(high) = Phi((x - mean) / sigma) by maximum likelihood and prints sigma in LSB of 2 VDD / 4096.

The post script prints one of three kinds of figure.

| curve | figure printed |
|---|---|
| both answers at some level, or wrong answers at two levels or more | the fitted sigma, with its batch-means and binomial errors |
| a clean step, or a step through one level with both answers there | the upper 95 % bound of sigma, with no errors |
| no rising transition, all one answer or falling, and every run that stopped early | 1 LSB, past the row's 0.3 LSB, wherever the levels sit |

The resolve times and energies come from the offset bench below, which runs both common modes and both loads without noise, so they add no noise runs.

### Short and full form

| form | where | decisions | transients | run by |
|---|---|---|---|---|
| short | slow_hot | 378 | 63 | `signoff run signoff/cdc.toml`, CI |
| short | tt, fast_cold | 252 | 42 | `signoff run signoff/cdc.toml`, CI |
| full | every corner | 2016 | 336 | `make noise`, with `signoff/noise.toml` |

The deck reads its corner's temperature from a behavioural source at the operating point and takes the long count above 100 C, where the noise is sized and the margin to the row is least. The full form sets `noise_decisions` in `.spiceinit`.

### Predicted sigma

The levels follow a prediction, so that they sit where the fit learns most whatever the corner. The deck takes the integration time as the time in which half the pair current lifts the integration capacitance to take-over, T = 2 C Vto / I, with the sizing's 493.8 fF and 0.47 V. The prediction is the white density over 2T, with the 1/f part K ln(1 / (2 T fcds)) from the CDS frequency of 100 kHz up to the integration's bandwidth, times the ratio of the bench to that hand figure. The post script computes it again from the printed figures and fails a run whose levels or prediction disagree.

The ratio, 0.80, is the full form of 98d2a84 at slow_hot over the hand figure of the same drawing. The densities and currents are those of the deck's `.noise` run on the extracted cell (a copy of the deck cut after its density section, on the tree of 9e2e08c).

| corner | white density | K | pair current | T | hand figure | full form, 98d2a84 | bench over hand | prediction over the full form of d7eaee5 |
|---|---|---|---|---|---|---|---|---|
| tt | 6.22e-18 V^2/Hz | 5.47e-11 V^2 | 793 uA | 0.586 ns | 0.1300 LSB | 0.1063 LSB | 0.82 | 1.10 |
| slow_hot | 1.40e-17 V^2/Hz | 8.11e-11 V^2 | 467 uA | 0.994 ns | 0.1670 LSB | 0.1344 LSB | 0.80 | 1.02, against both runs pooled |
| fast_cold | 3.23e-18 V^2/Hz | 3.96e-11 V^2 | 1286 uA | 0.361 ns | 0.1079 LSB | 0.0761 LSB | 0.71 | 1.28 |

The prediction thus lands within 0.98 to 1.14 of the full form of 98d2a84, and within 1.02 to 1.28 of that of d7eaee5, whose transients of six read lower at tt and fast_cold (`doc/datasheet.md`). The hand figure runs high, since DP starts rising only about 0.7 ns after CLK and take-over comes 2.09 ns after it at slow_hot (Hand checks). The K ln term is 8 to 9 % of the predicted variance.

### Curves with no finite fit

Placed levels change what a curve without a fit can print (design review P10 and P11). A curve with no rising transition, and a run that stopped early, print a fixed 1 LSB, so that a dead comparator fails the row wherever its prediction put the levels. A clean step, or a step through one level with both answers there and clean levels either side, has no finite maximum-likelihood fit, since the likelihood grows as sigma falls. Such a curve prints its upper 95 % bound, the sigma at which the decisions, at their best mean, are a twentieth as likely as they can be at all. For a clean step that is the sigma at which a step as clean comes with a 5 % chance, the binomial 95 % bound. For levels at +-0.1 LSB with ten decisions each it is 0.1 / Phi^-1(0.05^(1/20)) = 0.0922 LSB (`test_clean_step_gives_its_binomial_bound`). With the prediction twice the truth and 42 decisions a level, a clean step gives 0.087 of a true 0.1 LSB (`test_clean_step_at_twice_the_truth`).

### Early stop

A run ends after the transient in which 12 decisions in a row, two passes over the levels, have missed the window, and before its decisions when the offset search ends at either end of its range. The post script refuses a run that stopped with fewer misses in a row, went on past them, or stopped the search without an offset at its end. The starved_tail fault starves the tail until no decision resolves in the window at any corner (`tests/faults/starved_tail.patch`). In the CI of d7eaee5 its runs took 40 s at tt and slow_hot, where the search found no balance, and 29 s at fast_cold, where the run stopped after 12 decisions.

### Errors

The post script prints two errors of sigma beside it.

| figure | what it is |
|---|---|
| `input_error_lsb` | batch-means error: the spread of each transient's share of the fit's score, taken through the fit's information to sigma |
| `fit_error_lsb` | binomial error of the fit over all decisions, from the expected information at the fitted mean and sigma |

Each transient draws its noise afresh, so transients are independent batches, and their spread holds what the binomial error leaves out. An offset that a transient draws moves its score for sigma only at second order, since the levels lie symmetric about the mean. With two transients that left the error blind, and it printed 0.0000 LSB (History). With 42 to 63 transients the second-order part is sampled. In the model below, with a third of the variance drawn once a transient, the median printed error lies within 15 % of the spread of the runs' sigmas (`test_batch_means_error_sees_the_offsets`). `test_batch_means_error_by_hand` holds the error to a hand case.

### Model of the short form

`mobile_bridge/measure/noise_model.py` draws synthetic short forms with the deck's levels, order and counts and reads them with the post script's fit. Each transient draws an offset holding 8.5 % of the variance, the generator's 5.7 K with K at 1.5 % of sigma squared as in the full forms of 98d2a84 (Low frequency), and each decision its own white part. By the full forms of d7eaee5 K is 1.7 to 2.1 % of sigma squared; at a share of 12 % the model gives 97.4 % within 20 % at 252 decisions and 93.9 % at 180. Run: `python -m mobile_bridge.measure.noise_model 0.3 N RATIOS` on d7eaee5, 2000 runs with seed 26. The model scales with sigma, so the shares hold at any true sigma for the same ratio of prediction to truth.

| prediction over truth | within 20 %, 252 decisions | within 20 %, 378 decisions |
|---|---|---|
| 0.5 | 86.8 % | 92.4 % |
| 0.65 | 92.7 % | 96.9 % |
| 0.85 | 96.1 % | 98.9 % |
| 1.0 | 97.1 % | 99.5 % |
| 1.15 | 97.6 % | 99.8 % |
| 1.5 | 96.5 % | 99.2 % |
| 2.0 | 92.7 % | 96.9 % |

With the prediction right the median reads 1.3 % low. At 180 decisions the share falls to 94.1 %, just past the bound, and at 126 it is 88.5 % (`test_short_form_reads_within_a_fifth`). The bench's predictions lie within 1.02 to 1.28 of today's full form, so tt and fast_cold at 252 decisions and slow_hot at 378 read within 20 % in 96.5 to 99.5 % of runs by the model. The model holds no run-to-run spread beyond what each run draws, which the runs at slow_hot show (`doc/datasheet.md`, Noise).

### Low frequency

The short form of the earlier bench read transients that each carried an offset of their own (History). A run with the 1/f part off settles where it comes from. Run: `signoff sim` at tt of copies of the earlier deck with `flicker_scale` at 0, and with transients of 21, 63 and 126 decisions, 1008 decisions each on the tree of 9e2e08c, side by side. Each transient's own mean is fitted at the run's sigma, and the spread of those means over what their binomial error allows is the offset a transient carries.

| transient | 1/f part | sigma | transients | spread of their means | binomial | offset a transient |
|---|---|---|---|---|---|---|
| 63 decisions, 1.5 us | off | 0.0825 LSB | 16 | 0.0246 LSB | 0.0247 LSB | none |
| 21 decisions, 0.5 us | on | 0.0885 LSB | 48 | 0.0509 LSB | 0.0443 LSB | 0.025 LSB |
| 63 decisions, 1.5 us | on | 0.0945 LSB | 16 | 0.0442 LSB | 0.0264 LSB | 0.035 LSB |
| 126 decisions, 3 us | on | 0.0927 LSB | 8 | 0.0361 LSB | 0.0185 LSB | 0.031 LSB |

With the 1/f part off the transients carry no offset. The offset is therefore ngspice's 1/f generator, which gives each transient a constant part as large as the 1/f variance within it. With the 1/f part alone on one source of K = 1 V^2 (a deck of 0.5 ns samples, transients of 144 ns, 1.5 us and 3 us, 600, 300 and 200 of them), the transients' means spread 5.7 K, 8.2 K and 9.4 K in variance, and the samples about their transient's mean 5.4 K, 7.6 K and 8.2 K, close to K ln(T / 0.5 ns). At tt K is 1.6e-4 LSB^2, so a 1.5 us transient carries about 0.036 LSB rms, as measured. The earlier estimate from five runs, 0.053 LSB, held fewer transients.

CDS passes the band from about 100 kHz up. A transient of six, 150 ns, holds no 1/f below about 6.7 MHz, so by itself it would miss K ln 67 = 4.2 K (design review P14). The generator's constant part, 5.7 K over 600 transients of 144 ns and 6.3 K over 600 of 150 ns, and 5.4 to 6.1 K in eight runs of 300 of 150 ns, holds more than that, so the bench keeps the low frequencies through the transient length and adds no shift of its own. It holds about 2 K more than CDS sees, about 3 % of sigma squared at the three corners, so the bench reads about 1.5 % high from it. `test_transients_of_six_hold_the_cds_band` runs the generator alone each time and fails if the constant part falls below K ln 67 or rises past 9 K.

The full forms of d7eaee5 read 0.0948 and 0.0676 LSB at tt and fast_cold, against 0.1063 and 0.0761 LSB in transients of 63 on 98d2a84. A transient of 63 holds about 2 K more of the generator's constant part and the 1/f from 660 kHz up, a few per cent of sigma squared, which does not make up the difference. The study's runs of the earlier deck at tt gave 0.0885 to 0.0945 LSB, so the earlier full form at tt was itself a high run.

### Amplitudes

The amplitudes follow from the density by two formulas. Linear interpolation of independent samples of rms A every dt gives a one-sided density of 2 A^2 dt, and ngspice's 1/f generator gives A^2 / (pi f). The post script checks the deck's amplitudes against them on every run. `test_trnoise_carries_the_density` in tests/test_noise.py drives the formulas through ngspice and averages the sources over 20 ns windows. The white and 1/f variances come out within its tolerances of 12 % and 15 % of the hand values. The 1/f density was also read from periodograms of 40 transients of 8.192 us, where f S(f) lay within 8 % of 1 / pi from 1 to 200 MHz.

The inputs come from ideal sources, so coupling onto an input does not move the balance, and the offset bench below puts them on the DAC's top plates instead. The bench centres its levels on the offset it finds, so an offset does not enter the noise figure.

### Limits

The bench has these limits, and `signoff/pending` lists each.

- The latch's own noise. The trnoise sources model the preamplifier at its integration operating point. The sizing's latch term, 33.7 uV at slow_hot for five units, added in quadrature to the bench's figure, gives the total in the datasheet.
- The linear interpolation between noise samples removes about 0.47 dt / T of the white variance that an integration of length T sees. At slow_hot take-over comes about 2.1 ns after CLK, so it removes about 11 % of the variance.
- ngspice fills the pool that trnoise draws from when it starts, from its own seed, before `.spiceinit` or the deck can set `rndseed`. Two runs of the bench therefore differ. The count, levels and order of the decisions are fixed.
- The low frequencies rest on the constant part that ngspice's generator gives each transient, which the test above holds between K ln 67 and 9 K.
- At fast_cold the cap is about three regeneration time constants, past the trapezoidal rule's pole at two (Where ngspice stops).
- At slow_hot separate runs spread about 1.5 times their batch-means error, and two full forms differ by 2.6 times their errors combined. At tt 20 runs spread as their errors allow. With the 1/f part off the excess at slow_hot is smaller, 1.3 times. Each generator, tried alone over many runs, shows no variance, correlation or drift that differs from run to run, and we have not found the cause (`doc/datasheet.md`, Noise).

### History

Until d7eaee5 the bench spread its decisions over 21 levels 0.04 LSB apart about the offset, in transients of 63, three passes over the levels, 1.5 us each. CI took 378 decisions at slow_hot and 126, two transients, at tt and fast_cold, and a curve with no transition printed the levels' span, 0.8 LSB. A run stopped after 42 missed decisions in a row, and starved_tail, a twentieth of the tail's width, stopped early only at slow_hot. Its runs at tt and fast_cold resolved in time and read 0.055 to 0.089 LSB, which passed the row, and the noise row with the fault took 11.7 to 12.4 minutes of both cores (`doc/ci.md`).

That short form could read a comparator three times quieter than it was. Six CI runs with the pair in 56 fingers gave 0.052, 0.090, 0.086, 0.085, 0.078 and 0.036 LSB at tt, 0.133, 0.122, 0.128, 0.115, 0.120 and 0.122 LSB at slow_hot and 0.049, 0.082, 0.112, 0.077, 0.058 and 0.056 LSB at fast_cold (CI of 0b560b8 and 12bba24, the noise row of the CI of 16d308c, and CI of 0eb9ed1, 7336dfd and a0214ba), against a full form of 0.0992, 0.1324 and 0.0723 LSB (`make noise` on c81d7d1). The 0.036 LSB of a0214ba came from two transients that each turned within one level spacing, 0.07 LSB apart, with a batch-means error of 0.0000 LSB against a binomial one of 0.0104 LSB. Five more runs at tt (`signoff sim` on 421900d) gave 0.075 to 0.135 LSB, and fitted alone their ten transients turned at points that spread 0.059 LSB rms where 63 decisions allow 0.025. On the pair in 18 fingers the full form gave 0.1063, 0.1344 and 0.0761 LSB (`make noise` on 98d2a84), and three CI runs 0.0809, 0.0976 and 0.0823 LSB at tt and 0.0729, 0.0684 and 0.0359 LSB at fast_cold (CI of 98d2a84, 99f81ed and 6820534). The CI of 4b3b3de and 9e2e08c gave 0.1031 and 0.0871 LSB at tt, 0.1274 and 0.1316 LSB at slow_hot, and 0.0773 and 0.0569 LSB at fast_cold. The per-transient offset was later traced to ngspice's 1/f generator (Low frequency), and two transients pooled it with one degree of freedom.

With the pair in 56 fingers the full form's batch-means error was 0.84 to 1.00 times the binomial one. Cut into pairs of transients the full form gave 0.092 LSB on average at tt, 0.014 LSB rms about it, and 0.068 LSB at fast_cold, 0.012 LSB rms about it, 6 to 7 % low. Before the step cap was chosen, with the tail of 104 uA on 845d785, the bench gave 0.175 LSB at slow_hot over 2000 decisions in CI and 0.110 LSB at fast_cold by hand, and on b819b95 at a 100 ps cap 0.133 and 0.168 LSB at slow_hot. The figures at fast_cold and tt of those caps are not to be trusted (Where ngspice stops).

## Noise equation check

`mobile-bridge check SPEC` runs the noise bench on the schematic at slow_hot with the 1/f part turned off, at the sized integration capacitance and at half of it, and compares the sigma with the sizing's preamplifier equation. It fails when the bench gives more than 10 % over the equation at either capacitance, or when sigma does not grow as the square root of the capacitance ratio within 15 %.

The check sets the deck's integration capacitance for each point, so that the levels follow the prediction at half the capacitance too. The datasheet gives the run of d7eaee5. On 4b3b3de, with the earlier levels, the bench gave 60.5 and 87.0 uV, ratios of 0.61 and 0.62 and a rise of 1.44 times. On 0b560b8, with the pair in 56 fingers, it gave 64.5 and 82.0 uV, a rise of 1.27 times, which we took then for the capacitance of the drive gates and pair drains on DP and DN that does not halve with the MIM. Runs of 378 decisions spread too much to tell these rises apart. On 131ca7b, with 603 fF a side and the uncapped bench, the ratios were 0.77 and 0.70.

## Where ngspice stops

Without a step cap ngspice stepped 80 to 260 ps across a regeneration and stopped the bench with a timestep too small, on QP at fast_cold and tt and, once the tail was sized for the slow-cold crossing, on DP at slow_hot. Runs that went through gave wrong decisions. The stops came from the bench, not the comparator. The trapezoidal rule takes a growing mode y' = y / tau by a factor of (1 + h / 2 tau) / (1 - h / 2 tau) a step, which has its pole at h = 2 tau and flips sign beyond it, so a step of several time constants settles a near-balanced decision by the integrator (design review P6).

We chose the cap by halving. `benches/step.sp` (`signoff sim signoff/noise.toml step --corner NAME`) finds the offset by a bisection of 18 decisions at a 6 ps cap, then takes single noiseless decisions 0.1 and 0.01 LSB either side of it at caps of 100, 50, 25, 24, 12 and 6 ps. Its trnoise sources run at 1 nV on the bench's 0.5 ns grid, so that the breakpoints are the bench's. Run: `signoff sim` of the deck on the extracted comparator, tree of c81d7d1, one run a corner. Each cell gives the decision, 1 for OUTP high, and the resolve time from CLK to READY at half the supply. A decision that has not raised READY by the end of the window is marked unresolved.

| corner, offset | cap | -0.1 LSB | -0.01 LSB | +0.01 LSB | +0.1 LSB |
|---|---|---|---|---|---|
| tt, -0.1301 LSB | 100 ps | 0, 1.866 ns | 0, 1.941 ns | 1, 1.945 ns | 1, 1.865 ns |
| | 50 ps | 1, unresolved | 1, unresolved | 1, unresolved | 1, unresolved |
| | 25 ps | 0, 1.938 ns | 0, 2.014 ns | 1, 2.011 ns | 1, 1.937 ns |
| | 24 ps | 0, 1.938 ns | 0, 2.014 ns | 1, 2.011 ns | 1, 1.937 ns |
| | 12 ps | 0, 1.942 ns | 0, 2.017 ns | 1, 2.016 ns | 1, 1.941 ns |
| | 6 ps | 0, 1.943 ns | 0, 2.018 ns | 1, 2.017 ns | 1, 1.942 ns |
| slow_hot, -0.1495 LSB | 100 ps | 0, 3.154 ns | 0, 3.290 ns | 1, 3.288 ns | 1, 3.152 ns |
| | 50 ps | 1, unresolved | 1, unresolved | 1, unresolved | 1, unresolved |
| | 25 ps | 0, 3.189 ns | 0, 3.333 ns | 1, 3.330 ns | 1, 3.187 ns |
| | 24 ps | 0, 3.189 ns | 0, 3.334 ns | 1, 3.330 ns | 1, 3.187 ns |
| | 12 ps | 0, 3.192 ns | 0, 3.336 ns | 1, 3.333 ns | 1, 3.190 ns |
| | 6 ps | 0, 3.193 ns | 0, 3.336 ns | 1, 3.334 ns | 1, 3.191 ns |
| fast_cold, -0.1265 LSB | 100 ps | 1, 1.256 ns | 1, 1.258 ns | 0, 1.258 ns | 0, 1.256 ns |
| | 50 ps | 0, unresolved | 0, unresolved | 0, unresolved | 0, unresolved |
| | 25 ps | 0, 1.211 ns | 0, 1.244 ns | 1, 1.243 ns | 1, 1.210 ns |
| | 24 ps | 0, 1.211 ns | 0, 1.245 ns | 1, 1.244 ns | 1, 1.210 ns |
| | 12 ps | 0, 1.216 ns | 0, 1.248 ns | 1, 1.247 ns | 1, 1.216 ns |
| | 6 ps | 0, 1.217 ns | 0, 1.249 ns | 1, 1.248 ns | 1, 1.217 ns |

At 100 ps every decision at fast_cold comes out inverted, and at tt the resolve times are 3.3 to 3.7 % shorter than at 25 ps. At 50 ps no decision raises READY within the window at any corner. From 25 ps down every decision matches, and the resolve times at 25 ps lie within 0.45 % of those at 12 ps, so 25 ps is the cap. The resolve time grows by 0.075, 0.143 and 0.032 ns for each tenfold fall of the input at tt, slow_hot and fast_cold, which puts the regeneration time constant at about 33, 62 and 14 ps. At fast_cold the cap is therefore 1.7 time constants, short of the pole at two, and the halving shows no change below it.

The deck runs at 24 ps. At 25 ps ngspice stopped it at tt in the offset search with a timestep of 3e-23 s at 1.1625 ns, the end of the first level edge, which lies four cap lengths after its start. At 24 ps the edges do not fall on a whole number of steps. In the table 24 ps decides as 25 ps and 12 ps do, with resolve times within 0.15 % of those at 25 ps. The offset bench keeps the 25 ps that its own halving chose (Offset bench, Step cap), since its runs have not stopped.

At 24 ps no noisy run has stopped, in 25 runs of the bench on the extracted comparator from the choice of the cap to the CI run of 12bba24: 9 runs at slow_hot with 3339 decisions in all, 8 at tt and 8 at fast_cold with 2898 decisions each, among them the full form, two CI runs of the short form with the fault, and `signoff sim` runs on the trees of c81d7d1 and 0b560b8. The noiseless runs of this section, and two runs of 378 decisions on the schematic by `mobile-bridge check`, did not stop either. The CI runs of 0eb9ed1 and 7336dfd added 12 runs, the noise row and starved_tail at each corner, and none of them stopped. With transients of six on d7eaee5, 48 runs of `signoff sim` and `make noise`, 22,176 decisions on the extracted comparator, and the noise row of its CI did not stop either.

### Halving on the wider fingers

With the pair in 18 fingers and the drive in one we ran the halving again. Run: `signoff sim signoff/noise.toml step --corner NAME` on 98d2a84, one run a corner. The cells give the decision and the resolve time as above.

| corner, offset | cap | -0.1 LSB | -0.01 LSB | +0.01 LSB | +0.1 LSB |
|---|---|---|---|---|---|
| tt, -0.1491 LSB | 100 ps | 0, 1.767 ns | 0, 1.805 ns | 1, 1.804 ns | 1, 1.765 ns |
| | 25 ps | 0, 1.841 ns | 0, 1.900 ns | 1, 1.898 ns | 1, 1.839 ns |
| | 24 ps | 0, 1.841 ns | 0, 1.900 ns | 1, 1.898 ns | 1, 1.840 ns |
| | 12 ps | 0, 1.845 ns | 0, 1.902 ns | 1, 1.901 ns | 1, 1.843 ns |
| | 6 ps | 0, 1.845 ns | 0, 1.903 ns | 1, 1.902 ns | 1, 1.844 ns |
| slow_hot, -0.1717 LSB | 100 ps | 0, 2.986 ns | 0, 3.094 ns | 1, 3.099 ns | 1, 2.985 ns |
| | 25 ps | 0, 3.018 ns | 0, 3.131 ns | 1, 3.129 ns | 1, 3.016 ns |
| | 24 ps | 0, 3.018 ns | 0, 3.131 ns | 1, 3.129 ns | 1, 3.016 ns |
| | 12 ps | 0, 3.021 ns | 0, 3.133 ns | 1, 3.132 ns | 1, 3.019 ns |
| | 6 ps | 0, 3.021 ns | 0, 3.133 ns | 1, 3.132 ns | 1, 3.020 ns |
| fast_cold, -0.1438 LSB | 100 ps | 1, 1.174 ns | 1, 1.174 ns | 0, 1.174 ns | 0, 1.174 ns |
| | 25 ps | 0, 1.151 ns | 0, 1.176 ns | 1, 1.175 ns | 1, 1.150 ns |
| | 24 ps | 0, 1.152 ns | 0, 1.176 ns | 1, 1.175 ns | 1, 1.152 ns |
| | 12 ps | 0, 1.157 ns | 0, 1.177 ns | 1, 1.177 ns | 1, 1.156 ns |
| | 6 ps | 0, 1.158 ns | 0, 1.178 ns | 1, 1.177 ns | 1, 1.158 ns |

At 100 ps every fast_cold decision is again inverted. At 50 ps ngspice now stops every transient with a timestep too small, eleven of the twelve at 6.125 ns, the end of the first edge, and one at slow_hot at 24.1 ns after a decision of the wrong sign. signoff therefore reports the deck's run as failed, and the other caps are read from its log. From 25 ps down every decision matches, and the resolve times at 24 ps lie within 0.42 % of those at 12 ps, so 24 ps still meets the rule by which it was chosen.

The latch regenerates faster on this drawing. At 6 ps the resolve time grows by 0.057, 0.112 and 0.019 ns for each tenfold fall of the input at tt, slow_hot and fast_cold, which puts the regeneration time constant at about 25, 49 and 8 ps. At fast_cold the 24 ps cap is therefore about three time constants, past the trapezoidal rule's pole at two. The decisions and resolve times still match the halvings below it, since ngspice's own error control shortens the step within a regeneration, but the margin that the cap was chosen with is gone (`signoff/pending`, weak:noise:step_margin).

The offset bench's 25 ps cap was halved once more on this drawing (`signoff sim` of a copy of the deck at 12.5 ps on 98d2a84, at tt, slow_hot, slow_hot at -40 C and fast_cold, one run each). Every offset came back to the last digit, the resolve times within 0.45 % and the energies within 0.6 % of the CI run of 98d2a84.

### Mean against offset

Before the cap, a fast_cold run's fitted mean sat about 0.35 LSB below the bench's noiseless offset. Both figures were the integrator's. Run: copies of the deck of c81d7d1 with the noise sources at zero, 21 decisions in sequence 0.05 LSB apart, `signoff sim` at fast_cold, one run each. At 100 ps the offset search ended at +2.28 LSB, and the decisions in sequence turned high between +1.78 and +1.83 LSB, about 0.48 LSB below it. At 24 ps the search ended at -0.127 LSB and the decisions turned high at the same level. Halving the level spacing to 0.005 LSB at 24 ps, the decisions in sequence turned high within 0.005 LSB of the search's offset at fast_cold, 0.01 LSB below it at tt, and 0.015 LSB below it at slow_hot, where two levels near the turn came out of order. The fitted means of the noisy runs at 24 ps lie within 0.005 to 0.03 LSB of the offsets (doc/datasheet.md).

## Offset bench

`benches/offset.sp` finds the balance point of the extracted comparator with its inputs on the top plates of the extracted cdac, so that coupling from the clocked nets onto one input counts. The noise bench drives its inputs from ideal sources and can't see that coupling. signoff runs the bench as `offset`, and four rows of our own in `signoff/cdc.toml` hold every offset within -1 and +1 LSB at the three corners.

1. The DAC's bottom plates are held at mid code, code 512 on both sides, with T1 to T4 at VDDA and the rest at VSS. Both selects high give the 4x load, both low the 1x load. The DAC has its own supply, so that the VDDA charge is the comparator's alone.
2. Each decision follows one step of a conversion. Ideal switches sample vcm + d/2 onto TOPP and vcm - d/2 onto TOPN while HOLD is high and CLK low. The switches open at 2.04 ns, HOLD falls at 3.06 ns and CLK rises at 4.11 ns. CLK stays high for one 18 ns window, and OUTP is read at its end. A decision that has not resolved by then reads low.
3. A bisection of 9 decisions over -2 to +2 LSB finds d at balance to within 0.004 LSB. It runs for four cases, the 4x and the 1x load, each at the lowest 4x common mode (0.11658 VDD) and at the highest 1x common mode (0.44583 VDD). An offset beyond the search prints as about 2 LSB and fails its row.
4. Two decisions 0.1 LSB either side of the offset give the resolve time, the slower from CLK at VDD/2 to READY at VDD/2, and the VDDA energy from the CLK edge to the end of the 6 ns reset that follows, the larger. A decision that does not raise READY within the window is given the whole window, 18 ns, which fails its row.

| figure | what it is |
|---|---|
| offset_4x_low_lsb, offset_4x_high_lsb | balance point on the 4x load at the lowest 4x and the highest 1x common mode |
| offset_1x_low_lsb, offset_1x_high_lsb | the same on the 1x load |
| resolve_4x_low_ns and the three others | slower of the two decisions about the offset |
| energy_4x_low_pj and the three others | larger VDDA energy of the same two decisions |

Every offset is in LSB of the 4x setting, 2 VDD / 4096 at the corner's supply, also on the 1x load, where the setting's own LSB is four times larger.

The search spans twice the rows' limit, so an offset past a row still fails it, and its last step is 0.008 LSB wide, as before. Until 3271671 the bench held CLK high for three windows and searched +-32 LSB in 13 decisions, and it took 5.5 to 8 minutes a run in CI. Side by side at tt on the drawing of 98d2a84 (`signoff sim`, one core each), the old deck took 269 s at 27 C and 291 s at -40 C, and the new one 113 and 102 s. Every offset and resolve time came out the same to the printed digit, and the energies within 0.4 %, since CLK now stays high for 18 ns rather than 54. `tests/test_offset.py` holds the common modes to the sizing and runs the deck on ideal stand-ins for both cells, whose offsets, resolve times and energies it knows by hand. `doc/datasheet.md` gives the results.

### Step cap

Every decision of the bench is near balance. On the noise bench ngspice stepped 80 to 260 ps without a cap across a regeneration whose time constant is about 20 ps at fast_cold, and a run that went through gave wrong decisions, since the trapezoidal rule flips the sign of a growing mode at steps of several time constants. We chose the cap by halving, on noiseless decisions 0.1 and 0.01 LSB either side of the offset, and took the largest cap whose decisions and resolve times (within 1 %) match the next halving. The offset of each corner and case came from a bisection at 12.5 ps, 11 decisions over 1 LSB about the deck's figure.

Run: scratch copies of the deck on the netlists of `signoff sim signoff/cdc.toml offset` of 8968fd6, which still had the greedy channel, one for each corner and case, with the cap as below. The offsets in the table are that channel's. Each cell gives the decision and the resolve time, where 0 is OUTP low.

| corner | case | offset at 12.5 ps | cap | -0.1 LSB | -0.01 LSB | +0.01 LSB | +0.1 LSB |
|---|---|---|---|---|---|---|---|
| tt | 4x, lowest | 10.179 LSB | 100 ps | 0, 5.306 ns | 0, 5.342 ns | 0, 5.342 ns | 1, 5.250 ns |
| | | | 50 ps | 0, 5.331 ns | 0, 5.329 ns | 1, 5.310 ns | 1, 5.248 ns |
| | | | 25 ps | 0, 5.339 ns | 0, 5.325 ns | 1, 5.307 ns | 1, 5.250 ns |
| | | | 12.5 ps | 0, 5.340 ns | 0, 5.325 ns | 1, 5.308 ns | 1, 5.252 ns |
| | | | 6.25 ps | 0, 5.341 ns | 0, 5.326 ns | 1, 5.309 ns | 1, 5.253 ns |
| slow_hot | 4x, lowest | 12.566 LSB | 100 ps | 0, 9.081 ns | 0, 9.107 ns | 0, 9.081 ns | 1, 8.965 ns |
| | | | 50 ps | 0, 9.106 ns | 0, 9.078 ns | 1, 9.051 ns | 1, 8.955 ns |
| | | | 25 ps | 0, 9.115 ns | 0, 9.069 ns | 1, 9.043 ns | 1, 8.952 ns |
| | | | 12.5 ps | 0, 9.117 ns | 0, 9.069 ns | 1, 9.043 ns | 1, 8.953 ns |
| | | | 6.25 ps | 0, 9.117 ns | 0, 9.070 ns | 1, 9.044 ns | 1, 8.954 ns |
| fast_cold | 4x, lowest | 9.951 LSB | 100 ps | 0, 3.199 ns | 0, 3.218 ns | 0, 3.226 ns | 1, 3.167 ns |
| | | | 50 ps | 0, 3.220 ns | 0, 3.231 ns | 0, 3.221 ns | 1, 3.183 ns |
| | | | 25 ps | 0, 3.230 ns | 0, 3.225 ns | 1, 3.216 ns | 1, 3.186 ns |
| | | | 12.5 ps | 0, 3.232 ns | 0, 3.226 ns | 1, 3.217 ns | 1, 3.187 ns |
| | | | 6.25 ps | 0, 3.232 ns | 0, 3.226 ns | 1, 3.218 ns | 1, 3.188 ns |
| tt | 1x, highest | 3.300 LSB | 100 ps | 0, 8.606 ns | 0, 8.716 ns | 0, 8.765 ns | 1, 8.535 ns |
| | | | 50 ps | 0, 8.631 ns | 0, 8.773 ns | 1, 8.707 ns | 1, 8.527 ns |
| | | | 25 ps | 0, 8.637 ns | 0, 8.781 ns | 1, 8.700 ns | 1, 8.529 ns |
| | | | 12.5 ps | 0, 8.638 ns | 0, 8.782 ns | 1, 8.702 ns | 1, 8.531 ns |
| | | | 6.25 ps | 0, 8.638 ns | 0, 8.781 ns | 1, 8.706 ns | 1, 8.532 ns |
| slow_hot | 1x, highest | 6.745 LSB | 100 ps | 0, 14.693 ns | 0, 14.858 ns | 0, 14.923 ns | 1, 14.587 ns |
| | | | 50 ps | 0, 14.725 ns | 0, 14.925 ns | 1, 14.873 ns | 1, 14.558 ns |
| | | | 25 ps | 0, 14.741 ns | 0, 14.938 ns | 1, 14.818 ns | 1, 14.545 ns |
| | | | 12.5 ps | 0, 14.743 ns | 0, 14.939 ns | 1, 14.818 ns | 1, 14.547 ns |
| | | | 6.25 ps | 0, 14.742 ns | 0, 14.940 ns | 1, 14.820 ns | 1, 14.548 ns |
| fast_cold | 1x, highest | 2.477 LSB | 100 ps | 0, 4.946 ns | 0, 5.014 ns | 0, 5.062 ns | 1, 4.904 ns |
| | | | 50 ps | 0, 4.967 ns | 0, 5.052 ns | 1, 5.032 ns | 1, 4.916 ns |
| | | | 25 ps | 0, 4.977 ns | 0, 5.069 ns | 1, 5.022 ns | 1, 4.920 ns |
| | | | 12.5 ps | 0, 4.977 ns | 0, 5.068 ns | 1, 5.030 ns | 1, 4.924 ns |
| | | | 6.25 ps | 0, 4.978 ns | 0, 5.067 ns | 1, 5.033 ns | 1, 4.925 ns |

At 100 ps the decision 0.01 LSB above the offset comes out low in every case. At 50 ps it does so at fast_cold on the 4x load, and every resolve time is within 0.4 % of the next halving. From 25 ps down every decision matches and every resolve time is within 0.2 %, so the deck caps the step at 25 ps. ngspice then takes the cap as its step for the whole transient, about 900 steps a decision of the search, so the cap and the time CLK stays high set the bench's run time.

The cap halved once more holds the figures. Run: the deck of `signoff sim` at 12.5 ps, by hand on its netlists. At slow_hot all twelve figures of the 25 ps run came back, the offsets to the last digit, the resolve times within 0.03 % and the energies within 0.05 %. At fast_cold the 4x offsets came back to the last digit and the 1x offsets rose by one step of the bisection, 0.008 LSB. The resolve times were within 0.1 % and the energies within 0.3 %. tt was not run at 12.5 ps.

On the channel in mirror order of 845d785 we halved the cap once more at tt and fast_cold (`signoff sim` of a copy of the deck at 12.5 ps, one run each). Every offset came back to the last digit, the resolve times within 0.07 % and the energies within 0.1 %. The step cap was not chosen again on this channel.

## Sign-off

`signoff run signoff/cdc.toml` passes drc, lvs, pex and lef on the comparator, the specification's noise row at the three corners, the four offset rows at the three corners, and eight resolve rows. Four hold a 0.1 LSB decision within 9 ns at each load and common mode at the three corners, and four more at slow_hot at -40 C alone, which is the slow-cold crossing (`at = {temp = [-40]}`), so the offset bench runs four times in CI. The cell is 57.5 x 59.0 um, 3396 um2, and carries 341 fF of wiring capacitance, 153 fF of it to VSS (`signoff extract`). The `starved_tail` fault draws the tail at a twentieth of its width and fails the noise row at slow_hot, where all 63 decisions of its first transient miss the window and the run stops early. Monte Carlo of the comparator is not run.

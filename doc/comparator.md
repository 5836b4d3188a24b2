# Comparator

The comparator of the cdc is a two-stage dynamic comparator after "Low Power Versatile All-Dynamic Sensor Interfaces", section 4.2.5: an integrating preamplifier with a PMOS input pair, and an NMOS-input latch with a ready output. `mobile-bridge build` writes its netlist (`views/comparator.spice`), GDS and LEF from one sizing object, and `doc/sizing.md` gives the sizes and the bounds that set them.

## Operation

While CLK is low the comparator resets. CLKB clears the integration capacitors DP and DN to VSS, the latch nodes QP and QN are precharged to VDDA, and the tail is off. While the DAC top plates are sampled, HOLD is high and holds the tail node at VSS, so the PMOS pair is off, draws no current and cannot couple TOPP to TOPN.

When CLK rises the current-limited tail turns on and the pair charges DP and DN, the side with the lower input faster. Once DP and DN reach about an NMOS threshold the latch drive devices pull QP or QN down and the latch regenerates. READY rises when either latch node has fallen, and the same NAND of QP and QN turns the tail off, so DP and DN stop charging once the decision is made.

HOLD and CLK are never high together, since that would turn on both the tail and the hold device.

| port | direction | function |
|---|---|---|
| INP, INN | input | top plates of the DAC |
| CLK | input | high evaluates, low resets |
| HOLD | input | high holds the tail node at VSS during sampling |
| OUTP, OUTN | output | OUTP high when INP is above INN |
| READY | output | high once the latch has resolved |
| VDDA, VSS | supply | |

## Sizing

The noise equation is solved at slow_hot and the lowest common mode of the 4x setting, where the pair has the least gm / ID headroom. The sizing counts the latch's noise as kT on an effective latch capacitance, referred to the input through the gain of 5.09 from the comparator input to the latch input at take-over (second review, case 2). It scales the latch until the latch takes a quarter of the noise power, then sizes the integration capacitors from the rest. The device facts it uses come from the decks in `benches/characterise/`.

At the default specification this gives 603 fF a side for 0.200 LSB at slow_hot, a latch of three units and 104 uA of tail current.

At other specifications the sizing clamps devices at the kit's narrowest finger, splits wide devices into fingers of at most 10 um and draws an integration capacitor past MIM.g as equal MIMs in parallel. `doc/specifications.md` gives the accepted ranges, the bounds and the cases at their ends.

## Results on the schematic

`make review` runs `benches/review/resolve.sp` on the generated netlist at each corner with a 0.1 LSB input. The charge is taken from VDDA over one whole clock period of 40 ns, reset included.

| corner | setting and common mode | resolve time | peak of DP | charge a decision |
|---|---|---|---|---|
| tt | 4x, lowest, 0.140 V | 4.5 ns | 0.61 V | 1.02 pC |
| tt | 4x, highest, 0.458 V | 6.3 ns | 0.59 V | 0.98 pC |
| tt | 1x, highest, 0.535 V | 7.2 ns | 0.56 V | 0.94 pC |
| slow_hot | 4x, lowest, 0.126 V | 7.5 ns | 0.55 V | 0.98 pC |
| slow_hot | 4x, highest, 0.412 V | 10.5 ns | 0.53 V | 0.94 pC |
| slow_hot | 1x, highest, 0.481 V | 12.2 ns | 0.51 V | 0.90 pC |
| fast_cold | 4x, lowest, 0.154 V | 2.7 ns | 0.65 V | 1.03 pC |
| fast_cold | 4x, highest, 0.504 V | 3.7 ns | 0.62 V | 1.00 pC |
| fast_cold | 1x, highest, 0.588 V | 4.1 ns | 0.60 V | 0.96 pC |

The input is 0.1 LSB of the setting, and the common modes follow eq. 4.5 at each corner's supply. The comparator window at slow_hot is 18 ns. A 0.1 LSB input resolves in less than half of it at the lowest common mode, where the noise bench will run, but not at the highest common modes, where the tail has little headroom. This stands in `signoff/pending` as a weakness.

## Hand checks

The sizing expects DP to reach the take-over level of 0.39 V 4.5 ns after CLK rises at slow_hot and the lowest 4x common mode, with 104 uA of tail current. `make review` (resolve, slow_hot) gives 6.0 ns, and `takeover.sp` in `benches/characterise`, which takes take-over where the latch nodes have fallen 0.1 V, gives 5.99 ns. The supply current during integration is 104 uA as sized, but DP is still at 15 mV 1 ns after CLK, while the tail node, which holds the sources of both 37.1 um pair devices, charges. The sizing leaves that delay out.

The sizing report estimates 0.72 pJ a decision at slow_hot from the integration capacitors alone, charged to 0.556 V. The simulation gives 0.98 pC at 1.08 V, or 1.06 pJ. The rest is the latch precharge and the logic, which the estimate leaves out. Ten decisions at 1.2 V cost 11 to 12 pJ, more than the specification's stretch row of 10 pJ for the whole converter.

## Sign-off

`signoff run signoff/cdc.toml` passes drc, lvs, pex and lef on the comparator. It reports 2175 um2 and 175 fF of wiring capacitance. The noise bench, the extracted-netlist runs and Monte Carlo are not written yet.

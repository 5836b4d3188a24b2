# SAR logic

The sar_logic cell runs the ten-bit asynchronous conversion of the cdc, after "Low Power Versatile All-Dynamic Sensor Interfaces", section 4.2: it clocks the comparator, keeps or clears each trial bit of the DAC, ends a comparison that never resolves and signals DONE. It is a column of our own gates from `sg13_lv_nmos` and `sg13_lv_pmos`, an inverter, NAND, NOR, a NAND set-reset latch and a delay element, with no kit standard cell. `mobile-bridge build` writes its netlist (`views/sar_logic.spice`), GDS and LEF from the block's `SarLogicSizing`, and `doc/sizing.md` gives the timing sizes.

## Ports

| port | direction | function |
|---|---|---|
| RST | input | high loads mid code into the register, powers the gated logic and arms the start |
| CLKADC | input | a rising edge after RST starts the conversion |
| OUTP, OUTN, READY | input | the comparator's decision, OUTP high keeps the trial bit |
| CLK | output | comparator clock, high evaluates |
| HOLD | output | high holds the comparator's tail node while the top plates are sampled |
| DONE | output | high from the end of the conversion to the next RST |
| D9 to D0 | output | the code, valid while DONE is high |
| T1_P to T7_P, B6_P to B0_P | output | element inputs of the cdac's P side |
| T1_N to T7_N, B6_N to B0_N | output | element inputs of the cdac's N side |
| VDDA, VSS | supply | |

The register holds the trial T. The N side takes the complement of each bit, so that an element of the N side is up, its input low, for each unit of T, and the P side takes the bits themselves. The P side therefore spells 1023 - T, one unit below the N side's complement at mid code, since the cdac ties its dummy to VSS. The transitions sit half an LSB off centre and an ideal CDS pair sums to 1022, which CDS takes out.

The thermometer decoder in the head turns bits 9, 8 and 7 into the seven elements of 128 units. Element k of the N side is up when the top three bits count k or more, and element k of the P side is the complement of element 8 - k of the N side.

## Operation

RST loads mid code, 512, into the register through each slice's FIRST input, turns the header on and arms the start latch. While RUN is low HOLD is high and CLK low.

The cell is a column of a foot, ten identical slices and a head. A slice holds one bit: the token latches ARM and DN and the register control on the gated rail VDDL, and the register with its three drivers on VDDA. The head holds the start, the decision gates, the time-out, the advance and clear chains, the settling delay, CLK and HOLD and the decoder. The foot holds the DONE latch and the header.

A rising edge of CLKADC sets RUN. HOLD falls, and since the DAC has held mid code and the comparator has been reset since RST, CLK rises at once for bit 9. Then for each bit, from 9 down to 0:

1. The slice under test holds its token, ARM set and DN not yet, and its register bit set, which is the trial.
2. CLK rises and the comparator resolves. READY with OUTP high and OUTN low gives VP, a one, and with OUTN high and OUTP low gives VN, a zero. Inverters on OUTP and OUTN switch late and the decision gates' inputs early, so outputs that sag together before the latch splits give neither.
3. VP or VN raises ADV. On a zero, CLR0 first releases the set and, three stages later, CLR0DB clears the bit.
4. ADVD follows ADV through five long inverters and a broadcast driver, sets DN, which closes the slice and passes the token on, and drops CLK.
5. The comparator resets, READY falls, and ADV and ADVD fall. ADVDB rises only once ADVD has fallen, arms the next slice, which sets its bit, and starts the settling delay.
6. When the settling delay ends, CLK rises for the next bit.

ADVDB is a NOR of ADV and ADVD, so it falls before ADVD rises and rises after ADVD falls. In the first netlist ADVDB was a weak inverted ADVD, both were high for a stage as ADVD rose, and the token passed two slices on one decision, which read code 383 as 170 on the schematic at tt.

If READY does not come within the time-out after CLK rises, TO raises ADV and CLR0 as a zero decision would, so the bit is cleared and the conversion goes on.

After bit 0 the DONE latch sets. DONE turns the header off, AWAKE falls, RUN falls, so CLK stays low and HOLD rises. The register, its drivers, the decoder, the DONE latch and the header control sit on the ungated VDDA, so D<9:0> and the element inputs hold the code until the next RST.

CLK needs HOLD low and HOLD needs CLK low, so the two never overlap.

## Timing

The sizing draws two delay elements, each a 4 um starving NMOS discharging an NMOS gate capacitor 3 um long, squared by inverters.

- The settling delay holds CLK low after each decision. It must cover the comparator's reset of 12 ns at the slow-cold crossing (`doc/comparator.md`, Operation) and the DAC's settling at slow_hot, 6 ns to a quarter LSB. The comparator's reset binds.
- The time-out lets a comparison run for the comparator's 18 ns window at slow_hot.

The delay of each element is taken straight through the delays of a 2 and an 8 um capacitor at each point, from `benches/characterise/delay.sp`. `python3 -m mobile_bridge.check.characterise run delay.sp` repeats them against the table in the sizing.

### Timing of the logic bench

The figures below come from the logic bench with the stand-in's 3.07 ns resolve time at every corner, on the extracted column by `signoff sim signoff/cdc.toml logic` and on the schematic by the same bench with `--schematic`, both on the netlist and layout of this cell as committed, with an earlier form of the deck that converted all eight of the first cases at every corner, added a case with every bit stuck at slow_hot and started the conversion at 40 ns. CLK high and low span the seven cases without a stuck bit. The conversion is the longest of those seven.

| corner | view | HOLD fall to first CLK | CLK high | CLK low | conversion | bit 5 stuck | every bit stuck |
|---|---|---|---|---|---|---|---|
| tt | extracted | 1.20 ns | 7.08 to 8.45 ns | 15.24 to 15.63 ns | 223.3 ns | 230.3 ns | |
| slow_hot | extracted | 1.90 ns | 9.59 to 11.67 ns | 26.20 to 26.72 ns | 355.7 ns | 370.1 ns | 532.2 ns |
| fast_cold | extracted | 0.80 ns | 5.65 to 6.60 ns | 9.89 to 10.17 ns | 155.7 ns | 159.7 ns | |
| tt | schematic | 0.40 ns | 5.03 to 5.75 ns | 12.42 to 12.61 ns | 169.2 ns | 176.6 ns | |
| slow_hot | schematic | 0.60 ns | 6.07 to 7.07 ns | 21.33 to 21.52 ns | 264.0 ns | 278.3 ns | 419.6 ns |
| fast_cold | schematic | 0.38 ns | 4.39 to 4.93 ns | 8.17 to 8.33 ns | 123.2 ns | 126.7 ns | |

Every case read its code, with ten CLK pulses, DONE high at the end and CLK and HOLD never high together, on both views at the three corners. On the schematic at slow_hot the sagging case read 682 in 282.8 ns. On the extracted column at slow_hot it read 682 in 373.5 ns in the CI of 5a64269.

The extracted column misses the specification's 300 ns at slow_hot. A bit takes about 37 ns there against a budget of 30 ns: 3.07 ns of resolve, 7 ns from READY through the advance chain to CLK's fall, and 26 ns of CLK low, of which the sizing's model gives the settling delay 18.9 ns and the rest is the advance chain's fall and the clock gate. The settling delay is sized for the slow-cold crossing alone, where the delay element is 1.58 times as fast as at slow_hot. At the slow-cold crossing itself the bench has not run. At fast_cold CLK stays low for less than the comparator's 12 ns on both views, which issue 34 found harmless at fast_cold with 6 ns.

With every comparison timing out the sizing counts 369.4 ns at slow_hot before the gates' delays, so ten time-outs can't finish within 300 ns while the settling delay covers the comparator's reset at the slow-cold crossing. At most one comparison of a conversion can sit near balance, so the bench's case with bit 5 stuck is the one that the rows hold.

## Power

The foot's header, a PMOS 8 um wide and 0.13 um long, feeds the gated rail VDDL from VDDA between RST and DONE, and a 4 by 4 um NMOS gate decouples VDDL. The token latches, the register control, the decision gates, the time-out, the advance and clear chains and the settling delay run on VDDL. Every PMOS well sits on VDDA.

Once DONE has turned the header off, VDDL sags to where the header's leakage meets the gated logic's, and a gated output can sit halfway. Each gated net that reaches an ungated gate is therefore isolated by AWAKE.

- RUN reaches CLK and HOLD through a NAND with AWAKE, and GO sits in the same NMOS stack behind it.
- DN of slice 0 reaches the DONE latch through a NAND with AWAKE.
- The register's set and clear stacks hold AWAKE in series.

Without the isolation the first DC run at slow_hot found 127 uA with VDDL at 0.79 V.

We find the leakage at the operating point after DONE with `benches/logic_sleep.sp`, which `signoff sim` runs on the schematic from a configuration that adds it as a bench of sar_logic. Nodeset steers the operating point to DONE high and code 0.

| corner | VDDA current | power | VDDL |
|---|---|---|---|
| tt | 9.03 nA | 10.8 nW | 0.159 V |
| slow_hot | 86.8 nA | 93.8 nW | 0.499 V |

The specification's sleep figure for the whole cdc is 1 nW, a stretch row, which the logic alone misses by a factor of 11 at tt and 94 at slow_hot. Before the bus and broadcast drivers grew the same runs gave 6.2 nA at tt and 64.2 nA at slow_hot. At slow_hot a header 1 um long gave 63.4 nA against 64.2 nA, and every ungated device at 0.6 um in place of 0.3 um gave 74.8 nA, so neither channel length is the lever. We have not yet found which devices carry the current. At fast_cold ngspice's gmin stepping failed and the current came out negative, so no figure is given there.

## Layout

`mobile-bridge build` stacks the foot, ten slices and the head by abutment and joins them by Metal5 spines in a margin on the left. Each spine carries one net through the column. A slice hands its own bit up the bus and steps the two below it one column right, so that the head finds bits 9, 8 and 7 on three spines. Each top-level pin is labelled on top-cell metal.

The column passes DRC, LVS and PEX in `signoff run signoff/cdc.toml --only drc,lvs,pex,lef,rebuilt`. It is 49,531 um2 at the default specification. The head sets the column's width, so much of the box beside the slices is empty. With the cdac's 29,993 um2 and the comparator's 3,396 um2 the three cells already exceed the specification's 60,000 um2 for the whole cdc.

The extracted column puts 445 fF on AWAKE, 368 and 347 fF on CLR0DB and CLR0, 306 fF on ADVD, 243 fF on ADVDB and 130 to 149 fF on each bit bus. Their drivers are sized for it, as `doc/sizing.md` gives.

## Logic bench

`benches/logic.sp` drives the cell from behavioural sources that stand in for the comparator, with the extracted cdac on its element outputs. The stand-in answers each CLK with READY after 3.07 ns, the schematic comparator's resolve time at slow_hot and the highest 4x common mode (`make review`), at every corner. Its decision is a comparator's whose input sits at the centre of the code asked for, high while the trial that the N side's element inputs spell is at most that code.

Every run converts the thermometer carry from 383 to 384, code 0 and 1023 with bit 5 stuck, which gets no READY, so the time-out must clear it and read 991. The run at fast_cold, where a conversion costs least, adds codes 1, 511, 512 and 1023, and the run at slow_hot, where the time is shortest, adds 682 with every decision sagging for 2 ns, both outputs at half the supply, before they split. The case lists are cut for CI's time. The runs of the timing table below converted all eight of the first cases at every corner. A run stops after the first case without a stuck bit that reads another code. The post script, `mobile_bridge/measure/logic.py`, reads the levels at the end and under RST and the wave files of CLKADC, CLK, HOLD and DONE. Its figures feed the rows below, each at tt, slow_hot and fast_cold on the extracted column.

| row | figure | limit |
|---|---|---|
| logic_codes | cases whose code on D<9:0> differs from the one asked for | 0 |
| logic_drives | element inputs at the end that differ from the code's | 0 |
| logic_reset | element inputs under RST that differ from mid code | 0 |
| logic_clocks | cases without ten CLK pulses | 0 |
| logic_done | cases with DONE low at the end | 0 |
| logic_overlap | longest time CLK and HOLD are both above half the supply | 0 ns |
| logic_conversion | CLKADC to DONE, longest of the cases without a stuck bit | 300 ns |
| logic_conversion_timeout | CLKADC to DONE with bit 5 stuck | 300 ns |

The fault `decoder_miswire` wires the NOR of element 3 of the N side to bits 9 and 8, so that the element rises a count early, and must fail logic_codes in the first case at every corner.

Two faults were tried first and could not stand. One made ADVDB the inverse of ADVD, the first netlist's fault, and converted 383 and 0 right on the schematic at tt once ADVD and ADVDB had broadcast drivers. The other cleared FRESH at the first decision's ADV in place of ADVD. It read 383 as 512 on the schematic at tt, but on the extracted column it converted all eight cases right at tt in the CI of 5a64269, so the extracted column's slower CLK path hides that race.

The stand-in needs ngspice's default step limit of 0.1 ns. With a limit of 0.3, 0.7 or 1 ns the runs stopped with a timestep too small within their first 120 ns, and an earlier stand-in of hard steps read wrong codes at 0.2 and 0.3 ns. A conversion of the extracted column takes about two CPU-minutes at this limit.

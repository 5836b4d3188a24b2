# CI time

CI runs `.ci/run` on a machine with two cores and must end within 60 minutes. This table holds the measured time of each step, so that a new bench can be costed before it is written (first review, R8). We add a row when a cell or bench joins CI.

## With the wide-line spacing check

Runs: `taskset -c 0,1 bash .ci/run` on clean clones with an empty HOME of df10c6b, the logic bench cut to four, five and eight cases, and of 2b7a8d9, which adds the wide-line spacing check to pytest and redraws the cdac. Both ended SIGNOFF OPEN, exit 0. During the second our linearity, crossing and range runs used some of cores 2 to 7 for most of it. The times of the signoff checks are the ones that signoff prints, and those of the logic bench come from its run folders.

| step | df10c6b | 2b7a8d9 |
|---|---|---|
| CI in all | about 57 min | 25 min 19 s |
| pytest | 804 tests | 100 s, 836 tests |
| signoff drc | | 20 s |
| signoff lvs and pex | | 15 s and 14 s |
| logic bench, tt, four cases | | 218 s |
| logic bench, slow_hot, five cases | | 347 s |
| logic bench, fast_cold, eight cases | | 331 s |
| signoff spec in all | 2513 s | 1182 s |
| starved_tail, undersized_msb and decoder_miswire | 550 s | 227 s |

The two commits run the same benches, and the spec check of df10c6b took twice as long. What else ran on the machine during that run is not recorded.

## With the logic bench

Run: `taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME of 5a64269, the first with the logic bench of sar_logic, eight cases at each corner and the fault early_fresh_clear. Our own decoder and stand-in probes used one or two of cores 2 to 7 for parts of it. We stopped it at 81 minutes, in the fault's run at slow_hot, so it has no verdict. The times come from the run folders.

| step | 5a64269 |
|---|---|
| install, build and pytest (`make test`) | pytest 194 s, 804 tests |
| signoff drc, lvs, pex, lef and rebuilt | 84 s |
| noise, offset and linearity benches | about 24 min |
| logic bench, tt, eight cases | 15 min, 1.9 min a case |
| logic bench, slow_hot, nine cases | 21 min, 2.3 min a case |
| logic bench, fast_cold, eight cases | 12 min, 1.6 min a case |
| logic bench, both cores | 27 min |
| signoff spec in all | 3084 s |
| starved_tail and undersized_msb | about 3 min |
| early_fresh_clear, every case at tt and slow_hot, since the extracted column hid the fault | past 23 min, stopped |

A conversion of the extracted column takes 1.6 to 2.3 minutes at the logic bench's step limit of 0.1 ns, about a hundred times the plan's cost of the logic bench. The next commit therefore converts four cases at tt, eight at fast_cold and five at slow_hot, about 33 CPU-minutes or 17 minutes of both cores, and replaces the fault by decoder_miswire, which every corner fails in its first case. The budget below still holds the plan's cost for the conversion benches of the adc, which at this cost a conversion would not fit.

## With the short form placed by its predicted sigma

Runs: `taskset -c 0,1 bash .ci/run` on clean clones with an empty HOME of d7eaee5, the first with the noise bench's six placed levels in transients of six, 252 decisions at tt and fast_cold and 378 at slow_hot, and starved_tail stopping early at every corner, and of 7f69d38, which adds notes and one test. During the first our own `make noise` and `signoff sim` runs used cores 2 to 7 throughout, and the second had the machine to itself. Both ended SIGNOFF OPEN, exit 0. The times come from the run folders, from the deck's start to the end of its post script.

| step | d7eaee5 | 7f69d38 |
|---|---|---|
| CI in all | 17 min 57 s | 16 min 17 s |
| install, build and pytest (`make test`) | 86 s, pytest 72 s of it, 636 tests | 72 s, pytest 62 s of it, 637 tests |
| signoff drc | 12 s | 16 s |
| signoff lvs and pex | 2 s each | 1 s each |
| noise row, tt, 252 decisions | 296 s | 272 s |
| noise row, slow_hot, 378 decisions | 434 s | 402 s |
| noise row, fast_cold, 252 decisions | 284 s | 258 s |
| offset bench, four runs | 371 CPU-s, 85 to 103 s each | 318 CPU-s, 75 to 82 s each |
| linearity, 30 samples at tt and the two extremes | 221 CPU-s | 197 CPU-s |
| signoff spec in all | 830 s | 742 s |
| starved_tail, tt, no balance in the offset search | 40 s | 40 s |
| starved_tail, slow_hot, no balance in the offset search | 40 s | 40 s |
| starved_tail, fast_cold, stopped after 12 decisions | 29 s | 29 s |
| undersized_msb, build and 30 samples at tt | 159 s, 310 CPU-s of runs | 162 s, 318 CPU-s of runs |
| signoff faults in all | 160 s | 162 s |
| noise row and starved_tail, both cores | 1123 CPU-s, 9.4 min | 1041 CPU-s, 8.7 min |

The noise row takes 932 to 1014 CPU-seconds for 882 decisions, about 1.1 s a decision with the offset search and `.noise` included, and starved_tail 109 CPU-seconds where it took 637 to 691 before, since each of its runs now stops in the offset search or after two transients. Together they take 8.7 to 9.4 minutes of both cores against the 14 that the repair allows. The noise figures of the CI of 7f69d38 were 0.0855 +- 0.0080, 0.1122 +- 0.0082 and 0.0688 +- 0.0060 LSB at tt, slow_hot and fast_cold. The CI of dd8d337, which changes only notes, took 15 min 33 s, with 856 CPU-s of noise row and 114 of starved_tail, and gave 0.1150, 0.1333 and 0.0649 LSB. Its 0.1150 LSB at tt is 21 % above the full form (`signoff/pending`, weak:noise:short_form).

### Budget

The plan's CI time table gives the blocks still to come their share of the 60 minutes. We keep 15 % of the whole for the spread between runs, so the steps may take 52 minutes. The measured steps count at today's figures, the others at the top of the plan's range, with the logic and conversion benches of issues 11 and 12 costed from the plan's 30 to 45 s a conversion.

| step | minutes on two cores | from |
|---|---|---|
| install, build and pytest | 1.4 | CI of d7eaee5 |
| DRC, LVS, PEX and LEF, comparator and cdac | 0.3 | CI of d7eaee5 |
| the same for sar_logic, adc and cdc | 1.7 | plan, 2 minutes for five cells |
| noise row and starved_tail | 9.4 | CI of d7eaee5 |
| offset bench, four runs | 3.1 | CI of d7eaee5 |
| linearity, 30 samples and the extremes, and undersized_msb | 4.4 | CI of d7eaee5 |
| sar_logic's logic bench at three corners, six codes and the time-out case | 2 | estimate, about 20 logic runs of a few seconds |
| adc's conversion bench at three corners, three inputs | 3.5 | 9 conversions at up to 45 s |
| carry, the two codes either side of each of the 7 thermometer carries at three corners | 16 | plan |
| frame, energy and sleep at three corners | 4 | plan |
| steps in all | 45.8 | |
| with 15 % kept for the spread | 52.7 | against 60 |

The remaining margin, about 7 minutes, is what a second common mode for the carry bench could take. The one extracted conversion of the adc that issue 12 times at slow_hot will replace the plan's 30 to 45 s a conversion in the last four rows.

## With the pair in wide fingers

Runs: `taskset -c 0,1 bash .ci/run` on clean clones with an empty HOME of 98d2a84, the first with the pair in 18 fingers, the latch drive in one, the offset bench at one window a decision and the slow-cold rows at -40 C alone, of 99f81ed, which adds two tests, and of 6820534, which changes only notes. During the first run our own `signoff sim` runs and `make crossings` used cores 2 to 7, and during the second `make noise` used cores 2 to 4. The third had the machine to itself. All three ended SIGNOFF OPEN, exit 0. The times of the runs come from their folders, from the deck's start to the end of its post script, or to the end of its log where there is none.

| step | 98d2a84 | 99f81ed | 6820534 |
|---|---|---|---|
| CI in all | 19 min 52 s | 20 min 45 s | 21 min 22 s |
| install, build and pytest (`make test`) | 70 s, pytest 56 s of it, 606 tests | 73 s, pytest 59 s of it, 608 tests | 88 s, pytest 72 s of it, 608 tests |
| signoff drc | 20 s | 18 s | 23 s |
| signoff lvs and pex | 2 s each | 2 s each | 2 s each |
| noise row, tt, 126 decisions | 172 s | 154 s | 154 s |
| noise row, slow_hot, 378 decisions | 437 s | 467 s | 462 s |
| noise row, fast_cold, 126 decisions | 155 s | 177 s | 165 s |
| offset bench, four runs | 365 CPU-s, 83 to 106 s each | 399 CPU-s, 90 to 106 s each | 398 CPU-s, 90 to 111 s each |
| linearity, 30 samples at tt and the two extremes | 254 CPU-s | 225 CPU-s | 255 CPU-s |
| signoff spec in all | 728 s | 740 s | 749 s |
| starved_tail, tt, 126 decisions | 245 s | 263 s | 256 s |
| starved_tail, slow_hot, stopped after 63 | 246 s | 263 s | 256 s |
| starved_tail, fast_cold, 126 decisions | 146 s | 165 s | 187 s |
| undersized_msb, build and 30 samples at tt | 196 s, 387 CPU-s of runs | 228 s, 443 CPU-s of runs | 209 s, 414 CPU-s of runs |
| signoff faults in all | 394 s | 432 s | 446 s |
| noise row and starved_tail, both cores | 1401 CPU-s, 11.7 min | 1489 CPU-s, 12.4 min | 1480 CPU-s, 12.3 min |

Against the CI of 7336dfd below, the noise row and its fault take half the time, 1401 to 1489 CPU-seconds against 2836, since a decision of the extracted comparator costs about 1.2 s where it cost 2.4 s (`doc/comparator.md`, Fingers and decision cost). The offset bench takes a sixth, 365 to 399 CPU-seconds against 2129, from one run fewer, one window a decision in place of three, nine decisions of search in place of thirteen, and the cheaper decisions. The plan's budget for the conversion benches still to come, carry 11 to 16 minutes and frame, energy and sleep 4, would bring CI to about 35 to 40 minutes.

## Earlier, with the linearity bench

Runs: clean clones with an empty HOME of 0eb9ed1, the last commit before the linearity bench, on cores 0 and 1 (`taskset -c 0,1 bash .ci/run`), and of 7336dfd, the first with it, on cores 2 and 3. The two ran side by side for 18 minutes, and during the first half hour of 0eb9ed1 our linearity and crossing probes used cores 2 to 7, so these times are of a shared machine. The times of the runs come from their folders, from the deck's start to the end of its post script, or to the end of its log where there is none.

| step | 0eb9ed1 | 7336dfd |
|---|---|---|
| CI in all | 45 min 37 s | 48 min 57 s |
| pytest (`make test`) | 71 s, 519 tests | 86 s, 565 tests |
| signoff drc | 408 s, beside the noise runs | 23 s |
| signoff lvs and pex | 2 s each | 2 s each |
| noise row, tt, 126 decisions | 407 s | 338 s |
| noise row, slow_hot, 378 decisions | 1014 s | 927 s |
| noise row, fast_cold, 126 decisions | 368 s | 324 s |
| offset bench, five runs | 2288 CPU-s, 7.1 to 8.0 min each | 2129 CPU-s, 6.8 to 7.4 min each |
| linearity, 30 samples at tt and the two extremes | | 269 CPU-s, about 8 s a run |
| signoff spec in all | 2143 s | 2062 s |
| starved_tail, tt, 126 decisions | 328 s | 474 s |
| starved_tail, slow_hot, stopped after 63 | 181 s | 474 s |
| starved_tail, fast_cold, 126 decisions | 324 s | 299 s |
| undersized_msb, build and 30 samples at tt | | 170 s, 332 CPU-s of runs |
| signoff faults in all | 507 s | 776 s |
| noise row and starved_tail, both cores | 2622 CPU-s, 21.9 min | 2836 CPU-s, 23.6 min |

The linearity bench and its fault add about 10 CPU-minutes, 5 minutes of CI. In 7336dfd the two faults ran side by side, which may be why starved_tail's stopped run at slow_hot took 474 s against 167 to 196 s alone. The noise row and starved_tail took 21.9 and 23.6 minutes of both cores, past the plan's 18 and past the 18.7 and 19.7 minutes of the runs below, which had the machine to themselves.

## On two cores, before the linearity bench

Runs: `taskset -c 0,1 bash .ci/run` on clean clones with an empty HOME on this machine, which has eight cores, so that CI gets two. The noise bench is named `noise` in both, with the 24 ps step cap and the short form. In 0b560b8 the offset search of the noise bench takes 14 decisions over three windows, in 12bba24 12 decisions over two. signoff ran the noise row first, two runs at a time, then the offset bench, then the fault. The times of the runs come from their folders, from the deck's start to the end of its post script.

| step | 0b560b8 | 12bba24 |
|---|---|---|
| CI in all | 36 min 30 s | 41 min 18 s |
| pytest (`make test`) | 54 s, 517 tests | 58 s, 517 tests |
| signoff drc, beside the noise runs | 332 s | 297 s |
| signoff lvs and pex | 1 s each | 2 s each |
| noise row, tt, 126 decisions | 331 s | 285 s |
| noise row, slow_hot, 378 decisions | 846 s | 804 s |
| noise row, fast_cold, 126 decisions | 324 s | 324 s |
| offset bench, five runs | 1695 CPU-s, 5.5 to 5.8 min each | 2118 CPU-s, 6.2 to 7.9 min each |
| signoff spec in all | 1672 s | 1841 s |
| starved_tail, tt, 126 decisions | 292 s | 385 s |
| starved_tail, slow_hot, stopped after 63 | 167 s | 196 s |
| starved_tail, fast_cold, 126 decisions | 283 s | 367 s |
| signoff faults in all | 452 s | 566 s |
| noise row and starved_tail, both cores | 2243 CPU-s, 18.7 min | 2361 CPU-s, 19.7 min |

The plan gives the noise row and its fault 18 minutes on two cores, 2160 CPU-seconds, and they took 18.7 and 19.7 minutes. In the second run the noise row was faster by its shorter offset search, while the offset bench and the fault's runs took a fifth to a quarter longer than in the first with nothing else of ours on the machine, so its speed varies by about that much from run to run. The slow_hot run of the row alone takes 13 to 14 minutes, and the fault's runs at tt and fast_cold run to the end, since the starved comparator resolves in time there. The decisions cost about 2 s each on the extracted comparator at the 24 ps cap. In a run of 21 decisions ngspice spent 40 of its 44 s evaluating the devices, among them 56 pair devices a side, one for each finger (`rusage`, by hand on the netlist of a `signoff sim` run). The schematic, which draws each half of the pair as one device of 56 fingers, took 3.4 minutes for 378 decisions in `mobile-bridge check`.

The DRC took 6 s in the run of b819b95, which was not held to two cores, and 297 to 332 s beside two noise runs on two.

## Earlier runs

Runs: `bash .ci/run` on clean clones with an empty HOME, of commit 8b876d9 (24 min 32 s in all), of commit cdbfa2d (28 min 58 s), of commit 845d785 (14 min 6 s), the first with the offset bench and the channel in mirror order, and of commit b819b95 (23 min 53 s), the first with the tail sized for the slow-cold crossing, the resolve rows on the offset bench and the noise bench capped at 100 ps with 1000 decisions. The times of the signoff checks are the ones that signoff prints. signoff runs some checks side by side, and in 845d785 it ran the noise bench and the offset bench at its three corners at once, so the rows do not add up to the total. During the spec check of the first run a DRC and extraction run of other layouts shared the machine for about seven minutes; the second run had the machine to itself and still took longer, so the noise bench varies by about 15 % from run to run.

| step | 8b876d9 | cdbfa2d | 845d785 | b819b95 |
|---|---|---|---|---|
| install and build of every view | not timed apart | not timed apart | not timed apart | not timed apart |
| pytest (`make test`) | 60 s, 384 tests | 58 s | 36 s, 439 tests | 48 s, 493 tests |
| signoff drc, KLayout deck, comparator and cdac | 10 s | 10 s | 5 s | 6 s |
| signoff lvs, Magic extraction and Netgen, comparator and cdac | 2 s | 2 s | 1 s | 1 s |
| signoff pex, comparator and cdac | 2 s | 2 s | 1 s | 1 s |
| signoff lef and rebuilt | under 1 s | under 1 s | under 1 s | under 1 s |
| signoff spec, noise bench on the extracted comparator at slow_hot | 782 s | 888 s | 419 s | 683 s, 1000 decisions at a 100 ps cap |
| signoff spec, offset bench beside the noise bench | | | 206 to 212 s each, three corners | about 330 s each, three corners and slow_hot at -40 and 125 C |
| signoff spec in all | 782 s | 888 s | 420 s | 684 s |
| signoff faults, starved_tail with its noise bench at slow_hot | 616 s | 776 s | 381 s | 691 s |

In b819b95 the offset bench takes half as long again a corner, since the extracted pair is 56 devices a side rather than 14, and the noise bench at a 100 ps cap takes 1.6 times as long for half the decisions of 845d785.

The noise bench took half as long on the channel in mirror order as on the greedy one, with the same deck and decision count. We have not found why. The greedy channel kicked QP and QN apart by up to 130 mV as CLK rose, which may have cost ngspice shorter steps at every decision.

The Magic extraction of the cdac cell, 270 element MIMs, 4 attenuation MIMs and 60 transistors, takes about 2 s within the lvs and pex checks. The pytest total includes `tests/test_cdac.py` and `tests/test_octet.py`, which run two Magic extractions of cdac (signoff's and one of our own) and one ngspice transient of the extracted cdac, and `tests/test_symmetry.py`, which runs signoff's extraction of the comparator.

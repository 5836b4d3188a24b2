# CI time

CI runs `.ci/run` on a machine with two cores and must end within 60 minutes. This table holds the measured time of each step, so that a new bench can be costed before it is written (first review, R8). We add a row when a cell or bench joins CI.

## Measured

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

## Still to come

These benches are not written yet. The estimates are the plan's, and each turns into a measured row when its bench joins CI.

| step | estimate |
|---|---|
| linearity, 30 mismatch samples and three corners, and the undersized_msb fault | 8 min |
| carry short form, 27 conversions a corner at three corners | 14 min on two cores |
| frame, energy and sleep at three corners | 6 min |
| noise at tt and fast_cold, once the step cap is chosen there | 23 CPU-minutes at the 100 ps cap and 1000 decisions, more at a smaller cap |

Today's 24 minutes and these estimates come to about 75 minutes if each runs after the other, past the 60 minute limit, so the benches must run side by side and the carry form and the noise bench's short form are still to be sized once each is timed (`signoff/pending`, weak:noise:ci_time).

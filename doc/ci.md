# CI time

CI runs `.ci/run` on a machine with two cores and must end within 60 minutes. This table holds the measured time of each step, so that a new bench can be costed before it is written (first review, R8). We add a row when a cell or bench joins CI.

## Measured

Runs: `bash .ci/run` on clean clones with an empty HOME, of commit 8b876d9 (24 min 32 s in all), of commit cdbfa2d (28 min 58 s), and of commit 845d785 (14 min 6 s), the first with the offset bench and the channel in mirror order. The times of the signoff checks are the ones that signoff prints. signoff runs some checks side by side, and in 845d785 it ran the noise bench and the offset bench at its three corners at once, so the rows do not add up to the total. During the spec check of the first run a DRC and extraction run of other layouts shared the machine for about seven minutes; the second run had the machine to itself and still took longer, so the noise bench varies by about 15 % from run to run.

| step | 8b876d9 | cdbfa2d | 845d785 |
|---|---|---|---|
| install and build of every view | not timed apart | not timed apart | not timed apart |
| pytest (`make test`) | 60 s, 384 tests | 58 s | 36 s, 439 tests |
| signoff drc, KLayout deck, comparator and cdac | 10 s | 10 s | 5 s |
| signoff lvs, Magic extraction and Netgen, comparator and cdac | 2 s | 2 s | 1 s |
| signoff pex, comparator and cdac | 2 s | 2 s | 1 s |
| signoff lef and rebuilt | under 1 s | under 1 s | under 1 s |
| signoff spec, noise bench on the extracted comparator at slow_hot | 782 s | 888 s | 419 s |
| signoff spec, offset bench at tt, slow_hot and fast_cold, beside the noise bench | | | 206 to 212 s each |
| signoff spec in all | 782 s | 888 s | 420 s |
| signoff faults, starved_tail with its noise bench at slow_hot | 616 s | 776 s | 381 s |

The noise bench took half as long on the channel in mirror order as on the greedy one, with the same deck and decision count. We have not found why. The greedy channel kicked QP and QN apart by up to 130 mV as CLK rose, which may have cost ngspice shorter steps at every decision.

The Magic extraction of the cdac cell, 270 element MIMs, 4 attenuation MIMs and 60 transistors, takes about 2 s within the lvs and pex checks. The pytest total includes `tests/test_cdac.py` and `tests/test_octet.py`, which run two Magic extractions of cdac (signoff's and one of our own) and one ngspice transient of the extracted cdac, and `tests/test_symmetry.py`, which runs signoff's extraction of the comparator.

## Still to come

These benches are not written yet. The estimates are the plan's, and each turns into a measured row when its bench joins CI.

| step | estimate |
|---|---|
| linearity, 30 mismatch samples and three corners, and the undersized_msb fault | 8 min |
| carry short form, 27 conversions a corner at three corners | 14 min on two cores |
| frame, energy and sleep at three corners | 6 min |
| noise at tt and fast_cold, once ngspice completes the bench there | 14 CPU-minutes |

Today's 14 minutes and these estimates come to 49 to 56 minutes on two cores, inside the 60 minute limit but with little to spare, so the carry form and the noise bench's short form are still to be sized once each is timed (`signoff/pending`, weak:noise:ci_time).

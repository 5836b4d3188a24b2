# CI time

CI runs `.ci/run` on a machine with two cores and must end within 60 minutes. This table holds the measured time of each step, so that a new bench can be costed before it is written (first review, R8). We add a row when a cell or bench joins CI.

## Measured

Runs: `bash .ci/run` on clean clones with an empty HOME, of commit 8b876d9 (24 min 32 s in all) and of commit cdbfa2d (28 min 58 s). The times of the signoff checks are the ones that signoff prints. signoff runs some checks side by side, so the rows do not add up to the total. During the spec check of the first run a DRC and extraction run of other layouts shared the machine for about seven minutes; the second run had the machine to itself and still took longer, so the noise bench varies by about 15 % from run to run.

| step | 8b876d9 | cdbfa2d |
|---|---|---|
| install and build of every view | not timed apart | not timed apart |
| pytest, 384 tests (`make test`) | 60 s | 58 s |
| signoff drc, KLayout deck, comparator and cdac | 10 s | 10 s |
| signoff lvs, Magic extraction and Netgen, comparator and cdac | 2 s | 2 s |
| signoff pex, comparator and cdac | 2 s | 2 s |
| signoff lef and rebuilt | under 1 s | under 1 s |
| signoff spec, noise bench on the extracted comparator at slow_hot | 782 s | 888 s |
| signoff faults, starved_tail with its noise bench at slow_hot | 616 s | 776 s |

The Magic extraction of the cdac cell, 270 element MIMs, 4 attenuation MIMs and 60 transistors, takes about 2 s within the lvs and pex checks. The pytest total includes `tests/test_cdac.py` and `tests/test_octet.py`, which run two Magic extractions of cdac (signoff's and one of our own) and one ngspice transient of the extracted cdac.

## Still to come

These benches are not written yet. The estimates are the plan's, and each turns into a measured row when its bench joins CI.

| step | estimate |
|---|---|
| linearity, 30 mismatch samples and three corners, and the undersized_msb fault | 8 min |
| carry short form, 27 conversions a corner at three corners | 14 min on two cores |
| frame, energy and sleep at three corners | 6 min |
| noise at tt and fast_cold, once ngspice completes the bench there | 20 CPU-minutes |

## Timed outside CI

The offset bench is written but no CI run has timed it yet. Run: `signoff sim signoff/cdc.toml offset` at each corner, one corner at a time, with a second ngspice run beside it on the two cores.

| step | tt | slow_hot | fast_cold |
|---|---|---|---|
| offset bench, 60 decisions a corner at a step cap of 25 ps | 3 min 22 s | 3 min 22 s | 3 min 27 s |

Today's 24.5 to 29 minutes, the offset bench's 10.2 CPU-minutes and the estimates above come to 67 to 77 minutes, past the 60 minute limit, so the carry form or the noise bench must shrink before all of them run (`signoff/pending`, weak:noise:ci_time). The offset bench counts as 5 or 10 minutes of that, as signoff runs two of its corners at once or not.

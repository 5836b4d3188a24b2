# mobile-bridge

mobile-bridge sizes all-dynamic sensor readout blocks for IHP SG13G2. It reads a typed specification, sizes a block from kT/C, comparator-noise and capacitor-mismatch equations, and writes the block's SPICE netlist, GDS and LEF. The first block is the capacitance-to-digital converter of "Low Power Versatile All-Dynamic Sensor Interfaces", chapter 4. Today the tool sizes, draws and signs off the comparator and the capacitive DAC, and draws the SAR logic, whose logic bench is still open at slow_hot; the other cells are listed in `signoff/pending`.

## Set-up

Given the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off tools on the path, a fresh clone needs two commands.

```
make
make test
```

`make` creates `.venv` from `python3` (3.11 or newer; `make PYTHON=...` picks another) and installs the package there, editable and with its test extra, whenever the install is missing or older than `pyproject.toml`. It then builds every view from `specs/cdc.toml`. `make test` does the same set-up and build and runs pytest.

Sign-off needs the `signoff` command and the tools it drives (KLayout, Magic, Netgen and ngspice). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

CI (`.ci/run`) installs what it needs, runs `make test`, then runs `signoff run signoff/cdc.toml` on what it has just built and prints `signoff/pending`. It fails when either fails.

## Commands

| command | what it does |
|---|---|
| `make` | builds every view from `specs/cdc.toml` into `build/` |
| `make test` | builds every view and runs pytest |
| `make signoff` | builds every view and runs `signoff run signoff/cdc.toml` |
| `make review` | runs the review decks of `benches/review` on the built netlist at each corner |
| `make characterise` | runs the decks behind the comparator's, the DAC drivers' and the SAR logic's delay sizing constants and the tail table, and compares them |
| `make check` | runs `mobile-bridge check` on `specs/cdc.toml` in `build/check` |
| `make crossings` | runs the offset and DAC settling benches at the 14 crossings of the ranges, outside CI, and writes their table into `doc/datasheet.md` |
| `make linearity` | installs the plot extra (matplotlib), runs the linearity bench on the 30 mismatch samples at tt, outside CI, into `build/linearity`, and draws the DNL, INL and folded CDS INL of the worst samples into `doc/` |
| `make noise` | runs the full form of the noise bench, 2016 decisions at each of the three corners, outside CI, into `build/noise` |
| `make clean` | removes `build/` |
| `make distclean` | also removes `.venv` |
| `.venv/bin/mobile-bridge size SPEC` | writes the sizing report to `build/sizing.md` |
| `.venv/bin/mobile-bridge build SPEC` | writes the sizing report, netlists, GDS and LEF of the built cells into `build/` |
| `.venv/bin/python -m mobile_bridge.measure.noise_model SIGMA DECISIONS [RATIO ...]` | runs 2000 synthetic short forms of the noise bench at a true sigma and a decision count, for each ratio of prediction to truth, and prints the share within 20 % with the spread of the readings |
| `.venv/bin/python -m mobile_bridge.check.spacing GDS ...` | checks the spaces beside wide metal, M1.e, M1.f and Mn.e, Mn.f, which the kit's deck in signoff does not report where both lines are wide; exit 1 on a violation and 2 on a layout it can't read. pytest runs it on the layouts of the default specification and of every range case |
| `.venv/bin/mobile-bridge check SPEC` | matches the octet to eight units by Magic extraction of the DAC and rewrites `mobile_bridge/sizing/octet.toml`, then runs the noise bench on the schematic at two integration capacitances and compares its sigma with the noise equation; exit 1 when either disagrees (`--step octet` or `--step noise` runs one) |

A specification is refused with exit status 2 before anything is drawn, either by the schema, with a message that names the key and the reason, or by a bound that the sizing can't meet, with both figures. `doc/specifications.md` lists the ranges and the bounds.

## Layout of the repository

| folder | contents |
|---|---|
| `mobile_bridge/` | spec, kit, sizing, netlist and layout code, and the CLI |
| `specs/` | the default specification |
| `views/` | generated netlists and LEF, committed and held to the build by signoff |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet with its linearity plots, sizing report, design review, CI times and notes on the comparator, the DAC, the SAR logic and the specifications |
| `benches/` | the noise, offset and linearity benches that signoff runs, the settling bench of `make crossings`, the step-halving deck of the noise bench (`benches/step.sp`), and decks for review and characterisation |
| `tests/` | pytest, own inputs in `tests/cases/`, planted faults in `tests/faults/` |

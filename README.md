# guidearray

guidearray sizes a matched unit array and chooses its placement so that process gradients and random mismatch do not eat the linearity of a DAC. It is proved on dac6, a 6-bit thermometer-coded current-steering DAC on SKY130 with 1.8 V devices, which is laid out with the `klayout.db` module and signed off after extraction over corners and mismatch.

## The design

A unit of dac6 is 10 uA. It is made of current-source segments in a matched array, and each unit has a switch cell below the array that holds the cascode, the differential nFET switch pair and the driver that makes the complementary gate signals from its drive `D`. The reference segments sit in the array too, diode connected and fed by `IREF`, so the mirror ratio is one.

The first block built is `unit_slice`: one reference orbit of three segments, one unit of three segments, its switch cell, a ring of dummy segments and a p+ guard ring on `VSS`.

| Port | Direction | Function |
|---|---|---|
| `VDD` | supply | 1.8 V supply of the driver |
| `VSS` | supply | ground, substrate and guard ring |
| `IREF` | input | 10 uA reference current, sunk by the reference segments |
| `VCAS` | input | cascode gate bias, a pin until the core's bias exists |
| `D` | input | unit drive, high steers the unit to `OUTP` |
| `OUTP`, `OUTN` | output | the two sides of the switch pair |

| Cell | Devices (W / L in um) | Netlist |
|---|---|---|
| `cs_seg` | `nfet_01v8` 0.75 / 1.5, gate on the bias, source on `VSS` | `cells/cs_seg.spice` (written by `guidearray size`) |
| `cs_dummy` | the same device with every terminal on `VSS` | `cells/cs_dummy.spice` (written by `guidearray size`) |
| `sw_cell` | cascode 4 / 0.5, switches 4 / 0.15 each, inverters 0.42 and 0.84 / 0.15 | `cells/sw_cell.spice` |
| `unit_slice` | 20 segment cells in a 5 by 4 grid, `sw_cell`, guard ring | `cells/unit_slice.spice` |

The segment size comes from the sizing. `guidearray layout` reads it from `build/sizing/dac6.json`, and `guidearray layout --w W --l L` draws another size. The wide devices of the switch cell are drawn as two fingers. The cascode and the switches are wider than the minimum so that at `ss` (1.62 V, 125 C) the cascode keeps its saturation margin while `OUTP` sits at 0.863 V, the full-scale level of the plan.

Its specification rows are held at `tt`, `ss` and `ff` on the extracted netlist (resistance and capacitance), with `IREF` = 10 uA, `D` high and `VCAS` = 1.3 V:

| Row | Figure | Limit |
|---|---|---|
| `unit_current` | current into `OUTP` at 0.863 V | 9.5 to 10.5 uA |
| `unit_rout` | output resistance at `OUTP` from 0.863 V to 1.2 V | at least 20 MOhm |
| `unit_off` | current into `OUTN`, as a share of the unit current | under 1 % |

## Sizing

The segment is sized from the kit's own mismatch models in two steps, which the Makefile runs before the layout:

| Command | Writes |
|---|---|
| `guidearray mismatch --device nfet_01v8 --runs 40 --seed 7` | `build/mismatch/nfet_01v8.json` and a plot of the fit |
| `guidearray size --bits 6 --iunit 10u --inl-yield 0.99 --vout-max 1.0 --pattern hex` | `build/sizing/dac6.json`, the sizing report `doc/sizing.md`, the segment netlists and a plot of the candidates |

`guidearray mismatch` places the requested number of device pairs of 16 geometries (W 0.42 to 4 um, L 0.5 to 4 um) in one ngspice netlist with the kit's mismatch models and extracts the threshold and current factor of every device from two gate voltages in saturation. `guidearray size` finds the unit spread that gives the requested INL yield by a Monte Carlo of the unit errors, then picks the smallest segment that meets it at every corner and crossing with 100 mV of saturation margin on the segment and the cascode. The sizing report gives the figures and the runs that made them. The build writes the report to `build/sizing/` and signoff compares it, and the segment netlists, with the committed copies. After a change that moves them, `make accept-sizing` copies the new ones into place.

## Placement

`guidearray place --units 63 --pattern P --dummies 1` places the units in one of four patterns (`simple`, `centroid`, `circ2`, `hex`) and writes `build/placement/P.json` with a map of the array. The build places all four. The x pitch is the larger of the segment cell and the drain tracks of the busiest column, where every active segment needs a track of its own and a reference segment needs none, because its drain is tied to the bias rail.

`guidearray gradient --placement build/placement/P.json --coeffs spec/gradient_stress.json` gives the worst pairwise mismatch, the INL and the DNL of the array under a gradient. It evaluates each segment on the sized segment's own curve of drain current against gate voltage, which `guidearray size` keeps for every corner (`--corner`, default `tt`), so the curvature of the current is included. With `--mode segment` (the default) each segment is shifted by the gradient at its own centre. With `--mode unit` every segment of a unit is shifted by the unit's mean, as the core's gradient bench applies it. `--gm-id` replaces the curve by a first-order model. With `--check` the command fails when the per-segment INL is above 0.05 LSB.

`guidearray prove` proves the cancellation claims of the patterns in exact arithmetic, and `--placement` checks every orbit of a placement file. The layout study compares the patterns and Table 1 of the matching paper.

## Set-up and use

You need the tools of the machine: `signoff` (the project's sign-off command), ngspice, Magic, Netgen, KLayout, Python 3.11 and the sky130A kit under `$PDK_ROOT`. Everything else is installed into a virtual environment by the Makefile.

To run the main job on a fresh machine (set-up, mismatch fit, sizing, layouts and the whole sign-off run):

    make signoff

To pass the tests on a fresh machine:

    make test

`make layout` writes the GDS of every signed-off cell to `build/gds/`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is listed in `signoff/pending`, which holds every row, cell and fault of the plan that is not built yet.

CI runs `.ci/run`, which installs into a fresh virtual environment, runs `make test`, draws the layouts from source, runs `signoff run signoff/dac6.toml` whole and prints `signoff/pending`.

## Files

| Folder | Contents |
|---|---|
| `guidearray/` | `cli.py`, `mismatch.py`, `sizing.py` and its report, `patterns.py`, `gradient.py`, `proof.py`, `spice.py` (the ngspice jobs of the tool's own studies), `plots.py` |
| `guidearray/layout/` | `rules.py` (the kit's rule values), one module per device and one per cell |
| `cells/` | hand-written SPICE subcircuits of the cells |
| `benches/` | ngspice decks that signoff runs |
| `signoff/` | `dac6.toml`, the locked `dac6.limits.toml` and `pending` |
| `spec/` | the locked stress gradient |
| `doc/` | the sizing report, the layout study, the `unit_slice` results and the design review table |
| `tests/` | tests, with `cases/`, `fixtures/` and `faults/` |

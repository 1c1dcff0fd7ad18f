# Layout study

The dac6 array can be placed in four patterns. In each pattern a unit is an orbit of the pattern's symmetry about the centroid of the array, and the innermost orbit is the reference. Under a gradient of order two or less, every rotation orbit of three or more points sums to a value that depends only on its radius, so the circ2 and hex units differ only by a term in the radius squared. The switching sequence is chosen from the geometry alone so that the running sum of that term stays near zero. The placer never reads a gradient file, so the stress gradient below is a test the placements were not tuned on.

| Pattern | Segments per unit | Orbit of a unit |
|---|---|---|
| `simple` | 1 | one position, raster order |
| `centroid` | 2 | two positions symmetric about the centroid |
| `circ2` | 4 | four positions related by rotations of 90 degrees |
| `hex` | 3 | three positions related by rotations of 120 degrees, on half-pitch offset rows |

## Placements

You make a placement with `guidearray place --units 63 --pattern P --dummies 1`, which reads the segment cell from the sizing and writes `build/placement/P.json` and a map `build/placement/P.png`. The x pitch is the larger of the segment cell and the drain-track demand of the pattern. Every active segment of one column needs its own track on met2 or met4 (0.46 um and 0.92 um pitch). A reference segment ties its drain to the bias rail in the drawn cell, so it needs no track and is not counted. The rows of circ2 are spaced at the x pitch and the rows of hex at sqrt(3)/2 of it, so that the rotation orbits stay equal up to their radius.

The figures below are from those commands with the segment of the sizing report (cell 2.5 um by 1.78 um), run on commit 679b976. The extent runs from the outer edge of one outer dummy cell to the other.

| Pattern | Pitch (um) | Tracks per column | Slots with one dummy ring | Extent with dummies (um) |
|---|---|---|---|---|
| `simple` | 2.76 by 1.78 | 8 | 100 | 27.3 by 17.8 |
| `centroid` | 2.76 by 1.78 | 8 | 180 | 49.4 by 17.8 |
| `circ2` | 5.06 by 5.06 | 16 | 324 | 88.5 by 87.8 |
| `hex` | 5.06 by 4.38 | 16 | 246 | 83.5 by 80.6 |

The drain tracks set the pitch of every pattern. The busiest hex column holds 16 active segments and one reference segment, so leaving the reference out of the count takes the hex pitch from 5.52 um to 5.06 um and the array with its dummy ring from about 8,000 um2 to 6,730 um2.

## The drawn arrays

`guidearray layout` draws the hex and circ2 arrays from these placements at the placer's pitch, with the guard ring, the tap strips between the rows and the channel of one met3 trunk per unit below. Every active segment takes its own track, so the tracks of the busiest column fill its pitch exactly, and no track or via of any of the four patterns comes closer than the kit's spacing (`tests/test_cs_array.py`). The figures below come from the reports that `guidearray layout` writes beside each GDS, on commit 5cfd572 (the report of each array is committed in `doc/`).

| Array | Slots at the placer's pitch (um) | Array with rings (um) | Channel (um) | Whole cell (um2) | Track positions used |
|---|---|---|---|---|---|
| `cs_array_hex` | 86.02 by 83.22 | 86.04 by 82.29 | 86.04 by 44.40 | 10,900 | 189 of 272 |
| `cs_array_circ2` | 91.08 by 91.08 | 91.10 by 89.47 | 91.10 by 44.40 | 12,196 | 252 of 288 |

The drawn array with its rings is within 0.1 um of the placer's extent in width. In height it is smaller, because the placer counts a full pitch for each row, while the cells are only 1.78 um tall. The channel of 63 trunks is about 35 % of the hex cell. The report of each array estimates how much drains led to both edges would save, and why that routing is not drawn.

## Table 1 of the matching paper

The matching paper (He, Yap, Chen and Geiger, "Nth Order Circular Symmetry Pattern and Hexagonal Tessellation", Section 4, Table 1) compares the worst mismatch of two devices A and B in five cells. `guidearray prove --table1` reproduces the two zeros of the paper exactly in sympy. For the second-order circle, A takes the four X points and B the four Y points of the paper's Section 3.1, and for the hexagon A and B take the two interleaved three-point sets of Section 3.2. Their mismatch is an exact zero for every quadratic gradient and every rotation of the cell.

The paper does not give the gradient behind its other three figures, so those are compared only. The project's figures are taken under the stress gradient (coordinates divided by the radius of the cell), to first order with gm/ID of 8 per volt, and the worst of the four 90-degree turns of the cell is given. The four-segment cell is drawn as A B B A over A B B A, with A on the mirror set (+-3, +-1) and B on (+-1, +-1) in unit cells.

| Cell | Paper's worst mismatch (%) | Project's worst mismatch (%) | Basis |
|---|---|---|---|
| simple | 4.8807 | 24 | stress gradient, first order, compared only |
| common centroid | 1.6966e-2 | 3.2 | stress gradient, first order, compared only |
| four-segment | 1.4090e-4 | 10.24 | stress gradient, first order, compared only |
| second-order circular | 0 | 0 | exact, every quadratic |
| hexagonal | 0 | 0 | exact, every quadratic |

The stress gradient is far steeper than the paper's, so the project's figures are larger. It also has a large x-squared term, which the mirror images of the four-segment cell do not cancel, so under it the four-segment cell is worse than the common centroid. The paper's order of the two is the other way round.

`guidearray prove` proves the claims behind the zeros in exact arithmetic: the 2^N points of the N-th order circle (N = 1 to 4) have a total that does not depend on the rotation for every polynomial up to order N, and in fact up to order 2^N - 1, and the three-point hexagon sets for every polynomial up to order 2. It also shows that each claim fails one order higher. With `--placement` it checks every orbit of a placement file on its own integer coordinates.

## The 63-unit array under the stress gradient

The stress gradient moves the threshold by up to about 40 mV at the rim of the array. `guidearray gradient` turns each segment's threshold shift into a current through the segment's own curve of drain current against gate voltage, which the sizing keeps from its gm/ID sweep at every corner (drain at 0.5 V). The log of the current is fitted by a quartic within 150 mV of the operating point, so the analysis carries the curvature of the current as well as its slope. Each pattern's segment carries 10 uA divided by its segment count, so each pattern has its own operating point on the same sized device:

| Pattern | Segment current (uA) | Gate (V) | gm/ID (1/V) | d2(ln I)/dV2 (1/V2) |
|---|---|---|---|---|
| `simple` | 10 | 1.015 | 4.21 | -10.9 |
| `centroid` | 5 | 0.879 | 6.27 | -21.3 |
| `circ2` | 2.5 | 0.787 | 8.94 | -38.0 |
| `hex` | 3.33 | 0.821 | 7.76 | -30.5 |

The analysis has two modes. The per-segment mode shifts each segment by the gradient at its own centre and is the physical figure, which `--check` judges. The per-unit mode shifts every segment of a unit by the unit's mean shift, as the gradient bench of the core will apply it, and is the figure that bench is compared with. The first-order figure takes the current's slope alone at gm/ID of 7.76 per volt, the hex segment's at tt, for every pattern (`--gm-id 7.76`), as the analysis did before the curvature was added. The ngspice figure is a schematic run of the whole array at tt with every gate behind its own source of its segment's shift, the units' drains at 0.5 V and the reference diode connected.

Every figure below except the ngspice column is from `guidearray gradient --placement build/placement/P.json --coeffs spec/gradient_stress.json` with `--mode segment`, `--mode unit` or `--gm-id 7.76`, run on commit 679b976. The ngspice column is from `tests/test_gradient.py::test_whole_array_agrees_with_ngspice`, run with `pytest -s` on the same commit.

| Pattern | INL per segment (LSB) | INL per unit (LSB) | INL first order (LSB) | INL in ngspice (LSB) | DNL per segment (LSB) | Worst pair per segment (%) |
|---|---|---|---|---|---|---|
| `simple` | 0.505 | 0.505 | 0.965 | 0.518 | 0.102 | 15.6 |
| `centroid` | 0.0341 | 0.0347 | 0.0459 | 0.0346 | 0.060 | 9.45 |
| `circ2` | 0.0102 | 0.0113 | 0.0097 | 0.0103 | 0.020 | 3.14 |
| `hex` | 0.0109 | 0.0078 | 0.0077 | 0.0111 | 0.015 | 2.86 |

The per-segment figures agree with ngspice within 2.5 % for every pattern. The rotations cancel the first-order part of the hex error, so what is left is mostly the curvature acting on the spread of the three shifts inside each orbit, which the per-unit mode and the first-order analysis cannot see. The hex array is therefore about 40 % worse than the first-order figure, and slightly worse than circ2, whose four-point orbits spread less about their mean. The simple and centroid segments carry more current and run at a lower gm/ID than the hex segment, so their first-order figures at the hex gm/ID overstate them.

`guidearray gradient --check` fails a placement whose per-segment systematic INL is above the specification's 0.05 LSB. The clean circ2 and hex placements pass it. Two planted faults must fail it:

| Fault | What the patch does | INL per segment (LSB) | INL first order (LSB) |
|---|---|---|---|
| `rotation_drop` | the circ2 placer mirrors instead of rotating (the four-segment cells of Lan) | 0.094 | 0.086 |
| `centroid_swap` | two hex units exchange one segment each across the centroid | 0.085 | 0.089 |

These figures were taken with the patched placers on commit 679b976. Under `rotation_drop` the per-orbit proof of the circ2 placement fails on 56 of the 64 orbits. The eight diagonal orbits are the same under a rotation and a mirror, so they cannot fail.

## A realistic process gradient

A process gradient of a few millivolts per millimetre (`tests/cases/gradient_process.json`: 3 mV/mm in x, 2 mV/mm in y and a weak bow in x) changes the array by far less than one hundredth of an LSB in every pattern. The figures are per segment, from `guidearray gradient --placement build/placement/P.json --coeffs tests/cases/gradient_process.json`, run on commit 679b976.

| Pattern | Systematic INL (LSB) | DNL (LSB) | Worst pair of units (%) |
|---|---|---|---|
| `simple` | 1.2e-3 | 1.7e-4 | 0.035 |
| `centroid` | 9.1e-7 | 1.6e-6 | 2.7e-4 |
| `circ2` | 3.8e-6 | 7.7e-6 | 1.2e-3 |
| `hex` | 1.2e-6 | 2.5e-6 | 4.9e-4 |

## Checks of the analysis

Three tests in `tests/test_gradient.py` hold the analysis to a second calculation:
- The whole 63-unit array of every pattern is simulated at schematic level, as described above, and the per-segment INL must agree within 10 %. Every unit's current relative to the mean unit must also agree within 3 % of the largest unit error.
- On hand-made placements with an exactly exponential curve (10 uA times exp(5 (V - 0.8))), the unit errors of both modes must equal their closed forms within 1e-9.
- A four-unit array of the sized segment is simulated in ngspice with the first-order analysis beside it. At the worst code the INL was 0.0297 LSB in ngspice and 0.0307 LSB by the analysis, on commit 679b976.

The re-simulation of the whole extracted core under the stress gradient is not built yet.

# Layout study

The dac6 array can be placed in four patterns. In each pattern a unit is an orbit of the pattern's symmetry about the centroid of the array, and the innermost orbit is the reference. Under a gradient of order two or less, every rotation orbit of three or more points sums to a value that depends only on its radius, so the circ2 and hex units differ only by a term in the radius squared. The switching sequence is chosen from the geometry alone so that the running sum of that term stays near zero. The placer never reads a gradient file, so the stress gradient below is a test the placements were not tuned on.

| Pattern | Segments per unit | Orbit of a unit |
|---|---|---|
| `simple` | 1 | one position, raster order |
| `centroid` | 2 | two positions symmetric about the centroid |
| `circ2` | 4 | four positions related by rotations of 90 degrees |
| `hex` | 3 | three positions related by rotations of 120 degrees, on half-pitch offset rows |

## Placements

You make a placement with `guidearray place --units 63 --pattern P --dummies 1`, which reads the segment cell from the sizing and writes `build/placement/P.json` and a map `build/placement/P.png`. The figures below are from those commands with the segment of the sizing report (cell 2.5 um by 1.78 um), run on 2026-12-25. The x pitch is the larger of the cell and the drain-track demand of the pattern, where every active and reference segment of one column needs its own track on met2 or met4 (0.46 um and 0.92 um pitch). The rows of circ2 are spaced at the x pitch and the rows of hex at sqrt(3)/2 of it, so that the rotation orbits stay equal up to their radius.

| Pattern | Pitch (um) | Tracks per column | Slots with one dummy ring | Extent with dummies (um) |
|---|---|---|---|---|
| `simple` | 2.76 by 1.78 | 8 | 100 | 27.3 by 17.8 |
| `centroid` | 2.76 by 1.78 | 8 | 180 | 49.4 by 17.8 |
| `circ2` | 5.06 by 5.06 | 16 | 324 | 88.5 by 87.8 |
| `hex` | 5.52 by 4.785 | 17 | 246 | 90.8 by 87.9 |

The drain tracks set the pitch of every pattern, as the design review expected. The hex array with its dummy ring covers about 8,000 um2.

## Table 1 of the matching paper

The matching paper (He, Yap, Chen and Geiger, "Nth Order Circular Symmetry Pattern and Hexagonal Tessellation", Section 4, Table 1) compares the worst mismatch of two devices A and B in five cells. `guidearray prove --table1` reproduces the two zeros of the paper exactly in sympy. For the second-order circle, A takes the four X points and B the four Y points of the paper's Section 3.1, and for the hexagon A and B take the two interleaved three-point sets of Section 3.2. Their mismatch is an exact zero for every quadratic gradient and every rotation of the cell.

The paper does not give the gradient behind its other three figures, so those are compared only. The project's figures are taken under the stress gradient (coordinates divided by the radius of the cell), with gm/ID of 8 per volt, and the worst of the four 90-degree turns of the cell is given. The four-segment cell is drawn as A B B A over A B B A, with A on the mirror set (+-3, +-1) and B on (+-1, +-1) in unit cells.

| Cell | Paper's worst mismatch (%) | Project's worst mismatch (%) | Basis |
|---|---|---|---|
| simple | 4.8807 | 24 | stress gradient, compared only |
| common centroid | 1.6966e-2 | 3.2 | stress gradient, compared only |
| four-segment | 1.4090e-4 | 10.24 | stress gradient, compared only |
| second-order circular | 0 | 0 | exact, every quadratic |
| hexagonal | 0 | 0 | exact, every quadratic |

The stress gradient is far steeper than the paper's, so the project's figures are larger. It also has a large x-squared term, which the mirror images of the four-segment cell do not cancel, so under it the four-segment cell is worse than the common centroid. The paper's order of the two is the other way round.

`guidearray prove` proves the claims behind the zeros in exact arithmetic: the 2^N points of the N-th order circle (N = 1 to 4) have a total that does not depend on the rotation for every polynomial up to order N, and in fact up to order 2^N - 1, and the three-point hexagon sets for every polynomial up to order 2. It also shows that each claim fails one order higher. With `--placement` it checks every orbit of a placement file on its own integer coordinates.

## The 63-unit array under the stress gradient

The stress gradient moves the threshold by up to about 40 mV at the rim of the array. The figures below are from `guidearray gradient --placement build/placement/P.json --coeffs spec/gradient_stress.json`, with gm/ID of 7.76 per volt, the sized segment's at tt, run on 2026-12-25. The plan's first estimates, from a point model with gm/ID of 8 per volt, are given beside them.

| Pattern | Systematic INL (LSB) | DNL (LSB) | Worst pair of units (%) | Plan's estimate of INL (LSB) |
|---|---|---|---|---|
| `simple` | 0.965 | 0.197 | 29.4 | 1.07 |
| `centroid` | 0.046 | 0.079 | 12.3 | 0.14 |
| `circ2` | 0.0097 | 0.019 | 3.03 | 0.012 |
| `hex` | 0.0077 | 0.015 | 3.01 | 0.008 |

`guidearray gradient --check` fails a placement whose systematic INL is above the specification's 0.05 LSB. The clean circ2 and hex placements pass it. Two planted faults must fail it:

| Fault | What the patch does | Systematic INL (LSB) |
|---|---|---|
| `rotation_drop` | the circ2 placer mirrors instead of rotating (the four-segment cells of Lan) | 0.086 |
| `centroid_swap` | two hex units exchange one segment each across the centroid | 0.089 |

These two figures were taken with the patched placers at gm/ID 7.76 per volt on 2026-12-25. Under `rotation_drop` the per-orbit proof of the circ2 placement fails on 56 of the 64 orbits. The eight diagonal orbits are the same under a rotation and a mirror, so they cannot fail.

## A realistic process gradient

A process gradient of a few millivolts per millimetre (`tests/cases/gradient_process.json`: 3 mV/mm in x, 2 mV/mm in y and a weak bow in x) changes the array by far less than one hundredth of an LSB in every pattern. The figures are from `guidearray gradient --placement build/placement/P.json --coeffs tests/cases/gradient_process.json` at gm/ID 7.76 per volt, run on 2026-12-25.

| Pattern | Systematic INL (LSB) | DNL (LSB) | Worst pair of units (%) |
|---|---|---|---|
| `simple` | 2.2e-3 | 3.2e-4 | 0.064 |
| `centroid` | 1.1e-6 | 2.0e-6 | 3.3e-4 |
| `circ2` | 3.4e-6 | 6.9e-6 | 1.1e-3 |
| `hex` | 1.5e-6 | 3.0e-6 | 6.0e-4 |

## Check against ngspice

The analysis converts the gradient into a unit error with gm/ID. It was compared with ngspice on a four-unit array of the sized segment at schematic level, each gate behind its own source of the gradient's value, in the test of the gradient analysis. At the worst code the INL was 0.0297 LSB in ngspice and 0.0307 LSB from the analysis, 3 % apart. The re-simulation of the whole extracted core under the stress gradient is not built yet.

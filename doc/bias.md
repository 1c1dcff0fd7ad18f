# Cascode bias of dac6

The cascode gate voltage `VCAS` is made on chip by `dac6_bias` from a copy of the reference current. Three segments of the array's size, with their gates on the bias net (`IREF`), sink a copy of the 10 uA reference from a pfet mirror, and the mirror's second branch feeds a diode-connected nfet whose gate and drain are `VCAS`. MOS capacitors of 4.1 pF on `IREF` and 8.7 pF on `VCAS` decouple the two nets, sized with the kick bench (Core dac6_core, section Bias nets). They fill the width beside the loads in two rows with a p tap strip between them, because LU.2 allows no n diffusion 15 um or more from a p tap. A met3 plate on `VSS` covers the block, so the drives that cross it on met4 couple into the plate. The block sits in its own p+ guard ring below the switch row of `dac6_core`.

| Device | Type | W / L (um) | Function |
|---|---|---|---|
| `XC1` to `XC3` | `nfet_01v8` | 0.75 / 1.5 | copy of the reference current, gate on `IREF` |
| `XP1`, `XP2` | `pfet_01v8` | 6 / 1, as interdigitated fingers | mirror from the copy to the diode |
| `XD` | `nfet_01v8` | 1 / 4 | cascode bias diode, gate and drain on `VCAS` |
| `XCI1` to `XCI10` | `nfet_01v8` | 14.2 / 4 each | decoupling of `IREF`, 4.129 pF at tt (`tests/test_bias.py`, commit bab2ecf) |
| `XCV1` to `XCV13` | `nfet_01v8` | 22 / 4 each | decoupling of `VCAS`, 8.720 pF at tt (the same run) |

## Choice of the diode

The segment and the cascode must each keep 100 mV of saturation margin at full scale at every corner and crossing. Their margins at the worst corner (`ss`, where `OUTP` is lowest) add up to about 357 mV whatever `VCAS` is, so `VCAS` has a window of about 150 mV there, and the window moves with the threshold of the cascode. A diode of the same flavour as the cascode with a large overdrive moves with that threshold too. It drifts by about 120 mV from -40 C to 125 C, because its overdrive grows as the mobility falls, and the segment's saturation voltage grows with it.

`tests/bias_study.py` simulates a full-scale stack of one unit with its own bias for 75 candidates (diodes of W 0.8 to 2 um and L 3 to 6 um, pfet mirrors of 4/1, 6/1 and 4/2) at the three corners and the four crossings. The diode of 1 / 4 with pfets of 6 / 1 gives the largest least margin, 139 mV, with `VCAS` from 1.089 V (`ff`) to 1.293 V (`ss`). Candidates within 5 mV of it trade the segment's margin at `ss` and -40 C against the cascode's at `ss`, which are the binding pair.

## Margins on the extracted core

The bench `bias` holds every `D` high, `LOADP` and `LOADN` at `VDD` and `IREF` at 10 uA on the extracted `dac6_core`, with resistance and capacitance in the first table below and with capacitance only, as it is signed off now, in the second. It reads `VCAS` and the voltages of the unit nets of `U0` and `U62`, the units nearest to and farthest from the centroid, and of the cascode drains in their switch cells. The extracted devices cannot be probed, so a replica segment and a replica cascode are held at those voltages by controlled sources, and their saturation voltages are taken. `guidearray margins` then prints each margin and the least of the two units, which the rows `segment_margin` and `cascode_margin` hold at 100 mV or more. The replicas agree with the devices of the schematic core to 0.01 mV at tt (`tests/test_bias_bench.py`).

The figures below come from `signoff sim` of the bench at the three corners and, with a temporary configuration that adds the crossings as corners, at the four crossings, run outside CI on commit b31912f. The centre and rim units differ by less than 1 mV.

| Corner | `OUTP` at full scale (V) | `VCAS` (V) | Segment margin (mV) | Cascode margin (mV) |
|---|---|---|---|---|
| `tt` | 1.186 | 1.191 | 175.1 | 453.5 |
| `ss` | 0.875 | 1.288 | 212.2 | 146.8 |
| `ff` | 1.475 | 1.119 | 145.8 | 739.3 |
| `ss` at -40 C | 0.954 | 1.171 | 142.2 | 298.0 |
| `ff` at 125 C and 1.62 V | 1.056 | 1.211 | 203.6 | 268.9 |
| `ss` with low resistors | 1.061 | 1.288 | 212.5 | 167.9 |
| `ff` with high resistors | 0.868 | 1.211 | 203.0 | 218.9 |

Every margin holds at the corners and the crossings. The least are the segment's at `ss` and -40 C and the cascode's at `ss`, as in the study.

The core is now extracted with capacitance only (Static linearity of dac6_core, section Extraction), and the margins move by up to 15 mV. The sign-off run of commit d09b4c2 gave these, and the crossings were rerun on that netlist (commit 895feda).

| Corner | `OUTP` at full scale (V) | `VCAS` (V) | Segment margin (mV) | Cascode margin (mV) |
|---|---|---|---|---|
| `tt` | 1.190 | 1.176 | 168.6 | 467.8 |
| `ss` | 0.878 | 1.273 | 206.6 | 161.2 |
| `ff` | 1.478 | 1.103 | 139.1 | 753.6 |
| `ss` at -40 C | 0.958 | 1.156 | 136.4 | 311.2 |
| `ff` at 125 C and 1.62 V | 1.059 | 1.195 | 197.0 | 283.6 |
| `ss` with low resistors | 1.064 | 1.273 | 207.0 | 181.3 |
| `ff` with high resistors | 0.872 | 1.195 | 196.5 | 236.6 |

`VCAS` is lower by 15 to 16 mV than on the netlist with resistance, and the least margin, the segment's at `ss` and -40 C, is 136.4 mV. At `ff`, `VCAS` sits below the window of about 1.18 to 1.33 V worked out for `ss`, because the window moves down with the cascode's threshold, and the segment keeps 139.1 mV there.

## Known limits

The pfet mirror's output device keeps only 86 mV of saturation margin at `ss`, and the copy segments 98 mV at `ss` and -40 C, in a run of the bias netlist alone. Both are in saturation, and the extracted core meets its rows there, but a lower supply would pull `VCAS` down. The copy segments are drawn as three fingers in one diffusion, not as three segment cells, so their diffusion edges differ from the array's. One operating point of the extracted core (33,600 resistors) takes about a minute with KLU, and it converges only by gmin stepping, because the direct Newton iteration fails from its start at 0 V (a lone driver inverter of the switch cell at `ff` and -40 C already needs gmin stepping). In one CI run (commit 1058c01, with the direct attempt skipped) gmin stepping failed at `ff` too, and source stepping took about ten minutes to reach the same point.

# Static linearity of dac6_core

The bench `static` measures the transfer curve of the extracted core over all 64 codes in one DC sweep of a code source. Each drive `D<u>` is a behavioural source that rises as the code passes the rank of unit u in the hex placement's switching sequence, so the units switch on in the order that the decoder will use. `LOADP` and `LOADN` are held at `VDD` through zero-volt sources and `IREF` is 10 uA. `guidearray linearity` takes the endpoint INL and the DNL of V(OUTP) - V(OUTN), with one LSB the mean step, and the full scale as the current of `LOADP` at code 63 less that at code 0.

Unless another run is named, the figures below come from the clean-clone CI run of commit b7f3db6 pinned to 2 cores (`taskset -c 0,1`).

## Results

The results below come from the clean-clone CI run of commit 7523fac, whose core is the one shipped. The worst INL and DNL are the largest of the figures that `guidearray linearity` printed for the 40 Monte Carlo samples of each corner, which signoff runs at seeds 1 to 40. The full scale and the nominal INL come from the nominal run of each corner.

| Corner | INL yield | DNL yield | Worst INL of 40 samples (LSB) | Worst DNL of 40 samples (LSB) | Full scale (uA) | Nominal INL (LSB) |
|---|---|---|---|---|---|---|
| `tt` | 1.00 | 1.00 | 0.236 | 0.083 | 605.2 | 0.00006 |
| `ss` | 1.00 | 1.00 | 0.194 | 0.068 | 612.6 | 0.0004 |
| `ff` | 1.00 | 1.00 | 0.284 | 0.101 | 597.3 | 0.00004 |

Every sample of every corner is within 0.5 LSB of INL and DNL, so `inl_yield` and `dnl_yield` are met with margin. The worst INL is that of seed 21 and the worst DNL that of seed 25 at every corner. The full scale is 2.8 to 5.2 % under 630 uA, because the reference orbit is diode connected and its drain sits about 0.4 V above the unit drains (Cascode bias of dac6). The nominal INL is that of V(OUTP) - V(OUTN). Each load current alone bends more, with a peak INL of 0.0009 LSB at tt (0.00087 LSB for `LOADP` and 0.00088 LSB for `LOADN`, on the nominal curve of `signoff sim signoff/dac6.toml static --samples 0` on commit b7f3db6). That is what the units' finite output resistance gives, as each output falls with the code and its units' current with it, and the difference of the two outputs cancels most of it.

## Extraction

The core is extracted with capacitance only. `tests/compare_extractions.py` sweeps the core at tt without mismatch on signoff's capacitance-only netlist and on its netlist with resistance, with the capacitors left out, which is exact at DC, and writes the figures to `doc/dac6_core_extractions.json`. The core's page shows them with the commit they were made on (Core dac6_core, section Extraction). You rerun it whenever the core's wiring changes.

The same run, on commit 2562e4f, swept the `c` netlist without `set skywaterpdk` and found V(OUTP) - V(OUTN) and both load currents bit for bit at every code. It saved no time there (7.2 s without it and 7.1 s with it, side by side), because signoff includes the kit's combined models, whose expansion takes about 1.3 s. The sweep of the `rc` netlist took 38.8 s.

## Gradient

The bench `gradient` moves the gates of each unit's three segments by the unit's mean threshold shift under the locked stress gradient and sweeps the codes. It found 192 segments and the 3 of the reference, and left alone the bias block's 3 copy segments and 7 decoupling fingers on `IREF` (commit b7f3db6; the block now has 10).

| Corner | Bench (LSB) | Analysis, per unit (LSB) | Analysis, per segment (LSB) |
|---|---|---|---|
| `tt` | 0.0078 | 0.0078 | 0.0109 |
| `ss` | 0.0064 | 0.0058 | 0.0071 |
| `ff` | 0.0096 | not available | not available |

At tt the bench and the per-unit mode of `guidearray gradient` agree within 1 % (0.007756 and 0.007831 LSB), well inside the 20 % the plan allows, and the per-segment mode, which includes the spread inside each orbit, is 0.0109 LSB. The bench's figure includes the nominal INL of the wiring, 0.00006 LSB at tt. At ss they differ by 9 %. At ff the analysis refuses the sizing's segment curve, because the log of its current departs 0.0026 from the quartic fit near the operating point, against the 0.002 that the analysis accepts, so no analytic figure is given there. The bench figures are those of the stretch row `gradient_inl` in the signoff run, and the analysis figures come from `guidearray gradient --placement build/placement/hex.json --coeffs spec/gradient_stress.json --mode unit` (and `--mode segment`) with `--corner`.

## Planted fault unit_l_cut

Under `unit_l_cut` the three segments of unit 0 are drawn with L 30 % short. LVS of `cs_array_hex` catches it. The entry `unit_l_cut_dnl` also runs `dnl_yield` on the faulty core, and there the worst DNL of each sample is 0.161 to 0.321 LSB, always at step 6, where unit 0 switches on, so every one of the 120 samples passes 0.5 LSB and the yield stays 1.00 at tt, ss and ff (the clean-clone CI runs of commits 60e4a65 and b7f3db6). The fault is not caught by the DNL row, as the design review expected, and the miss is listed in `signoff/pending`.

## Crossings

The static and bias benches were run once outside CI at the four crossings, without mismatch, with `signoff sim` and a temporary configuration that adds the crossings as corners (commit 895feda).

| Crossing | Full scale (uA) | Peak INL (LSB) | Peak DNL (LSB) | Segment margin (mV) | Cascode margin (mV) |
|---|---|---|---|---|---|
| `ss` at -40 C | 595.7 | 0.00008 | 0.00001 | 136.4 | 311.2 |
| `ff` at 125 C and 1.62 V | 613.2 | 0.00008 | 0.00001 | 197.0 | 283.6 |
| `ss` with low resistors | 612.6 | 0.00006 | 0.00001 | 207.0 | 181.3 |
| `ff` with high resistors | 613.2 | 0.0010 | 0.0003 | 196.5 | 236.6 |

Every crossing meets the full-scale row and both margins. The switch goes into triode at full scale with fast transistors and high resistors, and that costs 0.001 LSB of INL, against 0.0001 LSB or less elsewhere. The least margin is the segment's at `ss` and -40 C, as on the netlist with resistance (Cascode bias of dac6).

## Run time

One static run takes 5.2 to 5.7 s on one core (`tests/speed_static.py --runs 3` at tt on commit b7f3db6, a script now named `tests/speed_bench.py`), under the 12 s of the plan. About 1.3 s of it is the kit's model expansion, and most of the rest is the first code.

The run used to take 22.6 to 29.3 s (the same script on commit 895feda), because every one of the 64 codes converged by dynamic gmin stepping, in about 100 iterations. The cause is the simulator's mode, not the core. Signoff reads the kit in ngspice's HSPICE compatibility mode (`set ngbehavior=hsa` in the run's `.spiceinit`), and in that mode the DC sweep of ngspice 45 solves every point as a new operating point from its starting guess instead of from the point before. From the starting guess the direct Newton iteration fails on the core at most codes. The compatibility flags are set again from `ngbehavior` whenever ngspice reads a file, so the deck unsets `ngbehavior` once the netlist is in and reads an empty command file that it writes itself. The sweep then starts each code from the code before: only the first code still takes gmin stepping, and the other 63 take about 5 iterations each. The netlist is read, and the kit's models evaluated, in the compatibility mode as before.

On the core at tt without mismatch the two forms agree to 1.2e-7 V in V(OUTP) - V(OUTN) (6e-6 LSB) and to 0.12 nA in either load current at every code (commit b7f3db6 against 895feda). `tests/test_static_sweep.py` takes the lines from the deck, runs them on one unit steered to its load (`tests/cases/static_stack.spice`), and checks that only the first point of a sweep takes gmin stepping with them and every point without them.

The cause was found by cutting the core down. One unit's three segments, its cascode and its switch on a 63 kOhm load already fail from the starting guess. A sweep of a source that touches nothing in that circuit took gmin stepping at every point, and a sweep of one nfet took as many iterations at every point as its operating point from scratch, which pointed at the sweep and not at the circuit. These earlier attempts did not find it:

| Attempt | Outcome |
|---|---|
| Solver settings: `itl1`, `itl2`, `reltol` up to 1e-2, `vntol` up to 1e-3, `abstol` up to 1e-6, `gmin` from 0 to 1e-8, `rshunt` from 1e9 to 1e11, `gminfactor`, true gmin stepping, device bypass, the sparse solver, the binned model library | no setting makes the direct iteration converge on the whole core; true gmin stepping falls back to source stepping and takes minutes |
| The cause, on a reduced netlist of six switch cells with 1 kOhm loads | it needs at least two driver nfets that are off and switches of L 0.15 um. With the outputs held by sources, with pfet drivers alone, or with the switches at L 0.5 um it converges. The Jacobian at the solution has a condition number of 4.4e4, and the switch's derivatives agree with finite differences, so the cause was not found |
| The sweep as one transient of a smooth code staircase, with backward Euler, the truncation error not checked and device bypass | 8.7 s at tt without mismatch and INL within 0.003 LSB of the DC sweep on nine Monte Carlo samples, but 31 to 353 s a run on the core under `unit_l_cut`, so it was dropped |

The cost matters most in the fault entry `unit_l_cut_dnl`, because signoff runs a fault's spec rows on one core, so its 120 static runs take about 11 minutes whatever the machine, where they took about 55. A clean clone of commit b7f3db6 pinned to 2 cores ran CI in 1,639 s, of which 483 s went to the spec check and 892 s to the faults, within the 60 minutes that CI is allowed. With the older bench, a clean clone of commit fd3a4eb pinned to 2 cores had taken 5,579 s (spec 1,869 s, faults 3,416 s), and the CI run of commit 60e4a65 on 6 cores 4,399 s.

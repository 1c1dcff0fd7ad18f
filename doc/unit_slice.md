# unit_slice

`unit_slice` is one unit of the dac6 core with its own reference: three diode-connected reference segments fed by `IREF`, three current-source segments joined into one unit, the unit's switch cell and a ring of dummy segments, all inside a p+ guard ring on `VSS`. The 20 segment cells sit in a 5 by 4 grid, and the switch cell sits below the array with a routing channel between them.

## Results

The segments are `nfet_01v8` of W = 0.75 um and L = 1.5 um, as sized by `guidearray size`. The figures below are from `make layout && PATH=$PWD/.venv/bin:$PATH signoff run signoff/dac6.toml --only spec -v`, run in a worktree at commit d0abb3b, on the netlist extracted with resistance and capacitance. The bench holds `IREF` at 10 uA, `D` high, `VCAS` at the cascode bias of the sizing and `OUTN` at `VDD`, and it sweeps `OUTP` from the full-scale level of the sizing to 1.2 V. Both levels come from the unit bench levels that `guidearray size` writes, and in this run they were 1.3 V and 0.859 V.

| Corner | Unit current (uA) | Output resistance (MOhm) | Current into `OUTN` (% of unit) |
|---|---|---|---|
| `tt` | 9.736 | 274.8 | 3.7e-5 |
| `ss` | 9.750 | 473.8 | 1.8e-4 |
| `ff` | 9.709 | 152.2 | 4.1e-5 |

The limits are 9.5 to 10.5 uA, at least 20 MOhm and under 1 %.

The crossings were run once outside CI on the extracted netlist of the same run, with `signoff sim signoff/dac6.toml unit --corner ss --at temp=-40` and `signoff sim signoff/dac6.toml unit --corner ff --at temp=125 --at vdd=1.62`:

| Crossing | Unit current (uA) | Output resistance (MOhm) | Current into `OUTN` (% of unit) |
|---|---|---|---|
| ss at -40 C | 9.634 | 927.9 | 3.4e-5 |
| ff at 125 C and 1.62 V | 9.831 | 310.3 | 1.8e-4 |

`unit_slice` holds no resistor, so the crossings of transistors against resistors do not apply to it. An earlier sizing with W = 0.42 um and L = 1 um gave 9.414 uA at ss and -40 C, below the unit row, so the sizing now also bounds the unit current of its full-scale stack at every corner and crossing.

## Known limits

The unit current is 1.7 % to 3.7 % below 10 uA over the corners and crossings. The reference segments are diode connected, so their drain sits at their gate voltage, while the unit's segments sit at the cascode's source. This systematic error is common to every unit, so it changes the full scale and not the linearity.

`VCAS` is a voltage source of the bench until the core's bias exists, and it is held at the cascode bias that the sizing uses. In the sizing's full-scale stack at `ss`, the chosen segment keeps 218 mV of saturation margin (Sizing of the dac6 segment, section Headroom, which gives the cascode's margin at every corner and crossing too). The switch is in triode at `tt` and `ff` at full scale, which the plan allows.

Mismatch is not simulated on `unit_slice`. The guard ring and the dummy neighbours are checked on the GDS by `guidearray ringcheck build/gds/unit_slice.gds`. On the layout of the chosen sizing it finds the ring closed on `VSS`, 6 segments and 14 dummies with every segment's 4 neighbours on a grid of 2.5 by 1.78 um, and a widest gap along the ring of 250 nm between `licon1` cuts and 205 nm between `mcon` cuts. The 10 gates of the switch cell are of other sizes and are not checked.

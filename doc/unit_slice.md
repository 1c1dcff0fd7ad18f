# unit_slice

`unit_slice` is one unit of the dac6 core with its own reference: three diode-connected reference segments fed by `IREF`, three current-source segments joined into one unit, the unit's switch cell and a ring of dummy segments, all inside a p+ guard ring on `VSS`. The 20 segment cells sit in a 5 by 4 grid, and the switch cell sits below the array with a routing channel between them.

## Results

The segments are `nfet_01v8` of W = 0.75 um and L = 1.5 um, as sized by `guidearray size`. The figures below are from `signoff run signoff/dac6.toml` in the clean-clone CI run of commit eec78a4 on 2026-12-25, on the netlist extracted with resistance and capacitance. The bench holds `IREF` at 10 uA, `D` high, `VCAS` at 1.3 V, `OUTN` at `VDD`, and sweeps `OUTP` from 0.863 V to 1.2 V.

| Corner | Unit current (uA) | Output resistance (MOhm) | Current into `OUTN` (% of unit) |
|---|---|---|---|
| `tt` | 9.736 | 281.2 | 3.7e-5 |
| `ss` | 9.750 | 487.5 | 1.8e-4 |
| `ff` | 9.709 | 153.2 | 4.1e-5 |

The limits are 9.5 to 10.5 uA, at least 20 MOhm and under 1 %.

The crossings were run once outside CI with `signoff sim signoff/dac6.toml unit` in the same clean clone of commit eec78a4, on 2026-12-25:

| Crossing | Unit current (uA) | Output resistance (MOhm) | Current into `OUTN` (% of unit) |
|---|---|---|---|
| ss at -40 C | 9.634 | 931.8 | 3.4e-5 |
| ff at 125 C and 1.62 V | 9.831 | 320.4 | 1.8e-4 |

`unit_slice` holds no resistor, so the crossings of transistors against resistors do not apply to it. An earlier sizing with W = 0.42 um and L = 1 um gave 9.414 uA at ss and -40 C, below the unit row, so the sizing now also bounds the unit current of its full-scale stack at every corner and crossing.

## Known limits

The unit current is 1.7 % to 3.7 % below 10 uA over the corners and crossings. The reference segments are diode connected, so their drain sits at their gate voltage, while the unit's segments sit at the cascode's source. This systematic error is common to every unit, so it changes the full scale and not the linearity.

`VCAS` is a voltage source of the bench until the core's bias exists. The 1.3 V was chosen from a schematic sweep of the stack at `ss` with `OUTP` at 0.863 V, where the cascode kept about 0.14 V and the segment about 0.35 V of saturation margin. The switch is in triode at `tt` and `ff` at full scale, which the plan allows.

Mismatch is not simulated on `unit_slice`. The ring check of the guard ring and the dummy neighbours is not built yet and is listed in `signoff/pending`.

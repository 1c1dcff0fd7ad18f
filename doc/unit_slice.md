# unit_slice

`unit_slice` is one unit of the dac6 core with its own reference: three diode-connected reference segments fed by `IREF`, three current-source segments joined into one unit, the unit's switch cell and a ring of dummy segments, all inside a p+ guard ring on `VSS`. The 20 segment cells sit in a 5 by 4 grid, and the switch cell sits below the array with a routing channel between them.

## Results

The figures below are from `signoff run signoff/dac6.toml` in the clean-clone CI run of commit adb0ca4 on 2026-12-25, on the netlist extracted with resistance and capacitance. The bench holds `IREF` at 10 uA, `D` high, `VCAS` at 1.3 V, `OUTN` at `VDD`, and sweeps `OUTP` from 0.863 V to 1.2 V.

| Corner | Unit current (uA) | Output resistance (MOhm) | Current into `OUTN` (% of unit) |
|---|---|---|---|
| `tt` | 9.759 | 221.5 | 3.7e-5 |
| `ss` | 9.819 | 442.5 | 1.8e-4 |
| `ff` | 9.699 | 113.0 | 4.1e-5 |

The limits are 9.5 to 10.5 uA, at least 20 MOhm and under 1 %.

The crossings were run once outside CI with `signoff sim signoff/dac6.toml unit`, on the same extracted netlist on 2026-12-25:

| Crossing | Unit current (uA) | Output resistance (MOhm) | Current into `OUTN` (% of unit) |
|---|---|---|---|
| ss at -40 C | 9.612 | 729 | 3.4e-5 |
| ff at 125 C and 1.62 V | 9.901 | 260.5 | 1.8e-4 |

`unit_slice` holds no resistor, so the crossings of transistors against resistors do not apply to it.

## Known limits

The unit current is 2.4 % to 3 % below 10 uA at the corners. The reference segments are diode connected, so their drain sits at their gate voltage, while the unit's segments sit at the cascode's source. This systematic error is common to every unit, so it changes the full scale and not the linearity.

`VCAS` is a voltage source of the bench until the core's bias exists. The 1.3 V was chosen from a schematic sweep of the stack at `ss` with `OUTP` at 0.863 V, where the cascode kept about 0.14 V and the segment about 0.35 V of saturation margin. The switch is in triode at `tt` and `ff` at full scale, which the plan allows.

Mismatch is not simulated on `unit_slice`. The ring check of the guard ring and the dummy neighbours is not built yet and is listed in `signoff/pending`.

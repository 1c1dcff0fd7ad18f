# Test cases

The inputs here are written for the tests. The `fit_*.json` files are the exception: `fit_cases.py` writes them from the 40-run mismatch fixture, each with one field broken (`fit_whole.json` keeps every field), and you rerun it after a change to that fixture. `placement_hex_two_units.json` was cut down from a 3-unit hex placement by dropping unit 2. `cli_bad_arguments.txt` holds one refused command a line, read by `tests/test_cli.py`. `ring_arrays.py` draws the small segment arrays of the ring check tests, on a hex lattice and on a grid, each in its guard ring with its rails strapped to it. `segments_two_units.spice` is an extracted netlist of two units written in Magic's style, with source and drain in both orders, the reference, a dummy and a cascode on a unit net. The `wirecap_*.spice` netlists hold capacitors of known sums for the wiring capacitance tests. `kick_cases.py` writes `kick_dc.dat` and `kick_samples.dat`, a kick bench record with known departures. The tests write their GDS into their own temporary folder, and no GDS is kept here. The `loads_*.spice` netlists are load pairs that the resistance measurement must refuse, and one with a single strip on its N side and its ports in another order.

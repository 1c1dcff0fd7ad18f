# sw_row

`sw_row` is the switch row of the dac6 core. It holds one switch cell (`sw_cell`) for each of the 63 units, the met3 buses that join the cells' outputs and supplies, the cascode gates' `VCAS` columns, and one met4 line for each unit's current input `U<u>` and drive `D<u>`. The row takes its `U` inputs on its top edge in a left-to-right order that you give, and `guidearray layout` draws the signed-off cell in the order of the pins of `cs_array_hex` (Unit array cs_array_hex, section Unit pins), so that the core's jogs from the array down to the row stay short. The same module, `guidearray/layout/sw_row.py`, types out `cells/sw_row.spice`, with one `sw_cell` instance for each unit in unit order.

In Python, `draw_switch_row(layout, order)` draws the row and returns its `Block`, and `array_order(placements, w, l)` gives the order of the hex array's pins for a segment of W and L in um. The order must hold every unit from 0 to 62 exactly once, and any other order is refused with the place and the unit that are wrong.

## Floorplan

The cells stand in 7 rows of 9, every row the same way up, with each row on top of the one below. Abutting columns would leave 0.35 um between the cells' nsdm, where nsd.2 asks for 0.38 um, so the columns are 8.18 um apart, and a 30 nm piece of tap closes each row's `VSS` tap strip across the gaps. Every horizontal wire runs on met3 over the cells, at a fixed height in the cell, so the rows need no bus band between them.

| Height in the cell (um) | met3 line | Joined to |
|---|---|---|
| 0.40 | `D` jog of the cell's unit | the cell's `D` pin, by a via2 |
| 1.04 | `OUTP` bus | the `OUTP` pin of every cell in the row, by a via2 each |
| 1.68 | `OUTN` bus | the `OUTN` pins |
| 2.36 | `VCAS` bus, in the top row only | the `VCAS` pins of the top row |
| 3.03 | `VDD` bus | the n-tap of every cell, by a via and via2 stack between the DN and DP columns |
| 3.84 | `U` jog of the cell's unit | the cell's `UNIT` pin, by a via2 |

The met3 lines are 0.34 um wide. Each cell carries `VCAS` on a met2 column from its bottom edge to its top, 0.58 um right of the first track, so the columns of stacked cells join into one line down each column of the row. The top row's `VCAS` bus joins the nine columns. No drive crosses the top row, so no drive passes over `VCAS` on met3, and on met2 a drive passes over it only at the cascode gate's via pad. Each column carries seven met4 tracks, 0.4 um wide at a pitch of 1.16 um, the first over the cells' `UNIT` pins. Each track serves one cell of its column. Above that cell it is the unit's `U` line, which runs up to the top edge, and below the cell it is the unit's `D` line, which runs down to the bottom edge. The unit at place k of the order (counting from 0) stands in column k div 7, on track k mod 7, and track 0 serves the top row.

The trunks stand in the side margins, each 1 um wide on met4: `VSS`, `VCAS` and `OUTP` on the left, `OUTN` and `VDD` on the right. Every row's bus ends in its trunk over two via3 cuts (for `VCAS` only the top row's), and every row's `VSS` met1 rail climbs to the `VSS` trunk through one stack of via, via2 and via3.

| Figure | Value |
|---|---|
| width | 79.600 um |
| height | 31.975 um |
| area | 2,545 um2 |

The height is the 7 rows of the switch cell's 4.525 um and 0.15 um at the top and the bottom edge, and nothing else adds to it. The cells start 0.15 um from the top and bottom edges, and the trunks as far from the sides. Apart from the met4 of the pins and the trunks, and the psdm of the bottom row's tap strip, which comes to 25 nm from the bottom edge, every shape keeps 0.15 um from every edge, so two blocks drawn to this margin keep the 0.3 um space of met3 and met4. The width limit of 86 um holds 9 columns with the trunks, but not 11, and 63 units in rows of 9 or 10 both need 7 rows. The row count and the cell's height therefore set the height.

## Ports

Every pin is a met4 box, labelled in the top cell. Coordinates are in um from the block's lower left corner.

| Port | Box | Function |
|---|---|---|
| `U<u>` | x from x_k - 0.2 to x_k + 0.2, y from 31.475 to 31.975 | current of unit u from the array, into the cascode's source |
| `D<u>` | x from x_k - 0.2 to x_k + 0.2, y from 0 to 0.5 | drive of unit u, high steers the unit to `OUTP` |
| `VSS` | x from 0.15 to 1.15, y from 0 to 0.5 | ground of the drivers and the p+ tap of every cell |
| `VCAS` | x from 1.45 to 2.45, y from 0 to 0.5 | cascode gate bias |
| `OUTP` | x from 2.75 to 3.75, y from 0 to 0.5 | output, the sum of the units steered to it |
| `OUTN` | x from 77.15 to 78.15, y from 0 to 0.5 | the other output |
| `VDD` | x from 78.45 to 79.45, y from 0 to 0.5 | supply of the drivers and the n-tap of every cell |

Here x_k = 4.25 + 8.18 (k div 7) + 1.16 (k mod 7) um for the unit at place k of the order, so the `U` and `D` pins run from 4.25 to 76.65 um, at 1.16 um within a column and 1.22 um between columns. The side pins lie in the margins, at least 0.3 um clear of the outermost `D` lines. In the hex array's order and with the row placed 2.38 um right of the array's left edge, every `U` pin lies within 1.49 um of its unit's pin on the array, as worked out from both drawn cells at commit 00a2c12.

## Output buses

The kit gives average current limits only at a junction temperature of 90 C, in the technology LEF of its high-density standard cells (`DCCURRENTDENSITY`): 6.8 mA per um of width for met3 and met4, and 0.48 mA for each via2 and via3 cut. They are carried to the 125 C of the `ss` corner by Black's law at equal lifetime, J(125 C) / J(90 C) = exp(Ea / (n k) (1 / 398.15 K - 1 / 363.15 K)), with Black's current exponent n = 2 and an activation energy Ea of 0.9 eV, the top of the range usually given for Al-Cu films, because the highest energy derates the most (grain-boundary diffusion in pure aluminium, 0.7 eV, would allow a third more). The factor is 0.283, so met3 and met4 may carry 1.921 mA/um and a via2 or via3 cut 135.6 uA at 125 C. `guidearray/layout/current.py` holds the derating and the check of a wire's width or a via's cuts, and the drawing refuses output buses that fail it.

| Piece | Layer | Size | Current (uA) | Load | Limit at 125 C |
|---|---|---|---|---|---|
| row bus | met3 | 0.34 um | 90 (9 units) | 0.265 mA/um | 1.921 mA/um |
| trunk, at the pin | met4 | 1 um | 630 (63 units) | 0.630 mA/um | 1.921 mA/um |
| row bus to trunk | via3 | 2 cuts | 90 | 45 uA a cut | 135.6 uA a cut |
| cell to row bus | via2 | 1 cut | 10 | 10 uA a cut | 135.6 uA a cut |

A trunk for 630 uA needs 0.25 um, so the 1 um trunk holds four times its current. With a current exponent of 1 instead of 2 the factor would be 0.140 (0.952 mA/um and 67.2 uA a cut), and every piece above would still hold. The `VCAS`, `VDD` and `VSS` trunks are drawn 1 um wide as well, and their joins are those of the output buses, but the drivers' switching current in them is not estimated here.

## Sign-off

The figures below are from commit 00a2c12, with the layouts written by `guidearray layout`. A one-cell copy of `signoff/dac6.toml`, run with `--only drc,lvs,pex`, gave DRC clean in the KLayout deck and in Magic's full rules in 6 s, LVS with 441 devices and all 131 ports matched in 4 s, and extraction in 13 s. `signoff run signoff/dac6.toml` on the same commit ended SIGNOFF OPEN, with only the rows of `signoff/pending` open, and its rebuilt check found `cells/sw_row.spice` equal to the one just typed out.

| Figure | Value |
|---|---|
| `sw_row.area_um2` (drawn extent) | 2,535.6 |
| `sw_row.wiring_fF` | 1,074 |
| `signoff extract signoff/dac6.toml sw_row` | 11.2 s, 2.9 MB, 50,853 lines |
| devices, resistors and capacitors of the extracted netlist | 630, 36,292 and 13,928 |

## Known limits

Of the 36,292 resistors, 32,721 are on `VSS`, because each switch cell's p+ tap strip carries a contact every 0.34 um and the strips join along each row. The layout of commit f2e6b26 with five of every six contacts of that strip taken out (one about every 2 um, as in the array's tap strips) extracted to 8,035 resistors, 4,464 of them on `VSS`. That change would be made in `sw_cell`, which the row uses as it is.

The extracted row is slow to simulate. On the extraction of commit f2e6b26, which differs from the one above only in the met3 of the `VSS` climbs, one operating point in ngspice 45 with one thread, all 63 units fed 10 uA and 25 drives high, put 250 uA into `OUTP` and 380 uA into `OUTN` as expected, but took 128 s, of which 20 s was the kit's models, 32 s the netlist and 73 s the ordering and factoring of the matrix in 15 iterations. With `.options klu` the matrix took 12.6 s. Without KLU, the same netlist with its capacitors left out took 10 s in the matrix, and the layout with the sparser tap strip took 59 s there (88 s in all), so the coupling capacitors between the many crossing nets set most of the matrix time and the `VSS` resistors most of the netlist's. These runs were made outside CI, with the project's ngspice settings (`ngbehavior=hsa`), and are not part of the sign-off.

The `OUTP` bus runs 0.3 um from every `D` jog, and the output buses cross the drivers' met2 lines, so a drive edge couples into the outputs. No transient bench of the row measures that feedthrough yet.

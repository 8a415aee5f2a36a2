# Ring layout

The ring cell of spice/ring.spice is drawn by layout/ring.tcl in Magic. Every transistor, resistor and MIM comes from the kit's own generators, and hand-drawn rectangles, contacts and vias join them. The second cell is 142.9 by 74.0 um, 10577 um², which is 0.75 of the first cell's 14146 um² against an aim of one half.

## Floorplan

Two rows of drivers lie along a channel 8.4 um high, row a above it and row b flipped below it and 1.5 um to the right, so that no stub of one row meets a stub of the other. The stages run 0, 1, 3, 2 from the left, so that no ring node crosses more than one stage. Beyond each row's far tap lies a strip of band capacitors, one block for each of its four nodes.

Every cell of the rows has the same heights. From the channel outwards they are a substrate tap, the push row of the inverter and its enable switch, the pull row of the inverter and its disable switch, three rows of starving pfet fingers, the well tap, two rows of starving nfet fingers and a far substrate tap, 26 um in all. A driver's starving fingers are shared among its rows, which sets its width. The inverter sits at the channel, so that in and out leave the cell on stubs of about 1 um, and the top and bottom nodes rise on metal 3 at the cell's sides. The first starving row stands 5.2 um above the pull row, since the kit alternates the contacts of the 3.75 um disable switch above and below it. Supplies and starving gates run the full width on metal 2, so the cells abut into rows.

The channel carries one metal 3 track for each ring node, in the order a0n, b1n, a2n, b3n, b0n, a1n, b2n, a3n, so that neighbouring tracks are 45 degrees apart in phase. The stubs come down on metal 2. Each node's band block is reached by a metal 4 riser over its row, which lands on the top plates of the block's lower units at the column nearest the middle of the node's track.

| Place | What sits there | Why |
|---|---|---|
| Band strips, above row a and below row b | per node seven 2 by 2 um MIM units over their seven unit switches | the lower row holds bit 2's four units, the upper row bit 1's two and, apart, bit 0's one, since a MIM keeps 1.34 um from metal 3 of another net |
| Row slot after ka0 and kb0 | coupling gate, tap resistor on metal 4 above it, reaching into a gap of the band strip; balance MIM over the starving nfet rows below | next to stage 0's outputs; spine and out leave on metal 4 at the top edge |
| Last cell of each row | half of the pstarve diode, four units at L = 2 over two starving rows, and in row a the nstarve diode's unit | the diodes' gates and drains are the rows' own line |
| Right of the rows | resistor units under the 16 by 16 um shift MIM, the shift sink, then the reference, its three copies in one well, the shift pfet in its own well, the V-to-I follower, the mirror and the two pstarve sinks | every terminal reaches its net's metal 3 column in a bus on a metal 2 strap; row a's lines cross to the same bus |
| Left of the rows | metal 3 trunks joining the lines of both rows, the enable and band select buffers and the spine hold | the switch lines, select lines and supplies meet there; the spine comes round over the top of the band strip on metal 4 |

In a band block the switches' rings reach the row's far tap in li, their gates drop on metal 1 to the three select lines, and each bit's bottom plates share their metal 3 and come down at one via 2 to the switch drains. Where the schematic gives one device, the drawing uses fingers of the same total width and length: the V-to-I is four fingers of 5 um, the disable buffer six of 1.5 um, and a unit switch of 3.75 or 1.5 um stands for each inverter finger of a gated driver.

## Node wiring

The estimates are the wire loads that the schematic carried before the cell was drawn. The extracted figure is the sum of every capacitance that `signoff extract signoff/ring.toml ring` gives on the node, to ground and to other nets. Part of it belongs to the kit's MIM units themselves: a lone 2 by 2 um unit extracted in Magic carries, beside its MIM device, 0.51 fF from its top plate to its bottom plate and 0.17 fF to the substrate, and the balance MIM 3.54 and 0.58 fF. The table gives that part apart and takes the rest as the drawn wiring.

| Node | Estimate, fF | Extracted, fF | Ratio | Of the MIM units, fF | Drawn wiring, fF | Wiring ratio |
|---|---|---|---|---|---|---|
| a0n | 26 | 32.0 | 1.23 | 4.7 | 27.3 | 1.05 |
| b0n | 26 | 34.9 | 1.34 | 8.9 | 26.1 | 1.00 |
| a1n | 20 | 24.1 | 1.21 | 4.7 | 19.4 | 0.97 |
| b1n | 20 | 24.4 | 1.22 | 4.7 | 19.7 | 0.98 |
| a2n | 20 | 22.7 | 1.14 | 4.7 | 18.0 | 0.90 |
| b2n | 20 | 22.2 | 1.11 | 4.7 | 17.4 | 0.87 |
| a3n | 20 | 29.0 | 1.45 | 4.7 | 24.3 | 1.21 |
| b3n | 20 | 29.2 | 1.46 | 4.7 | 24.5 | 1.22 |

Every node's drawn wiring is within 1.22 times its estimate, but the total on b0n, a3n and b3n exceeds 1.3 times it, and the ring simulates the total. a3n and b3n run from stage 3 across stage 1, the coupling slot and the keeper of stage 0 to stage 0's inputs, and b0n carries the balance load's metal 4. Inside the drivers the nodes carry far more than the 2 to 3 fF estimated, since each top and bottom strap runs beside a supply strap and a starving line over the row's width.

| Internal node | Estimate, fF | Extracted, fF |
|---|---|---|
| stage 0 top, bottom | 3 | 30.9 to 31.2, 20.5 to 20.6 |
| stage 1 to 3 top, bottom | 2 | 12.3 to 13.6, 9.7 to 11.0 |
| stage 0 keeper top, bottom | 3 or 2 | 13.0 to 13.6, 9.6 to 10.3 |
| stage 1 to 3 keeper top, bottom | 2 | 6.0, 6.3 to 7.0 |
| band plate0, plate1, plate2 | 0.5, 1, 2 | 2.2 to 2.4, 4.4 to 4.7, 11.5 to 11.6 |

The cell was drawn and extracted whole. A single stage was not extracted alone before it, so the estimate was checked against the floorplan only on paper, and the table above is the first comparison.

## Extracted ring

`signoff run signoff/ring.toml` on the drawn cell, with the schematic's wire loads taken out, passed DRC on the kit's full rules, LVS, the extraction and the planted fault, and failed range_high. It simulates the extracted ring with its tap buffer, spine share and lane loads (benches/ring_range.sp).

| Corner | Band 0, 1.25 V | Band 7, 0.45 V |
|---|---|---|
| tt | 650.9 MHz | 232.7 MHz |
| ss | 514.2 MHz | 195.1 MHz |
| ff | 827.5 MHz | 288.7 MHz |

The ring bench (`signoff sim signoff/nepsync.toml ring --corner ss`, 114 s) ran the joined extraction over eight bands and five control levels, and the same bench on the schematic with its wire estimates ran with the ring's layout left out of a copy of the configuration. No band reaches 800 MHz at ss in either, so the bench's post stops and gives no range rows.

| Band | Schematic, 0.45 V | Extracted, 0.45 V | Schematic, 1.25 V | Extracted, 1.25 V | Ratio at 1.25 V |
|---|---|---|---|---|---|
| 0 | 412.0 MHz | 390.0 MHz | 565.7 MHz | 513.9 MHz | 0.91 |
| 1 | 356.5 MHz | 340.0 MHz | 494.2 MHz | 452.3 MHz | 0.92 |
| 2 | 313.8 MHz | 300.3 MHz | 439.1 MHz | 402.2 MHz | 0.92 |
| 3 | 280.9 MHz | 269.8 MHz | 395.1 MHz | 363.8 MHz | 0.92 |
| 4 | 254.4 MHz | 249.0 MHz | 359.2 MHz | 336.8 MHz | 0.94 |
| 5 | 232.2 MHz | 228.2 MHz | 329.2 MHz | 310.2 MHz | 0.94 |
| 6 | 213.6 MHz | 210.4 MHz | 304.0 MHz | 286.7 MHz | 0.94 |
| 7 | 198.0 MHz | 195.5 MHz | 282.5 MHz | 267.4 MHz | 0.95 |

The drawn ring runs at 0.91 to 0.99 of its schematic, where the first cell ran at 0.79. The range's shortfall lies in the schematic, which reaches 565.7 MHz at ss against 800. The ring bench was not run at tt or ff on this cell.

## Simulation netlist

Magic extracts each starving finger as its own transistor. layout/merge_fingers.py joins the fingers that share model, gate, bulk, size and channel nodes into one device with m, giving each junction the mean area and perimeter of the fingers it joins, which ngspice multiplies back; on this cell it joins 685 fingers into 127 devices and passes the MIM units and resistors through. `make extracted` writes the extraction to build/extracted/ring.spice and the joined netlist to build/extracted/ring_joined.spice, which signoff/nepsync.toml names as the ring's extracted netlist.

## Area

The rows take 79.4 um of width with the line diodes and the band strips 83.5 um, the references block 32.4 um and the trunks with the left block 24.8 um, over the cell's 74.0 um of height. The bus columns of the two side blocks hold about a sixth of the cell, and the strip above row a leaves its blocks clear of the coupling slot, where the tap resistor and the spine rise on metal 4. The spine hold's 8 um sink lies under the left block's columns at the channel's height, and the shift sink stands beside the reference transistors. A cell of half the first one's area would need the references and buffers under the band strips or in the rows' spare room, where the keepers' slots leave most of their starving rows empty.

## Build and check

`make layout` runs the script in build/layout and writes ring.mag, the cells it places and ring.gds. `signoff run signoff/ring.toml` checks DRC on the kit's full rules, LVS against spice/ring.spice, the extraction, the range row at tt, ss and ff, and the planted fault tests/faults/ring_contact.patch, which drops the via on the drain of the bit 0 band switch and must fail LVS. `signoff extract signoff/ring.toml ring` writes the extracted netlist in seconds.

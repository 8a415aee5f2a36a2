# Ring layout

The ring cell of spice/ring.spice is drawn by layout/ring.tcl in Magic. Every transistor, resistor and MIM comes from the kit's own generators, and hand-drawn rectangles, contacts and vias join them. The second cell is 155.5 by 80.2 um, 12469 um², which is 0.88 of the first cell's 14146 um² against an aim of one half.

## Floorplan

Two rows of drivers lie along a channel 8.4 um high, row a above it and row b flipped below it and 1.5 um to the right, so that no stub of one row meets a stub of the other. From the left, each row holds the coupling slot and then the stages 0, 1, 3, 2, each driver followed by its keeper, so that no ring node crosses more than one stage. Beyond each row's far tap lies a strip of band capacitors, one block for each of its four nodes.

Every cell of the rows has the same heights. From the channel outwards they are a substrate tap, the push row of the inverter and its enable switch, the pull row of the inverter and its disable switch, three rows of starving pfet fingers, the well tap, two rows of starving nfet fingers and a far substrate tap, 26 um in all. A driver's starving fingers are shared among its rows, which sets its width. The inverter sits at the channel, so that in and out leave the cell on stubs of about 1 um, and the top and bottom nodes rise on metal 3 at the cell's sides. The first starving row stands 5.2 um above the pull row, since the kit alternates the contacts of the 3.75 um disable switch above and below it. Supplies, starving gates and the switch lines run the full width on metal 2, so the cells abut into rows; the coupling and balance cells carry the switch lines through, since they stand between stage 0's driver and the trunks.

The channel carries one metal 3 track for each ring node, in the order a0n, b1n, a2n, b3n, b0n, a1n, b2n, a3n, so that neighbouring tracks are 45 degrees apart in phase. The stubs come down on metal 2. Each node's band block is reached by a metal 4 riser over its row, which lands on the top plates of the block's lower units at the column nearest the middle of the node's track.

| Place | What sits there | Why |
|---|---|---|
| Band strips, above row a and below row b | per node seven 3.5 by 3.5 um MIM units over their seven unit switches | the lower row holds bit 2's four units, the upper row bit 1's two and, apart, bit 0's one, since a MIM keeps 1.34 um from metal 3 of another net |
| Left end of the rows | coupling gate, with the tap resistor and the spine rising beside each other on metal 4 through a 4 um gap in the band strip; balance MIM over the starving nfet rows below | the spine and out leave on metal 4 at the top edge, and a3n and b3n reach stage 0's inputs over a shorter track than with the slot after stage 0 |
| Last cell of row a | the pstarve diode's unit at L = 2 over two starving rows and the nstarve diode's two units | the diodes' gates and drains are the rows' own lines; row b's last cell carries the lines alone, out to the last band switch |
| Right of the rows | 22 resistor units under the 16 by 16 um shift MIM, then the reference, its three copies in one well, the shift pfet in its own well, the V-to-I follower, the mirror and the two pstarve sinks, with the shift sink beside them | every terminal reaches its net's metal 3 column in a bus on a metal 2 strap; each row line crosses to the same bus at a height where no other strap runs |
| Left of the rows | metal 3 trunks joining the lines of both rows, the enable and band select buffers, and the spine hold, whose 8 um sink lies under the columns at the channel's height | the switch lines, select lines and supplies meet there; the spine comes round over the top of the band strip on metal 4 |

In a band block the switches' rings reach the row's far tap in li, their gates drop on metal 1 to the three select lines, and each bit's bottom plates share their metal 3 and come down at one via 2 to the switch drains. Where the schematic gives one device, the drawing uses fingers of the same total width and length: the V-to-I is five fingers of 4 um, the enable and disable buffers fingers of 1.5 and 3 um, and a unit switch of 3.75 or 1.5 um stands for each inverter finger of a gated driver.

## Node wiring

The estimates are the wire loads that the schematic carried before the cell was drawn. The extracted figure is the sum of every capacitance that `signoff extract signoff/ring.toml ring` gives on the node, to ground and to other nets. Part of it belongs to the kit's MIM units themselves: a lone 3.5 by 3.5 um unit extracted in Magic carries, beside its MIM device, 1.37 fF from its top plate to its bottom plate and 0.33 fF to the substrate, and the balance MIM 3.54 and 0.58 fF. The table gives that part apart and takes the rest as the drawn wiring.

| Node | Estimate, fF | Extracted, fF | Ratio | Of the MIM units, fF | Drawn wiring, fF | Wiring ratio |
|---|---|---|---|---|---|---|
| a0n | 26 | 44.9 | 1.73 | 11.9 | 33.0 | 1.27 |
| b0n | 26 | 46.7 | 1.80 | 16.0 | 30.7 | 1.18 |
| a1n | 20 | 34.5 | 1.72 | 11.9 | 22.6 | 1.13 |
| b1n | 20 | 34.7 | 1.74 | 11.9 | 22.8 | 1.14 |
| a2n | 20 | 33.1 | 1.65 | 11.9 | 21.2 | 1.06 |
| b2n | 20 | 32.3 | 1.61 | 11.9 | 20.4 | 1.02 |
| a3n | 20 | 39.6 | 1.98 | 11.9 | 27.7 | 1.38 |
| b3n | 20 | 39.7 | 1.99 | 11.9 | 27.8 | 1.39 |

a3n and b3n exceed 1.3 times their estimate even without the MIM units' share. They run from stage 3 across stage 1 and stage 0's keeper to stage 0's inputs; with the coupling slot after stage 0 they carried 1.46 and 1.48 times it, and moving the slot to the left end shortened them while a0n rose from 1.21 to 1.27 times its estimate. About 3.8 fF of each node beyond the MIM units' own couples to its band plates through the metal 4 bar and the top plates' extensions. Inside the drivers the nodes carry far more than the 2 to 3 fF estimated, since each top and bottom strap runs beside a supply strap and a starving line over the row's width.

| Internal node | Estimate, fF | Extracted, fF |
|---|---|---|
| stage 0 top, bottom | 3 | 45.0 to 45.1, 28.3 |
| stage 1 and 2 top, bottom | 2 | 19.4 to 19.8, 14.1 to 14.3 |
| stage 3 top, bottom | 2 | 26.4, 17.8 to 17.9 |
| stage 0 keeper top, bottom | 3 or 2 | 12.9 to 13.6, 9.8 to 10.7 |
| stage 1 to 3 keeper top, bottom | 2 | 6.3 to 6.6, 5.7 to 6.6 |
| band plate0, plate1, plate2 | 0.5, 1, 2 | 3.8, 7.5 to 7.7, 19.0 to 19.3 |

The cell was drawn and extracted whole. A single stage was not extracted alone before it, so the estimate was checked against the floorplan only on paper, and the tables above are the first comparison.

## Extracted ring

`signoff run signoff/ring.toml` on the drawn cell, with the schematic's wire loads taken out, ended SIGNOFF PASS: DRC on the kit's full rules, LVS, the extraction, the planted fault and range_high. It simulates the extracted ring with its tap buffer, spine share and lane loads (benches/ring_range.sp).

| Corner | Band 0, 1.25 V | Band 7, 0.45 V |
|---|---|---|
| tt | 1053.1 MHz | 212.8 MHz |
| ss | 805.1 MHz | 183.5 MHz |
| ff | 1343.0 MHz | 262.1 MHz |

The ring bench (`signoff sim signoff/nepsync.toml ring --corner ss`, 105 s) ran the joined extraction over eight bands and five control levels and gave range_low 183.8 MHz, range_high 805.1 MHz and band_overlap 33.3%. The same bench ran on the schematic with its wire estimates, with the ring's layout left out of a copy of the configuration, and gave 215.5 MHz, 998.2 MHz and 27.8%.

| Band | Schematic, 0.45 V | Extracted, 0.45 V | Schematic, 1.25 V | Extracted, 1.25 V | Ratio at 1.25 V |
|---|---|---|---|---|---|
| 0 | 715.7 MHz | 571.5 MHz | 998.2 MHz | 805.1 MHz | 0.81 |
| 1 | 547.0 MHz | 444.5 MHz | 794.2 MHz | 649.2 MHz | 0.82 |
| 2 | 438.3 MHz | 358.7 MHz | 648.4 MHz | 533.6 MHz | 0.82 |
| 3 | 364.0 MHz | 300.7 MHz | 544.2 MHz | 453.1 MHz | 0.83 |
| 4 | 310.8 MHz | 262.6 MHz | 468.1 MHz | 398.4 MHz | 0.85 |
| 5 | 271.0 MHz | 230.1 MHz | 410.0 MHz | 351.5 MHz | 0.86 |
| 6 | 240.2 MHz | 204.2 MHz | 364.5 MHz | 313.4 MHz | 0.86 |
| 7 | 215.5 MHz | 183.8 MHz | 328.1 MHz | 283.4 MHz | 0.86 |

The drawn ring runs at 0.80 to 0.86 of its schematic, about where the first cell ran (0.79), and band 0 at 1.25 V clears 800 MHz at ss by 0.6%, short of the 880 MHz that the design review asks of the extracted cell. The larger stages of the present schematic load their own top and bottom nodes and the ring nodes with wiring that the estimates did not hold. The ring bench was not run at tt or ff on this cell, nor at the temperature and supply crossings.

## Simulation netlist

Magic extracts each starving finger as its own transistor. layout/merge_fingers.py joins the fingers that share model, gate, bulk, size and channel nodes into one device with m, giving each junction the mean area and perimeter of the fingers it joins, which ngspice multiplies back; on this cell it joins 965 fingers into 127 devices and passes the MIM units and resistors through. `make extracted` writes the extraction to build/extracted/ring.spice and the joined netlist to build/extracted/ring_joined.spice, which signoff/nepsync.toml names as the ring's extracted netlist.

## Area

The rows take 95.0 um of width with the coupling slot and the line diodes, and the band strips 95.3 um with their gap. The references block takes 33.1 um and the trunks with the left block 24.8 um, over the cell's 80.2 um of height. The bus columns of the two side blocks hold about a sixth of the cell, and the band strips, with MIM units of 3.5 um, set the rows' width as much as the stages do. A cell of half the first one's area would need the references and buffers under the band strips or in the rows' spare room, where the keepers' slots leave most of their starving rows empty.

## Build and check

`make layout` runs the script in build/layout and writes ring.mag, the cells it places and ring.gds. `signoff run signoff/ring.toml` checks DRC on the kit's full rules, LVS against spice/ring.spice, the extraction, the range row at tt, ss and ff, and the planted fault tests/faults/ring_contact.patch, which drops the via on the drain of the bit 0 band switch and must fail LVS. `signoff extract signoff/ring.toml ring` writes the extracted netlist in seconds.

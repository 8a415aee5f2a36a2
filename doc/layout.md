# Ring layout

The ring cell of spice/ring.spice is drawn by layout/ring.tcl in Magic. Every transistor, resistor and MIM comes from the kit's own generators, and hand-drawn rectangles, contacts and vias join them. The second cell is 156.3 by 88.6 um, 13849 um², which is 0.98 of the first cell's 14146 um² against an aim of one half. It grew from 155.5 by 80.2 um when the band units were raised clear of their switches (section Band plates).

## Floorplan

Two rows of drivers lie along a channel 8.4 um high, row a above it and row b flipped below it and 1.5 um to the right, so that no stub of one row meets a stub of the other. From the left, each row holds the coupling slot and then the stages 0, 1, 3, 2, each driver followed by its keeper, so that no ring node crosses more than one stage. Beyond each row's far tap lies a strip of band capacitors, one block for each of its four nodes.

Every cell of the rows has the same heights. From the channel outwards they are a substrate tap, the push row of the inverter and its enable switch, the pull row of the inverter and its disable switch, three rows of starving pfet fingers, the well tap, two rows of starving nfet fingers and a far substrate tap, 26 um in all. A driver's starving fingers are shared among its rows, which sets its width. The inverter sits at the channel, so that in and out leave the cell on stubs of about 1 um, and the top and bottom nodes rise on metal 3 at the cell's sides. The first starving row stands 5.2 um above the pull row, since the kit alternates the contacts of the 3.75 um disable switch above and below it. Supplies, starving gates and the switch lines run the full width on metal 2, so the cells abut into rows; the coupling and balance cells carry the switch lines through, since they stand between stage 0's driver and the trunks.

The channel carries one metal 3 track for each ring node, in the order a0n, b1n, a2n, b3n, b0n, a1n, b2n, a3n, so that neighbouring tracks are 45 degrees apart in phase. The stubs come down on metal 2. Each node's band block is reached by a metal 4 riser over its row, which lands on the top plates of the block's lower units at the column nearest the middle of the node's track.

| Place | What sits there | Why |
|---|---|---|
| Band strips, above row a and below row b | per node seven 3.5 by 3.5 um MIM units above their seven unit switches and the three select lines, with nothing drawn under a unit | the lower row holds bit 2's four units, the upper row bit 1's two and, apart, bit 0's one, since a MIM keeps 1.34 um from metal 3 of another net |
| Left end of the rows | coupling gate, with the tap resistor and the spine rising beside each other on metal 4 through a 4 um gap in the band strip; balance MIM over the starving nfet rows below | the spine and out leave on metal 4 at the top edge, and a3n and b3n reach stage 0's inputs over a shorter track than with the slot after stage 0 |
| Last cell of row a | the pstarve diode's unit at L = 2 over two starving rows and the nstarve diode's two units | the diodes' gates and drains are the rows' own lines; row b's last cell carries the lines alone, out to the last band switch |
| Right of the rows | 23 resistor units under the 16 by 16 um shift MIM, then the reference, its three copies in one well, the shift pfet in its own well, the V-to-I follower, the mirror and the two pstarve sinks, with the shift sink beside them | every terminal reaches its net's metal 3 column in a bus on a metal 2 strap; each row line crosses to the same bus at a height where no other strap runs |
| Left of the rows | metal 3 trunks joining the lines of both rows, the enable and band select buffers, and the spine hold, whose 8 um sink lies under the columns at the channel's height | the switch lines, select lines and supplies meet there; the spine comes round over the top of the band strip on metal 4 |

In a band block the switches' rings reach the row's far tap in li, their gates drop on metal 1 to the three select lines, and each bit's bottom plates share their metal 3 and come down at one via 2 near their lower edge to the switch drains. Each unit switch is two fingers of 0.5 um whose shared middle column is the plate, with a gate bar below joining the kit's alternating gate contacts. Where the schematic gives one device, the drawing uses fingers of the same total width and length: the V-to-I is five fingers of 4 um, the enable and disable buffers fingers of 1.5 and 3 um, and a unit switch of 3.75 or 1.5 um stands for each inverter finger of a gated driver.

## Node wiring

The estimates are the wire loads that the schematic carried before the cell was drawn. The extracted figure is the sum of every capacitance that `signoff extract signoff/ring.toml ring` gives on the node, to ground and to other nets. Part of it belongs to the kit's MIM units themselves: a lone 3.5 by 3.5 um unit extracted in Magic carries, beside its MIM device, 1.37 fF from its top plate to its bottom plate and 0.33 fF to the substrate, and the balance MIM 3.54 and 0.58 fF. The table gives that part apart and takes the rest as the drawn wiring.

The figures are from the extraction of commit f790990.

| Node | Estimate, fF | Extracted, fF | Ratio | Of the MIM units, fF | Drawn wiring, fF | Wiring ratio |
|---|---|---|---|---|---|---|
| a0n | 26 | 45.1 | 1.73 | 11.9 | 33.2 | 1.28 |
| b0n | 26 | 47.0 | 1.81 | 16.0 | 31.0 | 1.19 |
| a1n | 20 | 34.7 | 1.74 | 11.9 | 22.8 | 1.14 |
| b1n | 20 | 35.0 | 1.75 | 11.9 | 23.1 | 1.16 |
| a2n | 20 | 33.3 | 1.67 | 11.9 | 21.4 | 1.07 |
| b2n | 20 | 32.5 | 1.63 | 11.9 | 20.6 | 1.03 |
| a3n | 20 | 39.8 | 1.99 | 11.9 | 27.9 | 1.40 |
| b3n | 20 | 40.0 | 2.00 | 11.9 | 28.1 | 1.41 |

a3n and b3n exceed 1.3 times their estimate even without the MIM units' share. They run from stage 3 across stage 1 and stage 0's keeper to stage 0's inputs; with the coupling slot after stage 0 they carried 1.46 and 1.48 times it, and moving the slot to the left end shortened them while a0n rose from 1.21 to 1.27 times its estimate. About 3.8 fF of each node beyond the MIM units' own couples to its band plates through the metal 4 bar and the top plates' extensions. Inside the drivers the nodes carry far more than the 2 to 3 fF estimated, since each top and bottom strap runs beside a supply strap and a starving line over the row's width.

| Internal node | Estimate, fF | Extracted, fF |
|---|---|---|
| stage 0 top, bottom | 3 | 45.0 to 45.1, 28.3 |
| stage 1 and 2 top, bottom | 2 | 19.4 to 19.8, 14.1 to 14.3 |
| stage 3 top, bottom | 2 | 26.4, 17.8 to 17.9 |
| stage 0 keeper top, bottom | 3 or 2 | 12.9 to 13.6, 9.8 to 10.7 |
| stage 1 to 3 keeper top, bottom | 2 | 6.3 to 6.6, 5.7 to 6.6 |
| band plate0, plate1, plate2 | 0.5, 1, 2 | 4.3 to 4.4, 7.8 to 7.9, 14.9 to 15.1 |

The cell was drawn and extracted whole. A single stage was not extracted alone before it, so the estimate was checked against the floorplan only on paper, and the tables above are the first comparison.

## Band plates

In band 0 every unit is open, and each unit puts its plate's capacitance to everything but its own node in series with the MIM onto the node. With units of about 25 fF that series load is nearly the plate's own capacitance, and band 0 is the only band that feels it in full. In the cell before this one the units of bit 2 lay over their switches and over the three select lines on metal 2, and each plate carried the switches' drain junctions of 1 um. The units now stand 4.2 um higher, clear of both, and each switch is two fingers of 0.5 um about a shared plate column, which halves the junction at the same on resistance.

| Plate | To its own node, fF | To the rest before, fF | To the rest now, fF | Junction area on the plate before, now, um² |
|---|---|---|---|---|
| plate0 | 1.7 | 2.1 | 2.6 to 2.7 | 0.29, 0.17 |
| plate1 | 3.8 | 3.7 to 3.9 | 4.0 to 4.1 | 0.58, 0.33 |
| plate2 | 7.8 to 7.9 | 11.1 to 11.4 | 7.0 to 7.3 | 1.16, 0.66 |

The first column is in parallel with the MIM and costs nothing. plate0 and plate1 gained about 0.5 fF on the longer metal 2 down from the upper row to the switches. Single points on the extracted cell at ss, 125 C and 1.71 V, band 0 at 1.25 V, each with the V-to-I of 13 kOhm, gave 847.4 MHz with the plates as drawn before, 871.3 MHz with the units raised and 883.0 MHz with the split switches (probe runs r13_ss_hot, L42_ss_hot and A1_ss_hot). Raising the units by only 1.6 um, enough to clear the select lines, gave 863.8 MHz (L16_ss_hot). None of these changes moves band 7, which runs with every switch closed.

## Extracted ring

`signoff run signoff/ring.toml` on the cell of commit f790990 ended SIGNOFF PASS: DRC on the kit's full rules, LVS, the extraction, the planted fault and range_high. It simulates the extracted ring with its tap buffer, spine share and lane loads (benches/ring_range.sp).

| Corner | Band 0, 1.25 V | Band 7, 0.45 V |
|---|---|---|
| tt | 1124.9 MHz | 233.1 MHz |
| ss | 853.8 MHz | 199.9 MHz |
| ff | 1452.8 MHz | 287.6 MHz |

The ring bench (`signoff sim signoff/nepsync.toml ring --corner X`, about 105 s a corner) ran the joined extraction of f790990 over eight bands and five control levels.

| Corner | range_low | range_high | band_overlap |
|---|---|---|---|
| tt | 233.2 MHz | 1125.1 MHz | 51.5% |
| ss | 200.2 MHz | 853.8 MHz | 25.4% |
| ff | 287.9 MHz | 1452.8 MHz | 62.4% |

At ss the bands span as follows.

| Band | 0.45 V | 1.25 V |
|---|---|---|
| 0 | 636.7 MHz | 853.8 MHz |
| 1 | 497.7 MHz | 692.0 MHz |
| 2 | 400.3 MHz | 566.6 MHz |
| 3 | 334.8 MHz | 479.2 MHz |
| 4 | 285.2 MHz | 411.2 MHz |
| 5 | 250.5 MHz | 363.1 MHz |
| 6 | 221.9 MHz | 323.0 MHz |
| 7 | 200.2 MHz | 292.3 MHz |

At the crossings the ring bench's own deck ran by hand on the same joined netlist, with the sign-off decks' model header for the stated corner (runs x_ss_cold and x_ff_hot in build/hand), and the overlap comes from `nepmeasure tuning`. The two crossings of passives against transistors were run as single points at both ends of every band (runs p_ss_lowrc and p_ff_highrc), and their overlap is the same measure taken from those ends, the least of (top of band k + 1 less the bottom of band k) over band k's span.

| Crossing | Run | Band 0, 1.25 V | Band 7, 0.45 V | Least overlap | Every point oscillates |
|---|---|---|---|---|---|
| ss, -40 C, 1.71 V, res and cap high | x_ss_cold, bench | 847.0 MHz | 124.5 MHz | 57.0% | yes, 40 of 40 |
| ff, 125 C, 1.71 V, res and cap low | x_ff_hot, bench | 1193.9 MHz | 380.2 MHz | 14.6% | yes, 40 of 40 |
| ss, 125 C, 1.71 V, res and cap low | p_ss_lowrc, band ends | 914.7 MHz | 296.6 MHz | 15.1% | yes, 16 of 16 |
| ff, -40 C, 1.89 V, res and cap high | p_ff_highrc, band ends | 1260.4 MHz | 178.8 MHz | 56.6% | yes, 16 of 16 |

Band 0 at 1.25 V reaches 853.8 MHz at ss and 847.0 MHz at ss and -40 C, against 805.1 MHz and 783.8 MHz for the cell before (the latter a single point, run x0_ss_cold), and is still 26.2 and 33.0 MHz short of the 880 MHz that the design review asks of the extracted cell. Band 7 at ff, 125 C and 0.45 V runs at 380.2 MHz against at most 450 MHz, and the least overlap, 14.6%, is at that crossing between bands 0 and 1. A V-to-I of 13 kOhm gave 883.0 MHz at ss (A1_ss_hot) and 430.5 MHz for band 7 at ff and 125 C, but the ring bench at ss on that cell (commit 66c1197) left band 1's top at 716.0 MHz under band 0's bottom at 724.8 MHz, an overlap of -5.6%, since with more current the stages run near their own speed over most of the window and each band tunes by only 1.22.

At tt and 800 MHz the ring with its references takes 3.88 mW in band 1 at about 0.83 V, against 3.98 mW for the cell before at about 1.02 V (probe runs pw_final_tt and pw_x0_tt, the ring on its own supply).

## Simulation netlist

Magic extracts each starving finger as its own transistor. layout/merge_fingers.py joins the fingers that share model, gate, bulk, size and channel nodes into one device with m, giving each junction the mean area and perimeter of the fingers it joins, which ngspice multiplies back; on this cell it joins 1021 fingers into 127 devices and passes the MIM units and resistors through. `make extracted` writes the extraction to build/extracted/ring.spice and the joined netlist to build/extracted/ring_joined.spice, which signoff/nepsync.toml names as the ring's extracted netlist.

## Area

The rows take 95.0 um of width with the coupling slot and the line diodes, and the band strips 95.3 um with their gap. The references block takes 33.9 um with its fourth control resistor unit and the trunks with the left block 24.8 um, over the cell's 88.6 um of height, of which the raised band units take 8.4 um. The bus columns of the two side blocks hold about a sixth of the cell, and the band strips, with MIM units of 3.5 um, set the rows' width as much as the stages do. A cell of half the first one's area would need the references and buffers under the band strips or in the rows' spare room, where the keepers' slots leave most of their starving rows empty.

## Build and check

`make layout` runs the script in build/layout and writes ring.mag, the cells it places and ring.gds. `signoff run signoff/ring.toml` checks DRC on the kit's full rules, LVS against spice/ring.spice, the extraction, the range row at tt, ss and ff, and the planted fault tests/faults/ring_contact.patch, which drops the via on the drain of the bit 0 band switch and must fail LVS. `signoff extract signoff/ring.toml ring` writes the extracted netlist in seconds.

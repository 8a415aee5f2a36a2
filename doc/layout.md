# Ring layout

The ring cell of spice/ring.spice is drawn by layout/ring.tcl in Magic. Every transistor, resistor and MIM comes from the kit's own generators, and hand-drawn rectangles, contacts and vias join them. The script places every part at a position that it states or that follows from the part below, and searches for none (section Script). The cell is 164.9 by 89.7 um, 14789 um², which is 1.05 of the first cell's 14146 um² against an aim of one half. It grew from 155.5 by 80.2 um when the band units were raised clear of their switches (section Band plates), and from 156.3 by 88.6 um, 13849 um², when the control block of the amplifier that drives the nstarve line replaced the references (section Control block).

## Floorplan

Two rows of drivers lie along a channel 8.4 um high, row a above it and row b flipped below it and 1.5 um to the right, so that no stub of one row meets a stub of the other. From the left, each row holds the coupling slot and then the stages 0, 1, 3, 2, each driver followed by its keeper, so that no ring node crosses more than one stage. Beyond each row's far tap lies a strip of band capacitors, one block for each of its four nodes.

Every cell of the rows has the same heights. From the channel outwards they are a substrate tap, the push row of the inverter and its enable switch, the pull row of the inverter and its disable switch, three rows of starving pfet fingers, the well tap, two rows of starving nfet fingers and a far substrate tap, 26 um in all. A driver's starving fingers are shared among its rows, which sets its width. The inverter sits at the channel, so that in and out leave the cell on stubs of about 1 um, and the top and bottom nodes rise on metal 3 at the cell's sides. The first starving row stands 5.2 um above the pull row, since the kit alternates the contacts of the 3.75 um disable switch above and below it. Supplies, starving gates and the switch lines run the full width on metal 2, so the cells abut into rows; the coupling and balance cells carry the switch lines through, since they stand between stage 0's driver and the trunks.

The channel carries one metal 3 track for each ring node, in the order a0n, b1n, a2n, b3n, b0n, a1n, b2n, a3n, so that neighbouring tracks are 45 degrees apart in phase. The stubs come down on metal 2. Each node's band block is reached by a metal 4 riser over its row, which lands on the top plates of the block's lower units at the column nearest the middle of the node's track.

| Place | What sits there | Why |
|---|---|---|
| Band strips, above row a and below row b | per node seven 3.5 by 3.5 um MIM units above their seven unit switches and the three select lines, with nothing drawn under a unit | the lower row holds bit 2's four units, the upper row bit 1's two and, apart, bit 0's one, since a MIM keeps 1.34 um from metal 3 of another net |
| Left end of the rows | coupling gate, with the tap resistor and the spine rising beside each other on metal 4 through a 4 um gap in the band strip; balance MIM over the starving nfet rows below | the spine and out leave on metal 4 at the top edge, and a3n and b3n reach stage 0's inputs over a shorter track than with the slot after stage 0 |
| Last cells of the rows | the rows' lines alone, out to the last band switch | the line diodes are gone: the amplifier drives the nstarve line from the control block, and the pstarve lines cross to vss there |
| Right of the rows | the control block: a bus of 19 metal 3 columns up its middle, the nfets and the force resistor left of it, the pfets right of it (section Control block) | every terminal reaches its net's column on a metal 2 strap, and each row line crosses the nfets to the bus at a height where no other strap runs |
| Left of the rows | metal 3 trunks joining the lines of both rows, the enable and band select buffers, and the spine hold, whose 8 um sink lies under the columns at the channel's height | the switch lines, select lines and supplies meet there; the spine comes round over the top of the band strip on metal 4, and the bias line runs on metal 3 along the top edge, above the spine's column, to the control block |

In a band block the switches' rings reach the row's far tap in li, their gates drop on metal 1 to the three select lines, and each bit's bottom plates share their metal 3 and come down at one via 2 near their lower edge to the switch drains. Each unit switch is two fingers of 0.5 um whose shared middle column is the plate, with a gate bar below joining the kit's alternating gate contacts. Where the schematic gives one device, the drawing uses fingers of the same total width and length: the native pair is ten fingers of 4 um each, every top source two parts of seven fingers of 4 um, the tail four fingers of 4.5 um, the enable and disable buffers fingers of 1.5 and 3 um, and a unit switch of 3.75 or 1.5 um stands for each inverter finger of a gated driver.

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

## Control block

The block right of the rows holds the control path of spice/ring.spice: the folded amplifier with its native pair, its bias, the replica with its mirror into the force resistor, and the 200 Ohm resistor from the amplifier's output to the nstarve line. A bus of 19 metal 3 columns runs up its middle. The nfets stand left of the bus, aligned to it, from the tail and the native pair up to the replica, the mirror, the bias sink and the line resistor, over a row of poly units (the mirror's degeneration, the force resistor's poly head and the fold bias's xhigh unit) and beside the 33.3 um n diffusion of the force resistor, which stands upright at the block's left edge. The pfets stand right of the bus in one well, over the eight degeneration units of the sense and copy pfets. Every terminal reaches its net's column on a metal 2 strap. Each part stands 0.5 um above the ring of the part below it, where no strap of one side meets a strap of the other, and each row net crosses the nfets to the bus on one line of row a: pstarve on its second line, to vss, vdd on the well tap, nstarve on its first line and vss on the far tap. The bias line comes from the left block over the top edge on metal 3, which raised the cell by 1.1 um.

| Column order, left to right | Why |
|---|---|
| vss, nbias, the mirror's sources, tail, vctrl, nstarve | nets of the nfets alone next to them; vctrl runs down to its port at the bottom edge |
| drive, mirror, fold_plus, fold_minus, force, force_middle, sense, fold_bias, top_bias | nets of both sides in the middle |
| sense_source, copy_source, vdd | nets of the pfets alone next to them |

The wire loads that the schematic carried before the drawing were guesses of 3 and 4 fF for every new node, and the drawing put four to sixteen times as much on them, far over 1.3 times. The columns of a shared net run 20 to 40 um between its straps on the two sides, beside other columns 0.3 um away, and each strap crosses the columns between its part and its own. The estimate was a miss (Design failures, section Control path). The table is from the extraction of commit b9771d9, each node's capacitance to ground and to every other net.

| Node | Estimate, fF | Extracted, fF | Ratio |
|---|---|---|---|
| tail | 3 | 22.4 | 7.5 |
| fold_plus | 4 | 28.6 | 7.2 |
| fold_minus | 4 | 27.5 | 6.9 |
| mirror | 3 | 10.8 | 3.6 |
| drive | none | 20.7 | |
| force | 4 | 17.5 | 4.4 |
| sense | 4 | 18.0 | 4.5 |
| fold_bias | 3 | 17.9 | 6.0 |
| top_bias | 3 | 46.8 | 15.6 |
| sense_source, copy_source | none | 7.7, 9.1 | |
| force_middle | none | 6.5 | |
| mirror sources | none | 9.5, 9.6 | |
| vctrl | | 11.8 | 0.65 of the cell before |
| nbias | | 50.9 | the line over the top edge |
| nstarve, rows and block | | 181.2 | 188.6 in the cell before |

With each node's extracted wiring removed in turn, the loop's margin at ff, -40 C and 1.89 V rose from 39 degrees by 8.2 degrees for force, 5.6 for the two folds, 4.8 for mirror, 3.7 for sense and 2.6 for drive (hand AC runs on the extraction of the first drawing, the loop broken at the amplifier's force input). The drawn cell makes up for it with nine tail and seven top units and mirror degeneration of half the length (Design failures, section Control path).

## Extracted ring

`signoff run signoff/ring.toml` on the cell of commit b9771d9 ended SIGNOFF PASS: DRC on the kit's full rules, LVS, the extraction, the planted fault and range_high. It simulates the extracted ring with its tap buffer, spine share and lane loads (benches/ring_range.sp). The cell before, of commit f790990, is in the last two columns.

| Corner | Band 0, 1.25 V | Band 7, 0.45 V | Cell before, band 0 | Cell before, band 7 |
|---|---|---|---|---|
| tt | 1235.1 MHz | 204.0 MHz | 1124.9 MHz | 233.1 MHz |
| ss | 947.6 MHz | 174.1 MHz | 853.8 MHz | 199.9 MHz |
| ff | 1580.0 MHz | 231.4 MHz | 1452.8 MHz | 287.6 MHz |

The ring bench (`signoff sim signoff/nepsync.toml ring --corner X`, one corner at a time on commit b9771d9) ran the joined extraction over eight bands and five control levels, and every point oscillated.

| Corner | range_low | range_high | band_overlap |
|---|---|---|---|
| tt | 204.0 MHz | 1235.5 MHz | 64.4% |
| ss | 174.2 MHz | 947.7 MHz | 55.1% |
| ff | 231.3 MHz | 1580.3 MHz | 72.0% |

At ss the bands span as follows.

| Band | 0.45 V | 1.25 V |
|---|---|---|
| 0 | 567.5 MHz | 947.7 MHz |
| 1 | 437.8 MHz | 777.1 MHz |
| 2 | 349.9 MHz | 640.6 MHz |
| 3 | 291.9 MHz | 543.5 MHz |
| 4 | 248.3 MHz | 467.5 MHz |
| 5 | 218.0 MHz | 413.5 MHz |
| 6 | 193.1 MHz | 368.2 MHz |
| 7 | 174.2 MHz | 333.6 MHz |

The crossings ran as `signoff sim` with `--at temp=-40` for ss and -40 C and with `--at temp=125 --at vdd=1.71` for ff, 125 C and 1.71 V, and the two crossings of passives against transistors as the corners ff_passives_high and ss_passives_low of benches/sweeps/sweeps.toml, all on commit b9771d9 and the whole bench of 40 points.

| Crossing | Band 0, 1.25 V | Band 7, 0.45 V | Least overlap | Every point oscillates |
|---|---|---|---|---|
| ss, -40 C, 1.71 V, res and cap high | 975.0 MHz | 163.2 MHz | 53.9% | yes, 40 of 40 |
| ff, 125 C, 1.71 V, res and cap low | 1279.4 MHz | 249.0 MHz | 67.4% | yes, 40 of 40 |
| ss, 125 C, 1.71 V, res and cap low | 990.7 MHz | 268.5 MHz | 51.4% | yes, 40 of 40 |
| ff, -40 C, 1.89 V, res and cap high | 1436.7 MHz | 138.1 MHz | 68.4% | yes, 40 of 40 |

Band 0 at 1.25 V reaches 947.7 MHz at ss and 975.0 MHz at ss and -40 C, over the 880 MHz that the design review asks of the extracted cell, against 853.8 and 847.0 MHz for the cell before. With the pstarve fingers fully on, the rise edges no longer wait on the pstarve line, and the force resistor's current at the top of the window reaches the stages' own speed at ss. Band 7 at ff, 125 C and 0.45 V runs at 249.0 MHz against at most 450 MHz. The control path's own figures, its lag, noise and power, are in Design failures, section Control path.

## Simulation netlist

Magic extracts each starving finger as its own transistor. layout/merge_fingers.py joins the fingers that share model, gate, bulk, size and channel nodes into one device with m, giving each junction the mean area and perimeter of the fingers it joins, which ngspice multiplies back; on this cell it joins 1056 fingers into 130 devices and passes the MIM units and resistors, the n diffusion and poly ones among them, through. `make extracted` writes the extraction to build/extracted/ring.spice and the joined netlist to build/extracted/ring_joined.spice, which signoff/nepsync.toml names as the ring's extracted netlist.

## Area

The rows take 95.0 um of width with the coupling slot and their last cells, and the band strips 95.3 um with their gap. The control block takes 42.3 um, against 33.9 um for the references before it, and the trunks with the left block 24.8 um, over the cell's 89.7 um of height, of which the raised band units take 8.4 um and the bias line over the top 1.1 um. Its parts fill only the lower 65 um of the cell's height, since the bus keeps the nfets and the pfets on two sides. The bus columns of the two side blocks hold about a sixth of the cell, and the band strips, with MIM units of 3.5 um, set the rows' width as much as the stages do. The rows' starving rows are about half filled, since each slot's width is set by its inverter, its switches or the band strip beside it.

| Part | Area |
|---|---|
| rows, 95.0 by 60.4 um | 5738 um² |
| band strips | 2630 um² |
| control block | about 3700 um² |
| trunks and left block | about 2200 um² |

With no band strip and the two side blocks at half their size, the cell would still hold about 8700 um² against the aim of 7073 um². Half the area would need the band units over the rows and the rows filled, which changes the wiring of every ring node and so every figure of the ring. It stands in `signoff/pending` as ring_drawing_short.

## Script

layout/ring.tcl is 928 lines. The first script, 1,444 lines, raised each part of the control block until its straps met no other net's, tried each row line in turn for the crossing to the bus, and checked every stub and strap against the others. The script of 1,056 lines that followed writes the heights those searches found into the drawing, as the rule of 0.5 um above the part below and as the crossing lines, and leaves shorts to LVS. The present script draws the same cell again with fewer procedures: a rectangle takes its corners in either order, so that one call draws a shape above or below a row, one procedure draws inside a cell and returns to the cell before, the stubs and the finger rows with their gate taps, drawn out in several places before, take one procedure each, and the branches for the two sides of a bus or a row are gone. Its comments name steps and give the reasons for unusual values, and the floorplan's reasons stand in this note.

Each of the two rewrites was checked against the script before it. A layer by layer XOR in KLayout of the ring.gds files from the two scripts was empty and their labels agree. For the present script the extracted netlist after layout/merge_fingers.py (`make extracted`) is byte for byte that of the script of 1,056 lines, so the extraction and every figure of the cell carry over. `signoff run signoff/ring.toml` on it ended SIGNOFF PASS, with the layout fault rewritten for the new script and caught by LVS. The CI run of commit 6ebc001 on a clean clone ended SIGNOFF PASS on the ring cell and on nepsync with every sign-off figure as on commit cd5f423.

A script of a few hundred lines is still open with the area (section Area), for the cause given in Design failures, section Second ring layout.

## Build and check

`make layout` runs the script in build/layout and writes ring.mag, the cells it places and ring.gds. `signoff run signoff/ring.toml` checks DRC on the kit's full rules, LVS against spice/ring.spice, the extraction, the range row at tt, ss and ff, and the planted fault tests/faults/ring_contact.patch, which drops the via on the drain of the bit 0 band switch and must fail LVS. `signoff extract signoff/ring.toml ring` writes the extracted netlist in seconds.

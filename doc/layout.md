# Ring layout

The ring cell of spice/ring.spice is drawn by layout/ring.tcl in Magic. Every transistor, resistor and MIM comes from the kit's own generators, and hand-drawn rectangles, contacts and vias join them. The cell is 190.7 by 74.2 um, 14146 um², with 2350 fF of extracted wiring.

## Floorplan

Two rows of drivers lie along a channel 8.4 um high. Row a holds the a drivers, their keepers and the coupling gate; row b, flipped below the channel, holds the b drivers, their keepers and the balance load. The stages run 0, 1, 3, 2 from the left, so that no ring node crosses more than one stage, and row b sits 2 um to the right of row a, so that no stub of one row meets a stub of the other.

Every cell of the rows has the same heights. From the channel outwards they are a substrate tap, the push and pull rows of the inverter, three rows of starving pfet fingers with a well tap between the second and the third, two rows of starving nfet fingers and a far substrate tap. A driver's starving fingers are shared among its three pfet rows and its two nfet rows, which sets its width. The inverter sits at the channel, so that in and out leave the cell on stubs of about 1 um; the top and bottom nodes rise on metal 3 at the cell's sides, where their length costs no speed. In a gated driver the switches stand beside the inverter and their gate bars face each other in its gap, where the enable and disable lines cross the row. Supplies and starving gates run the full width on metal 2, so the cells abut into rows.

The channel carries one metal 3 track for each ring node, in the order a0n, b1n, a2n, b3n, b0n, a1n, b2n, a3n. Neighbouring tracks are 45 degrees apart in phase, so no track runs beside a node that swings against it. The stubs come down on metal 2, and the balance load's top plate comes down on metal 4.

| Place | What sits there | Why |
|---|---|---|
| Rows, slot after ka0 and kb0 | coupling gate, tap resistor on metal 4 above it; balance MIM over the starving nfet rows below | next to stage 0's outputs; spine and out leave on metal 4 at the top edge |
| Right end of row a | pstarve diode, its twenty sinks, the nreference diode, the reference and its copy | the diode's gates and drains are the row's own pstarve lines |
| Right end of row b | nstarve diode, the bridge and its sink, the nstarve source | as for pstarve; the bridge's gates take the place of the pstarve lines |
| Right of the rows | V-to-I, the 18 resistor units with the 0.5 pF MIM over them, the shift sink, the shift pfet in its own well, band decode and leg switches | every terminal reaches its net's metal 3 column in one bus on a metal 2 strap |
| Left of the rows | metal 3 trunks joining the lines of both rows, the enable buffers and the spine hold | the switch lines and the supplies meet the rows' lines there |

Where the schematic gives one device, the drawing uses fingers of the same total width and length. The reference and its copy are four fingers of 2.5 um at L = 1, the coupling pfet eight of 2 um and its nfet eight of 1 um, the enable buffers fingers of 3 um, and the shift sink four units of 35 um in series.

## Extracted ring

`signoff run signoff/ring.toml` simulates the extracted ring with its tap buffer, spine share and lane loads (benches/ring_range.sp). Band 0 at 1.25 V gives the top of the range and band 7 at 0.45 V the bottom.

| Corner | Band 0, 1.25 V | Band 7, 0.45 V |
|---|---|---|
| tt | 982.6 MHz | 245.7 MHz |
| ss | 805.6 MHz | 236.4 MHz |
| ff | 1187.9 MHz | 269.4 MHz |

The first drawing, with resistor units of 32.3 um, reached only 767.1 MHz at ss (922.4 and 1106.5 MHz at tt and ff). The schematic with its estimated wire loads gave 972.7 MHz there, so the drawn ring ran at 0.79 of it, and the extracted wiring on the ring nodes is the cause.

| Node | a0n | a1n | a2n | a3n | b0n | b1n | b2n | b3n |
|---|---|---|---|---|---|---|---|---|
| Wiring, fF | 24.4 | 13.8 | 17.0 | 23.2 | 28.1 | 14.0 | 16.3 | 24.1 |
| Estimate, fF | 14 | 6 | 7 | 11 | 12 | 6 | 7 | 11 |

About 2 fF of each node's load sits inside each driver it touches, in the contact columns beside the other terminals, the poly sheet and the stubs; the tracks add the rest. Halving the ring nodes' wiring in the extracted netlist gave 910 MHz at ss, and removing it 1113 MHz. The V-to-I's resistor units are now 28 um long, 13% less resistance, which raised every band by about 5%; the ring's own stages, not its current, set most of the top of the range. Band 0 at ss now clears 800 MHz by 0.7%, short of the budget that the design review asks of the schematic, and the next revision of the ring must shorten the node wiring.

## Simulation netlist

Magic extracts each 4 um starving finger as its own transistor, 1308 in all against the schematic's 100. A ring bench run at ss on that netlist had reached only its sixth band of eight after about ten minutes and was stopped; with the fingers joined the whole run took 92 s. layout/merge_fingers.py joins the fingers that share model, gate, bulk, size and channel nodes into one device with m, giving each junction the mean area and perimeter of the fingers it joins, which ngspice multiplies back. `make layout` writes the extraction (`signoff extract signoff/ring.toml ring`) to build/extracted/ring.spice and the joined netlist to build/extracted/ring_joined.spice, which signoff/nepsync.toml names as the ring's extracted netlist.

## One stage

A driver of stage 1 (three fingers, starving 9 and 15) was drawn alone with a port on each net and extracted. Four copies of each version in a chain, each driving the next, were run at tt with the starving lines held at the schematic ring's levels. The delay is the mean of the rising and falling delays of the second stage.

| Starving levels | Schematic with ctop and cbottom | Extracted | Extracted without wiring |
|---|---|---|---|
| band 0 at 1.25 V (pstarve 0.580 V, nstarve 0.789 V) | 38.7 ps | 51.5 ps | 41.4 ps |
| band 0 at 0.45 V (0.672 V, 0.722 V) | 52.3 ps | 72.7 ps | 61.2 ps |
| band 7 at 0.45 V (0.753 V, 0.660 V) | 83.9 ps | 127.0 ps | 122.8 ps |

At the fast end the wiring makes most of the difference; at the slow end the 4 um starving fingers carry less current than the schematic's single wide device. The extracted in and out carry 2.1 fF of wiring each. The stage was drawn by the driver procedure of layout/ring.tcl, extracted with `signoff extract signoff/stage.toml stage` on a configuration of that cell alone, and compared with `ngspice -b compare.sp` (and `compare_bare.sp` for the last column), in a scratch run folder whose decks are not committed.

## Build and check

`make layout` runs the script in build/layout and writes ring.mag, the cells it places and ring.gds. `signoff run signoff/ring.toml` checks DRC on the kit's full rules, LVS against spice/ring.spice, the extraction, the range row at tt, ss and ff, and the planted fault tests/faults/ring_contact.patch, which drops the via on the band 0 leg switch's drain and must fail LVS. `signoff extract signoff/ring.toml ring` writes the extracted netlist in seconds.

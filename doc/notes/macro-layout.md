# Macro layout

The macro okestag is drawn by layout/okestag.tcl, which reads the GDS of the three drawn blocks, places them, wires them and labels the macro's ports. `make layout` writes build/layout/okestag.gds after the blocks. The script routes nothing by search: every net has its own track, and its stubs and vias are placed from the blocks' pin labels.

## Floorplan

The bias tree stands west of the core with its south edge level with the core's, and a routing channel 32 um wide runs between them. The buffer sits above the core's west end, mirrored so that its pins face the channel, which keeps the ZB net from the core to the buffer's input under 100 um. The core keeps its own origin in the script and the whole drawing is moved at the end so that the macro's lower left corner is at (0, 0).

| block | size (um) | position of its lower left corner in the macro (um) |
|---|---|---|
| okestag_bias | 317.7 x 424.0 | (2.4, 2.0) |
| okestag_core | 706.6 x 300.8 | (351.7, 2.0) |
| okestag_buffer | 82.7 x 47.0 | (354.1, 311.8), mirrored east to west |

The blocks use no metal above metal3, so the macro wires on metal3 and metal4 and crosses the core on metal5 only where its top-plate risers leave room.

## Channel

Every signal between blocks has one vertical metal4 track in the channel. Stubs on metal3 run from a block's pin to its track, and from the track to the west end of the core's bus, each with a via3 on the track. The script keeps a list of the metal3 stubs and stops if two nets come closer than DRC allows. Two trunks of 2 um on metal4 at the channel's west side carry VDD and VSS. The blocks' rails reach them on metal1 and metal2 through via stacks, and the core's VDD bus and VSS plate are tied on in the same way.

Three nets leave the channel:

| net | route |
|---|---|
| IN, ZB | over the core's west end on metal5, down through via4 west of the top-plate riser that holds metal5 at x = 25.5 um of the core, then on metal4 to the bus |
| CLAMP, CLAMPB | on metal3 along the core's north edge to its east end, then down on metal4 to the clamp lines' metal2 |

## Ports

| port | layer | edge | position (um) |
|---|---|---|---|
| VDD | metal4 | south | x = 320.6 to 322.6 |
| VSS | metal4 | south | x = 323.6 to 325.6 |
| VCM | metal4 | south | x = 341.2 to 342.0 |
| OUT | metal4 | south | x = 343.2 to 344.0 |
| IN | metal4 | south | x = 347.2 to 348.0 |
| IBIAS | metal3 | west | y = 195.76 to 196.56 |
| PD | metal3 | west | y = 207.48 to 208.28 |
| TRIM2 | metal3 | west | y = 223.70 to 224.50 |
| TRIM1 | metal3 | west | y = 237.67 to 238.47 |
| TRIM0 | metal3 | west | y = 257.64 to 258.44 |

## Failures met

The first full extraction matched every net but one: the bias tree's VDD came out as a node of its own, the deep n-well of MZNBL's pocket with the 52 PMOS bodies of the block. The rails' metal1 and metal2 extensions stopped 1 um short of their trunk's via stack, because the extension was drawn to the trunk's west side for blocks on either side. VSS still met through the substrate, so only VDD showed. Each extension now runs across its trunk from whichever side its block lies.

The first stubs from the mirrored buffer were drawn only as pads on their tracks, because the stub procedure overwrote its first x before using it for the second, so the buffer's pins were left open. It now takes both ends before it widens them.

Magic's `findlabel` sets no box unless a box already exists in the window, so the pins are read once, with a box drawn first, before the top cell is created.

A metal5 wire of exactly 1.6 um on a label at a half-grid position rounded to 1.595 um, under the width rule. Pin positions are snapped to the 5 nm grid before any wire is drawn from them.

The kit's antenna check in Magic takes about 12 minutes on the core alone and longer on the macro, nearly all in the check rather than the extraction, so the antenna bench runs its four checks side by side.

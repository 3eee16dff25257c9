# Buffer layout

okestag_buffer is drawn by layout/okestag_buffer.tcl, and `make layout` writes build/layout/okestag_buffer.gds. The block is 82.7 x 47.0 um (3887 um2, the figure okestag_buffer.area_um2). It uses li, metal1, metal2 and metal3 only, so metal4 and metal5 are free for the macro's routing over it. Every device comes from the kit's generators.

## Floorplan

The devices sit in four rows. Below each row is a channel of horizontal metal2 tracks at 0.8 um pitch, one track for each net of the row. From south to north:

| row | devices, west to east |
|---|---|
| pair south | dummy, XM3, XM4, dummy, XM7, tail dummy, XM6, XM6, tail dummy, XM5 |
| pair north | dummy, XM4, XM3, dummy |
| load south | dummy, XM1, XM2, dummy, XM8 |
| load north | dummy, XM2, XM1, dummy |

Every device has its gate contact on its north side. Each pad drops on a metal1 stub from its south end to its own track, and the gate drops on a metal1 stub down the middle of the channel from the gate strip. Nets that span rows (common, INP, INN, mirror, OUT and VCM) are joined by vertical metal3 trunks east of the rows. The VSS and VDD tracks end on the east tap strips. Each pinned net runs on to the east edge on one of its own tracks, where a via2 takes it up to its pin. The script stops with an error if two pins come closer than 3 um.

The nets mirror, common and tail are labelled in the top cell, so the extracted netlist keeps the schematic's names.

## Units and matching

| device | schematic W/L (um) | drawn as | dummies |
|---|---|---|---|
| XM3, XM4, input pair | 8/6 | two 4/6 units each | four 4/6, on VSS |
| XM1, XM2, mirror load | 2/16 | two 1/16 units each | four 1/16, on VDD |
| XM6, tail | 20/3 | two 10/3 units | two 10/3, on VSS |
| XM5, power-down switch | 2/1 | one device | none |
| XM7, XM8, output clamp | 1/0.5 | one device each | none |

The pair and the load are each a cross-coupled quad over two rows. XM3 holds the second place of the south row and the third of the north row, and XM4 the others, so both devices share one centroid and linear gradients in either direction cancel. A dummy at each end of every row gives the outer units the same neighbours as the inner ones. All terminals of a dummy are tied to the body, so LVS drops the dummies as shorted devices and merges the parallel units into the schematic's devices.

## Taps and wells

The substrate is tapped under the VSS rail, along a vertical strip at the west edge and one east of the rows, and along a horizontal strip above each NMOS row. One n-well covers both load rows, XM8 and the VDD rail, and is tapped under the rail, along the same two vertical lines and between the two load rows. Every diffusion lies within about 10 um of a tap, the farthest being the lower ends of the 10 um tail units.

## Ports

The origin is the south-west corner of the block. Each signal pin is a 1 x 1 um metal3 rectangle on the east edge, where the core will sit.

| port | layer | x (um) | y (um) |
|---|---|---|---|
| VDD | metal2 rail | 0 to 82.7 | 45.8 to 47.0 |
| VSS | metal2 rail | 0 to 82.7 | 0 to 1.2 |
| INP | metal3 | 81.7 to 82.7 | 22.12 to 23.12 |
| INN | metal3 | 81.7 to 82.7 | 25.32 to 26.32 |
| OUT | metal3 | 81.7 to 82.7 | 42.805 to 43.805 |
| NB | metal3 | 81.7 to 82.7 | 1.3 to 2.3 |
| NC | metal3 | 81.7 to 82.7 | 14.91 to 15.91 |
| PDB | metal3 | 81.7 to 82.7 | 4.5 to 5.5 |
| CLAMP | metal3 | 81.7 to 82.7 | 7.7 to 8.7 |
| CLAMPB | metal3 | 81.7 to 82.7 | 34.14 to 35.14 |
| VCM | metal3 | 81.7 to 82.7 | 37.34 to 38.34 |

The rails also carry metal1 under the metal2, with via1 every 2 um. NC is not used inside the buffer, and its pin is a lone metal3 rectangle.

## Checks

`signoff run signoff/okestag_buffer.toml` finds no DRC error in Magic or in the kit's KLayout deck, and netgen matches 8 devices and 11 ports. Extraction adds 324 fF of wiring in all, most of it to the rails.

| net | extracted wiring (fF) |
|---|---|
| mirror | 68.9 |
| OUT | 41.4 |
| INN | 28.3 |
| common | 26.4 |
| INP | 24.5 |
| NB | 15.3 |

About 10 fF of the load on mirror is coupling to OUT, where the two nets share the load rows.

The kit's antenna rules are run in Magic by scripts/antenna.tcl (`CELL=okestag_buffer magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/antenna.tcl`), which prints one "Antenna violation" line for each violation. The buffer has none, so it needs no antenna diode. A minimum nfet with 300 um of metal1 on its gate gives a ratio of 3424 against the limit of 400 in the same script, so the check does run.

## Testbench and extracted figures

The bench benches/buffer.sp holds the buffer in unity gain into the 2 pF kit MIM load, with the loop broken by a 0 V series source between OUT and INN, and INP at VCM. NB comes from an nfet_01v8 diode of the tail's size fed with 67 nA, and NC from a 5/4 um diode fed with 20 nA. The figures below are from `signoff run signoff/okestag_buffer.toml` on the extracted layout, with the schematic's figures (`signoff sim signoff/okestag_buffer.toml buffer --schematic`) beside them.

| corner | phase margin (deg) | unity-gain frequency (kHz) | DC loop gain (dB) | supply current (nA) | phase margin, schematic (deg) |
|---|---|---|---|---|---|
| tt | 84.9 | 61.7 | 45.0 | 65.8 | 85.8 |
| ss_cold | 85.3 | 57.5 | 45.3 | 63.5 | 86.2 |
| ff_hot | 84.6 | 64.0 | 44.6 | 68.1 | 85.5 |

The limit is 60 degrees at every corner.

## Problems met while drawing

The tail was first split into four 5/3 um units, which carried 62.2 nA at tt in place of the schematic's 66.6 nA. The kit's nfet_01v8 model has one bin from W = 5 to 7 um and another from 7 um up, so a 5 um unit is not simulated like the schematic's 20 um device. The tail is now two 10/3 um units in the same bin as the schematic, which carry 65.8 nA extracted.

The pair's 4 um units fall into yet another bin than the schematic's 8 um devices, and no common-centroid split of W = 8 reaches 7 um. With the pair and load written as units in the schematic, the DC loop gain at tt falls from 46.8 to 45.0 dB and the unity-gain frequency from 65.0 to 64.4 kHz. The rest of the drop to 61.7 kHz comes mostly from the wiring on OUT and the 1 % lower tail current. The phase margin hardly moves.

The p-tap under the VSS rail first ran to both ends of the block. Its implant then reached 0.125 um past the outline, and the block's bounding box grew by as much on either side. The tap now stops 0.2 um short of the ends, and the bounding box is the outline.

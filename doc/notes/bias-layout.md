# Drawn bias tree

okestag_bias is drawn by layout/okestag_bias.tcl, which `make layout` runs through Magic in about 2 s. The block is 317.7 x 424.01 um (1.347e5 um2, the figure okestag_bias.area_um2 of `signoff run signoff/okestag_bias.toml`). It uses li, metal1, metal2 and metal3 only, so the macro top can route over it on metal4 and metal5.

## Floor plan

Every device comes from the kit's generators and is placed in a row. Under each row runs a routing channel with one metal3 track for each net of that row, and every terminal drops to its track on its own metal2 stub. Pads closer to the gate than a stub pitch (gates up to 1.6 um long) take their stub outward on metal1. A series node with no terminal other than two neighbouring pads (the inner nodes of the stacked diodes and slow inverters) is joined on metal1 and needs no track. Nets that appear in several channels are joined by a metal2 spine west of the rows, one column for each net. Every row carries a tap strip along its top, tied to its well or to VSS, which keeps every diffusion within the 15 um of a tap that the latch-up rules ask.

The rows from the VSS rail up:

| rows | contents |
|---|---|
| 1, 2 | wake and ready logic: IN boost detector, PB detector and boost, ramp sink and source, slow inverters, ramp capacitors (n-well on VSS) |
| 3 | PD and trim logic nfets, NB and NC pulls, clamp-phase switches, MZNBL in its isolated p-well |
| 4 | PD and trim logic pfets, PC diode stack, the NB and PB pseudo-resistors in n-wells on NBD and PBD |
| 5 | NC diode stacks |
| 6, 7 | NB feeder and diode, 12 units |
| 8, 9 | PC feeder (eight units) and the NB landing units |
| 10 to 21 | reference and trim sets, 60 units and 12 dummies |
| 22 to 27 | PB and PM diodes, NC feeder, NB feeder pmos, PB landing units |

The wake and ready logic sits at the west ends of the two bottom rows, so that the detector, ramp and gate nodes that nA currents drive have short tracks. These nodes (RN, RP, BOOSTDET, PBDET), the filtered outputs NB and PB and the diode lines NBD and PBD run between VSS shield tracks in their channels and take the spine columns next to the rows. With the tracks in plain name order, RN lay beside RNB and BOOSTDET beside BOOSTB, so each gate's output coupled back onto its input (45 fF from RNB to RN, 14 fF from BOOSTB to BOOSTDET), and NB lay beside CLAMPB (9.5 fF), which kicks it when the bypass opens.

Wiring load of the slow nodes to all other nets, summed over the capacitors of the extracted netlist (`signoff extract signoff/okestag_bias.toml okestag_bias`) for three versions of the floor plan:

| net | spread logic | grouped | grouped and shielded |
|---|---|---|---|
| BOOSTDET | 120 fF | 35 fF | 19 fF |
| PBDET | 162 fF | 57 fF | 50 fF |
| RN | 193 fF | 126 fF | 132 fF |
| RP | 223 fF | 145 fF | 140 fF |
| NB | 122 fF | 78 fF | 73 fF |

## Reference and trim sets

Each unit is a column of its 5/20 mirror under its 5/4 cascode, so each unit array row is a mirror row under a cascode row, and the middle nodes of the parallel units of one group (xa, xa0 to xa2, xb, xb0 to xb2) share a track in both channels. The 60 units sit in six such row pairs of ten, on this map (row 1 at the bottom):

| row | units |
|---|---|
| 6 | R B R B R B A B A R |
| 5 | A B R B R b2 A B A R |
| 4 | A A a2 a2 a1 b0 b1 b2 R R |
| 3 | R R b2 b1 a0 a1 a2 a2 A A |
| 2 | R A B A b2 R B R B A |
| 1 | R A B A B R B R B R |

R is the reference (18 units), A and B the fixed units of the two trim sets (14 each), and a0 to b2 the switched units of bits 0 to 2 (1, 2 and 4 units). Every group is point-symmetric about the array's centre, which the script checks, except a0 and b0, which have one unit each and take the two cells next to the centre. Every row ends in a dummy mirror and a dummy cascode at both ends, with gate, source and drain on VSS, and has substrate taps at its ends and between its groups of three and four units.

## MZNBL

MZNBL keeps its body on NBD and sits in a p-well isolated by a deep n-well, 6.5 um square, under an n-well ring on VDD. The ring overlaps the deep n-well by 0.4 um outside and 1.1 um inside. The p-tap lies 0.4 um below the device, so that the p-well regions that Magic derives around the two merge into one node.

A body on VSS was tried first, in the schematic, and does not work. The drain junction on NB then leaks to the substrate, and the pseudo-resistor cannot supply that current. In an operating point at tt (a copy of the bias bench deck), NB settled at 0.267 V against 0.400 V on NBD, and the unit sink current fell from 2.475 nA to 0.081 nA. The bias bench, whose trim rows are taken from operating points, read trim_low 0.8385 and trim_high 1.1149 and missed both.

## Pins

Positions are in um from the block's lower left corner.

| pin | layer | x0 | y0 | x1 | y1 |
|---|---|---|---|---|---|
| VDD | metal2 | 0 | 422.81 | 317.7 | 424.01 |
| VSS | metal2 | 0 | 0 | 317.7 | 1.2 |
| IBIAS | metal3 | 0 | 193.655 | 1.0 | 194.655 |
| PD | metal3 | 0 | 205.375 | 1.0 | 206.375 |
| TRIM2 | metal3 | 0 | 221.595 | 1.0 | 222.595 |
| TRIM1 | metal3 | 0 | 235.565 | 1.0 | 236.565 |
| TRIM0 | metal3 | 0 | 255.535 | 1.0 | 256.535 |
| PDB | metal3 | 316.7 | 53.155 | 317.7 | 54.155 |
| NB | metal3 | 316.7 | 84.625 | 317.7 | 85.625 |
| PB | metal3 | 316.7 | 113.685 | 317.7 | 114.685 |
| CLAMPB | metal3 | 316.7 | 119.415 | 317.7 | 120.415 |
| CLAMP | metal3 | 316.7 | 129.055 | 317.7 | 130.055 |
| NC | metal3 | 316.7 | 372.545 | 317.7 | 373.545 |
| PC | metal3 | 316.7 | 417.925 | 317.7 | 418.925 |

The inputs enter the spine on metal3 from the west edge. Each output leaves east from one of its own tracks, which runs on to a metal2 column of its own beyond the rows and turns into a row band, so no output wire crosses the block. The pin positions follow the rows and move when the script changes.

## Checks

`signoff run signoff/okestag_bias.toml` passes: no DRC errors in Magic or in the kit's KLayout deck, and netgen matches the extracted layout. Magic's antenna check (`extract do antenna`, `antennacheck`) reports no violation.

The block's own row, on the extracted netlist:

| corner | unit source over unit sink (ip_ratio) |
|---|---|
| tt | 0.9988 |
| ss_cold | 0.9998 |
| ff_hot | 0.9998 |

The row is taken from an operating point of the block at trim code 100 with four core-like unit sinks and sources, so it checks the drawn mirrors and wiring, not the wake.

The bias bench of the macro with the drawn tree extracted and the core and buffer as before (a copy of the macro configuration with a layout key for okestag_bias):

| row | tt schematic | tt drawn | ss_cold schematic | ss_cold drawn | ff_hot schematic | ff_hot drawn |
|---|---|---|---|---|---|---|
| bias_polarity | 1.0015 | 1.0107 | 0.9951 | 1.0100 | 1.0073 | 1.0160 |
| bias_ready (ms) | 0.650 | 0.641 | 0.836 | 0.866 | 0.477 | 0.432 |
| bias_lag (ms) | 0.0146 | 0.0357 | 0.0084 | 0.0072 | 0.0163 | 0.0233 |
| trim_low | 0.7784 | 0.7784 | 0.7783 | 0.7783 | 0.7803 | 0.7803 |
| trim_high | 1.1661 | 1.1661 | 1.1661 | 1.1661 | 1.1648 | 1.1648 |

Both columns are without the estimated wire loads. The schematic column comes from `signoff sim signoff/okestag.toml bias --corner C`, the drawn one from the same command on that copy of the configuration. The trim rows, which come from operating points, do not move. bias_polarity does, because the lines are parted from their diodes at release and keep whatever error they carry then, and the drawn tree releases them with the unit source 1.0 to 1.6 % above the unit sink. Its value followed every change of the floor plan (between 0.984 and 1.019 over the versions tried), which is the sensitivity described under Open points in "PB was still slewing when the bypass opened".

tests/faults/trim_cascode_gate.patch enters the cascode of the fourteenth fixed unit of trim set A a second time with its gate on CG2. DRC stays clean and LVS fails, and signoff reports the fault caught by lvs.

## Failures on the way

- Magic found 1448 metal1 spacing errors: the metal1 jog from a pad to its stub was 0.23 um wide under a 0.32 um via, leaving notches. The jog is now as wide as the via. Via2 pads of 0.4 um on 0.3 um tracks left notches on metal3 in the same way, and the tracks are now 0.4 um wide.
- The latch-up rules (LU.2, LU.3) failed at 326 places while the taps stood only at the ends of groups of units. The tap strips along every row removed them.
- The generator's gate contact on the 0.35 and 0.5 um gates was a metal1 island under the minimum area, and a via on it came too close to the pads. These gates are drawn without that contact and contacted on a poly extension above their pads.
- The first antenna check found one violation on CLAMPB (ratio 3161 against 2779 on metal3). CLAMPB drives only the two 0.42/0.35 bypass gates, and its pin wire then crossed the whole block on metal3. An antenna diode was drawn and added to the schematic, and then the outputs were given their own exits on the east side, after which the check was clean without it, so the diode was removed.
- The ramp capacitors and the PB boost sink were first drawn as halves (two 4/5 and two 5/1 devices). They are now single devices as in the schematic. With the halves the bias bench on the drawn tree read bias_polarity 1.0193 at ff_hot, with single devices 1.0112, in the same floor plan.
- With the logic spread over the block, the wiring loads of the slow nodes in the table above delayed the end of the IN boost. 50 us after PD fell at tt, BOOSTB was still low and NR stood at 0.450 V against 0.400 V on the schematic, and the lines were parted from their diodes above their final levels (unit sink 2.565 nA against 2.484 nA). Grouping the logic and shielding the slow nodes brought bias_ready within 0.05 ms of the schematic's at every corner.

## Open points

- bias_polarity with the drawn tree has not been run with mismatch. The table above is from the floor plan before NBD and PBD were shielded, when it read up to 1.0160. With the shields it reads 1.0012, 1.0011 and 1.0041 at tt, ss_cold and ff_hot ("Bias lines parted from disturbed diodes in the drawn tree").

# Drawn core: checks and what extraction adds

`make layout` draws okestag_core from layout/okestag_core.tcl in about 3 s. The core covers 2.14e5 um2 (706.6 x 303.2 um, the figure okestag_core.area_um2 of `signoff run signoff/okestag_core.toml`). The slices sit in 21 slots,

    D A2 A1 B2 B1 A1 B1 A2 B1 A1 D B2 A1 B1 A1 A2 B2 A2 A1 B1 D

with every group (A1, A2, B1, B2, A and B) centred on slot 10, a dummy at both ends and one in the centre. The script stops with an error when a group is off centre. The slot pitch is 32.0 um, set by the PMOS quad units, each of which is two pfet_01v8_lvt 0.42/14 um on a shared pad (28.9 um across). The replica column lies west of slot 0, the clamps east of slot 20, and the capacitor array of 30 x 8 units below, with C1 of each section between the halves of its C2 inside the ring of dummies.

The script follows scripts/fcs_table.tcl and scripts/core_table.tcl. The array takes its columns from the width of the slot row and its rows from the unit count, and it stops with an error when a column would hold more than two nodes or a riser finds no place, so the capacitors can be re-sized by unit length or count without editing the script. Each slice's source nodes are labelled with the schematic's names (xa_x1a_sp to xa_x1f_sp, xa_x2a_sp to xa_x2d_sp, xb_x1a_sp to xb_x1e_sp, xb_x2a_sp to xb_x2c_sp, and the same with _sn), so that the ac bench reads the quad VDS and source headroom on the extracted netlist.

Magic (drc(full)) and the kit's KLayout deck find no errors, and netgen matches 1367 devices and 11 ports.

## Follower cascodes and replica

Each FCS1 slot holds its own two cascodes east of its slot tracks. The nfet_01v8_lvt 1/1 um lies in a row between the NMOS quad stack and the channel, between a VDD rail and the NF line. The pfet_01v8_lvt 1/1 um lies in the tail well below the PMOS tails, between a VSS rail and the PF line. The follower drain track of each stack (OUTBN or OUTBP) ends on the source of its cascode. In FCS2 slots both follower drain tracks go to the section's low-pass bus, as OUTB did before.

| replica device | place |
|---|---|
| xmpf, unit sink from PF | row of the NMOS tails |
| xmnd1, xmnd2, NMOS diodes | side by side in the row of the nmos cascodes |
| xmpd1, xmpd2, PMOS diodes | side by side in the row of the pmos cascodes |
| xmnf, unit source into NF | row of the PMOS tails |

Each diode pair thus has the row and orientation of the cascodes that it biases. The VDD and VSS rails of the two cascode rows are strapped to the supply buses in the replica column.

## What extraction adds

Each slice's PMOS quad well is 30.7 x 32.7 um = 1004 um2, the figure in fcs(well_um2) from which the slice's schematic carries its well load. Extraction puts 124 fF from each SP to VSS, 28 to 42 fF to VCM and 70 to 74 fF to the gate node of its output devices. Each follower drain node of FCS1 carries about 10 fF, half of it to VCM.

The figures below are sums of every capacitor between two nets in the extracted netlist (`signoff extract signoff/okestag_core.toml okestag_core`). The earlier column is the 13-slot core with three and two slices a section.

| nets | 13 slots (pF) | now (pF) |
|---|---|---|
| IN, LA | 0.011 | 0.0077 |
| ZA, LB | 0.013 | 0.0109 |
| LA, ZA | 0.016 | 0.0223 |
| ZB, LB | 0.015 | 0.0159 |
| IN, ZA | 0.002 | 0.0037 |
| ZA, ZB | 0.004 | 0.0084 |
| LA, ZB | 0.003 | 0.0049 |
| IN, VCM | 0.238 | 0.576 |
| LA, VCM | 0.288 | 0.712 |
| ZA, VCM | 0.411 | 0.901 |
| LB, VCM | 0.278 | 0.595 |
| ZB, VCM | 0.234 | 0.416 |
| LA, VSS | 0.173 | 0.360 |
| ZA, VSS | 0.334 | 0.697 |
| LB, VSS | 0.142 | 0.223 |
| ZB, VSS | 0.187 | 0.315 |

The loads to VCM and VSS grow with the number of slices and the length of the buses. Most of the load to VCM is the shield lines between follower and output rows, which face a gate strip along the whole row. The larger part of the remaining coupling between LA and ZA, and between ZB and LB, is the output units' drains beside their own gates in the FCS1 slices (about 2 fF a slice), and the follower drains on the low-pass node in the FCS2 slices (about 1.3 fF a slice).

## Signal-wire coupling

The core keeps each section's input, low-pass and band-pass nets apart as follows.
- A follower row is parted from each neighbour of another role by a shield line (poly, li and metal1, contacted along its length) on VCM, which costs 0.5 um of height at each such boundary.
- The slot tracks run in the order OUT, OUTB, A, B with a VCM track between two tracks of other nets. OUT lies on the quads' west pads, 0.19 um west of the pad centre, so an output device's drain is a via on its pad. The NMOS and PMOS stacks have their own tracks at their own pad columns, each taken only as far as its bus or cascode.
- A signal track that would cross the gate strips of rows on another signal (A and B in the FCS1 slots, the follower drain track in the FCS2 slots) runs on metal3 over its stack, above a 0.6 um metal2 shield on VCM over the rows that it does not serve. The VCM tracks of such a slot have metal3 copies beside it. doc/notes/track-gate-coupling.md gives the cause.
- The signal buses LB, ZB, LA, ZA and IN lie at 1.5 um pitch between six VCM shield lines, tied to every VCM track of the slots and clamps. The clamp tracks run ZA, VCM, LA, VCM, ZB, VCM, LB at 0.5 um pitch.
- In the capacitor array the first node of each column from the top contacts its units into the column gap west of it, and a second node into the gap east of it, which the next column's first node shares. Each gap's metal5 track passes beside the units, never over another node's plate. In the top dummy row it jogs to a riser west of a slice's NMOS tracks or in a dummy slot, at least 10 um from a riser of another node. A jog shorter than 3.2 um stays on metal5, a longer one runs on metal4. doc/notes/mim-top-plate.md describes the units themselves.

## f0 of the core bench

| corner | core schematic, no estimated loads | extracted |
|---|---|---|
| ss_cold | 875.6 Hz | 835.0 Hz |
| tt | 1028.0 Hz | 974.8 Hz |
| ff_hot | 1218.6 Hz | 1148.8 Hz |

These come from `signoff sim signoff/okestag_core.toml core --corner C`, with `--schematic` for the first column. Extraction lowers f0 by 4.6 to 5.7 %, mostly through the node loads above (1.58 pF on LA, 2.09 pF on ZA, 1.24 pF on LB and 1.02 pF on ZB). With the core extracted, the ac bench at tt reads fa 741.4 Hz, fb 1299.6 Hz (spacing 1.753), qa 1.788 and qb 1.770. That table was taken with the capacitors sized on the schematic (units of 18.69, 17.59, 18.77 and 18.07 um length).

The capacitors were then re-centred on this extraction in two steps, by unit length alone, so the array and its routing did not change: each section's C1 and C2 were scaled by the ratios that move its pole and Q to 748 Hz or 1336 Hz and 1.84, and section B's Q was then raised by 1 % to keep it inside 1.80 to 1.90 at ff_hot. With the present table (unit lengths 17.95, 17.98, 17.3 and 18.47 um) the ac bench reads on the extracted core:

| corner | f0 | fa, qa | fb, qb | spacing | gain at f0 |
|---|---|---|---|---|---|
| ss_cold | 850.2 Hz | 637.7 Hz, 1.848 | 1141.8 Hz, 1.859 | 1.791 | -0.25 dB |
| tt | 992.4 Hz | 747.1 Hz, 1.842 | 1330.1 Hz, 1.848 | 1.780 | -0.17 dB |
| ff_hot | 1168.6 Hz | 884.6 Hz, 1.809 | 1562.9 Hz, 1.804 | 1.767 | -0.22 dB |

These come from `signoff sim signoff/okestag.toml ac --corner C --samples 0`.

## Planted fault

tests/faults/well_to_vdd.patch draws slot 2's quad well (the first A1 slice) on into the tail well, which is on VDD. Its tap strips keep their diffusion and lose their contacts to SP. DRC stays clean. LVS fails with "in the layout, port VDD also has 38 pfet_01v8_lvt body", and signoff's faults check reports the fault as caught by lvs:okestag_core.

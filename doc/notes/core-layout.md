# Drawn core: checks and what extraction adds

`make layout` draws okestag_core from layout/okestag_core.tcl in about 2 s (1.16e5 um2 with the present capacitors, the figure okestag_core.area_um2 of `signoff run signoff/okestag_core.toml`), slices in thirteen slots (D A1 B1 A2 B2 B1 D A1 B2 A2 A1 B1 D, the outer dummies as row ends), the capacitor array of 15 x 9 units below. The script follows scripts/fcs_table.tcl and scripts/core_table.tcl: with 3 tail units, 1/10 um NMOS quads, 0.42/15 um PMOS quads, 16 output units and other capacitor counts, it still built clean and matched. Each slice's source nodes are labelled with the schematic's names (xa_x1a_sp and so on), so that the ac bench reads the quad VDS and source headroom on the extracted netlist. It stops with an error when the followers are not centred among the quad units, and when the capacitor fill cannot be routed as described below.

Magic (drc(full)) and the kit's KLayout deck find no errors, and netgen matches 549 devices and 11 ports. Magic's 190 extraction warnings, "device missing 1 terminal", are the shorted dummies. LVS drops them.

Each slice's PMOS quad well is 22.4 x 32.7 um = 733 um2. Note that fcs(well_um2) in scripts/fcs_table.tcl still holds 643 um2, the well before the shield lines were added, and the slice's schematic carries its well load from that figure. Extraction puts 92 fF from each SP to VSS, 19 fF to VCM and about 50 fF to the gate node of its output devices.

## Signal-wire coupling

The extraction once coupled each section's input into its low-pass node and each section's own nodes by about as much as the slices' own floating capacitance. Three structures caused it. Every follower row of a quad stack ran about 0.3 um from its neighbours, gate strip beside gate, so that the follower's gate (the section input) and the output devices' gate (the low-pass node) faced each other along 15 or 20 um at eight places in each stack. The output devices' drain wires ran up to 6 um over their own gates to the slot tracks, and the four slot tracks ran side by side at 1 um pitch over the whole slot. The buses lay at 3 um pitch with LB beside ZB and LA beside ZA, and the top-plate tracks of one node crossed the units of another in the capacitor array, beside other nodes' tracks in the same column.

The core is now drawn as follows.
- A follower row is parted from each neighbour of another role by a shield line (poly, li and metal1, contacted along its length) on VCM, which costs 0.5 um of height at each such boundary.
- The slot tracks run in the order OUT, OUTB, A, B with a VCM track between two tracks of other nets. OUT lies on the quads' west pads, so an output device's drain is a via on its pad. The NMOS and PMOS stacks have their own tracks at their own pad columns, each taken only as far as its bus.
- The signal buses LB, ZB, LA, ZA and IN lie at 1.5 um pitch between six VCM shield lines, tied to every VCM track of the slots and clamps. The clamp tracks run ZA, VCM, LA, VCM, ZB, VCM, LB at 0.5 um pitch.
- In the capacitor array the first node of each column from the top contacts its units into the column gap west of it, and a second node into the gap east of it, which the next column's first node shares. Each gap's metal5 track passes beside the units, never over them. In the top dummy row it jogs on metal4 to a riser west of a slice's tracks or in a dummy slot, at least 10 um from a riser of another node. doc/notes/mim-top-plate.md describes the units themselves.

The figures below are sums of every capacitor between the two nets in build/extracted/okestag_core.spice, written by `signoff extract signoff/okestag_core.toml okestag_core`.

| nets | before (pF) | now (pF) |
|---|---|---|
| IN, LA | 0.127 | 0.011 |
| ZA, LB | 0.131 | 0.013 |
| LA, ZA | 0.153 | 0.016 |
| ZB, LB | 0.129 | 0.015 |
| IN, ZA | 0.010 | 0.002 |
| ZA, ZB | 0.023 | 0.004 |
| LA, ZB | 0.020 | 0.003 |
| IN, VCM | 0.040 | 0.238 |
| LA, VCM | 0.035 | 0.288 |
| ZA, VCM | 0.143 | 0.411 |
| LB, VCM | 0.037 | 0.278 |
| ZB, VCM | 0.105 | 0.234 |
| LA, VSS | 0.864 | 0.173 |
| ZA, VSS | 1.472 | 0.334 |
| LB, VSS | 0.515 | 0.142 |
| ZB, VSS | 0.798 | 0.187 |

The shields move part of each node's load from its neighbours to VCM, which is driven from outside and carries only the FCS1 follower currents. The large drop to VSS is the metal4 that no longer covers the MIM top plates. With the couplings gone, the ac bench at tt (`signoff sim signoff/okestag.toml ac --corner tt`) reads section peaks of 3.02 and 2.65 dB against 2.95 and 2.51 dB before, for the 3.52 dB of gm1/gm2 = 1.5. The rest of the loss is the slices' own floating capacitance.

## f0 of the core bench

The first extraction, with the capacitors still sized on the schematic, put f0 at 788 Hz at ss_cold (core bench), below the 800 Hz row. The capacitors in scripts/core_table.tcl were then set from the section poles and Q of that extraction, which still held the wire couplings and the metal4 count under the MIM top plates. Both are gone from the present layout, so f0 runs 3.8 to 4.8 % higher, and the capacitors are to be re-centred on it.

| corner | core schematic, no estimated loads | extracted, before | extracted, now |
|---|---|---|---|
| ss_cold | 914.8 Hz | 846.4 Hz | 878.6 Hz |
| tt | 1076.5 Hz | 987.2 Hz | 1029.0 Hz |
| ff_hot | 1284.5 Hz | 1164.9 Hz | 1220.3 Hz |

These come from `signoff sim signoff/okestag_core.toml core --corner C`, with `--schematic` for the first column. At tt the section poles moved from 736 and 1337 Hz to 766 and 1394 Hz (fb/fa 1.817 and 1.820) and the section Q from 1.51 to 1.52. The core's schematic without its loads is not judged, since the f0 row holds the extracted netlist.

## Planted fault

tests/faults/well_to_vdd.patch draws slot 1's quad well (an A1 slice) on into the tail well, which is on VDD. Its tap strips keep their diffusion and lose their contacts to SP. DRC stays clean. LVS fails with "in the layout, port VDD also has 2 pfet_01v8_lvt body", and signoff's faults check reports the fault as caught by lvs:okestag_core.

# Drawn core: checks and what extraction adds

`make layout` draws okestag_core from layout/okestag_core.tcl in about 2 s (1.13e5 um2 with the present capacitors, the figure okestag_core.area_um2 of `signoff run signoff/okestag_core.toml`), slices in thirteen slots (D A1 B1 A2 B2 B1 D A1 B2 A2 A1 B1 D, the outer dummies as row ends), the capacitor array of 15 x 9 units below. The script follows scripts/fcs_table.tcl and scripts/core_table.tcl: with 3 tail units, 1/10 um NMOS quads, 0.42/15 um PMOS quads, 16 output units and other capacitor counts, it still built clean and matched. Each slice's source nodes are labelled with the schematic's names (xa_x1a_sp and so on), so that the ac bench reads the quad VDS and source headroom on the extracted netlist. Since then it also stops with an error when the followers are not centred among the quad units.

Magic (drc(full)) and the kit's KLayout deck find no errors, and netgen matches 549 devices and 11 ports. Magic's 190 extraction warnings, "device missing 1 terminal", are the shorted dummies. LVS drops them.

Each slice's PMOS quad well is 22.4 x 28.7 um = 643 um2, which is fcs(well_um2). Extraction puts 81 fF from each SP to VSS and about 52 fF from each SP to each of its slice's nodes.

## f0 of the core bench, schematic against extracted

The first extraction, with the capacitors still sized on the schematic, put f0 at 788 Hz at ss_cold (core bench), below the 800 Hz row. To split the 8 % that extraction took at tt, capacitors were removed from the extracted netlist and the bench rerun:
- With the couplings between signal nodes (IN, LA, ZA, LB, ZB, VCM) removed, f0 rose 2.6 % and bw/f0 went from 0.736 to 0.756. IN to LA (131 fF) and ZA to LB (138 fF) add to the quads' floating capacitance. LA to ZA (173 fF) and LB to ZB (193 fF) are the other large ones. About two thirds of these come from the quad rows on metal1, where each row's drain wire runs 20 um beside its own gate strip and the next row's gate. The rest comes from metal5 top-plate tracks that cross other nodes' units in the capacitor array.
- Without the wells, f0 rose only 0.5 %.
- The remaining 5.6 % is capacitance to VSS on LA, ZA, LB and ZB, 47 to 56 fF for each MIM unit. About 35 fF of each 20 x 20 um unit is Magic's metal4 to metal3 overlap (84 aF/um2) under the top plate. The sky130A tech file puts capm on plane cap1, after metal5 in the plane order, so capm does not shield metal4 from metal3. A single unit extracted alone gives 35.8 fF in parallel with the device, whose model already covers that area, so this part is probably counted twice (the same defect was fixed for the IHP kit in IHP-Open-PDK #802 and #853). signoff simulates Magic's netlist as it stands, so the capacitors are sized against it, which leaves f0 about 4 % high if the overlap is indeed counted twice.

The capacitors in scripts/core_table.tcl are now set from the section poles and Q of the extracted core. With them the core bench reads:

| corner | core schematic, no estimated loads | extracted |
|---|---|---|
| ss_cold | 914.8 Hz | 846.4 Hz |
| tt | 1076.5 Hz | 987.2 Hz |
| ff_hot | 1284.5 Hz | 1164.9 Hz |

These come from `signoff sim signoff/okestag_core.toml core --corner C`, with `--schematic` for the first column. The core's schematic without its loads is not judged, since the f0 row holds the extracted netlist.

## Planted fault

tests/faults/well_to_vdd.patch draws slot 1's quad well (an A1 slice) on into the tail well, which is on VDD. Its tap strips keep their diffusion and lose their contacts to SP. DRC stays clean. LVS fails with "in the layout, port VDD also has 2 pfet_01v8_lvt body", and signoff's faults check reports the fault as caught by lvs:okestag_core.

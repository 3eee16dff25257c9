# Drawn core: checks and what extraction adds

`make layout` draws okestag_core from layout/okestag_core.tcl in about 2 s: 366.8 x 352.7 um (1.29e5 um2), slices in thirteen slots (D A1 B1 A2 B2 B1 D A1 B2 A2 A1 B1 D, the outer dummies as row ends), the capacitor array of 15 x 9 units below. The script follows scripts/fcs_table.tcl and scripts/core_table.tcl: with 3 tail units, 1/10 um NMOS quads, 0.42/15 um PMOS quads, 16 output units and other capacitor counts, it still built clean and matched. Since then it also stops with an error when the followers are not centred among the quad units.

Magic (drc(full)) and the kit's KLayout deck find no errors, and netgen matches 549 devices and 11 ports. Magic's 190 extraction warnings, "device missing 1 terminal", are the shorted dummies. LVS drops them.

Each slice's PMOS quad well is 22.4 x 28.7 um = 643 um2, which is fcs(well_um2). Extraction puts 81 fF from each SP to VSS and about 52 fF from each SP to each of its slice's nodes.

## f0 of the core bench, schematic against extracted

| corner | schematic, no loads | extracted |
|---|---|---|
| ss_cold | 849 Hz | 788 Hz (misses 800) |
| tt | 985 Hz | 906 Hz |
| ff_hot | 1157 Hz | 1055 Hz |

To split the 8 % at tt, capacitors were removed from the extracted netlist and the bench rerun:
- With the couplings between signal nodes (IN, LA, ZA, LB, ZB, VCM) removed, f0 is 930 Hz and bw/f0 is 0.756 against 0.736. Most of the bandwidth loss comes from these couplings. IN to LA (131 fF) and ZA to LB (138 fF) add to the PMOS quads' Cf. LA to ZA (173 fF) and LB to ZB (193 fF) are the other large ones. About two thirds of these come from the quad rows on metal1, where each row's drain wire runs 20 um beside its own gate strip and the next row's gate. The rest comes from metal5 top-plate tracks that cross other nodes' units in the capacitor array.
- Without the wells, f0 rises only 0.5 % and the peak rises 0.13 dB.
- The remaining 5.6 % is capacitance to VSS on LA, ZA, LB and ZB, 47 to 56 fF for each MIM unit. About 35 fF of each unit (20 x 20 um) is Magic's metal4 to metal3 overlap (84 aF/um2) under the top plate. The sky130A tech file puts capm on plane cap1, after metal5 in the plane order, so capm does not shield metal4 from metal3. A single 20 x 20 unit extracted alone gives 35.8 fF in parallel with the device. The unit's model already covers that area, so this 4.4 % is probably counted twice (the same defect was fixed for IHP in IHP-Open-PDK #802/#853). With it taken out, the tt run gives 938 Hz. signoff simulates Magic's netlist as it stands, so the capacitors have to be sized against it.

## Planted fault

tests/faults/well_to_vdd.patch draws slot 1's quad well (an A1 slice) on into the tail well, which is on VDD. Its tap strips keep their diffusion and lose their contacts to SP. DRC stays clean. LVS fails with "in the layout, port VDD also has 2 pfet_01v8_lvt body", and signoff's faults check reports the fault as caught by lvs:okestag_core.

# MIM top plate counted against metal3

A cap_mim_m3_1 unit as the kit's generator draws it covers its whole top plate with contacts and metal4. Magic's sky130A deck extracts that metal4 as capacitance to the metal3 bottom plate (84 aF/um2 and fringe), between the two plates and in parallel with the device. The tech file puts the MIM layer (capm) on its own plane after metal5 in the plane order, so it does not shield metal4 from metal3. In silicon the top plate lies between the two metals on its own net and ends that field, and the device model (2 fF/um2 on (W + 0.15 um)(L + 0.15 um) at tt) already counts the whole plate. The count is therefore an artefact of the deck, 4.4 % of every unit, and the core's capacitors had been sized against it, so f0 in silicon would run about that much above the sign-off figure.

## Unit as drawn

layout/okestag_core.tcl now draws each unit from the kit's layers (proc mim_unit): the MIM plate, metal3 0.2 um around it, one 0.32 um contact in a corner of the top plate and metal4 only over that contact on its way off the plate. Signal units take the metal4 sideways into the 3 um gap between columns, where a via4 lands it on metal5. Dummies take it north onto a via3 to the bottom plate. Each unit still extracts as sky130_fd_pr__cap_mim_m3_1 with its W and L, and LVS against the core's schematic is unchanged.

## One unit extracted

| unit | W x L (um) | device model at tt | between the plates beside the device | share of the unit |
|---|---|---|---|---|
| kit generator | 20 x 20 | 812 fF | 35.84 fF | 4.41 % |
| kit generator | 20 x 18.69 | 759 fF | 33.51 fF | 4.41 % |
| core unit okestag_mim_c1a_w (and _e) | 20 x 18.69 | 759 fF | 0.198 fF | 0.026 % |

The remaining 0.2 fF is the contact's metal4 and the via pad over the 0.2 um metal3 surround. The dummy unit okestag_mim_dummy_n extracts with both terminals on its bottom plate's net.

The figures come from this script, run after `make layout`:

```
mkdir -p build/mim && cd build/mim
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc unit.tcl </dev/null
```

```
foreach {cell l} {kit_20 20 kit_18p69 18.69} {
    load $cell
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 device w 20 l $l
    extract all
    ext2spice cthresh 0
    ext2spice
}
gds read ../layout/okestag_core.gds
foreach cell {okestag_mim_c1a_w okestag_mim_c1a_e okestag_mim_dummy_n} {
    load $cell
    extract all
    ext2spice cthresh 0
    ext2spice
}
quit -noprompt
```

In each CELL.spice the capacitor between the device's two nets is the figure in the table. The others go to the substrate.

## In the array

The bottom plates of the array are one metal3 sheet on VSS. The via pads and the metal5 top-plate tracks in the column gaps lie over that sheet, outside every plate, so their capacitance to VSS is real and is extracted as such. With the units and their tracks drawn this way, the extracted load to VSS of the four nodes of the 13-slot core fell from 3.65 to 0.84 pF, and f0 of the core bench rose by 3.8 to 4.8 % (doc/notes/core-layout.md). The capacitors of scripts/core_table.tcl were then re-centred on the extraction of the 21-slot core, which puts f0 at 992 Hz at tt (ac bench, core extracted).

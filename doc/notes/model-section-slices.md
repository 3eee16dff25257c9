# Model with its own slice counts in each section

The two sections are now their own subcircuits, okestag_vdta_a and okestag_vdta_b, each with its own number of FCS1 and FCS2 slices (today 3:2 in A and 5:3 in B). FCS1's follower drains are held at VCM by cascodes whose currents go to the rails, and a replica in okestag_core sets the cascode gates with one unit source into VCM and one unit sink out of it. The model, its bench and the core's admittance extraction were changed to follow.

## Changes

The model has the counts slices1a, slices2a, slices1b and slices2b in place of one pair for both sections. Their defaults are 0, outside the allowed range, so a model card that lacks them stops ngspice at setup ("Parameter slices1a is out of bounds!"). FCS1's follower currents, which went into VCM, are drawn from VDD to VSS, and the replica's two unit currents are placed on VCM. FCS2's followers still drain into the low-pass node.

The model bench counts each section's slices in the netlist that it is given: the okestag_fcs instances of okestag_vdta_a and okestag_vdta_b whose names start with x1 (FCS1) or x2 (FCS2), continuation lines and comments allowed. An extracted core is flat and defines neither subcircuit, so its counts are then read from spice/okestag_vdta.spice. A missing subcircuit, a section without FCS1 or FCS2 slices, a missing .ends or an okestag_fcs instance of another name stops the bench with a message that names it. The counts go into the model card and are printed with the other figures.

The core's admittance extraction takes each section's own counts. Section B's FCS1 cf was counted as three slices before, which would have left 0.25 pF of B's five slices in cxb. On the core's schematic, which has no wire coupling, cxa and cxb now read under 0.002 pF at every corner.

## Failure of the slice run

The first run of the changed bench stopped in the slice run ("fcs.raw: no plot holds v(v-sweep), i(iout), i(ioutb)").

### Cause

The slice bench now sums its two follower drains in a `let` of two branch currents. Such a vector has no type, and ngspice's `write` stores it as `ioutb`, not wrapped in `i()` as it does with a single branch current.

### Fix

The slice bench gives the sum the type of a current (`settype current ioutb`), so `write` stores it as `i(ioutb)` as before the follower drains were split, and the model bench reads it under that one name. A first fix that let the model bench accept either name was dropped for this one, because the raw file's names belong to the bench that writes it.

## Results

On the core's schematic the model's f0 is within 0.13 % of the transistors' at tt, ss_cold and ff_hot, and its gain at f0 within 0.08 dB. The figures are in the Results section of the Verilog-A model note. The bench has not been run on the extracted core since the change, because the drawn core does not match the new slices yet.

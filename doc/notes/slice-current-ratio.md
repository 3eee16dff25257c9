# Follower to output current ratio read from the devices

The row fcs_ratio read k from the fit of the slice's DC transfer, 6.0 % below 4/15 at tt. The ideal law has flat plateaus, so the fit takes the output conductance into k and the figure did not read the drawn ratio.

The fcs bench now saves the drain current of every quad unit at the operating point (`.option savecurrents`), with A and B at VCM and both drains held at VCM as in the core. The measurement sums the units of each group by instance name (xmpf, xmpo, xmnf and xmno from the generated schematic) and prints ratio_error_pct, the worse side's error of Ifollowers/Ioutputs against 4/15, in percent. The same bench prints cf_pf, the floating capacitance between A and B, from one AC point at 1 kHz with A driven and B held: the imaginary part of the current into B over omega.

| corner | ratio_error_pct | cf_pf | nN | nP |
|---|---|---|---|---|
| tt | 0.000 | 0.1029 | 1.338 | 1.992 |
| ss_cold | 0.000 | 0.1018 | 1.367 | 2.067 |
| ff_hot | 0.000 | 0.1046 | 1.299 | 1.881 |

Figures are from the schematic slice (build/slice/fcs_tt11, fcs_ss_cold11, fcs_ff_hot11). The nominal ratio is exact, because every unit of a side sees the same VGS and VDS. The figure moves when a unit count or size in scripts/fcs_table.tcl departs from the drawn 4 against 15, or when the follower drains are moved away from the output drains.
